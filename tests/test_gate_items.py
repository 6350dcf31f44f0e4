"""Gates that judge several items at once: the checker's rows over corners, in1/in2, trim
temperatures, drift temperatures, Monte Carlo seeds, clock edges and races; the switching
coupling over nets; the port order over ports; LVS over devices and pins; DRC over rule
categories; the layout rows over cells; the Verilog-A model rows over corners and periods;
the list of unmet figures over rows. In each case one item sits just past its limit (or has
no figure) while every other item passes: the gate fails and its output names that item;
the same data with that item just inside the limit passes. The item is planted once at the
first and once at the last position. Synthetic inputs only: ngspice, the kit's DRC/LVS
scripts and the model runs are replaced by stand-ins (no simulator or kit tool runs here);
the limits are the specification's (VARIANTS["humidity"].row) or the gate's own constant."""
from __future__ import annotations

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ocpwgen import VARIANTS, pins, unmet
from ocpwgen import benches as bn
from ocpwgen import checker as ck
from ocpwgen import veriloga as va
from ocpwgen.checker import FULL, SHORT, Figure, all_pass, evaluate
from ocpwgen.layout import verify as vf
from ocpwgen.layout.ports import port_problems
from ocpwgen.netlist import TOP_PORTS
from ocpwgen.ngspice import RunResult, corners_of
from test_extract import (CMPO_CLOCK_FF, CMPO_CLOCKS, COUPLE_SENSITIVE, COUPLE_SWITCHING,
                          COUPLING_TARGET_FF, cmpo_rows, coupling_rows)
from test_gate_inputs import MATCH_LOG, drc, fake_benches, lvs, lyrdb
from test_veriloga import LIMIT_PCT_FS, model_rows

V = VARIANTS["humidity"]
POS = ("first", "last")
ABSENT = object()          # the item has no figure at all (no Figure for it)
REL = 1e-9                 # "just" past / inside, for figures the gate derives (fF, %FS, gate delays)


def _pick(items, pos):
    return items[0] if pos == "first" else items[-1]


def _good(lo, hi):
    """A figure well inside the limits."""
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return hi / 2 if hi is not None else 2 * lo


def _past(lim, side):
    return math.nextafter(lim, -math.inf if side == "lo" else math.inf)


def _inside(lim, side):
    return math.nextafter(lim, math.inf if side == "lo" else -math.inf)


def _kinds(lo, hi, absent=True):
    """The terms of a row's verdict: each side of its limit, no figure, NaN, no row at all."""
    return ([s for s, lim in (("lo", lo), ("hi", hi)) if lim is not None] + ["None", "NaN"]
            + (["absent"] if absent else []))


def _values(lo, hi, kind):
    """(the planted figure just past, the same item just inside)."""
    side = kind if kind in ("lo", "hi") else ("hi" if hi is not None else "lo")
    lim = hi if side == "hi" else lo
    bad = {"lo": _past(lo, "lo") if lo is not None else None,
           "hi": _past(hi, "hi") if hi is not None else None,
           "None": None, "NaN": math.nan, "absent": ABSENT}[kind]
    return bad, _inside(lim, side)


def _figs(name, items, bad_item, value, good):
    return [Figure(name, c, value if c == bad_item else good) for c in items
            if not (c == bad_item and value is ABSENT)]


def _rows(name, figs, form):
    return [r for r in evaluate(V, figs, form, None) if r["name"] == name]


def _fails_naming(rows, item, where=""):
    failing = [r["corner"] for r in rows if r["pass"] is False]
    assert not all_pass(rows), f"{where}: the gate passes"
    assert failing == [item], f"{where}: failing items {failing}, the planted one is {item}"


def _all_pass(rows, n, where=""):
    assert len(rows) == n and all(r["pass"] is True for r in rows), (where, rows)
    assert all_pass(rows)


def _bench_form(row, base=FULL):
    return replace(base, benches=frozenset({ck.bench_of(V, row)}))


def _row_over_items(name, items, form, lo, hi, pos, kind):
    bad_item = _pick(items, pos)
    bad, inside = _values(lo, hi, kind)
    good = _good(lo, hi)
    where = f"{name} at {bad_item} = {bad if bad is not ABSENT else 'no figure'}"
    _fails_naming(_rows(name, _figs(name, items, bad_item, bad, good), form), bad_item, where)
    _all_pass(_rows(name, _figs(name, items, bad_item, inside, good), form), len(items), where)


# ---- 1. the checker's rows over the corners typ / slow / fast -------------------------------

CORNER_ROWS = [r.name for r in V.spec
               if r.at == "all" and r.bench in FULL.benches - {"parasitic", "drift", "trim"}]
EXTRA_CORNER_ROWS = ("loop_regulates", "resolution_vs_noise")


def test_corner_rows_are_the_tables():
    """The rows tested over corners are the table's rows held at every corner of the form."""
    assert {"total_current", "ca_current", "inl", "resolution", "reference_span_onchip"} <= set(CORNER_ROWS)
    for n in CORNER_ROWS:
        assert unmet.row_corners(V, V.row(n), FULL) == list(FULL.corners)


