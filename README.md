# ocpwgen

Generator of capacitance-to-pulse-width front ends on IHP SG13G2 (1.2 V sg13_lv devices), after the
current-mode scheme of the PWM interface paper ("A low-power interface for capacitive sensors with PWM
output and intrinsic low pass characteristic", Section II): a ramp VS drives the sensor, a gain-1/2 current
amplifier reads CX - CR, SA1 chops it, SA2 steers ID, C0 integrates, and a comparator with an AND gate
closes the loop: tau = dC dVS / (2 ID). Variants: humidity, mems, touch.

## Set-up (fresh machine)

    make demo     # installs into .venv; builds, simulates and signs off the humidity variant
                  # (ocpwgen signoff humidity --form short; not timed since issue 16, see
                  # docs/speed.md: the short campaign alone is about 52 min on 2 cores)
    make check    # the test suite (what CI runs through .ci/run); ends with the list of unmet figures
                  # (two pytest-xdist workers, one module each; simulations on every core;
                  # its time on 2 cores: docs/speed.md)
    make bench    # benchmark, not a test: the short form under the benches' solver settings and
                  # under the reference settings, CPU per bench and every figure side by side
    make long     # tests of tens of minutes kept out of make check (tests_long/)

Needs Python 3.11+, ngspice 45, KLayout 0.30 (the Python module `klayout`, which `make` installs
into .venv), Magic 8.3 (extraction of the top), OpenVAF (OpenVAF-reloaded: compiles the
Verilog-A model) and the kit at $PDK_ROOT/ihp-sg13g2. `make check` needs all of them; `make demo`
needs all but OpenVAF (the build compiles the Verilog-A model only when openvaf is on PATH).

## Use

    ocpwgen spec humidity > tests/cases/humidity.toml   # full TOML description of a variant
    ocpwgen spec tests/cases/humidity.toml              # any command takes a name or such a file

    ocpwgen build humidity --out build/humidity        # spice/, cdl/, gds/, lef/ of every cell
    ocpwgen sim humidity --corners typ,slow,fast --points 9 --mc 40 --seed 7  # transfer line, MC
    ocpwgen verify humidity                             # DRC (full deck) + LVS (deep) of every cell, area
    ocpwgen check humidity [--form short|full]          # every bench vs the frozen table -> results/spec.json
    ocpwgen trim humidity --corner slow --temp 85       # two-point calibration, re-simulated
    ocpwgen trim humidity --widths 1.9e-6 8.3e-6        # silicon: codes from two measured widths
    ocpwgen signoff humidity [--form short|full]        # DRC, LVS, extraction, both views, datasheet.md
    ocpwgen unmet [humidity]                            # the list of unmet figures (all, or a variant's)

The short form is what `make check` runs (3 dC points, 5 settle + 2 measured periods, 2 Monte Carlo
seeds); the full form is 9 points, 8 + 16 periods, 16 seeds, drift at every corner. The benches that
measure a steady state start the ramp generator in its window and the integrator near its steady
state (`.ic`, see `benches.VC_START`, `VC_SPLIT`). The benches' solver settings are
`benches.BENCH`, chosen by the accuracy study of issue 16 against the settings every figure was
measured with before (`benches.REFERENCE`); docs/speed.md has the table and the command that
made it (`make bench`). The start-up bench starts from VC1 - VC2 =
+/-0.3 V and the power-up bench from the plain operating point (no `.ic`), with 1 ns and 20 ns
clock edges, under ngspice's default settings and the bench settings; both are rows with a limit
in periods. The drift bench starts each temperature from a supply ramp (`benches.SUPPLY_RAMP`:
at typ -20 C no operating point is found from the bench start) and lets it settle 12 periods
(`checker.RAMP_SETTLE`; the full form 20). The loop logic is also run alone
(`benches.logic_deck`): every period of a pattern of pulses, runts and missing pulses as
expected, and the margin of each race in gate delays of a tl_inv chain under the reference
settings (`benches.gate_deck`; docs/logic.md). Every row of results/spec.json
carries the hand-analysis prediction beside the measurement where there is one; a row that could
not be measured is a FAIL.

Post-layout: `make check` also extracts the humidity top (Magic, docs/extraction.md) and runs the
checker's transfer bench on it at typ (3 points); `ocpwgen signoff` runs every bench post-layout,
each process corner on the extraction of its paired RC corner (Magic styles: typ `ngspice()`,
slow `ngspice(hrhc)`, fast `ngspice(lrlc)`; `ngspice.Corner.rc`).

## The list of unmet figures

`src/ocpwgen/data/unmet.toml` holds every row the design misses (variant, view, row, corner, limit,
best figure, the command that measures it, the attempts) and every row, cell, variant, view, bench
and fault of the brief not built or not run yet. `make check` prints it whole at its end, with a
count and this run's figure beside each entry it re-measured; `ocpwgen check` and `ocpwgen signoff`
print their variant's entries; `ocpwgen unmet` prints it. The tests that measure hold it to the
truth: a failing row that is not listed fails them (a new miss), and so does a listed row that
passes (a stale entry: take it off). Nothing in the suite is skipped or xfailed; a missing tool or
kit fails with one line naming it. A row leaves the list only by passing; "out of reach" needs an
analysis and three recorded attempts and stays printed.

From Python: `from ocpwgen import Interface; Interface(fs=256e-15, cx0=1e-12, fck=30e3, dvs=0.5, id_code=16)`.

## Layout of the package

- `ocpwgen.analysis`: hand analysis (equations of the PWM interface paper), plain functions in SI units
- `ocpwgen.spec`: Interface, trim words, the frozen specification tables, variants, TOML
- `ocpwgen.cells`: one typed frozen dataclass per cell
- `ocpwgen.circuit`: device-level Subckt shared by the SPICE, CDL and layout writers
- `ocpwgen.netlist`: one SPICE writer per cell (bias, rampgen, ca, c0pair, cmp, logic, top)
- `ocpwgen.benches`, `ocpwgen.ngspice`, `ocpwgen.sim`, `ocpwgen.report`: generated ngspice benches,
  corners, parallel runs, tables and plots
- `ocpwgen.layout`: GDS/CDL/LEF writers on the kit's SG13_dev PCells, DRC/LVS with the kit decks
- `ocpwgen.build`: `ocpwgen build` (atomic: no half-written build directory)
- `ocpwgen.checker`: the specification checker (all benches in one campaign, spec.json)
- `ocpwgen.trim`: two-point calibration usable with silicon widths: `solve_codes` (ID and IMI
  together, dIB following ID, offset code) from the widths of two reference capacitors, then
  `offset_step` from one more low-reference width at the solved codes; `calibrate` re-simulates the
  whole flow. The sensitivity is trimmed on external references (CX0, CX0 + FS on the sensor pins,
  as in production test): the on-chip cmim references (CX0 + 0.3 FS, CX0 + 1.3 FS, through the
  calibration mux) move +/-10 % with the cmim corner and cannot see it in their own span
  (CF dVS / 2 ID with dVS ~ 1/CM); the `reference_span_onchip` row holds them to 1 % of the kit's
  cmim factor. `--source onchip` calibrates on them (in-field re-trim, e.g. after temperature)
- `ocpwgen.extract`: Magic extraction of the top as an ngspice netlist
- `ocpwgen.signoff`: layout checks, both views, figure of merit, datasheet
- `ocpwgen.veriloga`: Verilog-A model of the interface (OpenVAF), characterised from transistor level
- `ocpwgen.unmet`: the list of unmet figures (data/unmet.toml), its reconciliation with measured rows
- `ocpwgen.tools`: the tools and kit the commands and tests need (one line naming what is missing)
- `ocpwgen.cli`: the `ocpwgen` command
- `docs/spec-review.md`: milestone 1, prediction and decision for every row
