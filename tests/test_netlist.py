"""Netlists: every cell written, only kit devices and own subcircuits inside any cell."""
import re

import pytest

from ocpwgen import VARIANTS
from ocpwgen.build import build
from ocpwgen.cells import cells_of
from ocpwgen.netlist import subckts

KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd"}
CELLS = {"tl_inv", "tl_nor2", "bias", "rampgen", "ca", "c0pair", "cmp", "logic", "trimcal", "top"}


def _elements(text):
    """(first token, cell/model name) of every element line inside a .subckt."""
    inside, out = False, []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".subckt"):
            inside = True
            continue
        if s.lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            toks = [t for t in s.split() if "=" not in t]
            out.append((toks[0], toks[-1]))
    return out


@pytest.mark.parametrize("name", list(VARIANTS))
def test_build_writes_every_cell_with_kit_devices_only(name, tmp_path):
    out = tmp_path / name
    build(VARIANTS[name], out)
    files = {p.stem for p in (out / "spice").glob("*.spice")}
    assert CELLS <= files and f"{name}_top" in files
    for cell in CELLS:
        text = (out / "spice" / f"{cell}.spice").read_text()
        els = _elements(text)
        assert els, cell
        for first, model in els:
            # X-calls only: no V/I/E/G/F/H/B source, no behavioural R/C/L inside a cell
            assert first[0].upper() == "X", f"{cell}: ideal or non-kit element {first}"
            assert model in KIT | CELLS, f"{cell}: {first} uses {model}"


def test_planted_ideal_element_is_caught():
    text = ".subckt bad a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=1u\nR1 a b 1k\n.ends bad\n"
    els = _elements(text)
    assert any(f[0].upper() != "X" for f, _ in els)


def test_interface_netlist_is_hierarchical():
    net = VARIANTS["humidity"].interface.netlist()
    subs = re.findall(r"^\.subckt (\S+)", net, re.M)
    assert set(subs) == CELLS and subs[-1] == "top"


def test_trim_codes_change_unit_counts():
    i = VARIANTS["humidity"].interface
    lo = cells_of(i.with_codes(id_code=0)).bias
    hi = cells_of(i.with_codes(id_code=31)).bias
    assert (lo.id_units, hi.id_units) == (44, 75)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_trim_dacs_reproduce_static_unit_counts(name):
    """The switched DACs give, at every code, the unit counts of the static design
    (ID, dIB exactly; IMI exactly where its step is a whole number of units) and grow
    monotonically with the code."""
    i = VARIANTS[name].interface
    b = cells_of(i).bias
    for code in range(i.id_dac.codes):
        assert b.id_line.units(code) == i.id_dac.units(code)
    for code in range(i.dib_dac.codes):
        want = 2 * i.dib * i.dib_dac.factor(code) / b.iunit
        assert abs(b.dib_line.units(code) - want) < 1e-6 * want
    imi = [b.im1_line.units(code) / b.im1_w_mult for code in range(i.imi_dac.codes)]
    want = [i.im1 * i.imi_dac.factor(code) / b.iunit / b.im1_w_mult for code in range(i.imi_dac.codes)]
    assert all(abs(a - w) < 1e-6 * w for a, w in zip(imi, want))
    assert all(x < y for x, y in zip(imi, imi[1:]))
    assert b.im1_units == round(want[i.imi_code])


def test_failed_build_leaves_nothing(tmp_path, monkeypatch):
    import ocpwgen.build as b

    def boom(_):
        raise RuntimeError("planted")
    monkeypatch.setattr(b, "subckts", boom)
    with pytest.raises(RuntimeError):
        b.build(VARIANTS["humidity"], tmp_path / "out")
    assert list(tmp_path.iterdir()) == []