@pytest.mark.parametrize("name,pos,kind", [
    (n, p, k) for n in CORNER_ROWS for p in POS for k in _kinds(V.row(n).lo, V.row(n).hi)])
def test_spec_row_one_corner(name, pos, kind):
    """A table row with one corner past its limit or without a figure fails there alone."""
    sr = V.row(name)
    _row_over_items(name, list(FULL.corners), _bench_form(name), sr.lo, sr.hi, pos, kind)


@pytest.mark.parametrize("name,pos,kind", [
    (n, p, k) for n in EXTRA_CORNER_ROWS for p in POS
    for k in _kinds(*ck.EXTRA_BOUNDS[n], absent=False)])
def test_checker_rule_one_corner(name, pos, kind):
    """A checker rule (checker.EXTRA_BOUNDS) with one corner past its bound fails there alone."""
    lo, hi = ck.EXTRA_BOUNDS[name]
    _row_over_items(name, list(FULL.corners), _bench_form(name), lo, hi, pos, kind)


# ---- 2. parasitic_shift over in1 / in2 ------------------------------------------------------

PARASITIC_ITEMS = unmet.row_corners(V, V.row("parasitic_shift"), FULL)


def test_parasitic_items():
    """in1 and in2 at every parasitic corner of the full form."""
    assert PARASITIC_ITEMS == [f"{c} in{k}" for c in FULL.parasitic_corners for k in (1, 2)]


@pytest.mark.parametrize("pos,kind", [(p, k) for p in POS for k in
                                      _kinds(V.row("parasitic_shift").lo, V.row("parasitic_shift").hi)])
def test_parasitic_shift_one_node(pos, kind):
    """parasitic_shift with one node past its limit, without a figure or row fails it alone."""
    sr = V.row("parasitic_shift")
    _row_over_items(sr.name, PARASITIC_ITEMS, _bench_form(sr.name), sr.lo, sr.hi, pos, kind)


# ---- 3. switching coupling over nets (extract.net_caps, the rows of test_extract) ------------

def _extracted(coupling_ff: dict[str, float], unnamed: str | None = None) -> str:
    """Stand-in for Magic's netlist: each sensitive net coupled to one switching net."""
    sens = [n for n in COUPLE_SENSITIVE if n != unnamed]
    lines = ["* deliberate test bug: one sensitive net's coupling at the target's edge or unnamed",
             ".subckt top_flat VDD VSS"]
    for k, n in enumerate(sens):
        lines.append(f"X{k} {n} {COUPLE_SWITCHING[k % len(COUPLE_SWITCHING)]} VSS VSS "
                     "sg13_lv_nmos w=1u l=1u")
        lines.append(f"C{k} {n} {COUPLE_SWITCHING[k % len(COUPLE_SWITCHING)]} {coupling_ff[n] * 1e-15!r}")
        lines.append(f"CG{k} {n} VSS 1e-15")
    return "\n".join(lines + [".ends"]) + "\n"


def _coupling_rows(text):
    from ocpwgen.extract import net_caps
    caps = net_caps(text, COUPLE_SENSITIVE)
    sw = {n: {k: c for k, c in caps[n].to.items() if k in COUPLE_SWITCHING} for n in COUPLE_SENSITIVE}
    return coupling_rows(sw, named={n: caps[n].named for n in sw})


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["figure", "not named"])
def test_switching_coupling_one_net(pos, kind):
    """One sensitive net past the coupling target, or not named, fails that net alone."""
    net = _pick(list(COUPLE_SENSITIVE), pos)
    good = {n: COUPLING_TARGET_FF / 2 for n in COUPLE_SENSITIVE}
    bad = _extracted({**good, net: COUPLING_TARGET_FF * (1 + REL)},
                     unnamed=net if kind == "not named" else None)
    rows = _coupling_rows(bad)
    _fails_naming(rows, net, f"switching coupling {kind} at {net}")
    if kind == "not named":
        assert [r["measured"] for r in rows if r["corner"] == net] == [None]
    _all_pass(_coupling_rows(_extracted({**good, net: COUPLING_TARGET_FF * (1 - REL)})),
              len(COUPLE_SENSITIVE), net)


@pytest.mark.parametrize("pos", POS)
def test_cmpo_clock_coupling_one_clock(pos):
    """One clock or pulse net past the limit onto CMPO fails that net alone."""
    clock = _pick(list(CMPO_CLOCKS), pos)
    good = {k: CMPO_CLOCK_FF / 2 * 1e-15 for k in CMPO_CLOCKS}
    _fails_naming(cmpo_rows({**good, clock: CMPO_CLOCK_FF * (1 + REL) * 1e-15}), clock, clock)
    _all_pass(cmpo_rows({**good, clock: CMPO_CLOCK_FF * (1 - REL) * 1e-15}), len(CMPO_CLOCKS), clock)


# ---- 4. LVS: port order over ports, the result over devices and pins ------------------------

