"""Layout generator: demo cells drawn from ocpwgen.circuit objects must be DRC clean (kit full
deck, --no_density) and LVS clean (kit deck, deep), and the deliberate test faults of
tests/faults/layout.py, applied to copies, must be caught.

All cells are drawn serially (kit PCells are not thread-safe), then every DRC/LVS job runs in
a thread pool.  Outputs go to a pytest tmp_path_factory folder of this run.  A missing klayout
module or kit fails with one line (conftest.need).  The gates on both sides of each rule (gap
at / one grid step below M1.b and MIM.b, W one grid step off) are in test_gates_layout.py."""
from __future__ import annotations

import os

import pytest

from conftest import need
from ocpwgen.circuit import Cmim, Inst, Mos, Res, Subckt


def n(name, d, g, s, w, l, ng=1, m=1):
    return Mos(name, d, g, s, "VSS", "n", w, l, ng, m)


def p(name, d, g, s, w, l, ng=1, m=1):
    return Mos(name, d, g, s, "VDD", "p", w, l, ng, m)


def inv(name="inv"):
    return Subckt(name, ("VDD", "VSS", "A", "Y"),
                  (n("MN", "Y", "A", "VSS", 0.5, 0.13), p("MP", "Y", "A", "VDD", 1.0, 0.13)))


def mirror():
    return Subckt("mirror", ("VSS", "IREF", "IOUT"),
                  (n("M1", "IREF", "IREF", "VSS", 2, 2), n("M2", "IOUT", "IREF", "VSS", 2, 2, m=2)))


def tgate():
    return Subckt("tgate", ("VDD", "VSS", "A", "B", "EN"),
                  (p("MPI", "ENB", "EN", "VDD", 1, 0.13), n("MNI", "ENB", "EN", "VSS", 0.5, 0.13),
                   p("MPT", "B", "ENB", "A", 2, 0.13), n("MNT", "B", "EN", "A", 1, 0.13)))


def nand2():
    return Subckt("nand2", ("VDD", "VSS", "A", "B", "Y"),
                  (p("MPA", "Y", "A", "VDD", 1, 0.13), p("MPB", "Y", "B", "VDD", 1, 0.13),
                   n("MNA", "Y", "A", "X1", 1, 0.13), n("MNB", "X1", "B", "VSS", 1, 0.13)))


def cpair():
    return Subckt("cpair", ("P1", "P2", "CM"),
                  (Cmim("C1", "P1", "CM", 12, 12), Cmim("C2", "P2", "CM", 12, 12)))


def mixed():
    """Inverter with a load cap and a Miller cap (MOS + cmim in one cell), 2-finger PMOS."""
    return Subckt("mixcap", ("VDD", "VSS", "IN", "OUT"),
                  (p("MP", "OUT", "IN", "VDD", 1, 0.5, ng=2), n("MN", "OUT", "IN", "VSS", 1, 0.5),
                   Cmim("CL", "OUT", "VSS", 8, 8), Cmim("CF", "IN", "OUT", 6, 6)))


def rcell():
    """rhigh meander (Subckt l = total length; drawn as b+1 segments) + NMOS."""
    return Subckt("rcell", ("VSS", "A", "B"),
                  (Res("R1", "A", "B", "VSS", "rhigh", 1.0, 60.0), n("MN", "B", "A", "VSS", 1, 1)))


def hier():
    """2 levels: hier2 = buf2 (2 x inv) + nand2 + its own keeper device."""
    buf = Subckt("buf2", ("VDD", "VSS", "A", "Y"),
                 (Inst("I1", "inv", ("VDD", "VSS", "A", "m")), Inst("I2", "inv", ("VDD", "VSS", "m", "Y"))))
    top = Subckt("hier2", ("VDD", "VSS", "A", "B", "Y"),
                 (Inst("B1", "buf2", ("VDD", "VSS", "A", "x")),
                  Inst("N1", "nand2", ("VDD", "VSS", "x", "B", "Y")),
                  n("MK", "Y", "B", "VSS", 0.5, 0.13)))
    return top, {"inv": inv(), "buf2": buf, "nand2": nand2()}


