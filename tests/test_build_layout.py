"""`ocpwgen build` layout views: the humidity build writes gds/lef/cdl for every cell, its top
(hierarchical, every own cell compared, none black-boxed) is DRC clean (kit full deck,
--no_density) and LVS clean (deep), within the frozen area; the leaf cells of mems and touch
are DRC/LVS clean too.  Outputs under a pytest tmp_path_factory folder of this run.  A missing
klayout module or kit fails with one line (conftest.need)."""
from __future__ import annotations

import os

import pytest

from conftest import need
from ocpwgen import VARIANTS
from ocpwgen.cells import cells_of
from ocpwgen.netlist import TOP_PORTS, subckts
from faults.netlist import swap_ports
from ocpwgen.layout.ports import lef_pins
from ocpwgen.signoff import area_row, lef_area_mm2

AREA_MM2 = VARIANTS["humidity"].row("area").hi      # frozen spec row 'area' (humidity): 0.08


def _leaves(v):
    return [s for s in subckts(cells_of(VARIANTS[v].interface)) if not s.instances()]


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    """The three builds; the humidity top through verify_all (DRC, LVS, port order of its
    views), beside it DRC/LVS of the mems and touch leaves; then the two port swaps
    (tests/faults/netlist.py swap_ports): the top's IN1/IN2 in a copy of the build through
    verify_all, and cmp's INP/INM in the top's CDL through LVS."""
    need("klayout", "kit")
    from concurrent.futures import ThreadPoolExecutor
    import shutil
    from ocpwgen.build import build
    from ocpwgen.layout import run_drc_lvs, run_lvs, verify_all
    OUT = tmp_path_factory.mktemp("test_build_layout")
    builds = {v: OUT / v for v in ("humidity", "mems", "touch")}
    for v, d in builds.items():
        build(VARIANTS[v], d)
    jobs = []
    seen = set()
    for v in ("mems", "touch"):
        for s in _leaves(v):
            key = (builds[v] / "cdl" / f"{s.name}.cdl").read_text()
            if key in seen:          # same cell as in the other variant: checked once
                continue
            seen.add(key)
            jobs.append((v, s.name))
    tasks = [(k, v, c) for v, c in jobs for k in ("drc", "lvs")]
    n = max(1, min(8, len(os.sched_getaffinity(0))) - 1)
    with ThreadPoolExecutor(1) as pool:
        top = pool.submit(verify_all, builds["humidity"], ["top"], 2, False)
        res = run_drc_lvs((((k, v, c), k, str(builds[v] / "gds" / f"{c}.gds"),
                            str(builds[v] / "cdl" / f"{c}.cdl"), c, str(builds[v] / "verify" / c / k))
                           for k, v, c in tasks), n)
        ver = top.result()
    res[("drc", "humidity", "top")] = ver["top"].drc
    res[("lvs", "humidity", "top")] = ver["top"].lvs
    jobs.insert(0, ("humidity", "top"))
    d = builds["humidity"]
    cdl = (d / "cdl" / "top.cdl").read_text()
    swapped = OUT / "humidity_top_in1_in2"
    shutil.copytree(d, swapped, ignore=shutil.ignore_patterns("verify"))
    (swapped / "cdl" / "top.cdl").write_text(swap_ports(cdl, "top", "IN1", "IN2"))
    leaf = OUT / "top_cmp_inp_inm.cdl"
    leaf.write_text(swap_ports(cdl, "cmp", "INP", "INM"))
    with ThreadPoolExecutor(2) as pool:
        f_top = pool.submit(verify_all, swapped, ["top"], 2, False)
        f_leaf = pool.submit(run_lvs, str(d / "gds" / "top.gds"), str(leaf), "top",
                             str(OUT / "lvs_cmp_inp_inm"), False)
        swaps = {"top": f_top.result()["top"], "leaf": f_leaf.result()}
    for r in list(res.values()) + [swaps["top"], swaps["leaf"]]:
        print(r)
    return builds, res, jobs, OUT, ver, swaps