TOP = list(TOP_PORTS)
VA_TOP = (f"{V.name}_top.va", f"{V.name}_top_va")
VIEWS = ("cdl", "spice", "lef", "veriloga")


def _port_views(tmp_path, view=None, ports=None, dirs=None):
    """port_problems of the top's four views; `view` holds `ports`, `dirs` LEF directions."""
    def subckt(ps, note):
        return f"* {note}\n.subckt top {' '.join(ps[:10])}\n+ {' '.join(ps[10:])}\n.ends top\n"

    def lef(ps, note):
        d = dirs or {}
        return (f"# {note}\nMACRO top\n  CLASS BLOCK ;\n" + "".join(
            f"  PIN {p}\n    DIRECTION {d.get(p, pins.direction('top', p))} ;\n    USE {pins.use(p)} ;\n"
            f"  END {p}\n" for p in ps) + "END top\n")

    def vamod(ps, note):
        return f"// {note}\nmodule {VA_TOP[1]}({', '.join(ps)});\nendmodule\n"

    for v, name, make in (("cdl", "top.cdl", subckt), ("spice", "top.spice", subckt),
                          ("lef", "top.lef", lef), ("veriloga", VA_TOP[0], vamod)):
        note = ("deliberate test bug: ports other than the generator's" if v == view else
                "deliberate test bug: a LEF direction other than the port table's"
                if v == "lef" and dirs else "the top with the generator's ports")
        (tmp_path / v).mkdir(exist_ok=True)
        (tmp_path / v / name).write_text(make(ports if v == view else TOP, note))
    return port_problems(tmp_path, "top", TOP, VA_TOP)


def test_top_ports_agree(tmp_path):
    """The top's views with the generator's ports (many of them) pass."""
    assert len(TOP) > 20 and _port_views(tmp_path) == []


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("view", VIEWS)
def test_two_ports_swapped(tmp_path, view, pos):
    """Two neighbouring ports swapped in one view fail that view, naming the port."""
    k = 0 if pos == "first" else len(TOP) - 2
    ports = TOP[:k] + [TOP[k + 1], TOP[k]] + TOP[k + 2:]
    bad = _port_views(tmp_path, view, ports)
    want = f"{view} port {k + 1} is {TOP[k + 1]}, the generator's is {TOP[k]}"
    assert len(bad) == 1 and want in bad[0], bad


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("view", VIEWS)
def test_one_port_renamed(tmp_path, view, pos):
    """One port renamed in one view fails that view, naming the port."""
    k = 0 if pos == "first" else len(TOP) - 1
    ports = TOP[:k] + [TOP[k] + "X"] + TOP[k + 1:]
    bad = _port_views(tmp_path, view, ports)
    want = f"{view} port {k + 1} is {TOP[k]}X, the generator's is {TOP[k]}"
    assert len(bad) == 1 and want in bad[0], bad


@pytest.mark.parametrize("pos", POS)
def test_one_lef_direction_wrong(tmp_path, pos):
    """One LEF pin with a direction other than the port table's fails, naming the pin."""
    p = _pick(TOP, pos)
    wrong = "OUTPUT" if pins.direction("top", p) != "OUTPUT" else "INPUT"
    bad = _port_views(tmp_path, dirs={p: wrong})
    assert len(bad) == 1 and f"pin {p} has direction {wrong}" in bad[0], bad


GMIRROR_DB = (Path(__file__).parent / "cases" / "gmirror.lvsdb").read_text()
NOMATCH_LOG = ("ERROR : Netlists don't match\n"
               "| Outcome | Comparison mode: FAIL (netlists don't match). |")
# the device pairs of the lvsdb's cross-reference, in its order: (layout id, schematic id)
XREF_DEVICES = [(a, b) for a, b in re.findall(r"^   D\((\d+) (\d+) 1\)$", GMIRROR_DB, re.M)]
# the schematic's pins, in their order
REF_PINS = re.findall(r"^  P\(\d+ I\((\w+)\)\)$", GMIRROR_DB[GMIRROR_DB.index("\nH("):], re.M)


def _bug_db(old: str, new: str, what: str) -> str:
    """The gmirror lvsdb with `old` replaced by `new`, said on the line after the header."""
    assert GMIRROR_DB.count(old) == 1, old
    text = GMIRROR_DB.replace(old, new).replace(
        "#%lvsdb-klayout\n", f"#%lvsdb-klayout\n# deliberate test bug: {what}\n", 1)
    return text


def test_lvsdb_items():
    """The lvsdb holds three device pairs and three schematic pins, all matched."""
    assert len(XREF_DEVICES) == 3 and REF_PINS == ["VSS", "IREF", "IOUT"]


@pytest.mark.parametrize("pos", POS)
def test_lvs_one_device_mismatch(monkeypatch, tmp_path, pos):
    """One device pair in mismatch (log: no match) fails LVS, naming the device."""
    a, b = _pick(XREF_DEVICES, pos)
    db = _bug_db(f"   D({a} {b} 1)\n", f"   D({a} {b} 0)\n", f"device {a} in mismatch")
    r = lvs(monkeypatch, tmp_path, log=NOMATCH_LOG, db=db)
    assert not r.match and f"device ${a}[" in str(r), r
    assert lvs(monkeypatch, tmp_path).match