CELLS = [(inv(), {}), (mirror(), {}), (tgate(), {}), (nand2(), {}), (cpair(), {}), (mixed(), {}),
         (rcell(), {}), hier()]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    need("klayout", "kit")
    from ocpwgen import layout
    from faults import layout as faults
    OUT = tmp_path_factory.mktemp("test_layout")
    drawn = {sc.name: layout.draw(sc, lib, str(OUT)) for sc, lib in CELLS}
    jobs = []
    for r in drawn.values():
        jobs.append(("drc", r.cell, r.gds, None, r.cell))
        jobs.append(("lvs", r.cell, r.gds, r.cdl_path, r.cell))
    # deliberate test faults (tests/faults/layout.py), on copies
    fd = OUT / "faults"
    fd.mkdir(exist_ok=True)
    mir, cap, na = drawn["mirror"], drawn["cpair"], drawn["nand2"]
    jobs.append(("drc", "f_m1_gap", faults.m1_gap(mir.gds, str(fd / "m1_gap.gds"), "mirror"), None, "mirror"))
    jobs.append(("drc", "f_mim_gap", faults.mim_cut(cap.gds, str(fd / "mim_gap.gds"), "cpair"), None, "cpair"))
    bad = layout.draw(faults.missize(mirror(), "M2", 1.5), {}, str(fd / "missized"))
    jobs.append(("lvs", "f_missized", bad.gds, mir.cdl_path, "mirror"))
    jobs.append(("lvs", "f_open", faults.open_net(na.gds, str(fd / "open.gds"), "nand2", "Y"),
                 na.cdl_path, "nand2"))
    jobs.append(("lvs", "f_short", faults.short_nets(mir.gds, str(fd / "short.gds"), "mirror", "IREF", "IOUT"),
                 mir.cdl_path, "mirror"))
    jobs.append(("lvs", "f_labels", faults.swap_labels(mir.gds, str(fd / "labels.gds"), "mirror", "IREF", "IOUT"),
                 mir.cdl_path, "mirror"))

    res = layout.run_drc_lvs((((k, t), k, g, c, cell, str(OUT / f"{k}_{t}"))
                              for k, t, g, c, cell in jobs), max(2, min(4, os.cpu_count() or 2)))
    for k, v in res.items():
        print(v)
    return drawn, res


NAMES = [sc.name for sc, _ in CELLS]


@pytest.mark.parametrize("cell", NAMES)
def test_drc_clean(results, cell):
    r = results[1][("drc", cell)]
    assert r.clean, f"{cell}: {r.counts}"


@pytest.mark.parametrize("cell", NAMES)
def test_lvs_pass(results, cell):
    r = results[1][("lvs", cell)]
    assert r.match, f"{cell}: {r.problems[:6]}"


def test_outputs(results):
    drawn = results[0]
    h = drawn["hier2"]
    assert ".SUBCKT inv VDD VSS A Y sub!" in h.cdl and "XB1 VDD VSS A x sub! buf2" in h.cdl
    assert "MACRO hier2" in h.lef and "PIN VDD" in h.lef
    m = drawn["mixcap"]
    assert "CL OUT VSS cap_cmim w=8u l=8u m=1" in m.cdl
    assert "MP OUT IN VDD vdd_well sg13_lv_pmos W=2u L=0.5u ng=2 m=1" in m.cdl
    for r in drawn.values():
        assert r.area > 0 and os.path.exists(r.gds)


def test_fault_m1_gap(results):
    assert "M1.b" in results[1][("drc", "f_m1_gap")].counts


def test_fault_mim_gap(results):
    assert "MIM.b" in results[1][("drc", "f_mim_gap")].counts


@pytest.mark.parametrize("tag", ["f_missized", "f_open", "f_short", "f_labels"])
def test_fault_lvs(results, tag):
    r = results[1][("lvs", tag)]
    assert not r.match and r.problems
