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
1 ns and 20 ns edges, default and bench settings); `pytest tests/test_logic.py` (the race fault of tests/faults/netlist.py).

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
  devices leak far too much to hold charge for half a period anyway: a 10 fF cmim node with
  one minimum NMOS and one minimum PMOS off on it fell from 1.2 V to 0.11 V in 16.6 us at typ
  (about 0.6 nA), and a node on 1 um2 MOS capacitors settled at 0.6 V from either rail (gate
  leakage).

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
(rampgen 41, cmp 20, trimcal 105 um) and CMPO now takes a shielded channel track as the
sensitive nets do (`hier.SHIELDED_SWITCHING`). With the Schmitt clock input (below) the logic
leaf grew and at 31 um put P beside CMPO (36.9 fF; C1 3.1 fF); at 25 um the largest coupling
from a clock or pulse net onto CMPO is 0.06 fF (CKR 0.036 fF, limit 2 fF; 5.2 fF before), the
sensitive nets see what they saw at 31 um (IN1 0.39, IN2 0.46, IN1I 0.69, VC1 2.02, VC2 1.90,
VS 0.13 fF), top 0.0738 mm2. Logic 25 um is the one other width measured after the change.

## Race margins (benches.logic_deck, bench settings)

The logic cell alone, ideal CK and CMP, ten periods of a pattern: normal pulses, no pulse
(KICK expected), a full-width pulse cut by the clock, runts at both ends of the low phase, a
re-fire after the pulse (must stay blocked) and a pulse starting mid-phase. A chain of tl_inv
on CK gives the gate delay (FO1). Margin = time from the earlier to the later event of each
race, the smallest over the run. The table below was measured under the reference settings
(before issue 16). Since issue 16 the gate delay comes from the chain alone under those
settings (`benches.gate_deck`, one period; it reproduces the column below within 0.2 ps), and the
margins from the logic run under the benches' settings (docs/speed.md): with chgtol 1e-13 the
logic run's own chain read a delay 11 times shorter, a time step holding several inverters.

| corner, clock edge | gate delay | P final -> qs holds (ck rise) | qs holds -> fs cleared (ck rise) | qs holds -> KICK window (ck rise) | KICK window closed -> qs follows (ck fall) | smallest |
|---|---|---|---|---|---|---|
| typ, 1 ns | 22.8 ps | 10.88 ns (477) | 13.06 ns (573) | 21.56 ns (946) | 11.29 ns (495) | **477 gate delays** |
| typ, 20 ns | 29.7 ps | 10.96 ns (369) | 13.06 ns (440) | 21.56 ns (726) | 11.38 ns (383) | **369 gate delays** |
| slow, 1 ns | 37.2 ps | 15.88 ns (427) | 19.91 ns (535) | 32.28 ns (867) | 16.37 ns (440) | **427 gate delays** |
| slow, 20 ns | 49.6 ps | 15.97 ns (322) | 19.91 ns (402) | 32.28 ns (651) | 16.53 ns (334) | **322 gate delays** |
| fast, 1 ns | 15.1 ps | 8.07 ns (536) | 9.31 ns (618) | 15.57 ns (1034) | 8.40 ns (558) | **536 gate delays** |
| fast, 20 ns | 19.4 ps | 8.14 ns (420) | 9.31 ns (481) | 15.57 ns (804) | 8.43 ns (435) | **420 gate delays** |

(in brackets: gate delays; the fifth race, fs cleared -> P may start at the fall, has about 16.6 us.) Under the default settings the margins in ns come out within 2 ns of these; a gate delay is not resolved there (0.04-136 ps), so the margin row uses the bench settings. Function: 0 of 120 periods differ (12 runs x 10 periods). Bench-settings runs take 70-95 s each, default ones 35 s.

Under ngspice's default settings (trap, reltol 1e-3, trtol 7, 20 ns maximum step) every period
of the pattern gives the expected P width and KICK at every corner and both edges (the checker
row logic_function counts the periods that differ: 0). With the delay line drawn at minimum
length (a deliberate test bug applied to a copy of the bench, `tests/test_logic.py`) the margins collapse to a few gate delays and
periods go wrong: both rows fail.

## Power-up (checker rows powerup_periods, powerup_agreement)

Plain operating point, no .ic, 32 periods; settled = every later width within 0.5 %FS (32 ns)
of the last, at most 12 periods after power-up and then 20 more. Agreement: the mean of the last
20 widths under the default settings against the bench settings, limit 0.1 %FS (6.4 ns).
`make check` runs typ, dC = 0, 20 ns edges under the default settings (against the transfer
bench); the full form (`ocpwgen check humidity --form full`) runs the whole matrix.

