"""The deliberate test faults of tests/faults: each is applied to a generated copy and must
make a named check fail. Netlist faults are simulated through the specification checker; layout faults on
humidity's own cells go through the kit's full DRC deck and LVS. A table of fault,
expected check and caught is printed; the test fails unless every fault is caught."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from conftest import need
from ocpwgen import VARIANTS, unmet
from faults import netlist as nf
from ocpwgen.checker import SHORT, run_checks

V = VARIANTS["humidity"]
TYP2 = replace(SHORT, corners=("typ",), n_points=2, mc=0, drift_corners=())

# fault, transform, benches run, row that must FAIL with a measured value
NETLIST_FAULTS = [
    ("SA1 wired straight-through", nf.sa1_straight, {"transfer"}, "sensitivity_untrimmed"),
    ("CA input devices M1/M2 shrunk 4x", nf.ca_input_shrunk, {"transfer", "parasitic"},
     "parasitic_shift"),
    ("full-scale reference halved", nf.full_reference_halved, {"refspan"}, "reference_span_onchip"),
]


def _caught_by_sim(tmp: Path, transform, benches, row) -> tuple[bool, str]:
    net = transform(V.interface.netlist())
    res = run_checks(V, tmp, replace(TYP2, benches=frozenset(benches)), netlist=net)
    rows = [r for r in res["rows"] if r["name"] == row]
    measured = [r for r in rows if r["measured"] is not None]
    caught = bool(measured) and any(r["pass"] is False for r in measured)
    figs = ", ".join(f"{r['corner']} {r['measured']:.4g}" for r in measured) or "not measured"
    return caught, figs


def _layout_faults(tmp: Path) -> list[tuple[str, str, bool, str]]:
    need("klayout", "kit")
    from ocpwgen import layout
    from ocpwgen.cells import cells_of
    from faults import layout as lf
    from ocpwgen.netlist import subckts
    cells = {s.name: s for s in subckts(cells_of(V.interface))}
    d = tmp / "layout"
    c0 = layout.draw(cells["c0pair"], {}, str(d))
    cmp_ = layout.draw(cells["cmp"], cells, str(d))
    bad = layout.draw(lf.missize(cells["c0pair"], "1", 1.5), {}, str(d / "missized"))
    # the unmodified cells must pass, or a failing LVS below says nothing about the fault
    for r in (c0, cmp_):
        base = layout.run_lvs(r.gds, r.cdl_path, r.cell, str(d / f"lvs_{r.cell}"), verbose=False)
        assert base.match, f"unmodified {r.cell} fails LVS: {base.problems[:4]}"
    out = []
    r = layout.run_drc(lf.mim_cut(c0.gds, str(d / "mim.gds"), "c0pair"), "c0pair",
                       str(d / "drc_mim"), verbose=False)
    out.append(("MIM spacing cut (c0pair)", "DRC MIM.b", r.counts.get("MIM.b", 0) > 0,
                ", ".join(f"{k} {v}" for k, v in sorted(r.counts.items()))))
    r = layout.run_lvs(bad.gds, c0.cdl_path, "c0pair", str(d / "lvs_missize"), verbose=False)
    out.append(("C0 cap 1.5x wide (c0pair)", "LVS", not r.match, f"match={r.match}"))
    r = layout.run_lvs(lf.open_net(cmp_.gds, str(d / "open.gds"), "cmp", "OUT"), cmp_.cdl_path,
                       "cmp", str(d / "lvs_open"), verbose=False)
    out.append(("net OUT opened (cmp)", "LVS", not r.match, f"match={r.match}"))
    r = layout.run_lvs(lf.short_nets(cmp_.gds, str(d / "short.gds"), "cmp", "INP", "INM"),
                       cmp_.cdl_path, "cmp", str(d / "lvs_short"), verbose=False)
    out.append(("INP shorted to INM (cmp)", "LVS", not r.match, f"match={r.match}"))
    return out


def fault_rows(table) -> list[dict]:
    """One row (view fault) per fault: caught or not, by the check named."""
    return [{"name": f"fault: {name}", "corner": check, "view": "fault", "measured": 1.0 if caught else 0.0,
             "limit": "caught", "pass": bool(caught)} for name, check, caught, _ in table]


def test_fault_rows_gate():
    rows = fault_rows([("a", "LVS", True, ""), ("b", "LVS", False, "")])
    assert [r["pass"] for r in rows] == [True, False]


def test_every_fault_is_caught(tmp_path):
    """Each fault is caught by its check, or the miss stands in the list of unmet figures."""
    need("ngspice", "kit")
    table = []
    for name, transform, benches, row in NETLIST_FAULTS:
        caught, figs = _caught_by_sim(tmp_path / name.split()[0], transform, benches, row)
        table.append((name, f"{row} FAIL", caught, figs))
    table += _layout_faults(tmp_path)
    w = max(len(t[0]) for t in table)
    print(f"\n{'fault':<{w}}  {'expected check':<28}  caught  measured")
    for name, check, caught, figs in table:
        print(f"{name:<{w}}  {check:<28}  {'yes' if caught else 'NO':<6}  {figs}")
    new, stale = unmet.reconcile("humidity", fault_rows(table))
    assert not new and not stale, unmet.explain(new, stale)


def test_faults_live_in_tests_only():
    """Nothing in the package can apply a fault: no faults module, no fault parameter of the
    logic's generator or bench, and the word 'planted' nowhere in src/; every fault function
    under tests/faults says in its first words that it is a deliberate test bug."""
    import importlib.util
    import inspect
    from faults import layout as lf
    from ocpwgen import benches, netlist
    for mod in ("ocpwgen.faults", "ocpwgen.layout.faults"):
        assert importlib.util.find_spec(mod) is None, mod
    assert list(inspect.signature(netlist.logic).parameters) == ["c"]
    assert "delay_l" not in inspect.signature(benches.logic_deck).parameters
    src = Path(__file__).parent.parent / "src"
    hits = [str(p) for p in src.rglob("*") if p.is_file() and "planted" in p.read_text(errors="replace").lower()]
    assert hits == [], hits
    for mod in (nf, lf):
        assert mod.__doc__.startswith("Deliberate test bugs"), mod.__name__
        public = [f for n, f in inspect.getmembers(mod, inspect.isfunction)
                  if f.__module__ == mod.__name__ and not n.startswith("_")]
        assert len(public) >= 4
        for f in public:
            assert (f.__doc__ or "").startswith("Deliberate test bug"), f.__name__
