"""Every layout gate tested on both sides of its limit, with the limits read from the kit:

- DRC (kit full deck, --no_density): a Metal1 gap and a MIM gap one grid step below the rule
  (M1.b, MIM.b) fail that rule; the same gaps exactly at the rule leave the whole deck clean.
  The rule values and the 5 nm grid come from the kit's DRC decks (layout.kit.kit_rule_um,
  layout.kit.kit_grid_um), and the gap in each written GDS is measured, not assumed.
- LVS (kit deck, deep): one device's W one grid step off, either way (an NMOS W, a cmim w),
  fails against the unmodified CDL, on that device's W; the unmodified cells pass.
- area: a top boundary just over the variant's area limit (one LEF step, 1 nm, and one grid
  step) fails the area row; exactly at the limit passes (signoff.lef_area_mm2 / area_row,
  which signoff.layout_rows uses); lef_area_mm2 agrees with the GDS prBoundary of drawn cells.

Outputs under pytest's tmp_path. A missing klayout module or kit fails with one line."""
from __future__ import annotations


import pytest

from conftest import need
from ocpwgen.circuit import Cmim, Inst, Mos, Subckt
from ocpwgen.signoff import area_row, lef_area_mm2, layout_rows
from ocpwgen.spec import VARIANTS

LEF_STEP_NM = 1        # LEF SIZE is written with 3 decimals in um


def mirror():
    return Subckt("gmirror", ("VSS", "IREF", "IOUT"),
                  (Mos("M1", "IREF", "IREF", "VSS", "VSS", "n", 2, 2),
                   Mos("M2", "IOUT", "IREF", "VSS", "VSS", "n", 2, 2)))


def cpair():
    return Subckt("gcpair", ("P1", "P2", "CM"),
                  (Cmim("C1", "P1", "CM", 12, 12), Cmim("C2", "P2", "CM", 12, 12)))


def buf():
    """Two levels (the LEF holds one MACRO per cell): a buffer of two inverters."""
    inv = Subckt("ginv", ("VDD", "VSS", "A", "Y"),
                 (Mos("MN", "Y", "A", "VSS", "VSS", "n", 0.5, 0.13),
                  Mos("MP", "Y", "A", "VDD", "VDD", "p", 1.0, 0.13)))
    top = Subckt("gbuf", ("VDD", "VSS", "A", "Y"),
                 (Inst("I1", "ginv", ("VDD", "VSS", "A", "m")), Inst("I2", "ginv", ("VDD", "VSS", "m", "Y"))))
    return top, {"ginv": inv}


# (cell, device, sign): one device's W one grid step off; ng = m = 1, so the drawn W moves by
# exactly one step
L_FAULTS = [("gmirror", "M1", 1), ("gmirror", "M1", -1)]
DRC_ALSO = ("gmirror", "M1", 1)     # one W and one L case also through DRC (about 40 s each)
W_FAULTS = [("gmirror", "M1", +1), ("gmirror", "M1", -1), ("gcpair", "C1", +1), ("gcpair", "C1", -1)]


@pytest.fixture(scope="module")
def kit():
    need("klayout", "kit")
    from ocpwgen.layout.kit import kit_grid_um, kit_rule_um
    return {"grid": kit_grid_um(), "M1.b": kit_rule_um("M1.b"), "MIM.b": kit_rule_um("MIM.b")}


