"""Parasitic extraction (Magic, kit tech file): a lone cap_cmim extracts to its model value
with no spurious plate-to-substrate cap (kit issue #802); the humidity top extracts to a
netlist with the layout build's ports, the schematic's device totals and named sensitive
nets that ngspice accepts; the extracted top runs the checker's transfer bench at typ
(3 transients, about 5 minutes on one core each), its rows held against the list of unmet
figures. The same at three corners is `make long` (tests_long/); `ocpwgen signoff` runs
every bench post-layout. Outputs under each test's tmp_path."""
from __future__ import annotations

import os
import subprocess

import pytest

from conftest import built, need
from ocpwgen import unmet
from ocpwgen.extract import (SENSITIVE, build_schematic, cmim_check, device_totals,
                             extract, schematic_totals)
from ocpwgen.circuit import Cmim


def test_lone_cmim_matches_model(tmp_path):
    need("ngspice", "magic", "klayout", "kit")
    r = cmim_check(20.0, 20.0, tmp_path / "cmim")
    drawn = Cmim("c", "a", "b", 20.0, 20.0).value
    assert "cap_cmim" in r.device_line and "w=20u" in r.device_line and "l=20u" in r.device_line
    assert abs(r.model_c / drawn - 1) < 0.005, (r.model_c, drawn)
    # everything seen at the top plate (device + parasitics, bottom plate and substrate at 0)
    assert abs(r.extracted_c / r.model_c - 1) < 0.01, r
    # issue #802 would put ~the MIM value from a plate to the substrate
    assert r.c_top_sub < 0.01 * r.model_c, r
    assert r.c_bot_sub < 0.02 * r.model_c, r


@pytest.fixture(scope="module")
def humidity(tmp_path_factory):
    v, d = built(tmp_path_factory, "humidity")
    return v, d, extract(v, d)


def test_top_extraction_netlist(humidity):
    v, d, e = humidity
    sch = build_schematic(v, d)
    head = next(ln for ln in e.netlist.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[1:] == ["top", *sch["top"].ports]
    assert e.netlist.rstrip().endswith(".ends top")
    # same devices as the schematic: total W*m per (model, L), MIM area, resistor leff
    a, b = schematic_totals(v, d), device_totals(e.netlist)
    assert set(a) == set(b), (set(a) ^ set(b))
    for k in a:
        assert abs(b[k] / a[k] - 1) < 1e-3, (k, a[k], b[k])
    # sensitive nets carry their schematic names and some, not absurd, parasitic C
    for n in SENSITIVE:
        c = e.caps[n]
        assert 1e-15 < c.total < 2e-12, (n, c)
    assert e.n_caps > 0


def test_top_extraction_runs_in_ngspice(humidity, tmp_path):
    """Operating point of the extracted top in ngspice (typ): ngspice accepts every line."""
    from ocpwgen.ngspice import corners_of, ngspice_path, write_spiceinit
    v, d, e = humidity
    typ = corners_of(v.interface)["typ"]
    ports = e.ports
    conn = {"VDD": "vdd", "VDDCA": "vdd", "CK": "0"}
    deck = "\n".join(["* op of the extracted top", typ.lib_lines().rstrip(), e.netlist,
                      "VDD vdd 0 1.2",
                      "XTOP " + " ".join(conn.get(p, "0" if p == "VSS" else f"n_{p}") for p in ports) + " top",
                      *[f"R_{p} n_{p} 0 1g" for p in ports if p not in conn and p != "VSS"],
                      ".op", ".control", "run", "print i(VDD)", ".endc", ".end", ""])
    (tmp_path / "op.cir").write_text(deck)
    write_spiceinit(tmp_path)
    p = subprocess.run([ngspice_path(), "-b", "op.cir"], cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "PDK": "ihp-sg13g2"})
    log = p.stdout + p.stderr
    assert "i(vdd)" in log.lower(), log[-2000:]
    i = float(log.lower().split("i(vdd) =")[1].split()[0])
    assert -50e-6 < i < 0, i          # the whole front end draws a few uA from VDD