def test_views_written(checks):
    builds, OUT = checks[0], checks[3]
    d = builds["humidity"]
    for s in subckts(cells_of(VARIANTS["humidity"].interface)):
        for sub, ext in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"), ("spice", "spice")):
            assert (d / sub / f"{s.name}.{ext}").stat().st_size > 0, (sub, s.name)
    cdl = (d / "cdl" / "top.cdl").read_text()
    assert f".SUBCKT top {' '.join(TOP_PORTS)}\n" in cdl
    assert "ptap1" in cdl and "ntap1" in cdl
    lef = (d / "lef" / "top.lef").read_text()
    assert "MACRO top" in lef
    # the top's LEF pins, as a designer reads them: clock and trim words in, pulse and ramp
    # out, sensor pins and supplies both ways; the supplies marked POWER / GROUND
    dirs = dict(lef_pins(lef, "top"))
    assert [dirs[p] for p in ("CK", "TOS0", "CAL1", "P", "VS", "IN1", "IN2", "VDD", "VDDCA", "VSS")] \
        == ["INPUT"] * 3 + ["OUTPUT"] * 2 + ["INOUT"] * 5
    assert lef.count("USE POWER ;") == 2 and lef.count("USE GROUND ;") == 1
    assert not list(OUT.glob(".humidity.*")), "temporary build directory left behind"


def test_humidity_area(checks):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(checks[0]["humidity"] / "gds" / "top.gds"))
    b = ly.cell("top").bbox_per_layer(ly.layer(189, 0))
    area = b.width() * b.height() * 1e-12
    assert area <= AREA_MM2, f"humidity top {area:.4f} mm2 > {AREA_MM2}"
    # the signoff area row reads the LEF: its SIZE is the GDS prBoundary, and the row passes
    lef = lef_area_mm2((checks[0]["humidity"] / "lef" / "top.lef").read_text(), "top")
    assert lef == round(b.width() * ly.dbu * 1000) * round(b.height() * ly.dbu * 1000) / 1e12
    assert area_row(VARIANTS["humidity"], lef)["pass"] is True


def test_drc_clean(checks):
    bad = [str(r) for (k, v, c), r in checks[1].items() if k == "drc" and not r.clean]
    assert not bad, bad


def test_lvs_pass(checks):
    bad = [f"{r} {r.problems[:4]}" for (k, v, c), r in checks[1].items() if k == "lvs" and not r.match]
    assert not bad, bad


def test_top_not_black_boxed(checks):
    """Every own cell is compared: the top LVS holds the devices of all cells (bias alone has
    hundreds of unit fingers) and the layout and schematic device counts agree."""
    r = checks[1][("lvs", "humidity", "top")]
    assert r.match and r.layout_devices > 50 and r.layout_devices == r.schematic_devices


def test_sa1_straight_fails_lvs_against_the_true_schematic(checks, tmp_path):
    """Deliberate test bug: SA1 wired straight-through in the CDL of the top; LVS of
    the true layout against it must fail."""
    from faults.netlist import sa1_straight
    from ocpwgen.layout import run_lvs
    builds = checks[0]
    d = builds["humidity"]
    cdl = (d / "cdl" / "top.cdl").read_text()
    bad = tmp_path / "top_sa1.cdl"
    bad.write_text(sa1_straight(cdl))
    assert bad.read_text() != cdl
    r = run_lvs(str(d / "gds" / "top.gds"), str(bad), "top", str(tmp_path / "lvs"), verbose=False)
    print(r)
    assert not r.match


def test_unchanged_top_passes_verify_all(checks):
    """verify_all of the humidity top: DRC clean, LVS match and the ports of its CDL, SPICE,
    LEF and Verilog-A views in the generator's order."""
    c = checks[4]["top"]
    assert c.ok, str(c)
    assert c.lvs.reasons == [], c.lvs.reasons


def test_top_ports_swapped_fail_verify_all(checks):
    """Deliberate test bug: IN1 and IN2 swapped in the .SUBCKT line of a copy of the top's
    CDL. The kit's LVS pairs pins by name and matches; verify_all fails it on the port
    order, naming the CDL, while DRC stays clean."""
    c = checks[5]["top"]
    assert c.drc.clean, str(c.drc)
    assert not c.lvs.match and not c.ok
    assert any("cdl port" in q and "IN2" in q for q in c.lvs.reasons), c.lvs.reasons
    assert not any("the kit's comparison" in q for q in c.lvs.reasons), c.lvs.reasons


def test_leaf_ports_swapped_fail_lvs_at_the_top(checks):
    """Deliberate test bug: INP and INM swapped in cmp's .SUBCKT line inside the top's CDL:
    the comparator's inputs trade nets, and LVS of the unchanged top layout fails."""
    r = checks[5]["leaf"]
    assert not r.match and "the kit's comparison reported no match" in r.reasons, (r.reasons, r.problems[:6])