@pytest.fixture(scope="module")
def gates(kit, tmp_path_factory):
    """Draw the cells, plant the gaps and W changes, run every DRC/LVS on 2 workers."""
    from ocpwgen import layout
    from faults import layout as faults
    out = tmp_path_factory.mktemp("gates")
    sc = {"gmirror": mirror(), "gcpair": cpair()}
    drawn = {n: layout.draw(s, {}, str(out / "cells")) for n, s in sc.items()}
    grid = kit["grid"]
    gaps, jobs = {}, []
    for rule, plant, base in (("M1.b", faults.m1_gap, drawn["gmirror"]),
                              ("MIM.b", faults.mim_cut, drawn["gcpair"])):
        for side, steps in (("at", 0), ("below", -1)):
            g = round(kit[rule] + steps * grid, 6)
            gds = plant(base.gds, str(out / f"{rule}_{side}.gds"), base.cell, g)
            gaps[(rule, side)] = (g, gds, base)
            jobs.append(("drc", (rule, side), gds, None, base.cell))
    for n, r in drawn.items():
        jobs.append(("lvs", (n, "unmodified"), r.gds, r.cdl_path, n))
    for n, dev, sign in W_FAULTS:
        bad = layout.draw(faults.missize(sc[n], dev, dw_um=sign * grid), {},
                          str(out / f"w_{n}_{dev}_{sign:+d}"))
        jobs.append(("lvs", (n, dev, sign), bad.gds, drawn[n].cdl_path, n))
        if (n, dev, sign) == DRC_ALSO:       # the damage is LVS's alone: DRC stays clean
            jobs.append(("drc", (n, dev, "W", sign), bad.gds, None, n))
    for n, dev, sign in L_FAULTS:
        bad = layout.draw(faults.missize(sc[n], dev, dl_um=sign * grid), {},
                          str(out / f"l_{n}_{dev}_{sign:+d}"))
        jobs.append(("lvs", (n, dev, "L", sign), bad.gds, drawn[n].cdl_path, n))
        if (n, dev, sign) == DRC_ALSO:
            jobs.append(("drc", (n, dev, "L", sign), bad.gds, None, n))

    res = layout.run_drc_lvs((((k, key), k, g, c, cell, str(out / f"{k}_{'_'.join(map(str, key))}"))
                              for k, key, g, c, cell in jobs), 2)
    for k, v in res.items():
        print(k, v)
    return {"drawn": drawn, "gaps": gaps, "res": res, "sc": sc, "grid": grid}


# --- the kit's values -----------------------------------------------------------------------

def test_rule_values_from_the_kit(kit):
    """The values are the kit's (read, not typed): on the grid and of the kind of a space rule."""
    grid = kit["grid"]
    assert 0 < grid < 0.1
    from ocpwgen.layout.kit import kit_rule_sources
    for rule in ("M1.b", "MIM.b"):
        v = kit[rule]
        assert 0 < v < 10, (rule, v)
        assert abs(v / grid - round(v / grid)) < 1e-9, f"{rule} {v} um is off the {grid} um grid"
        src = kit_rule_sources(rule)
        assert any(k.split(" ")[0].endswith(".drc") for k in src), src   # a deck checks it
        print(f"\n{rule} {v} um: {src}")
    print(f"kit grid {grid} um")


def test_off_grid_requests_refused(gates):
    from faults import layout as faults
    base = gates["drawn"]["gmirror"]
    half = gates["gaps"][("M1.b", "at")][0] + 0.5 * gates["grid"]
    with pytest.raises(ValueError):
        faults.m1_gap(base.gds, base.gds + ".x.gds", base.cell, half)
    with pytest.raises(ValueError):
        faults.missize(mirror(), "M1", dw_um=0.5 * gates["grid"])


# --- DRC ------------------------------------------------------------------------------------

def _region(gds, cell, ld):
    """(layout, merged flat copy of layer ld of `cell`); keep the layout while the region is used."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    reg = db.Region()
    reg.insert(ly.cell(cell).begin_shapes_rec(ly.layer(*ld)))
    return ly, reg.merged()


def _spacings(a, b, below):
    """Distances (dbu) between facing edges of regions a and b closer than `below`."""
    return sorted(ep.distance() for ep in a.separation_check(b, below).each())


@pytest.mark.parametrize("side", ["at", "below"])
def test_m1_gap_geometry(gates, side):
    """The piece m1_gap adds sits exactly the requested gap from the cell's Metal1."""
    from ocpwgen.layout.kit import L
    g_um, gds, base = gates["gaps"][("M1.b", side)]
    ly, old = _region(base.gds, base.cell, L["Metal1"])
    ly2, new = _region(gds, base.cell, L["Metal1"])
    g = round(g_um / ly.dbu)
    piece = new - old
    assert piece.count() == 1 and (old - new).is_empty()
    assert not _spacings(piece, old, g), "closer than requested"
    assert _spacings(piece, old, g + 1)[0] == g


@pytest.mark.parametrize("side", ["at", "below"])
def test_mim_gap_geometry(gates, side):
    """mim_cut splits one plate into two pieces exactly the requested gap apart, and removes
    nothing but the slot (gap x plate height)."""
    import klayout.db as db
    from ocpwgen.layout.kit import L
    g_um, gds, base = gates["gaps"][("MIM.b", side)]
    ly, old = _region(base.gds, base.cell, L["MIM"])
    ly2, new = _region(gds, base.cell, L["MIM"])
    g = round(g_um / ly.dbu)
    plate = min(old.each(), key=lambda p: p.bbox().left)
    pieces = list(new.interacting(db.Region(plate)).each())
    assert len(pieces) == 2 and new.count() == old.count() + 1
    a, b = db.Region(pieces[0]), db.Region(pieces[1])
    assert not _spacings(a, b, g), "closer than requested"
    assert _spacings(a, b, g + 1)[0] == g
    assert old.area() - new.area() == g * plate.bbox().height()


