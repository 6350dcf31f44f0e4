"""The frozen specification, the variants and their TOML form."""
import subprocess
import sys
from dataclasses import replace

import pytest

from ocpwgen import Interface, VARIANTS, SpecError, DesignError
from ocpwgen.spec import from_toml, to_toml, load_variant
from ocpwgen.cells import cells_of

# The brief's humidity table, word for word as the issue gives it.
BRIEF = {
    "total_current": "at most 15 uA",
    "ca_current": "current amplifier at most 3 uA",
    "sensitivity_trimmed": "25 us/pF within 1 % after trim at every corner",
    "offset_trimmed": "at most 2 fF equivalent after trim",
    "inl": "at most 0.5 % of full scale",
    "resolution": "at most 1.6 fF rms over 32 clock periods",
    "drift_sensitivity": "at most 500 ppm/C from -20 to 85 C",
    "parasitic_shift": "at most 1 % with 5 pF from either sensor node to ground",
    "area": "at most 0.08 mm2",
}
FROZEN = {"total_current": (None, 15), "ca_current": (None, 3),
          "sensitivity_trimmed": (24.75, 25.25), "offset_trimmed": (-2, 2), "inl": (None, 0.5),
          "resolution": (None, 1.6), "drift_sensitivity": (-500, 500),
          "parasitic_shift": (-1, 1), "area": (None, 0.08)}


def test_brief_column_equals_brief():
    v = VARIANTS["humidity"]
    for name, words in BRIEF.items():
        assert v.row(name).brief == words
        assert (v.row(name).lo, v.row(name).hi) == FROZEN[name]


def test_humidity_interface_is_the_brief():
    i = VARIANTS["humidity"].interface
    assert (i.fs, i.cx0, i.cr, i.fck, i.dvs, i.id) == (256e-15, 1e-12, 1e-12, 30e3, 0.5, 10e-9)
    assert i.sensitivity == pytest.approx(25e6)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_toml_round_trip(name, tmp_path):
    v = VARIANTS[name]
    assert from_toml(to_toml(v)) == v
    out = subprocess.run([sys.executable, "-m", "ocpwgen.cli", "spec", name],
                         capture_output=True, text=True, check=True).stdout
    f = tmp_path / f"{name}.toml"
    f.write_text(out)
    assert load_variant(str(f)) == v
    again = subprocess.run([sys.executable, "-m", "ocpwgen.cli", "spec", str(f)],
                           capture_output=True, text=True, check=True).stdout
    assert again == out


def test_case_files_current():
    from pathlib import Path
    for name in VARIANTS:
        p = Path(__file__).parent / "cases" / f"{name}.toml"
        assert load_variant(str(p)) == VARIANTS[name], f"regenerate {p}"


def test_every_variant_meets_eq1_over_trim_corners():
    for v in VARIANTS.values():
        cells_of(v.interface)          # validated on construction


def test_interface_python_entry():
    i = Interface(fs=256e-15, cx0=1e-12, fck=30e3, dvs=0.5, id_code=16)
    assert i.tau_fs == pytest.approx(6.4e-6)


@pytest.mark.parametrize("kw, words", [
    (dict(fs=2e-12), "ID > max|ICA|"),                       # tau_FS > T/2
    (dict(id=3e-9), "ID > max|ICA|"),
    (dict(dib=12e-9), "dIB > ID + max|ICA|"),
    (dict(id_code=40), "code = 40"),
    (dict(dvs=0.8), "dvs = 0.8"),
    (dict(fck=-1.0), "fck = -1.0"),
])
def test_impossible_interface_one_line_error(kw, words):
    base = dict(fs=256e-15, cx0=1e-12, fck=30e3, dvs=0.5)
    base.update(kw)
    with pytest.raises((SpecError, DesignError)) as e:
        Interface(**base)
    assert words in str(e.value) and "\n" not in str(e.value)


def test_cli_impossible_variant(tmp_path):
    text = to_toml(VARIANTS["humidity"]).replace("fs = 2.56e-13", "fs = 1.5e-12")
    f = tmp_path / "bad.toml"
    f.write_text(text)
    r = subprocess.run([sys.executable, "-m", "ocpwgen.cli", "spec", str(f)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and "ID > max|ICA| violated" in r.stderr


def test_edited_derived_value_rejected():
    text = to_toml(VARIANTS["humidity"]).replace("im1 = 6e-08", "im1 = 7e-08")
    with pytest.raises(SpecError, match="derived.im1"):
        from_toml(text)


def test_unknown_variant():
    with pytest.raises(SpecError, match="'foo' is neither"):
        load_variant("foo")


def test_row_pass_logic():
    r = VARIANTS["humidity"].row("inl")
    assert r.passes(0.49) and not r.passes(0.51) and not r.passes(None) and not r.passes(float("nan"))