def test_post_layout_transfer(humidity, tmp_path):
    """The extracted top (Magic, coupling kept on the sensitive, clock and pulse nets) through
    the checker's transfer bench at typ, dC = 0, FS / 2 and FS (5 + 3 periods; three points,
    so that the end-point INL row measures something). Every width is measured; the
    post-layout sensitivity and offset lie inside the reach of the trim words (so `ocpwgen
    trim` can bring them to the table); every row passes or stands in the list of unmet
    figures (view extracted)."""
    from dataclasses import replace
    from ocpwgen.checker import SHORT, run_checks
    v, d, e = humidity
    i = v.interface
    form = replace(SHORT, corners=("typ",), n_points=3, benches=frozenset({"transfer"}))
    post = run_checks(v, tmp_path / "post", form, netlist=e.netlist, view="extracted")
    assert post["info"]["failed_runs"] == [], post["info"]["failed_runs"]
    rows = {r["name"]: r for r in post["rows"] if r["corner"] == "typ"}
    for r in rows.values():
        print(r["name"], r["view"], r["measured"], r["pass"])
    s_err = rows["sensitivity_untrimmed"]["measured"]          # % against eq. 6
    off = rows["offset_untrimmed"]["measured"] * 1e-15        # F, reading at dC = 0
    # trim reach: S scales with IMI / ID (eq. 6), the offset array moves the reading
    s_lo = i.id_dac.factor(0) / i.imi_dac.factor(i.imi_dac.codes - 1)
    s_hi = i.id_dac.factor(i.id_dac.codes - 1) / i.imi_dac.factor(0)
    assert 1 / s_hi < 1 + s_err / 100 < 1 / s_lo, (s_err, s_lo, s_hi)
    a = i.offset_array
    reach = (a.zero_reading + a.correction(0), a.zero_reading + a.correction(2 ** a.bits - 1))
    assert min(reach) < off < max(reach), (off, reach)
    new, stale = unmet.reconcile(v.name, post["rows"])
    assert not new and not stale, unmet.explain(new, stale)


# ---- coupling of switching nets onto the sensitive analog nets (layout/netclass.py) ----
COUPLE_SENSITIVE = ("IN1", "IN2", "IN1I", "VC1", "VC2", "VS")
COUPLE_SWITCHING = ("CK", "CKR", "CKRB", "C1", "C1B", "CH", "CHB", "P", "PB", "CMPO", "KICK")
MAGIC_UNIT_NM = 5          # a_X_Y# node names: position in Magic units (scale 1000 1 0.5)


def _digital_boxes(v, d):
    """Top-level boxes (nm) of every instance of a digital gate: a leaf cell whose nets other
    than the rails are all switching (netclass.py)."""
    import klayout.db as db
    from ocpwgen.cells import cells_of
    from ocpwgen.layout.netclass import net_classes
    from ocpwgen.netlist import subckts
    lib = {s.name: s for s in subckts(cells_of(v.interface))}
    cls = net_classes(lib)
    digital = {n for n, s in lib.items() if not s.instances() and cls[n]
               and all(c == "w" for k, c in cls[n].items() if k not in ("VDD", "VSS"))}
    ly = db.Layout()
    ly.read(str(d / "gds" / "top.gds"))
    top = ly.cell("top")
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        if it.inst_cell().name in digital:
            out.append(it.inst_cell().bbox().transformed(it.trans() * it.inst_trans()))
        it.next()
    return out, digital, lib


def _switching(name, boxes, digital, lib):
    if name in COUPLE_SWITCHING or name.startswith("logic_0."):
        return True
    parts = name.split(".")
    if any(p.rsplit("_", 1)[0] in digital for p in parts[:-1]):
        return True
    if name.startswith("a_") and name.endswith("#"):
        x, y = (int(t) * MAGIC_UNIT_NM for t in name[2:-1].split("_"))
        import klayout.db as db
        return any(b.contains(db.Point(x, y)) for b in boxes)
    return False


def _couplings(humidity):
    from ocpwgen.extract import net_caps
    v, d, e = humidity
    boxes, digital, lib = _digital_boxes(v, d)
    caps = net_caps(e.netlist, COUPLE_SENSITIVE)
    sw = {n: {k: c for k, c in caps[n].to.items() if _switching(k, boxes, digital, lib)}
          for n in COUPLE_SENSITIVE}
    return caps, sw