@pytest.mark.parametrize("rule", ["M1.b", "MIM.b"])
def test_drc_gap_at_rule_clean(gates, rule):
    r = gates["res"][("drc", (rule, "at"))]
    assert r.counts.get(rule, 0) == 0, f"{rule} gap at the rule flagged: {r.counts}"
    assert r.clean, f"{rule} gap at the rule: full deck not clean: {r.counts}"


@pytest.mark.parametrize("rule", ["M1.b", "MIM.b"])
def test_drc_gap_one_step_below_fails(gates, rule):
    r = gates["res"][("drc", (rule, "below"))]
    assert r.counts.get(rule, 0) > 0, f"{rule} gap one grid step below the rule not flagged: {r.counts}"


# --- LVS ------------------------------------------------------------------------------------

def _device_pairs(lvsdb):
    """[(layout {param: value}, schematic {param: value}, status)] of the top circuit pair."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()

    def ps(d):
        return None if d is None else {p.name: d.parameter(p.name)
                                       for p in d.device_class().parameter_definitions()}
    out = []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            out.append((ps(dp.first()), ps(dp.second()), dp.status()))
    return out


@pytest.mark.parametrize("cell", ["gmirror", "gcpair"])
def test_lvs_unmodified_pass(gates, cell):
    import klayout.db as db
    r = gates["res"][("lvs", (cell, "unmodified"))]
    assert r.match, r.problems[:6]
    pairs = _device_pairs(r.lvsdb)
    assert pairs and all(s == db.NetlistCrossReference.Match for _, _, s in pairs)


@pytest.mark.parametrize("cell,device,sign", W_FAULTS)
def test_lvs_w_one_grid_step_fails(gates, kit, cell, device, sign):
    """Fails, and on the changed device: its extracted W (w for a cmim) is one grid step off
    the schematic's and that pair is not a clean match."""
    import klayout.db as db
    r = gates["res"][("lvs", (cell, device, sign))]
    assert not r.match, f"{cell} {device} W {sign:+d} grid step passes LVS"
    key = "w" if cell == "gcpair" else "W"
    grid = kit["grid"]
    hit = [(a, b, s) for a, b, s in _device_pairs(r.lvsdb)
           if a and b and key in a and abs(a[key] - b[key] - sign * grid) < 1e-6]
    assert len(hit) == 1, _device_pairs(r.lvsdb)
    assert hit[0][2] != db.NetlistCrossReference.Match


def test_lvs_tolerance_read_from_the_kit():
    """The kit's LVS setup declares its tolerances per device class (read from its rule
    decks): the inductor's 5 % and the diode's 1 % are there, the MOS (mos4) and MIM classes
    declare none, so their W and L compare exactly: one grid step is just past the
    tolerance and the unchanged cell (test_lvs_unmodified_pass) is the twin just inside it."""
    need("kit")
    from ocpwgen.layout.kit import lvs_tolerances
    tol = lvs_tolerances()
    assert tol["DeviceCustomInd"]["w"] == (0.0, 0.05) and tol["EnDiode"]["A"] == (0.0, 0.01)
    assert "DeviceCustomMIM" not in tol
    assert not any("mos" in c.lower() for c in tol), tol


@pytest.mark.parametrize("what", ["W", "L"])
def test_missized_device_is_drc_clean(gates, what):
    """The W and the L one grid step past the LVS tolerance are DRC clean: LVS alone
    catches them."""
    n, dev, sign = DRC_ALSO
    r = gates["res"][("drc", (n, dev, what, sign))]
    assert r.clean, str(r)


@pytest.mark.parametrize("cell,device,sign", L_FAULTS)
def test_lvs_l_one_grid_step_fails(gates, kit, cell, device, sign):
    """One MOS L one grid step off fails LVS, on that device: its extracted L is one grid
    step off the schematic's and the pair is not a clean match."""
    import klayout.db as db
    r = gates["res"][("lvs", (cell, device, "L", sign))]
    assert not r.match, f"{cell} {device} L {sign:+d} grid step passes LVS"
    grid = kit["grid"]
    hit = [(a, b, s) for a, b, s in _device_pairs(r.lvsdb)
           if a and b and "L" in a and abs(a["L"] - b["L"] - sign * grid) < 1e-6]
    assert len(hit) == 1, _device_pairs(r.lvsdb)
    assert hit[0][2] != db.NetlistCrossReference.Match