@pytest.mark.parametrize("pos", POS)
def test_lvs_device_mismatch_beside_a_match_line(monkeypatch, tmp_path, pos):
    """One device pair in mismatch in the lvsdb fails LVS even beside a match line in the log."""
    a, b = _pick(XREF_DEVICES, pos)
    db = _bug_db(f"   D({a} {b} 1)\n", f"   D({a} {b} 0)\n", f"device {a} in mismatch")
    r = lvs(monkeypatch, tmp_path, log=MATCH_LOG, db=db)
    assert not r.match, f"LVS passes with device ${a} in mismatch in the lvsdb: {r}"
    assert f"device ${a}[" in str(r), r


@pytest.mark.parametrize("pos", POS)
def test_lvs_one_pin_renamed(monkeypatch, tmp_path, pos):
    """One schematic pin paired under another name fails LVS, naming the pin."""
    p = _pick(REF_PINS, pos)
    db = _bug_db(f"  P({REF_PINS.index(p) + 1} I({p}))\n", f"  P({REF_PINS.index(p) + 1} I({p}X))\n",
                 f"schematic pin {p} renamed")
    r = lvs(monkeypatch, tmp_path, db=db)
    assert not r.match and f"layout {p} <-> schematic {p}X" in str(r), r


def test_lvs_exit_with_a_match(monkeypatch, tmp_path):
    """A non-zero exit of the kit's LVS script beside a match fails, naming cell and exit."""
    r = lvs(monkeypatch, tmp_path, rc=1)
    assert not r.match and "exit 1" in str(r) and "gmirror" in str(r), r


# ---- 5. DRC over rule categories; the layout rows over cells ---------------------------------

DRC_CATS = vf.REQUIRED_DRC_RULES + ("M1.a", "M3.b", "Via4.a", "TV1.a")


@pytest.mark.parametrize("pos", POS)
def test_drc_one_item_in_one_category(monkeypatch, tmp_path, pos):
    """One item in one rule category among clean ones fails DRC, naming the category."""
    cat = _pick(DRC_CATS, pos)
    # deliberate test bug: one item in `cat`
    r = drc(monkeypatch, tmp_path, report=lyrdb(cats=DRC_CATS, items=(cat,)))
    assert not r.clean and r.counts == {cat: 1} and f"{cat}:1" in str(r), r
    ok = drc(monkeypatch, tmp_path, report=lyrdb(cats=DRC_CATS))
    assert ok.clean and ok.counts == {}, ok


def test_drc_exit_with_a_clean_report(monkeypatch, tmp_path):
    """A non-zero exit of the kit's DRC script with a clean report fails, naming the exit."""
    r = drc(monkeypatch, tmp_path, rc=1, report=lyrdb(cats=DRC_CATS))
    assert not r.clean and "exit 1" in r.reason and r.reason in str(r), r


def _cells():
    from ocpwgen.cells import cells_of
    from ocpwgen.netlist import subckts
    return sorted(s.name for s in subckts(cells_of(V.interface)))


def _check(cell, kind=None):
    """Stand-in DRC and LVS results of one cell; `kind` plants a deliberate test bug."""
    d = vf.DrcResult(cell, True, {}, "", 0.0, 0)
    lv = vf.LvsResult(cell, True, "", "", 0.0)
    if kind == "drc count":
        d = vf.DrcResult(cell, False, {"M1.b": 1}, "", 0.0, 0)
    elif kind == "drc exit":
        d = vf.DrcResult(cell, False, {}, "", 0.0, 1, "kit DRC script exit 1")
    elif kind == "lvs mismatch":
        lv = vf.LvsResult(cell, False, "", "", 0.0, [f"{cell}: device $1 <-> 1 (Mismatch)"],
                          reasons=["the kit's comparison reported no match"])
    elif kind == "lvs exit":
        lv = vf.LvsResult(cell, False, "", "", 0.0, returncode=1, reasons=["kit LVS script exit 1"])
    return vf.CellCheck(cell, d, lv)


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["drc count", "drc exit", "lvs mismatch", "lvs exit"])
def test_layout_rows_one_cell(monkeypatch, tmp_path, kind, pos):
    """Sign-off's layout rows: one cell's DRC or LVS failing fails that cell's row alone."""
    from ocpwgen import layout
    from ocpwgen.signoff import layout_rows
    cells = _cells()
    bad = _pick(cells, pos)
    (tmp_path / "lef").mkdir()
    side = round(math.sqrt(V.row("area").hi / 2) * 1000, 3)        # um: half the area limit
    (tmp_path / "lef" / "top.lef").write_text(f"MACRO top\n  SIZE {side:.3f} BY {side:.3f} ;\nEND top\n")
    name = "drc_errors" if kind.startswith("drc") else "lvs_errors"
    for planted in (kind, None):
        monkeypatch.setattr(layout, "verify_all", lambda out, **kw: {
            c: _check(c, planted if c == bad else None) for c in cells})
        rows = layout_rows(V, tmp_path)
        if planted:
            assert not all_pass(rows)
            assert [(r["name"], r["corner"]) for r in rows if r["pass"] is False] == [(name, bad)], rows
        else:
            assert len(rows) == 2 * len(cells) + 1 and all(r["pass"] is True for r in rows), rows