def test_switching_coupling_bounded(humidity):
    """Guard on today's layout: no switching net couples more than 2.5 fF onto a sensitive net
    (was up to 34.5 fF: IN2 - P, VC2 - CMPO 17.2 fF), and VC1 / VC2 see the same clock
    coupling within 0.5 fF. (2 fF until ab37db1; since then C1 - VC1 is 2.05 fF, C1 - VC2
    1.79, C1B 1.89 / 1.93: the chopper switches' own S/D next to their gates, common to
    VC1 and VC2, which the matching assertion holds.)"""
    caps, sw = _couplings(humidity)
    for n, d in sw.items():
        print(n, sorted(((k, round(c * 1e15, 2)) for k, c in d.items()), key=lambda t: -t[1])[:6])
    bad = {(n, k): round(c * 1e15, 2) for n, d in sw.items() for k, c in d.items() if c > 2.5e-15}
    assert not bad, bad
    for k in COUPLE_SWITCHING:
        a, b = caps["VC1"].to.get(k, 0.0), caps["VC2"].to.get(k, 0.0)
        assert abs(a - b) <= 0.5e-15, (k, a, b)


CMPO_CLOCK_FF = 2.0
CMPO_CLOCKS = ("CK", "CKR", "CKRB", "C1", "C1B", "CH", "CHB", "P", "PB", "KICK")


def cmpo_rows(to: dict, limit_ff: float = CMPO_CLOCK_FF, named: bool = True) -> list[dict]:
    """One layout row per clock or pulse net: its coupling onto CMPO, fF, held to the limit.
    named False (the extraction does not name CMPO): every row FAILs with no figure."""
    if not named:
        return [{"name": "cmpo_clock_coupling", "corner": k, "view": "layout", "measured": None,
                 "limit": f"<= {limit_ff:g} fF", "note": "CMPO not named in the extraction",
                 "pass": False} for k in CMPO_CLOCKS]
    return [{"name": "cmpo_clock_coupling", "corner": k, "view": "layout",
             "measured": to.get(k, 0.0) * 1e15, "limit": f"<= {limit_ff:g} fF",
             "pass": to.get(k, 0.0) * 1e15 <= limit_ff} for k in CMPO_CLOCKS]


def test_cmpo_rows_gate():
    assert cmpo_rows({"CKR": CMPO_CLOCK_FF * 1e-15})[1]["pass"] is True
    assert cmpo_rows({"CKR": CMPO_CLOCK_FF * 1.001e-15})[1]["pass"] is False
    # a named net with no coupling line to a clock has 0 fF to it; an unnamed net has no figure
    assert all(r["pass"] for r in cmpo_rows({}))
    assert not any(r["pass"] for r in cmpo_rows({}, named=False))
    assert all(r["measured"] is None for r in cmpo_rows({}, named=False))


def test_net_caps_tells_unnamed_nets():
    """Deliberate test input: a netlist that names VC1 but not VC2. VC2 gets no figure."""
    from ocpwgen.extract import net_caps
    text = ".subckt top VDD VSS\nC1 VC1 CK 1e-15\nX1 VC1 VSS VDD VSS sg13_lv_nmos w=1u l=1u\n.ends top\n"
    caps = net_caps(text, ("VC1", "VC2", "CK"))
    assert caps["VC1"].named and caps["CK"].named and not caps["VC2"].named
    assert caps["VC1"].to == {"CK": 1e-15}
    assert not net_caps("", ("VC1",))["VC1"].named


def test_clocks_keep_off_the_comparator_output(humidity):
    """CMPO ends the pulse when it falls: at most 2 fF from any clock or pulse net (CKRB - CMPO
    was 66 fF until ab37db1; bisecting the extracted netlist showed it was not what broke the
    post-layout transfer, but a clock edge on CMPO can end a pulse). A net that misses stands
    in the list of unmet figures (view layout, row cmpo_clock_coupling, corner = the net)."""
    from ocpwgen.extract import net_caps
    _, _, e = humidity
    cmpo = net_caps(e.netlist, ("CMPO",))["CMPO"]
    rows = cmpo_rows(cmpo.to, named=cmpo.named)
    print({r["corner"]: round(r["measured"], 2) for r in rows})
    new, stale = unmet.reconcile("humidity", rows)
    assert not new and not stale, unmet.explain(new, stale)


COUPLING_TARGET_FF = 0.5


