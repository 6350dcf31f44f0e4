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
A run that still stops is run again with rshunt = 1e15 at the same settings, and if that stops
too under the reference settings (`benches.retry_point` and `benches.run_retried`, used by the
campaign, `ocpwgen sim`, the trim flow and the Verilog-A test; listed in check_info.json as
retried).

chgtol 1e-13 was tried in the whole short form (5 + 3 periods, `make bench` at 3b90de4):
2.4 times less CPU than the reference, but the trimmed sensitivity at fast moved by 0.037 us/pF
with the same codes (a tenth of its margin is 0.023), and the logic bench's own inverter chain
read a gate delay 11 times too short (now taken from `benches.gate_deck` under the reference
settings).

## Result: the short form under the benches' settings

`python -m ocpwgen.speed humidity --out DIR` (what `make bench` runs) at 99b0243 (the package's
code of this issue's last commit but for one comment), both sides
in one run on 6 cores with other runs beside it (CPU seconds under load: the ratio is the
figure to read). Benches' side: chgtol 1e-14, the PWL clock, 5 settle and 2 measured periods,
12 periods after the supply ramp. Reference side: the reference settings, the PULSE clock, 5
settle and 3 measured periods, 17 after the ramp; both sides with the clock-rise windows.
One benches' run stopped and was rerun under the reference settings (typ, FS/2 with noise:
its CPU is in the jitter row, which is why that row costs more than the reference's).

| bench | runs (reference) | CPU s (reference) | runs (bench) | shared | CPU s (bench) | ratio |
|---|---|---|---|---|---|---|
| drift | 4 | 2012 | 4 | 0 | 655 | 3.0737 |
| jitter | 3 | 1546 | 3 | 0 | 1741 | 0.888 |
| linestep | 1 | 410 | 1 | 0 | 181 | 2.2621 |
| logic | 18 | 774 | 18 | 0 | 484 | 1.5989 |
| mc | 6 | 1072 | 6 | 0 | 420 | 2.5552 |
| parasitic | 4 | 902 | 4 | 0 | 304 | 2.9658 |
| refspan | 6 | 1200 | 6 | 0 | 502 | 2.3912 |
| startup | 2 | 692 | 2 | 0 | 509 | 1.3589 |
| static | 3 | 19 | 3 | 0 | 19 | 0.99489 |
| transfer | 9 | 1956 | 9 | 0 | 570 | 3.4294 |
| trim | 15 | 2689 | 15 | 0 | 1164 | 2.3101 |
| trimrange | 3 | 546 | 3 | 1 | 239 | 2.2834 |
| all | | 13819 | | | 6789 | 2.0356 |

| row | corner | reference | bench | difference | tenth of margin | within |
|---|---|---|---|---|---|---|
| ca_current | fast | 2.9347 | 2.9347 | 2e-06 | 0.0065289 | yes |
| ca_current | slow | 2.6922 | 2.6922 | 1e-06 | 0.030783 | yes |
| ca_current | typ | 2.6561 | 2.6561 | 2e-06 | 0.03439 | yes |
| drift_offset | typ | -28.242 | -26.841 | 1.4016 | 47.176 | yes |
| drift_sensitivity | typ | -88.328 | -89.183 | -0.8552 | 41.167 | yes |
| inl | fast | 0.017325 | 0.015758 | -0.0015672 | 0.048267 | yes |
| inl | slow | 0.018706 | 0.011592 | -0.0071137 | 0.048129 | yes |
| inl | typ | 0.0091895 | 0.014106 | 0.0049164 | 0.049081 | yes |
| linestep_periods | typ 1.08->1.32 V | 2 | 2 | 0 | - | yes |
| logic_function | fast | 0 | 0 | 0 | - | yes |
| logic_function | slow | 0 | 0 | 0 | - | yes |
| logic_function | typ | 0 | 0 | 0 | - | yes |
| logic_margin | fast | 415.64 | 415.21 | -0.42744 | 31.564 | yes |
| logic_margin | slow | 319.88 | 320.21 | 0.32981 | 21.988 | yes |
| logic_margin | typ | 365.41 | 365.67 | 0.26456 | 26.541 | yes |
| loop_regulates | fast | 7.3577 | 7.3678 | 0.010069 | 4.2642 | yes |
| loop_regulates | slow | -13.608 | -13.614 | -0.0058304 | 3.6392 | yes |
| loop_regulates | typ | -4.0508 | -4.0462 | 0.0045747 | 4.5949 | yes |
| mc_runs_ok | mc2 | 2 | 2 | 0 | - | yes |
| offset_trimmed | fast | 0.36241 | 0.30302 | -0.059397 | 0.16376 | yes |
| offset_trimmed | slow | 0.32331 | 0.6 | 0.27669 | 0.16767 | **NO** |
| offset_trimmed | typ | -0.45983 | -0.41608 | 0.043755 | 0.15402 | yes |
| parasitic_shift | typ in1 | -0.57639 | -0.58052 | -0.0041294 | 0.042361 | yes |
| parasitic_shift | typ in2 | 0.0011671 | -0.0005428 | -0.0017099 | 0.099883 | yes |
| powerup_agreement | typ dC 0 fF edge 20 ns | 0.0073149 | 0.0011226 | -0.0061923 | 0.0092685 | yes |
| powerup_periods | typ dC 0 fF edge 20 ns default | 7 | 7 | 0 | 0.5 | yes |
| reference_span_onchip | fast | 0.087455 | 0.074662 | -0.012793 | 0.091254 | yes |
| reference_span_onchip | slow | 0.34035 | 0.43911 | 0.098756 | 0.065965 | **NO** |
| reference_span_onchip | typ | 0.17136 | 0.18963 | 0.018269 | 0.082864 | yes |
| resolution | fast | 0.74851 | 0.74922 | 0.00070773 | 0.085149 | yes |
| resolution | slow | 0.77578 | 0.77478 | -0.0010018 | 0.082422 | yes |
| resolution | typ | 0.6755 | 0.6755 | 0 | 0.09245 | yes |
| resolution_vs_noise | fast | 2.6301 | 2.6326 | 0.0024869 | 0.036986 | yes |
| resolution_vs_noise | slow | 2.1144 | 2.1117 | -0.0027306 | 0.088557 | yes |
| resolution_vs_noise | typ | 2.3415 | 2.3415 | 0 | 0.065852 | yes |
| sensitivity_trimmed | fast | 25.01 | 25.012 | 0.0021159 | 0.023969 | yes |
| sensitivity_trimmed | slow | 24.961 | 24.919 | -0.041943 | 0.021067 | **NO** |
| sensitivity_trimmed | typ | 25.076 | 25.065 | -0.011747 | 0.017374 | yes |
| sensitivity_untrimmed | typ | -4.0508 | -4.0462 | 0.0045747 | 0.094923 | yes |
| startup_periods | typ dC 0 fF VC0 -0.3 V | 8 | 8 | 0 | 0.4 | yes |
| total_current | fast | 6.5283 | 6.5345 | 0.006178 | 0.84717 | yes |
| total_current | slow | 5.4597 | 5.46 | 0.000263 | 0.95403 | yes |
| total_current | typ | 5.5373 | 5.5383 | 0.000995 | 0.94627 | yes |
| trimrange_id_covers | fast | 1 | 1 | 0 | - | yes |
| trimrange_id_covers | slow | 1 | 1 | 0 | - | yes |
| trimrange_id_covers | typ | 1 | 1 | 0 | - | yes |
| trimrange_offset_ok | typ | 1 | 1 | 0 | - | yes |

Three figures at slow are outside a tenth of their margin; the trim solve took the same codes
on both sides (ID 11, IMI 10, dIB 4, offset 16), and the widths it started from differ by 0.1 %
(S before trim 21.52 against 21.50 us/pF): the trimmed sensitivity 24.961 against 24.919 us/pF
(a tenth of the margin 0.021), the trimmed offset 0.32 against 0.60 fF (0.17) and the on-chip
reference span 0.34 against 0.44 % (0.066). Every figure passes its limit on both sides. These
three stand in the list of unmet figures (issue 16). Typ and fast are within.

## Accuracy study

Each held figure of the short form under the benches' settings against the same figure under
the reference settings, with a tenth of the reference figure's margin to its limit (`make
bench`; `speed.accuracy`). Rows judged by equality (flags, counts) must be equal; info rows
are in build/bench/speed.md and not repeated here.

### chgtol 1e-14 (the settings kept, before the PWL clock and the clock-rise windows)

`python -m ocpwgen.speed humidity --out DIR` at bb130af (both sides 5 settle periods; bench
side 2 measured periods, 12 after the supply ramp; windows a quarter period before the clock
fall on both sides). The reference side's transfer runs were taken from the cache of the same
command at 3b90de4 (the same deck texts), its logic runs were rerun.

| row | corner | reference | bench | difference | tenth of margin | within |
|---|---|---|---|---|---|---|
| ca_current | fast | 2.9347 | 2.9347 | -1e-06 | 0.0065293 | yes |
| ca_current | slow | 2.6922 | 2.6922 | 6e-06 | 0.030784 | yes |
| ca_current | typ | 2.6561 | 2.6561 | -2e-06 | 0.03439 | yes |
| drift_offset | typ | -28.214 | -25.837 | 2.3768 | 47.179 | yes |
| drift_sensitivity | typ | -88.519 | -85.89 | 2.6293 | 41.148 | yes |
| inl | fast | 0.015122 | 0.052314 | 0.037192 | 0.048488 | yes |
| inl | slow | 0.021409 | 0.017853 | -0.0035559 | 0.047859 | yes |
| inl | typ | 0.0098293 | 0.013496 | 0.0036664 | 0.049017 | yes |
| linestep_periods | typ 1.08->1.32 V | 2 | 2 | 0 | - | yes |
| logic_function | fast | 0 | 0 | 0 | - | yes |
| logic_function | slow | 0 | 0 | 0 | - | yes |
| logic_function | typ | 0 | 0 | 0 | - | yes |
| logic_margin | fast | 415.64 | 415.43 | -0.21424 | 31.564 | yes |
| logic_margin | slow | 319.88 | 320.34 | 0.45868 | 21.988 | yes |
| logic_margin | typ | 365.41 | 365.56 | 0.15474 | 26.541 | yes |
| loop_regulates | fast | 7.407 | 7.5307 | 0.12373 | 4.2593 | yes |
| loop_regulates | slow | -13.57 | -13.603 | -0.032489 | 3.643 | yes |
| loop_regulates | typ | -4.0037 | -3.9686 | 0.035087 | 4.5996 | yes |
| mc_runs_ok | mc2 | 2 | 2 | 0 | - | yes |
| offset_trimmed | fast | 0.36162 | 0.22423 | -0.13739 | 0.16384 | yes |
| offset_trimmed | slow | 0.74625 | 0.5906 | -0.15565 | 0.12538 | **NO** |
| offset_trimmed | typ | -0.45921 | -0.41961 | 0.039599 | 0.15408 | yes |
| parasitic_shift | typ in1 | -0.57768 | -0.58659 | -0.0089096 | 0.042232 | yes |
| parasitic_shift | typ in2 | -0.0014242 | -0.00032541 | 0.0010988 | 0.099858 | yes |
| powerup_agreement | typ dC 0 fF edge 20 ns | 0.0081339 | 0.0018231 | -0.0063108 | 0.0091866 | yes |
| powerup_periods | typ dC 0 fF edge 20 ns default | 7 | 7 | 0 | 0.5 | yes |
| reference_span_onchip | fast | 0.11334 | 0.1675 | 0.054162 | 0.088666 | yes |
| reference_span_onchip | slow | 0.36193 | 0.34503 | -0.016895 | 0.063807 | yes |
| reference_span_onchip | typ | 0.17487 | 0.23733 | 0.06246 | 0.082513 | yes |
| resolution | fast | 0.74971 | 0.75725 | 0.0075414 | 0.085029 | yes |
| resolution | slow | 0.77554 | 0.77525 | -0.00029437 | 0.082446 | yes |
| resolution | typ | 0.67656 | 0.67471 | -0.0018531 | 0.092344 | yes |
| resolution_vs_noise | fast | 2.6344 | 2.6609 | 0.026499 | 0.036564 | yes |
| resolution_vs_noise | slow | 2.1138 | 2.113 | -0.00080231 | 0.088623 | yes |
| resolution_vs_noise | typ | 2.3452 | 2.3387 | -0.0064234 | 0.065484 | yes |
| sensitivity_trimmed | fast | 25.023 | 25.036 | 0.012152 | 0.022656 | yes |
| sensitivity_trimmed | slow | 24.775 | 24.942 | 0.16665 | 0.002494 | **NO** |
| sensitivity_trimmed | typ | 25.089 | 25.09 | 0.0011404 | 0.016147 | yes |
| sensitivity_untrimmed | typ | -4.0037 | -3.9686 | 0.035087 | 0.09963 | yes |
| startup_periods | typ dC 0 fF VC0 -0.3 V | 8 | 8 | 0 | 0.4 | yes |
| total_current | fast | 6.5287 | 6.5342 | 0.005583 | 0.84713 | yes |
| total_current | slow | 5.4597 | 5.4599 | 0.000145 | 0.95403 | yes |
| total_current | typ | 5.5374 | 5.5374 | 6.2e-05 | 0.94626 | yes |
| trimrange_id_covers | fast | 1 | 1 | 0 | - | yes |
| trimrange_id_covers | slow | 1 | 1 | 0 | - | yes |
| trimrange_id_covers | typ | 1 | 1 | 0 | - | yes |
| trimrange_offset_ok | typ | 1 | 1 | 0 | - | yes |

Two rows are outside: the trimmed sensitivity and offset at slow. The trim solve took other
codes there (reference: ID 6, IMI 7, dIB 4, offset 18; bench: ID 11, IMI 10, dIB 4, offset 16)
from reference widths that differ by 0.1 % (S before trim 21.53 against 21.51 us/pF, offset
87.2 against 87.4 fF): the joint grid of trim.solve_codes picks between code sets whose
predictions lie within 0.06 us/pF of each other, so a 0.1 % change of the measured widths
changes the code set and the trimmed S by a code step. Where both sides took the same codes
(typ, fast) the trimmed figures agree within a tenth of their margins (typ S 25.089 / 25.090,
fast 25.023 / 25.036 us/pF). Both slow figures pass their limits (24.775 and 24.942 us/pF,
limit 24.75 .. 25.25).

### chgtol 1e-13 (tried, not kept)

`make bench` at 3b90de4 (5 + 3 periods both sides): all figures within a tenth of their margins
except the trimmed sensitivity and offset at typ, fast and slow (typ took other codes; fast,
same codes: 25.023 against 25.060 us/pF, a tenth of the margin 0.023; slow not measured: its
verification run stopped and the retry of that commit changed the operating-point options,
mended since) and the logic margin (the logic run's own chain; since then `benches.gate_deck`).
The table of that run also marked the power-up agreement (0.0081 against 0.0154 %FS), against
a margin taken to the floor 0 of the row's rule; the margin is now taken to the limit 0.1 %FS
only (`checker.EXTRA_BOUNDS`), and the difference is within a tenth of it. CPU: 5508 against 13 219 s for the whole short form (both campaigns in one
run on 8 cores, so under load), a ratio of 2.4; 5 of 44 first-stage runs stopped and were rerun.

## make check on 2 cores

Clean clone of 150e15b, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, session of 2026-12-18:
green, 409 passed, pytest 7939 s (132.3 min), 134 min with the set-up: over CI's cut of 120
min. Two causes:

- For its first hour the other six cores ran a profiled `make check` and ngspice experiments,
  which slowed the two cores (a 3-period typ run took 41.9 CPU-s on an idle machine and about
  60 s beside six busy cores). The worker with every module but tests/test_check.py finished
  after about 95 min.
- The short campaign's typ jitter point (FS/2 with noise, 17 periods) stopped under the bench
  settings at 16.12 T (node vs) and its retry under the reference settings ran alone on one
  core for about 15 min after every other run of the suite had ended. The same point had
  stopped in the `make bench` run at 99b0243: the stop is in the deck, not chance. With
  rshunt = 1e15 at the bench settings it runs through (so do abstol 1e-14 and vntol 1e-8; a
  finer maximum step, T/661 or T/700, stops at the same instant): the retry is now rshunt at
  the same settings first, the reference settings only after that (`benches.retry_point`).

Clean clone of d7fcf8b (the rshunt retry, longest runs first), the same command, same session
(08:16 to 10:13): green, 411 passed, pytest 6977 s, 116.7 min with the set-up: under the cut by
3 min. Other test runs used four to six of the other cores for most of it, so this too is an
upper bound. The typ jitter point stopped under the bench settings again and ran through with
rshunt, but that retry still ran alone for about 6 min at the end of the first stage (retries
start after the whole group).

Two more clean clones, the same command, session of 2026-12-18 (11:19 to 16:19), neither on an
idle machine:
- f145f2b (issue 29's gates), on cores 0-1 from 11:29: green, 479 passed, pytest 7168 s (119.5
  min), 1:59:46 with the set-up. Beside it: a 3-core device-fault campaign for its first 80
  min, single-core unit tests, and for its last 33 min the run below on cores 2-3.
- 027dbdf (issue 30's tests and mended gates), on cores 2-3 from 13:02: green, 716 passed,
  pytest 7470 s (124.5 min), 2:05:10 with the set-up. Beside it for most of its time: the run
  above, then 2-core extraction and transfer runs on cores 4-7. The 237 tests added since
  f145f2b are unit tests on synthetic inputs (about 5 s together on one core); the time added is
  the load beside it.
In both, the typ jitter point stopped under the bench settings and its rshunt retry ran alone
for about 10 min at the end of the first stage.

Earlier: 206 min at dd8f89d; 28e4c8d not timed to its end (estimated 75-80 min then).

## Why 40 minutes on 2 cores is out of reach while every check stays

The cost of one clock period of the humidity top (228 PSP transistors, 1111 circuit
equations with the model's internal nodes) under the bench settings, typ, dC = 0, on an idle
core (ngspice `acct`, 3 periods from the bench start): 41.9 CPU-s, 4570 time points (707
rejected), 17 437 Newton iterations; 35.8 s of it loading the devices, 2.05 ms per
iteration. So about 13 CPU-s per period; the maximum step does not set it (T/165, T/330 and
T/660 took the same CPU within 5 %, widths within 1 ns), the switching events do.

Transistor-level periods that `make check` simulates (the decks of the clean-clone run above):
the short campaign about 480 periods of the whole top (39 steady-state points of 5 + 2
periods, 4 drift points of 12 + 2 after a supply ramp, 3 jitter points of 5 + 16 with a noise
source, start-up and line step 16 each, power-up 32 under the default settings) plus 18 short
logic-alone runs; the planted netlist faults 84 periods; the two 5 ns runs of
test_step_accuracy 14 periods at about 85 CPU-s each; the mems and touch transfer lines, the
extracted transfer line, `ocpwgen sim` and the Verilog-A transistor point about 110 more. At
13 CPU-s per period the short campaign alone is about 105 CPU-min, 52 min on two cores, before
any other test; 40 min on two cores is 80 CPU-min for the whole suite.

Levers measured this session and what they would give:

- A start from a saved state (every node voltage at the end of a settled run, written by
  ngspice's `wric`, set by `.ic`): from the same corner and dC the widths were within 1-2 ns
  after 2 periods (typ dC = 0: -5.4, -1.0, -0.1 ns in periods 1-3; slow dC = 0: -6.5, -1.9,
  -0.6 ns), from the same corner and another dC within 1 ns after 3 (typ FS from dC = 0: -310,
  -17, -0.6 ns), and from typ's state at slow worse than the bench start (+12 384, +1905,
  +1223 ns in periods 0-2). With other trim codes (offset code 0 from the nominal code's
  state) the width was still 10 ns short after 5 periods (1894.9 against 1904.3 ns), worse
  than the bench start. At best (every steady-state point after the first of its corner at
  2 settle periods instead of 5) it would save about 117 periods, 25 CPU-min.
- The maximum step: no gain (above).
- Identical runs in two tests (`ocpwgen sim`'s typ points and Monte Carlo seed are decks of the
  campaign): about 6 CPU-min.
- Retries at the bench settings instead of the reference settings (kept): the Verilog-A
  test's transistor point and the campaign's typ jitter point stopped under the bench
  settings in every run; their reference-settings retries took about 300 and 900 CPU-s, the
  second alone at the end of the suite. With rshunt = 1e15 both run through at the bench
  settings' cost.
- The longest runs first (kept): shortens the tail of a run group, not the CPU.

Together about 35 CPU-min of an estimated 160 (the run above on two cores, less its slowing by the
other cores): the suite would stay near 60 min on two cores. Fitting
40 min needs fewer simulated periods than the checks of the issue's item 3 hold (every figure
of the short form in `make check`), or a cheaper device evaluation than the kit's PSP model
through OSDI. Neither is this project's to decide alone: the issue is marked blocked on that
decision (`issues`), and the time stays in the list of unmet figures with its best figure.

`make demo` (the short sign-off, schematic and extracted campaigns) was not timed; it holds the
short campaign above (about 52 min on two cores by itself), so its 30 min is out of reach for
the same reason.