# ---- 6. Monte Carlo samples over seeds ---------------------------------------------------------

MC_FORM = replace(SHORT, mc=4, benches=frozenset({"mc"}))
SEEDS = [MC_FORM.seed + k for k in range(MC_FORM.mc)]
FS_TAG = f"dc{V.interface.fs * 1e15:07.2f}fF"


def _width(tag):
    """A transfer line: a wider pulse at full scale than at dC = 0."""
    return 0.02 + 0.06 * (FS_TAG in tag)


def test_mc_runs_ok_counts_every_sample():
    """mc_runs_ok: one sample short of the form's count, or no count, fails."""
    n = float(MC_FORM.mc)
    form = _bench_form("mc_runs_ok", MC_FORM)
    corner = f"mc{MC_FORM.mc}"
    for value, ok in ((n - 1, False), (None, False), (math.nan, False), (n, True)):
        rows = _rows("mc_runs_ok", [Figure("mc_runs_ok", corner, value, n)], form)
        assert [(r["corner"], r["pass"]) for r in rows] == [(corner, ok)], (value, rows)


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["None", "NaN"])
def test_mc_one_seed_without_a_line(monkeypatch, tmp_path, pos, kind):
    """One Monte Carlo seed without (or with NaN) widths fails mc_runs_ok, naming the seed."""
    seed = _pick(SEEDS, pos)
    value = None if kind == "None" else math.nan
    # deliberate test bug: the runs of one seed give nothing (or NaN)
    fake_benches(monkeypatch, lambda tag: value if tag.endswith(f"_mc{seed}") else _width(tag))
    rows = [r for r in ck.run_checks(V, tmp_path / "bad", MC_FORM)["rows"] if r["name"] == "mc_runs_ok"]
    assert len(rows) == 1 and rows[0]["pass"] is False, f"seed {seed} with {kind} widths: {rows}"
    assert re.search(rf"\bseed\D*\b{seed}\b", rows[0]["note"]), \
        f"mc_runs_ok fails without naming seed {seed}: {rows[0]['note']!r}"
    fake_benches(monkeypatch, _width)
    rows = [r for r in ck.run_checks(V, tmp_path / "good", MC_FORM)["rows"] if r["name"] == "mc_runs_ok"]
    assert [r["pass"] for r in rows] == [True], rows


# ---- 7. trimmed corners and temperatures; drift --------------------------------------------

TRIM_ITEMS = unmet.row_corners(V, V.row("sensitivity_trimmed"), FULL)
DRIFT_ITEMS = unmet.row_corners(V, V.row("drift_sensitivity"), FULL)


def test_trim_and_drift_items():
    """Trimmed rows are held at every corner and trim temperature, drift at every corner."""
    assert TRIM_ITEMS == list(FULL.corners) + [f"{c}@{t:g}C" for c, t in FULL.trim_temps]
    assert len(TRIM_ITEMS) > len(FULL.corners) and DRIFT_ITEMS == list(FULL.drift_corners)


@pytest.mark.parametrize("name,pos,kind", [
    (n, p, k) for n in ("sensitivity_trimmed", "offset_trimmed", "drift_sensitivity", "drift_offset")
    for p in POS for k in _kinds(V.row(n).lo, V.row(n).hi)])
def test_trim_or_drift_row_one_item(name, pos, kind):
    """A trimmed row with one case (corner or trim temperature), or a drift row with one
    corner, past its limit, without a figure or row fails it alone."""
    sr = V.row(name)
    items = DRIFT_ITEMS if name.startswith("drift") else TRIM_ITEMS
    _row_over_items(name, items, _bench_form(name), sr.lo, sr.hi, pos, kind)


def _corner_temp(tag):
    """(corner, temperature C) of a drift run's tag (no _t: the corner's own temperature)."""
    c = tag.split("_")[0]
    m = re.search(r"_t(-?\d+(?:\.\d+)?)_", tag)
    return c, float(m.group(1)) if m else corners_of(V.interface)[c].temp