def coupling_rows(sw: dict, target_ff: float = COUPLING_TARGET_FF,
                  named: dict | None = None) -> list[dict]:
    """One layout row per sensitive net: its largest coupling from a switching net, fF,
    held to the target. A net that `named` (net -> bool) marks as not named in the
    extraction FAILs with no figure."""
    out = []
    for n, d in sw.items():
        if named is not None and not named.get(n, False):
            out.append({"name": "switching_coupling", "corner": n, "view": "layout",
                        "measured": None, "limit": f"<= {target_ff:g} fF",
                        "note": f"{n} not named in the extraction", "pass": False})
            continue
        worst = max(d.values(), default=0.0) * 1e15
        out.append({"name": "switching_coupling", "corner": n, "view": "layout",
                    "measured": worst, "limit": f"<= {target_ff:g} fF", "pass": worst <= target_ff})
    return out


def test_coupling_rows_gate():
    at = {"VC1": {"C1": COUPLING_TARGET_FF * 1e-15}}
    assert coupling_rows(at)[0]["pass"] is True
    past = {"VC1": {"C1": COUPLING_TARGET_FF * 1e-15 * 1.001}}
    assert coupling_rows(past)[0]["pass"] is False
    # one net of two not named: that row alone FAILs, with no figure
    two = {"VC1": {"C1": 0.1e-15}, "VC2": {}}
    rows = coupling_rows(two, named={"VC1": True, "VC2": False})
    assert [r["pass"] for r in rows] == [True, False] and rows[1]["measured"] is None


def test_switching_coupling_target(humidity):
    """Target: every switching net couples at most 0.5 fF onto each sensitive net; a net
    that misses stands in the list of unmet figures (view layout, corner = the net)."""
    caps, sw = _couplings(humidity)
    rows = coupling_rows(sw, named={n: caps[n].named for n in sw})
    for r in rows:
        print(r["corner"], f"{r['measured']:.3f} fF", r["pass"])
    new, stale = unmet.reconcile("humidity", rows)
    assert not new and not stale, unmet.explain(new, stale)


def test_clocks_keep_off_the_current_amplifier_nodes(humidity):
    """ca's high-impedance nodes (Subckt.sensitive: mirror gates, cascode outputs, CMFB and
    bias gates) are named in the extraction and see at most 1 fF from any clock or pulse net.
    Before ab37db1: CH - X2 11 fF (the loop saturated post-layout), CH - o17 / CHB - o18
    10 fF (12 mV steps of VC1 - VC2 at every chopper edge)."""
    from ocpwgen.cells import cells_of
    from ocpwgen.extract import net_caps
    from ocpwgen.netlist import ca
    v, _, e = humidity
    nets = [f"ca_0.{n}" for n in ca(cells_of(v.interface).ca).sensitive]
    caps = net_caps(e.netlist, nets)
    clocks = ("CK", "CKR", "CKRB", "C1", "C1B", "P", "PB", "KICK", "CMPO")
    for n in nets:
        assert caps[n].named, f"{n} not named in the extracted netlist"
    worst = {(n, k): round(c * 1e15, 3) for n in nets for k, c in caps[n].to.items()
             if k in clocks and c > 1e-15}
    print({n: max((round(c * 1e15, 2) for k, c in caps[n].to.items() if k in clocks), default=0)
           for n in nets})
    assert not worst, worst


def test_floating_conductor_is_eliminated():
    """A net that only C lines touch (floating metal) is removed by star-mesh: the series
    coupling between its neighbours stays, the node goes (it made the fast-corner operating
    point singular)."""
    from ocpwgen.extract import drop_floating, spice_value
    text = "\n".join(["X1 A B VSS VSS sg13_lv_nmos w=1u l=1u", "C1 F A 2f", "C2 F B 2f",
                      "C3 F VSS 4f", "C4 A B 1f", ""])
    out, fl = drop_floating(text, ("A", "B"))
    assert fl == ["F"]
    assert " F " not in out and "C4 A B 1f" in out
    caps = {tuple(ln.split()[1:3]): spice_value(ln.split()[3]) for ln in out.splitlines()
            if ln.startswith("Cfl")}
    assert abs(caps[("A", "B")] - 0.5e-15) < 1e-21          # 2 * 2 / 8 fF
    assert abs(caps[("A", "VSS")] - 1e-15) < 1e-21          # 2 * 4 / 8 fF
    assert abs(caps[("B", "VSS")] - 1e-15) < 1e-21
    assert drop_floating(text.replace("C3 F VSS 4f", "X2 F VSS VSS VSS sg13_lv_nmos w=1u l=1u"),
                         ("A", "B"))[1] == []