With the Schmitt clock input (below), full form at 48a764b: all 24 runs finish (none stopped):

| corner | dC | edge | default: periods, settled width | bench: periods, settled width | agreement |
|---|---|---|---|---|---|
| typ | 0 fF | 1 ns | 7, 0.9230 us (spread 21 ns) | 7, 0.9206 us (spread 0 ns) | 0.036 %FS |
| typ | 0 fF | 20 ns | 7, 0.9203 us (spread 20 ns) | 7, 0.9209 us (spread 1 ns) | 0.009 %FS |
| typ | 256 fF | 1 ns | **none**, 7.0658 us (spread 40 ns) | 6, 7.0632 us (spread 11 ns) | 0.041 %FS |
| typ | 256 fF | 20 ns | 6, 7.0674 us (spread 5 ns) | 6, 7.0645 us (spread 9 ns) | 0.046 %FS |
| slow | 0 fF | 1 ns | 9, 0.9085 us (spread 40 ns) | 9, 0.9083 us (spread 1 ns) | 0.003 %FS |
| slow | 0 fF | 20 ns | 10, 0.9110 us (spread 20 ns) | 9, 0.9086 us (spread 2 ns) | 0.038 %FS |
| slow | 256 fF | 1 ns | 6, 6.4387 us (spread 40 ns) | 6, 6.4406 us (spread 7 ns) | 0.029 %FS |
| slow | 256 fF | 20 ns | 6, 6.4451 us (spread 10 ns) | 6, 6.4394 us (spread 4 ns) | 0.088 %FS |
| fast | 0 fF | 1 ns | 5, 0.9126 us (spread 27 ns) | 5, 0.9125 us (spread 1 ns) | 0.002 %FS |
| fast | 0 fF | 20 ns | 6, 0.9132 us (spread 27 ns) | 5, 0.9124 us (spread 0 ns) | 0.012 %FS |
| fast | 256 fF | 1 ns | 5, 7.7911 us (spread 24 ns) | 4, 7.7848 us (spread 6 ns) | 0.0996 %FS |
| fast | 256 fF | 20 ns | 5, 7.7918 us (spread 40 ns) | 4, 7.7837 us (spread 2 ns) | **0.126 %FS** |

Settled width = mean of the last 20, spread = their max - min (`.meas avg v(p)` per period).
Settling: 4-10 periods wherever the row passes (limit 12). Two rows miss and stand in the list
of unmet figures:

- typ, 256 fF, 1 ns, default: from period 6 the widths repeat 7.0835 / 7.0435 / 7.067 us, two
  neighbours 40 ns apart against the 32 ns band around the last. The same deck with `.meas when`
  crossings of v(p) (another measurement of the same waveform) gives 7.084 / 7.043 / 7.063 us.
  The fall of P (the comparator's decision) lands on the solver's step grid: under the default
  settings nothing shortens the step at the comparator edge (chgtol 1e-14 C does not see the
  fF nodes), so each width is quantised to the 20 ns maximum step, and the grid and the clock
  (T = 33.333 us) realign every 3 periods (100 us = 5000 steps): a period-3 pattern. The loop
  integrates the quantised pulses; their mean agrees with the bench settings within 0.041 %FS.
- fast, 256 fF, 20 ns: the default-settings mean sits 8.1 ns (0.126 %FS) above the bench
  settings' (1 ns edge: 0.0996 %FS, a pass by 0.0004).

The same two decks under the default settings with a 5 ns maximum step: typ 256 fF 1 ns
settles (spread 10 ns, mean 7.0638 us against 7.0632 us), so that miss is the 20 ns step's
quantisation. Fast 256 fF 20 ns, one setting changed at a time (mean of the last 20 widths
against the bench settings' 7.7837 us):

| settings | mean | above the bench settings |
|---|---|---|
| default (trap, reltol 1e-3, trtol 7, 20 ns step) | 7.7918 us | 8.1 ns, 0.126 %FS |
| default, 5 ns maximum step | 7.7904 us | 6.7 ns, 0.105 %FS (spread 40 -> 5.7 ns) |
| default, reltol 1e-4 | 7.7904 us | 6.7 ns, 0.104 %FS |
| default, chgtol 1e-17 | 7.7918 us | 8.2 ns, 0.127 %FS |
| default, abstol 1e-13 | 7.7924 us | 8.8 ns, 0.137 %FS |
| default, method gear | 7.7929 us | 9.3 ns, 0.145 %FS |
| default, vntol 1e-7 | stopped at 500.009 us (NaN, "timestep too small, node in1") | - |
| bench settings, method trap | 7.7887 us | 5.0 ns, 0.078 %FS |

No single setting brings the default family within the 6.4 ns limit, and the two integration
methods at the bench tolerances differ by 5.0 ns themselves: at the longest width the
simulator's own spread is about 0.08-0.15 %FS, the size of the limit. The bench settings are
step-converged (test_step_accuracy); a run at tighter tolerances still (reltol 1e-5, abstol
1e-14, 5 ns step, both methods) found no operating point and was not pursued. The transfer
bench (.ic start, bench settings) agrees with the bench-settings power-up at every corner
checked: typ 0 fF 0.9206 us (30 periods: 0.92058-0.92206), slow 0.9093 / 6.4383 us, fast
0.9123 / 7.7832 us (dC 0 / 256 fF), within 1.1 ns (0.017 %FS) of the 20 ns bench column.

The vntol 1e-7 run stopped 9 ns into a falling 20 ns clock edge, the signature of the PSP
runaway below: the Schmitt input made the 24 default-settings runs of the matrix (and the 13
of the attempts) finish, but a neighbouring solver setting still finds a runaway. The rate is
lower, not zero.

The start-up bench from VC1 - VC2 = +-0.3 V (full form, same run): typ dC 0: 8 (-0.3 V) and 7
(+0.3 V) periods; dC 256 fF: 5 and 7 periods (limit 12).

### Before the Schmitt input

The same matrix with the plain input inverter:

| corner | dC | edge | default: periods, settled width | bench: periods, settled width | agreement |
|---|---|---|---|---|---|
| typ | 0 fF | 1 ns | 7, 0.9253 us (spread 20 ns) | 7, 0.9220 us (spread 0 ns) | 0.051 %FS |
| typ | 0 fF | 20 ns | **aborted** (timestep too small, node vs) | 7, 0.9264 us (spread 1 ns) | - |
| typ | 256 fF | 1 ns | 6, 7.0688 us (spread 22 ns) | 6, 7.0644 us (spread 10 ns) | 0.068 %FS |
| typ | 256 fF | 20 ns | **aborted** (timestep too small, node vs) | 6, 7.0680 us (spread 10 ns) | - |
| slow | 0 fF | 1 ns | 10, 0.9074 us (spread 27 ns) | 9, 0.9088 us (spread 1 ns) | 0.022 %FS |
| slow | 0 fF | 20 ns | 9, 0.9115 us (spread 21 ns) | 9, 0.9096 us (spread 2 ns) | 0.029 %FS |
| slow | 256 fF | 1 ns | 6, 6.4436 us (spread 26 ns) | 6, 6.4413 us (spread 7 ns) | 0.037 %FS |
| slow | 256 fF | 20 ns | 6, 6.4454 us (spread 28 ns) | 6, 6.4417 us (spread 5 ns) | 0.058 %FS |
| fast | 0 fF | 1 ns | 5, 0.9106 us (spread 20 ns) | 5, 0.9150 us (spread 1 ns) | 0.067 %FS |
| fast | 0 fF | 20 ns | 5, 0.9142 us (spread 21 ns) | 5, 0.9173 us (spread 1 ns) | 0.049 %FS |
| fast | 256 fF | 1 ns | 5, 7.7892 us (spread 24 ns) | 5, 7.7849 us (spread 6 ns) | 0.067 %FS |
| fast | 256 fF | 20 ns | **aborted** (timestep too small, node vs) | 5, 7.7851 us (spread 4 ns) | - |

Widths from `.meas avg v(p)` per period. Under the default settings a step of up to 20 ns lands
on the comparator edge, so single widths scatter by about 20 ns; the mean of the last 20 agrees
with the bench settings within 0.022-0.068 %FS where both ran. Settling: 5-10 periods at every
corner and edge (limit 12).

### Why three default-settings runs stopped (root cause)

Three of the twelve runs above stopped with "timestep too small, trouble with node vs", about
10 ns into a falling 20 ns clock edge (typ dC = 0 at 33.34 us, typ FS at 133.34 us) or, once,
away from an edge (fast FS at 989.3 us). Found this session, step by step:

1. The node named is not the trouble. With `set ngdebug` ngspice prints "non-convergence,
   node vs is nan": every node is NaN, and vs is only the first free node of the matrix.
2. The NaN comes from the kit's PSP model. With floating-point traps on (FE_INVALID, a
   preloaded library, scratch) the first NaN is a square root of -9e-8 inside `eval_0` of
   `psp103.osdi`, for an instance whose Newton iterate put its drain at -1.0e8 V and its gate
   at +7.4e6 V. The kit's PSP 103 is compiled without voltage limiting (no `$limit`), so
   nothing stops an iterate from running away; a well-bounded bias gives no NaN (swept:
   every terminal from -2 to 3 V at every geometry the cells use, and DC points up to 1e6 V).
3. How the iterate runs away: logging every PSP evaluation (a wrapper on the model's `eval`)
   shows, in the failed step (typ, dC = 0: from 33.34355 us, 8.4 ns long), the input inverter's
   output ckb1 at 7.0 V in the first Newton iteration, 2.2 V in the next two, then the CA's
   cascode node k3 at -6441 V, o3 at 5e4 V, k3 at -9e5 V, VC2 at -1e8 V, NaN. Under the
   default settings a 20 ns edge is a straight ramp between two breakpoints: the step grows
   2, 4, 4.2, 8.4 ns through it, and the plain input inverter (fan-out 5) crosses its threshold
   inside one step. The default chgtol (1e-14 C) does not see a few-fF node swing, so the whole
   logic and the chopper switch in one Newton solve from a predictor that knows nothing of it.
4. After a NaN, ngspice retries each smaller step from the poisoned solution: every retry
   fails down to 2.5e-20 s, hence "timestep too small".

Iterates of 10-50 V happen at many edges in runs that finish (counted with the same wrapper:
typ dC = 0, 34 us: about 300 evaluations over 3 V, the largest 17-48 V); a run stops only when
one runs on to about 1e4 V. So the stops are rare events at the mercy of the step sequence:
changing the edge to 19 or 21 ns, the maximum step to 19 ns, the temperature by 0.5 C, or
adding 10 fF anywhere on VS each let the first stop pass. Whether a design is robust is
therefore a question of rates, counted over many runs.

Tried (each the 9 runs typ/slow/fast x dC 0, FS/2, FS, 20 ns edges, default settings, 32 periods):

| clock input | stopped |
|---|---|
| plain minimum inverter (the logic above) | 3 of 9 (typ 0, typ FS, fast FS) |
| three inverters, the last 4x (sharper edge) | 1 of 9 (slow 0 at 866.7 us) |
| Schmitt trigger, inverter, 4x inverter | 0 of 9, and 0 of 4 more (8 periods each) |

Also tried, on the 34 us run that stops first: make-before-break drive of the chopper and the
ramp generator's steering switches (the run passes, but the iterate statistics are no better:
largest 45-52 V); 60 fF of load on all 33 logic nets (passes 4 of 4, but iterates up to
280 V remain, now on stack midpoints and cascode nodes). Neither was kept: neither changes the
rate in a way the statistics show.

### The clock input now

CK enters through a Schmitt trigger (`netlist._schmitt`: six minimum devices, the output fed
back on the stack midpoints), then an inverter and a 4x inverter (`CK_DRIVER`) that drives the
five loads ckb1 had. Thresholds (tests/test_logic.py::test_clock_input_hysteresis, which also
shows that without the feedback devices the same stack has none): rising 0.783 / 0.716 /
0.848 V, falling 0.421 / 0.380 / 0.465 V at typ / slow / fast, about VDD/2 +- 0.18 V, so a slow
edge is delayed alike at both edges and the duty cycle is kept; the internal edge is sharp
whatever the user's clock edge, and the logic sees one transition where a noisy slow edge
would cross a plain inverter's threshold several times. Drawn in the logic leaf: DRC clean
(full deck) and LVS pass for logic and top; top 0.0737 mm2 (0.0724 before; limit 0.08).

The race margins with it (bench settings, smallest race P final -> qs holds, in gate delays
of a tl_inv chain on CK at the same edge): typ 477 (1 ns edge) / 366 (20 ns), slow 427 / 320.5,
fast 534 / 417.7; the margin in ns is now the same at both edges (typ 10.88, slow 15.88, fast
8.06 ns), as the Schmitt output is as sharp either way. logic_function: 0 of 120 periods differ
at every corner, edge and setting.

## Solver step (tests/test_check.py::test_step_accuracy)

`tests/test_check.py::test_step_accuracy` reruns the short form's typ points dC = 0 and FS with
a 5 ns maximum step (the benches use T/660, 50 ns) and holds the change of S and offset to a tenth
of the margins of the untrimmed and trimmed sensitivity and the trimmed offset at typ. Figures (typ, the clean-clone
make check of f1601ea): mean widths 0.920796 / 0.920796 us at dC = 0 and 7.061547 / 7.061558 us
at FS (T/660 / 5 ns), so S moves 0.0002 % and the offset under 0.001 fF, against a tenth of the
margins of about 0.08 % and 0.1 fF (e427c45, plain clock input: 0.926320 / 0.926320 and
7.064722 / 7.064736 us). The per-period widths (`.meas avg` over each period) show one period
in three 8.7 ns long at FS with T/660 (7.06157, 7.07028, 7.06154 us; 0.5 ns with 5 ns); the
mean over the measured periods (pmean, what the transfer rows use) does not.

The transfer benches start as in the steady state: VC1 - VC2 = +20 mV (`benches.VC_SPLIT`), VS
and N in the ramp window, and the logic's bits as their own write paths drive them just
after the clock's fall with the comparator high: fs and qs set, dns and the ramp's qls clear
(`LOGIC_START`, schematic only). Without the bits the operating point of the bistable bits
failed gmin and source stepping, ngspice's transient op left "pulse over" set and VC1 - VC2
at -14 mV, and the widths were 1.136 / 0.966 / 0.933 us in periods 5-7 against 0.926 settled.
With fs held at 0 against P the operating point failed at ff. With the bits as drawn here,
every corner finds its operating point by source stepping; typ, dC = 0, period by period:
3.4490, 1.4191, 1.0195, 0.9428, 0.9290, 0.9266, 0.9262, 0.9261 us.
(e427c45). With the Schmitt clock input the settled width at typ, dC = 0 is 0.9206 us (30
periods of the transfer bench: 0.92058-0.92206 us), 5.5 ns (0.22 fF of offset) below; S moved
from 23.98 to 23.99 us/pF.

## Checker rows before and after

Short form, humidity schematic, `make check` on clean clones: before issue 15 (the issue 14
session, main at 4579067), with the race-free logic (e427c45) and now (f1601ea: Schmitt clock
input, drift bench from a supply ramp). Rows with a limit; test_check's spec.json:

| row | corner | 4579067 | e427c45 | f1601ea | limit | pass |
|---|---|---|---|---|---|---|
| logic_function | typ | new row | 0 | 0 | 0 periods differ | True |
| logic_margin | typ | new row | 369.2 | 366.4 | >= 100 gate delays | True |
| logic_function | slow | new row | 0 | 0 | 0 periods differ | True |
| logic_margin | slow | new row | 322.2 | 320.5 | >= 100 gate delays | True |
| logic_function | fast | new row | 0 | 0 | 0 periods differ | True |
| logic_margin | fast | new row | 420.5 | 417.7 | >= 100 gate delays | True |
| sensitivity_untrimmed | typ | -4.23 | -4.087 | -4.051 | -5 .. 5 % | True |
| loop_regulates | typ |  | -4.087 | -4.051 | -50 .. 50 % of eq. 6 | True |
| inl | typ | 0.0074 | 0.005265 | 0.00919 | <= 0.5 %FS | True |
| total_current | typ | 5.52 | 5.535 | 5.537 | <= 15 uA | True |
| ca_current | typ | 2.66 | 2.656 | 2.656 | <= 3 uA | True |
| loop_regulates | slow |  | -13.6 | -13.61 | -50 .. 50 % of eq. 6 | True |
| inl | slow | 0.0187 | 0.01889 | 0.01873 | <= 0.5 %FS | True |
| total_current | slow | 5.48 | 5.458 | 5.46 | <= 15 uA | True |
| ca_current | slow | 2.69 | 2.692 | 2.692 | <= 3 uA | True |
| loop_regulates | fast |  | 7.3 | 7.358 | -50 .. 50 % of eq. 6 | True |
| inl | fast | 0.0562 | 0.02509 | 0.01736 | <= 0.5 %FS | True |
| total_current | fast | 6.48 | 6.526 | 6.528 | <= 15 uA | True |
| ca_current | fast | 2.94 | 2.935 | 2.935 | <= 3 uA | True |
| parasitic_shift | typ in1 | -0.573 | -0.5772 | -0.5763 | -1 .. 1 % | True |
| parasitic_shift | typ in2 | 0.002 | 0.001127 | 0.001203 | -1 .. 1 % | True |
| startup_periods | typ dC 0 fF VC0 -0.3 V | 8 | 8 | 8 | settles to 0.5 %FS within 12 periods | True |
| powerup_periods | typ dC 0 fF edge 20 ns default | new row | missing | 7 | settles to 0.5 %FS within 12 periods and stays 20 more | True |
| powerup_agreement | typ dC 0 fF edge 20 ns | new row | missing | 0.007678 | <= 0.1 %FS | True |
| linestep_periods | typ 1.08->1.32 V | 2 | 2 | 2 | settles to 0.5 %FS within the run | True |
| drift_sensitivity | typ | -60.1 | missing | -88.33 | -500 .. 500 ppm/C | True |
| drift_offset | typ | -69.3 | missing | -28.24 | -500 .. 500 ppm/C | True |
| resolution | typ | 0.675 | 0.6758 | 0.676 | <= 1.6 fF | True |
| resolution_vs_noise | typ |  | 2.342 | 2.343 | <= 3 x the .noise prediction | True |
| resolution | slow | 0.776 | 0.7764 | 0.7761 | <= 1.6 fF | True |
| resolution_vs_noise | slow |  | 2.116 | 2.115 | <= 3 x the .noise prediction | True |
| resolution | fast | 0.746 | 0.7487 | 0.7491 | <= 1.6 fF | True |
| resolution_vs_noise | fast |  | 2.631 | 2.632 | <= 3 x the .noise prediction | True |
| mc_runs_ok | mc2 |  | 2 | 2 | every sample measured | True |
| trimrange_id_covers | typ |  | 1 | 1 | ID word reaches eq. 6 | True |
| trimrange_id_covers | slow |  | 1 | 1 | ID word reaches eq. 6 | True |
| trimrange_id_covers | fast |  | 1 | 1 | ID word reaches eq. 6 | True |
| trimrange_offset_ok | typ |  | 1 | 1 | monotonic, step within 10 % of the unit | True |
| reference_span_onchip | typ | 0.21 | 0.1867 | 0.1713 | -1 .. 1 % | True |
| reference_span_onchip | slow | 0.3 | 0.34 | 0.3404 | -1 .. 1 % | True |
| reference_span_onchip | fast | 0.075 | 0.08474 | 0.08746 | -1 .. 1 % | True |
| sensitivity_trimmed | typ | 25.01 | 25.06 | 25.08 | 24.75 .. 25.25 us/pF | True |
| offset_trimmed | typ | 0.96 | 0.05033 | -0.4598 | -2 .. 2 fF | True |
| sensitivity_trimmed | slow | 24.81 | 24.77 | 24.96 | 24.75 .. 25.25 us/pF | True |
| offset_trimmed | slow | -0.77 | 0.7606 | 0.3233 | -2 .. 2 fF | True |
| sensitivity_trimmed | fast | 24.93 | 24.99 | 25.01 | 24.75 .. 25.25 us/pF | True |
| offset_trimmed | fast | 0.89 | 0.8119 | 0.3624 | -2 .. 2 fF | True |

Every run of this check gave its widths (check_info: failed_runs [], none retried with the
second solver set). The power-up row at typ (dC 0, 20 ns edges, default settings) settles in 7
periods and agrees with the transfer bench within 0.0077 %FS; the drift rows are measured again.

## Drift bench: from a supply ramp

The drift rows were missing after the state bits came in: the cold point (typ, -20 C) found no
operating point (gmin and source stepping and ngspice's transient op failed, with either
solver set, with .ic or .nodeset on the bits; with the Schmitt input too: every node NaN, the
PSP runaway above). The drift bench now starts every point from a supply ramp
(`benches.SUPPLY_RAMP`: VDD and VDDCA rise from 0 to the corner's supply in 10 us, no .ic;
the operating point is that of the unpowered circuit) and lets it settle 12 periods more
(`POWERUP_MAX_PERIODS`) before its 3 measured periods. Figures (typ, dC = 0 / 256 fF, mean of
the measured periods): -20 C 0.9216 / 7.0432 us, 85 C 0.8951 / 6.9602 us, so S 23.91 -> 23.69
us/pF and offset 38.5 -> 37.8 fF: drift_sensitivity -88.3 ppm/C, drift_offset -28.2 ppm/C
(limit +-500; -60.1 / -69.3 with the logic before issue 15, bench start). Cross-check of the
start: the same two points at 85 C from the bench start (.ic) give 0.89515 / 6.95978 us, within
0.05 ns and 0.4 ns (0.006 %FS) of the ramp start.