@pytest.mark.parametrize("pos", POS)
def test_drift_one_temperature_without_a_line(monkeypatch, tmp_path, pos):
    """One drift temperature without a width fails that corner's rows, naming the temperature."""
    iface = V.interface
    form = replace(FULL, benches=frozenset({"drift"}))
    cases = [(c, t) for c in form.drift_corners for t in (iface.temp_min, iface.temp_max)]
    corner, temp = _pick(cases, pos)
    dc = "dc0000.00fF" if pos == "first" else FS_TAG
    # deliberate test bug: one drift run gives nothing
    fake_benches(monkeypatch, lambda tag: None if (dc in tag and _corner_temp(tag) == (corner, temp))
                 else _width(tag))
    res = ck.run_checks(V, tmp_path / "bad", form)
    rows = [r for r in res["rows"] if r["name"].startswith("drift_")]
    assert len(res["info"]["failed_runs"]) == 1, res["info"]["failed_runs"]
    assert not all_pass(rows)
    assert sorted((r["name"], r["corner"]) for r in rows if r["pass"] is False) == \
        [("drift_offset", corner), ("drift_sensitivity", corner)], rows
    for r in rows:
        if r["pass"] is False:
            assert re.search(rf"(?<![\d.]){temp:g} ?C", r["note"]), \
                f"{r['name']} at {corner} fails without naming {temp:g} C: {r['note']!r}"
    fake_benches(monkeypatch, _width)
    rows = [r for r in ck.run_checks(V, tmp_path / "good", form)["rows"] if r["name"].startswith("drift_")]
    _all_pass(rows, 2 * len(form.drift_corners))


# ---- 8. the loop logic: races and clock edges --------------------------------------------------

G = 2.0 ** -36             # s, the gate delay of the stand-in runs (a power of 2: exact ratios)
RACES = list(bn.LOGIC_RACES)
EXPECTED = bn.logic_expected()
LOGIC_FORM = replace(FULL, benches=frozenset({"logic"}))
RUNS = [(c, e, st) for c in LOGIC_FORM.corners for e in ck.LOGIC_EDGES for st in bn.STEPS]
LOGIC_ROWS = 2 * len(LOGIC_FORM.corners)       # logic_function and logic_margin per corner


