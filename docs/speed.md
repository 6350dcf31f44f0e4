# Simulation speed (issue 16)

`make check` took 206 min on 2 cores at dd8f89d (CI cuts at 120 min). Where the time went, what
was changed, and the accuracy study that holds each figure of the short form to its value under
the settings it was measured with before.

Rerun: `make bench` (`python -m ocpwgen.speed humidity --out build/bench`): the short form under
the benches' settings (`checker.SHORT`) and under the reference settings (`speed.REFERENCE_SHORT`)
in one command, side by side. It writes build/bench/speed.md (the two tables below) and
speed.json. The reference side is about three CPU-hours.

## Where the time went (dd8f89d)

CPU seconds of every ngspice run of a `make check` on 8 cores (a wrapper around ngspice logged
each run's user + system time and the test that started it; the run was stopped after the short
campaign's first stage):

- the short campaign (tests/test_check.py): 160-180 CPU-s per 8-period transfer point, about
  20 s per clock period; 420-440 CPU-s per drift point (10 us supply ramp, 17 + 3 periods);
  35 s (default settings) and 70-80 s (bench settings) per logic-alone run. Its 60 runs came to
  about 180 CPU-min, most of `make check`.
- One 8-period transfer run (typ, dC = 0, reference settings): 39 242 time points, 29 313
  accepted, 115 849 Newton iterations; 32 of 36 s of analysis time is loading the devices (the
  kit's PSP 103 through OSDI, 228 transistors): about 1.4 ms per iteration. Time points per
  period: 3550, of which about 1100 within 60 ns of each clock edge (steps near 50 ps) and 430
  at the comparator's trip; the 50 ns maximum step (T/660) bound only the quiet phases.

The cost is in resolving the switching events to a charge tolerance of 1e-17 C. Faster device
evaluation is not to be had (the model is the kit's); the levers are fewer time points per
event, fewer periods per run, fewer runs, and both cores busy.

## What changed

| lever | change | effect |
|---|---|---|
| solver settings | `benches.BENCH`: chgtol 1e-14 instead of 1e-17 (`benches.REFERENCE`), the rest as before | about half the time points |
| clock source | under the bench settings a PWL with 10 corners along each 20 ns edge (`benches.clock_pwl`), the waveform of the PULSE | no step spans the clock input's switch (below) |
| measurement windows | each period's window runs from the clock rise before its fall to the next rise, written to 12 digits (`benches.WINDOW_LEAD`) | removes a numerical pattern from the per-period widths (below) |
| measured periods | 2 instead of 3 (short form) | a seventh less simulated time per point |
| drift start | 12 periods after the supply ramp instead of 17 | |
| identical decks | run once (`checker.Campaign`: same deck text under two tags) | 1 run of the short form |
| logic bench | gate delay from a reference-settings chain (`benches.gate_deck`) | the margin in gate delays no longer depends on the bench settings |
| parallel tests | `make check` on two pytest-xdist workers, a module on each (`-n 2 --dist loadfile`) | both cores busy outside the campaign |
| fine-step runs | test_step_accuracy's two 5 ns runs start beside the short campaign | |

### Measurement windows

ngspice's `.meas avg` ends a window at the first time point at or after `to` and divides by
the longer span. With the window boundaries at the clock falls kT, written to 7 digits, the FS
widths (typ, 16 periods from the bench start, reference settings) were -2.1, -2.1, +6.6, -2.1,
-2.1, +6.6 ns about their settled value: a pattern of three periods (T = 100/3 us: the rounding
of kT to 7 digits repeats every three periods), and the three-period mean (pmean) was 2.9 ns
below the mean of its three per-period widths. Boundaries a quarter period early (inside the
high phase, where no time point is forced) ended up to 46 ns late under the 50 ns maximum step
and moved a width by up to 10 ns (extracted top, typ, FS: 7106.4 and 7088.8 ns in two periods).
The windows now run from clock rise to clock rise: P is low there and every rise is a corner of
the clock source, so a time point lies within a fraction of a ns after the boundary. Settled
widths per period (typ, 8 periods from the bench start, bench settings): dC = 0: 920.48, 920.03,
920.05 ns in periods 5-7; slow FS: 6439.12, 6438.62, 6438.73 ns.

### Bench start (tried, not kept)

Settling from the bench start, widths in periods 0-6 less the settled width (reference
settings, fixed +20 mV split): slow dC = 0: +2352, +625, +166, +43, +10.3, +2.3, +1.6 ns; slow
FS: -2849, -134, -24, -0.7 ns. With the split at its steady state (about 4-6 mV at dC = 0), slow
and fast were within 4 ns from period 2 (chgtol 1e-14); FS settled faster from +20 mV than from
its steady-state split (+36 mV: +2274, +358, +62, +8, +1 ns at slow). A split predicted per
point from its width (capped at 20 mV) with 4 settle periods, in the short form (chgtol 1e-13):
the on-chip reference span at slow read 1.04 % (limit 1 %) against 0.33 % from +20 mV and 5
periods under the same settings, and the resolution 0.79 / 0.88 / 0.89 fF against 0.67 / 0.77 /
0.75 (resolution_vs_noise at fast 3.12, limit 3). The cause was not separated (split or
settle periods); the bench start stays at +20 mV and 5 settle periods.

### Solver settings: what was tried

Typ, dC = 0 and FS, 5 + 3 periods, against the reference (gear, reltol 1e-4, chgtol 1e-17,
trtol 3, T/660); CPU under load, so ratios only:

| settings | CPU / reference | width change | stopped runs |
|---|---|---|---|
| chgtol 1e-15 | 0.82 | -0.3 / -0.1 ns | 0 of 2 |
| chgtol 1e-14 | 0.45 | -0.6 ns | 1 of 9 |
| chgtol 1e-13 | 0.35-0.4 | -1.2 / +0.2 ns, period-to-period scatter up to 6 ns | 0 of 9 (grid), 5 of 44 (short form) |
| chgtol 1e-14, reltol 3e-4 | | | 2 of 2 |
| reltol 1e-3 (chgtol 1e-17) | 0.57 | -0.5 ns | 0 of 1 |
| chgtol 1e-14, reltol 1e-3, T/330 | | | 1 of 1 |
| chgtol 1e-14, trap | 0.45 | +2.8 / +3.2 ns | 0 of 2 |
| chgtol 1e-14, trtol 7 | about 0.4 (57 s against 49 s for chgtol 1e-13 in one grid) | +2.8 / +5.1 ns | 1 of 9 |
| ngspice defaults, T/660 | 0.22 | widths alternate by 6 % | |

A stopped run ends with "timestep too small, trouble with node vs" at a switching event (the
first clock rise, the ramp's stop, the comparator's trip): the kit's PSP model returns NaN for a
far Newton iterate (docs/logic.md). Where it stops depends on the exact step sequence: the same
deck with rshunt 1e15, cshunt 1e-17 or another maximum step ran through, and rshunt alone
rescued 3 of 5 stopped short-form runs (chgtol 1e-13). In the short form under chgtol 1e-14, 6
of 43 first-stage transients stopped (and 1 of 3 in the second stage): 4 inside a 20 ns clock
edge (2.5 T, 3.5 T, 4 T and 14 T after the start; the Schmitt clock input switches
regeneratively inside the edge), one at the ramp's stop (2.67 T) and one at a pulse's end
(12 T + 0.9 us, drift bench at -20 C). With the clock written as a PWL with 10 corners per edge
(the same waveform; every corner is a time point the solver must take) the four clock-edge runs
and the ramp-stop run ran through at the same CPU (the other two were not tried alone).
A run that still stops is run once more under the reference
settings (`benches.retry_point`, used by the campaign, `ocpwgen sim` and the trim flow; listed
in check_info.json as retried_with_second_solver).

chgtol 1e-13 was tried in the whole short form (5 + 3 periods, `make bench` at 3b90de4):
2.4 times less CPU than the reference, but the trimmed sensitivity at fast moved by 0.037 us/pF
with the same codes (a tenth of its margin is 0.023), and the logic bench's own inverter chain
read a gate delay 11 times too short (now taken from `benches.gate_deck` under the reference
settings).
