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
from ocpwgen.signoff import area_row, lef_area_mm2

AREA_MM2 = VARIANTS["humidity"].row("area").hi      # frozen spec row 'area' (humidity): 0.08


def _leaves(v):
    return [s for s in subckts(cells_of(VARIANTS[v].interface)) if not s.instances()]


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    need("klayout", "kit")
    from ocpwgen.build import build
    from ocpwgen.layout import run_drc_lvs
    OUT = tmp_path_factory.mktemp("test_build_layout")
    builds = {v: OUT / v for v in ("humidity", "mems", "touch")}
    for v, d in builds.items():
        build(VARIANTS[v], d)
    jobs = [("humidity", "top")]
    seen = set()
    for v in ("mems", "touch"):
        for s in _leaves(v):
            key = (builds[v] / "cdl" / f"{s.name}.cdl").read_text()
            if key in seen:          # same cell as in the other variant: checked once
                continue
            seen.add(key)
            jobs.append((v, s.name))
    tasks = [(k, v, c) for v, c in jobs for k in ("drc", "lvs")]
    tasks.sort(key=lambda t: t[2] != "top")

    res = run_drc_lvs((((k, v, c), k, str(builds[v] / "gds" / f"{c}.gds"),
                        str(builds[v] / "cdl" / f"{c}.cdl"), c, str(builds[v] / "verify" / c / k))
                       for k, v, c in tasks), max(2, min(8, os.cpu_count() or 2)))
    for r in res.values():
        print(r)
    return builds, res, jobs, OUT


def test_views_written(checks):
    builds, OUT = checks[0], checks[3]
    d = builds["humidity"]
    for s in subckts(cells_of(VARIANTS["humidity"].interface)):
        for sub, ext in (("gds", "gds"), ("lef", "lef"), ("cdl", "cdl"), ("spice", "spice")):
            assert (d / sub / f"{s.name}.{ext}").stat().st_size > 0, (sub, s.name)
    cdl = (d / "cdl" / "top.cdl").read_text()
    assert f".SUBCKT top {' '.join(TOP_PORTS)}\n" in cdl
    assert "ptap1" in cdl and "ntap1" in cdl
    assert "MACRO top" in (d / "lef" / "top.lef").read_text()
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
    """Planted fault (issue 7): SA1 wired straight-through in the CDL of the top; LVS of
    the true layout against it must fail."""
    from ocpwgen.faults import sa1_straight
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