def _good_timing():
    """Every period as the pattern expects; every race well clear, the smallest a middle one."""
    m = {r: (3 + k) * ck.LOGIC_MARGIN_GATES * G for k, r in enumerate(RACES)}
    m[RACES[len(RACES) // 2]] = 2 * ck.LOGIC_MARGIN_GATES * G
    return bn.LogicTiming(G, m, [w for w, _ in EXPECTED],
                          [ck.LOGIC_KICK_ON if k else 0.0 for _, k in EXPECTED])


def _logic(monkeypatch, tmp_path, timing_of):
    """run_checks' logic bench on stand-in runs: timing_of(corner, edge, settings) or None."""
    runs = {f"logic_{c}_e{e * 1e9:g}ns_{st}": (c, e, st) for c, e, st in RUNS}
    monkeypatch.setattr(ck, "run_many", lambda decks, label="", jobs=None:
                        [RunResult(d, {}, 1.0, "", True, 1.0) for d in decks])
    monkeypatch.setattr(bn, "parse_gate", lambda path, vdd: G)

    def parse_logic(path, iface, vdd, n):
        t = timing_of(*runs[Path(path).parent.name])
        if t is None:
            raise ValueError("deliberate test bug: no logic.txt")
        return t
    monkeypatch.setattr(bn, "parse_logic", parse_logic)
    return [r for r in ck.run_checks(V, tmp_path, LOGIC_FORM)["rows"] if r["name"].startswith("logic_")]


def _edge(e):
    return rf"(?<![\d.]){e * 1e9:g} ns edge"


def _segment(note, e):
    """The part of a logic_margin note about one clock edge ('' if it has none)."""
    return next((s for s in note.split("; ") if re.match(_edge(e), s)), "")


@pytest.mark.parametrize("pos", POS)
def test_logic_one_race_short(monkeypatch, tmp_path, pos):
    """One race just short of its margin fails logic_margin there, naming race and edge."""
    c, e, _ = _pick([k for k in RUNS if k[2] == "bench"], pos)
    race = _pick(RACES, pos)

    def timing(margin):
        def of(cc, ee, st):
            t = _good_timing()
            if (cc, ee, st) == (c, e, "bench"):
                t.margins[race] = margin * G
            return t
        return of
    rows = _logic(monkeypatch, tmp_path / "bad", timing(ck.LOGIC_MARGIN_GATES * (1 - REL)))
    _fails_naming([r for r in rows if r["name"] == "logic_margin"], c, race)
    assert [r["pass"] for r in rows if r["name"] == "logic_function"] == [True] * len(LOGIC_FORM.corners)
    note = next(r["note"] for r in rows if r["name"] == "logic_margin" and r["corner"] == c)
    assert race in _segment(note, e), f"the {e * 1e9:g} ns edge of {c} does not name {race}: {note!r}"
    _all_pass(_logic(monkeypatch, tmp_path / "good", timing(ck.LOGIC_MARGIN_GATES * (1 + REL))), LOGIC_ROWS)


@pytest.mark.parametrize("pos", POS)
def test_logic_one_race_missing(monkeypatch, tmp_path, pos):
    """One race without a margin fails logic_margin there, naming race and edge."""
    c, e, _ = _pick([k for k in RUNS if k[2] == "bench"], pos)
    race = _pick(RACES, pos)

    def of(cc, ee, st):
        t = _good_timing()
        if (cc, ee, st) == (c, e, "bench"):
            t.margins[race] = math.nan          # deliberate test bug: a race event missing
        return t
    rows = _logic(monkeypatch, tmp_path, of)
    _fails_naming([r for r in rows if r["name"] == "logic_margin"], c, race)
    note = next(r["note"] for r in rows if r["name"] == "logic_margin" and r["corner"] == c)
    assert race in _segment(note, e), \
        f"logic_margin at {c} fails without naming {race} at the {e * 1e9:g} ns edge: {note!r}"


@pytest.mark.parametrize("pos", POS)
def test_logic_one_period_wrong(monkeypatch, tmp_path, pos):
    """One period's P width past its tolerance fails logic_function there, naming the run."""
    c, e, st = _pick(RUNS, pos)
    k = 0 if pos == "first" else len(EXPECTED) - 1

    def timing(step):
        def of(cc, ee, s):
            t = _good_timing()
            if (cc, ee, s) == (c, e, st):
                t.widths[k] = EXPECTED[k][0] + step
            return t
        return of
    rows = _logic(monkeypatch, tmp_path / "bad", timing(ck.LOGIC_WIDTH_TOL * (1 + 1e-6)))
    fn = [r for r in rows if r["name"] == "logic_function"]
    _fails_naming(fn, c, f"period {k + 1}")
    note = next(r["note"] for r in fn if r["corner"] == c)
    assert re.search(_edge(e) + rf", {st} settings", note), \
        f"logic_function at {c} fails without naming the {e * 1e9:g} ns edge, {st} settings run: {note!r}"
    _all_pass(_logic(monkeypatch, tmp_path / "good", timing(ck.LOGIC_WIDTH_TOL * (1 - 1e-6))), LOGIC_ROWS)


@pytest.mark.parametrize("pos", POS)
def test_logic_one_run_missing(monkeypatch, tmp_path, pos):
    """One logic run that leaves nothing fails logic_function there, naming the run."""
    c, e, st = _pick(RUNS, pos)
    rows = _logic(monkeypatch, tmp_path,
                  lambda cc, ee, s: None if (cc, ee, s) == (c, e, st) else _good_timing())
    fn = [r for r in rows if r["name"] == "logic_function"]
    _fails_naming(fn, c, f"{e} {st}")
    note = next(r["note"] for r in fn if r["corner"] == c)
    assert re.search(_edge(e) + rf", {st} settings", note), \
        f"logic_function at {c} fails without naming the {e * 1e9:g} ns edge, {st} settings run: {note!r}"


def _unit_timing(widths=None, kicks=None, margins=None):
    t = _good_timing()
    return bn.LogicTiming(G, t.margins if margins is None else margins,
                          t.widths if widths is None else widths, t.kicks if kicks is None else kicks)


@pytest.mark.parametrize("pos", POS)
def test_logic_errors_one_period(pos):
    """logic_errors: one period's P width just past the tolerance counts once."""
    k = 0 if pos == "first" else len(EXPECTED) - 1
    for step, n in ((ck.LOGIC_WIDTH_TOL * (1 + 1e-6), 1), (ck.LOGIC_WIDTH_TOL * (1 - 1e-6), 0)):
        w = [x for x, _ in EXPECTED]
        w[k] += step
        assert ck.logic_errors(_unit_timing(widths=w), EXPECTED) == n, (step, n)


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("what", ["width", "kick"])
def test_logic_errors_one_nan_period(pos, what):
    """logic_errors: one period with a NaN P width or KICK time counts."""
    k = 0 if pos == "first" else len(EXPECTED) - 1
    t = _unit_timing()
    (t.widths if what == "width" else t.kicks)[k] = math.nan     # deliberate test bug
    assert ck.logic_errors(t, EXPECTED) == 1, f"a NaN {what} in period {k + 1} is not counted"


@pytest.mark.parametrize("pos", POS)
def test_logic_margin_gates_one_race(pos):
    """logic_margin_gates: one race just short sets the figure, a NaN one leaves none."""
    race = _pick(RACES, pos)
    lim = ck.LOGIC_MARGIN_GATES
    for margin, want in ((lim * (1 - REL), False), (lim * (1 + REL), True)):
        t = _unit_timing(margins={**_good_timing().margins, race: margin * G})
        assert (ck.logic_margin_gates(t, G) >= ck.LOGIC_MARGIN_GATES) is want, (race, margin)
    t = _unit_timing(margins={**_good_timing().margins, race: math.nan})
    assert ck.logic_margin_gates(t, G) is None


# ---- 9. the Verilog-A model rows over corners and periods ------------------------------------

MODEL_CORNERS = ("typ", "slow", "fast")
MODEL_POINTS = 3
STEP_PERIODS = 8


def _char():
    """Deliberate test input: a transistor-level characterisation on eq. 6's line."""
    i = V.interface
    s, off = i.sensitivity, 0.1 * i.tau_fs
    dcs = [i.fs * k / (MODEL_POINTS - 1) for k in range(MODEL_POINTS)]
    step = [s * (3 * i.fs / 4 - i.fs / 2 * 0.5 ** k) + off for k in range(STEP_PERIODS)]
    return {"n_settle": 4, "n_meas": 2,
            "corners": {c: {"dc": dcs, "tau": [s * x + off for x in dcs], "cpu_s_per_period": [1.0],
                            "fit": {"sensitivity": s, "offset_s": off}} for c in MODEL_CORNERS},
            "step": {"typ": {"dc0": i.fs / 4, "dc1": 3 * i.fs / 4, "n_settle": 4, "widths": step}}}


def _compare(monkeypatch, tmp_path, transfer=None, step=None):
    """model_rows of veriloga.compare on stand-in model runs (transfer / step alter them)."""
    char = _char()
    tau_fs = {c: e["fit"]["sensitivity"] * V.interface.fs + e["fit"]["offset_s"]
              for c, e in char["corners"].items()}

    def run_model(v, osdi, root, points, params, sp=None):
        if sp is not None:
            w = list(char["step"]["typ"]["widths"])
            w = step(w, tau_fs["typ"]) if step else w
            return [(bn.Measured(w[-1] if w else None, w, None, None, 0.1), w, 0.1, {})]
        c = Path(root).name.removeprefix("cmp_")
        out = []
        for k, (pt, tau) in enumerate(zip(points, char["corners"][c]["tau"])):
            t = transfer(c, k, tau, tau_fs[c]) if transfer else tau
            out.append((bn.Measured(t, [], None, None, 0.1), [], 0.1, {}))
        return out
    monkeypatch.setattr(va, "run_model", run_model)
    return model_rows(V.name, va.compare(V, tmp_path / "m.osdi", tmp_path, char))


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["figure", "None", "NaN"])
def test_model_transfer_one_corner(monkeypatch, tmp_path, pos, kind):
    """One model point past the limit, without a width or NaN fails that corner's row alone."""
    c = _pick(MODEL_CORNERS, pos)
    k = 0 if pos == "first" else MODEL_POINTS - 1

    def off(frac):
        def f(cc, kk, tau, fs):
            if (cc, kk) != (c, k):
                return tau
            return {"figure": tau + LIMIT_PCT_FS / 100 * fs * frac, "None": None, "NaN": math.nan}[kind]
        return f
    rows = [r for r in _compare(monkeypatch, tmp_path, transfer=off(1 + REL))
            if r["name"] == "va_transfer_error"]
    _fails_naming(rows, c, f"model point {k} at {c}: {kind}")
    rows = _compare(monkeypatch, tmp_path, transfer=lambda cc, kk, tau, fs: tau + (
        LIMIT_PCT_FS / 100 * fs * (1 - REL) if (cc, kk) == (c, k) else 0.0))
    _all_pass(rows, len(MODEL_CORNERS) + 1)


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["figure", "missing", "NaN"])
def test_model_step_one_period(monkeypatch, tmp_path, pos, kind):
    """One step period past the limit, missing or NaN fails the model's step row."""
    k = 0 if pos == "first" else STEP_PERIODS - 1

    def bad(w, fs):
        if kind == "missing":
            return w[:k] + w[k + 1:]
        w[k] = w[k] + LIMIT_PCT_FS / 100 * fs * (1 + REL) if kind == "figure" else math.nan
        return w
    rows = [r for r in _compare(monkeypatch, tmp_path, step=bad) if r["name"] == "va_step_error"]
    assert [(r["corner"], r["pass"]) for r in rows] == [("typ", False)], \
        f"the step row passes with period {k + 1} {kind}: {rows}"

    def inside(w, fs):
        w[k] = w[k] + LIMIT_PCT_FS / 100 * fs * (1 - REL)
        return w
    _all_pass(_compare(monkeypatch, tmp_path, step=inside), len(MODEL_CORNERS) + 1)


