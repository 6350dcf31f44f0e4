# ocpwgen

Generator of capacitance-to-pulse-width front ends on IHP SG13G2 (1.2 V sg13_lv devices), after the
current-mode scheme of Nizza et al. (reference 000): a ramp VS drives the sensor, a gain-1/2 current
amplifier reads CX - CR, SA1 chops it, SA2 steers ID, C0 integrates, and a comparator with an AND gate
closes the loop: tau = dC dVS / (2 ID). Variants: humidity, mems, touch.

## Set-up (fresh machine)

    make demo     # installs into .venv, writes the humidity variant
    make check    # the test suite (what CI runs through .ci/run)

Needs Python 3.11+, ngspice 45, KLayout 0.30 and the kit at $PDK_ROOT/ihp-sg13g2.

## Use

    ocpwgen spec humidity > tests/cases/humidity.toml   # full TOML description of a variant
    ocpwgen spec tests/cases/humidity.toml              # any command takes a name or such a file

From Python: `from ocpwgen import Interface; Interface(fs=256e-15, cx0=1e-12, fck=30e3, dvs=0.5, id_code=16)`.

## Layout of the package

- `ocpwgen.analysis`: hand analysis (eqs. of reference 000), plain functions in SI units
- `ocpwgen.spec`: Interface, trim words, the frozen specification tables, variants, TOML
- `ocpwgen.cells`: one typed frozen dataclass per cell
- `ocpwgen.cli`: the `ocpwgen` command
- `docs/spec-review.md`: milestone 1, prediction and decision for every row
