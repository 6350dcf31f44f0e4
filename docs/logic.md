# Loop logic: races, state and power-up (issue 15)

The loop logic (`netlist.logic`) makes the output pulse and the start-up aid:

- **P** = NOT(ck) AND cmp, the first pulse of each low phase only (a bit `dns`, "pulse over",
  blocks re-firing once cmp has fallen);
- **KICK** = ck AND "no pulse in the last low phase": 3 x 2ID into IN1 during the high phase,
  so that the loop leaves a start where the comparator never fires (VC1 - VC2 = -0.36 V from
  the operating point at typ);
- the clock phases C1/C1B (chopper) and CKR/CKRB (ramp).

Rerun: `ocpwgen check humidity --form short` (logic alone at typ, slow, fast, both edges, both
solver settings; power-up at typ) or `--form full` (power-up at every corner, dC = 0 and FS,
1 ns and 20 ns edges, default and bench settings); `pytest tests/test_logic.py` (planted race).

## What was wrong (the logic before this issue)

The pulse-seen flag f (NOR latch, set by P), its sample q (NOR D-latch closed by ck4) and the
KICK window y = ck AND ck5 were ordered by single inverters. Measured on the humidity top at
typ (bench settings, 20 ns clock edges, waveforms of one settled period):

| event pair | margin |
|---|---|
| ck rise: latch q closes (ck4) -> f cleared (y) | 0.09 ns to y, 0.16 ns to f: 3-5 gate delays |
| ck fall: KICK window closes (y) -> latch q opens (ck4) | 0.13 ns: 4 gate delays |

A time step longer than that (ngspice's default settings take 0.4-4 ns steps across a clock
edge) sees the events in any order. Two more failures were numerical and would not be cured by
margins alone (scratch runs, typ, trap, reltol 1e-3, 20 ns maximum step):

- a cross-coupled pair of minimum NOR gates flipped with none of its inputs moving: f went
  from 0 to 1 within one 4.2 ns step while only the clock moved, and dn sat at 0.6 V (the
  latch's metastable point) for a whole low phase, because a step much longer than the
  latch's regeneration time lets the implicit integrator hold an unstable equilibrium;
- with the state held as charge instead (dynamic nodes), trap's history current made a node
  jump by h i / 2C when its write switch opened (0.02 V -> 0.61 V after a clear), and the kit's
  devices leak far too much to hold charge for half a period anyway: about 0.6 nA per minimum
  device when off, and as much through the gate of a 1 um2 MOS capacitor (a node lost 0.6 V in
  16.7 us at typ).

## The logic now

State is held on three pseudo-static bits (`netlist._bit`): a node loaded with about 60 fF of
MOS gate (`_load`, W 2 / L 2 um of each polarity), written only by forced paths (set and clear
never on together), read by a minimum inverter and held by a weak keeper (an inverter of L = 4
um, about 2 uA against the writes' tens of uA). Nothing but a write moves the node. The ramp
generator's "stopped" flag is the same kind of bit (it was a NOR latch too). A first version
with 15 fF and L = 2 um keepers passed the logic bench but flipped once in 32 periods of the
power-up bench under ngspice's default settings (ff, 20 ns edges: qs fell with no write at a
clock edge, a 3 ns false KICK dumped the IKICK node's charge into IN1, +96 mV, and the loop
lost two periods); with 60 fF / L 4 um the same run settles and stays settled.

- `fs` pulse seen: set while P is high, cleared by y in the high phase;
- `dns` pulse over: set when cmp falls after a pulse (f AND NOT cmp), cleared while ck is high;
- `qs` sample of f through a clocked inverter, transparent while cka is low.

A delay line ck -> cka -> ckb -> ckc (three stages of two long-channel inverters, W 0.15 / 0.3
um, L 4 um) orders each high phase, one whole stage between events:

| time | event |
|---|---|
| ck rise | P ends: f is final |
| + 1 stage | cka rises: qs holds f |
| + 2 stages | ckb rises: y = ckb AND NOT ckc clears fs (a one-stage pulse) |
| + 3 stages | ckc rises: KICK = ck AND ckc AND NOT q |
| ck fall | KICK ends; P may start (fs clear since + 3 stages) |
| + 1 stage | cka falls: qs follows f again |

The order is topological: ckc is made from ckb, so it cannot lead it, at any corner, clock
edge or time step. The node gb (cmp -> P) carries the same load so that the step control sees
the comparator edge that ends P.

The new cells changed the top's floorplan; with the default (about square) leaves a clock ran
beside CMPO (KICK 45.6 fF, CKRB 9.9 fF) and a logic node beside VS (4.4 fF). A grid of leaf
widths, each built and extracted (about 30 s a point), gave `layout.draw.LEAF_WIDTH_UM`
(logic 31, rampgen 41, cmp 20, trimcal 105 um) and CMPO now takes a shielded channel track as
the sensitive nets do (`hier.SHIELDED_SWITCHING`): top 0.0724 mm2, every coupling guard of
tests/test_extract.py met except CKR - CMPO 5.2 fF (limit 2 fF), which stands in the list of
unmet figures (row cmpo_clock_coupling).

## Race margins (benches.logic_deck, bench settings)

The logic cell alone, ideal CK and CMP, ten periods of a pattern: normal pulses, no pulse
(KICK expected), a full-width pulse cut by the clock, runts at both ends of the low phase, a
re-fire after the pulse (must stay blocked) and a pulse starting mid-phase. A chain of tl_inv
on CK gives the gate delay (FO1). Margin = time from the earlier to the later event of each
race, the smallest over the run.

MARGIN_TABLE

Under ngspice's default settings (trap, reltol 1e-3, trtol 7, 20 ns maximum step) every period
of the pattern gives the expected P width and KICK at every corner and both edges (the checker
row logic_function counts the periods that differ: 0). With the delay line drawn at minimum
length (a planted fault, `tests/test_logic.py`) the margins collapse to a few gate delays and
periods go wrong: both rows fail.

## Power-up (checker rows powerup_periods, powerup_agreement)

Plain operating point, no .ic, 32 periods; settled = every later width within 0.5 %FS (32 ns)
of the last, at most 12 periods after power-up and then 20 more. Agreement: the mean of the last
20 widths under the default settings against the bench settings, limit 0.1 %FS (6.4 ns).

POWERUP_TABLE

## Solver step (tests/test_check.py::test_step_accuracy)

STEP_TABLE

## Checker rows before and after

BEFORE_AFTER