# ---- 10. the list of unmet figures: one failing row among passing ones is new ----------------

OWN_LIST = unmet.parse(f"""# deliberate test entry: the inl row listed in another view only
[[entry]]
variant = "{V.name}"
view = "extracted"
item = "inl"
corner = "{', '.join(FULL.corners)}"
limit = "{V.row('inl').limit_text()}"
best = "deliberate test entry"
command = "tests/test_gate_items.py"
kind = "miss"
status = "open"
""", "test list")


@pytest.mark.parametrize("pos", POS)
@pytest.mark.parametrize("kind", ["hi", "None", "NaN"])
def test_reconcile_one_failing_row_is_new(pos, kind):
    """One failing row among passing ones is reconcile's one new miss, explain naming it."""
    sr = V.row("inl")
    items = list(FULL.corners)
    c = _pick(items, pos)
    bad, inside = _values(sr.lo, sr.hi, kind)
    good = _good(sr.lo, sr.hi)
    rows = _rows("inl", _figs("inl", items, c, bad, good), _bench_form("inl"))
    new, stale = unmet.reconcile(V.name, rows, OWN_LIST)
    assert [r["corner"] for r in new] == [c] and stale == [], (new, stale)
    assert f"inl schematic {c} measured" in unmet.explain(new, stale)
    rows = _rows("inl", _figs("inl", items, c, inside, good), _bench_form("inl"))
    assert unmet.reconcile(V.name, rows, OWN_LIST) == ([], [])