# --- area -----------------------------------------------------------------------------------

def _lef(w_nm, h_nm, name="top"):
    return (f"VERSION 5.8 ;\nMACRO {name}\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n"
            f"  SIZE {w_nm / 1000:.3f} BY {h_nm / 1000:.3f} ;\nEND {name}\nEND LIBRARY\n")


def _at_limit(limit_mm2):
    """(w, h) in nm, on the 5 nm grid, with w * h exactly the limit."""
    a = round(limit_mm2 * 1e12)
    for w in range(400_000, 100_000, -5):
        if a % w == 0 and (a // w) % 5 == 0:
            return w, a // w
    raise AssertionError(f"no grid boundary of exactly {limit_mm2} mm2")


@pytest.mark.parametrize("variant", sorted(VARIANTS))
@pytest.mark.parametrize("step_nm", [LEF_STEP_NM, 5])
def test_area_gate(variant, step_nm):
    v = VARIANTS[variant]
    limit = v.row("area").hi
    w, h = _at_limit(limit)
    at = lef_area_mm2(_lef(w, h))
    assert at == limit
    row = area_row(v, at)
    assert row["pass"] is True and row["measured"] == limit and row["name"] == "area"
    for ww, hh in ((w, h + step_nm), (w + step_nm, h)):
        over = lef_area_mm2(_lef(ww, hh))
        assert over > limit
        assert area_row(v, over)["pass"] is False, (variant, ww, hh, over)


def test_area_missing_fails():
    v = VARIANTS["humidity"]
    assert lef_area_mm2("VERSION 5.8 ;\nEND LIBRARY\n") is None
    assert lef_area_mm2("MACRO top\n  CLASS BLOCK ;\nEND top\n") is None
    row = area_row(v, None)
    assert row["pass"] is False and row["measured"] is None


def test_lef_area_picks_the_macro():
    text = _lef(100_000, 100_000, "child") + _lef(200_000, 400_000, "top")
    assert lef_area_mm2(text, "top") == 0.08
    assert lef_area_mm2(text, "child") == 0.01
    assert lef_area_mm2(text) == 0.01           # the first MACRO
    assert lef_area_mm2(text, "none") is None


def test_layout_rows_area_gate(tmp_path, monkeypatch):
    """signoff.layout_rows puts the top LEF through these functions: over fails, at passes."""
    need("klayout")
    import ocpwgen.layout
    monkeypatch.setattr(ocpwgen.layout, "verify_all", lambda out: {})
    v = VARIANTS["humidity"]
    w, h = _at_limit(v.row("area").hi)
    (tmp_path / "lef").mkdir()
    for hh, ok in ((h, True), (h + 5, False)):
        (tmp_path / "lef" / "top.lef").write_text(_lef(w, hh))
        rows = layout_rows(v, tmp_path)
        area = [r for r in rows if r["name"] == "area"]
        assert len(area) == 1 and area[0]["pass"] is ok, rows
        # no cell checked (verify_all stood in by an empty result): a FAIL row, not a pass
        assert [r["pass"] for r in rows if r["name"] != "area"] == [False], rows


def _pr_boundary_mm2(gds, cell):
    import klayout.db as db
    from ocpwgen.layout.kit import L
    ly = db.Layout()
    ly.read(gds)
    b = ly.cell(cell).bbox_per_layer(ly.layer(*L["prBoundary"]))
    assert not b.empty()
    return round(b.width() * ly.dbu * 1000) * round(b.height() * ly.dbu * 1000) / 1e12


def test_lef_area_matches_gds_boundary(gates, tmp_path):
    from ocpwgen import layout
    top, lib = buf()
    cells = list(gates["drawn"].values()) + [layout.draw(top, lib, str(tmp_path))]
    for r in cells:
        a = lef_area_mm2(r.lef, r.cell)
        assert a is not None and a == _pr_boundary_mm2(r.gds, r.cell), r.cell
        assert abs(a - r.area * 1e-6) < 1e-12, (r.cell, a, r.area)
    assert lef_area_mm2(cells[-1].lef, "ginv") != lef_area_mm2(cells[-1].lef, "gbuf")
