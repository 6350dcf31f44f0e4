"""Deliberate test bugs: the six device faults that a random draw of W or L changes (seed 1217,
eight draws, one device of the humidity schematic scaled by 0.5 or 2) left uncaught by the
checker's transfer rows at typ, each run through the benches of the short form that could
see it, beside the same benches on the unchanged schematic. Not part of `make check` (a
campaign of about an hour of CPU); docs/faults.md holds its figures and the analysis.

    python tests/faults/survivors.py OUT [NAME ...]

prints, per fault, every row of its benches, with the unchanged schematic's figure, the
limit and the verdict, and writes OUT/survivors.json."""
from __future__ import annotations

import json
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from faults.netlist import scale_device  # noqa: E402
from ocpwgen import VARIANTS  # noqa: E402
from ocpwgen import benches as bn  # noqa: E402
from ocpwgen import checker as ck  # noqa: E402
from ocpwgen.ngspice import corners_of, run_many  # noqa: E402

V = VARIANTS["humidity"]

# name: (cell, SPICE device, W factor, L factor, checker benches at typ, logic-alone run)
SURVIVORS = {
    "trimcal XMNRNB W x0.5": ("trimcal", "XMNRNB", 0.5, 1.0, ("refspan", "trim"), False),
    "logic XMDCP2 W x2": ("logic", "XMDCP2", 2.0, 1.0, ("transfer",), True),
    "cmp XMI2 L x0.5": ("cmp", "XMI2", 1.0, 0.5, ("transfer", "trim", "jitter"), False),
    "c0pair XC1 W, L x0.5": ("c0pair", "XC1", 0.5, 0.5, ("transfer", "jitter", "linestep"), False),
    "tl_inv XMN L x2": ("tl_inv", "XMN", 1.0, 2.0, ("transfer",), True),
    "bias XMO4 W x2": ("bias", "XMO4", 2.0, 1.0, ("transfer", "startup", "linestep"), False),
}


class Edit:
    """scale_device as a deck transform; cell None: the deck unchanged."""

    def __init__(self, cell, dev=None, w=1.0, l=1.0):
        self.cell = f".subckt {cell.lower()} " if cell else ""
        self.args = (cell, dev, w, l)

    def __call__(self, deck: str) -> str:
        return scale_device(deck, *self.args) if self.cell else deck


def form(benches) -> ck.Form:
    return replace(ck.SHORT, corners=("typ",), benches=frozenset(benches), mc=0,
                   drift_corners=(), powerup=())


def logic_alone(out: Path, transform) -> dict:
    """The logic cell alone (benches.logic_deck, bench settings) and the gate-delay chain,
    `transform` applied to each deck that holds the faulted cell, at each corner and clock
    edge of the checker: {corner/edge: (smallest margin in gate delays, periods wrong)}."""
    iface = V.interface
    cd = corners_of(iface)
    keys, decks = [], []
    for c in ("typ", "slow", "fast"):
        for e in ck.LOGIC_EDGES:
            d = out / f"logic_{c}_e{e * 1e9:g}ns"
            d.mkdir(parents=True, exist_ok=True)
            (d / "bench.cir").write_text(transform(bn.logic_deck(iface, cd[c], e, "bench")))
            g = out / f"gate_{c}_e{e * 1e9:g}ns"
            g.mkdir(parents=True, exist_ok=True)
            gd = bn.gate_deck(iface, cd[c], e)
            (g / "bench.cir").write_text(transform(gd) if transform.cell in gd.lower() else gd)
            keys.append((c, e))
            decks += [d / "bench.cir", g / "bench.cir"]
    runs = run_many(decks, label=f"logic alone {out.name}")
    res = {}
    for k, (c, e) in enumerate(keys):
        try:
            t = bn.parse_logic(runs[2 * k].deck.parent / "logic.txt", iface, cd[c].vdd,
                               len(bn.LOGIC_PATTERN) + 1)
            gate = bn.parse_gate(runs[2 * k + 1].deck.parent / "gate.txt", cd[c].vdd)
            res[f"{c} {e * 1e9:g} ns"] = (ck.logic_margin_gates(t, gate),
                                           ck.logic_errors(t, bn.logic_expected()))
        except (OSError, ValueError, IndexError) as x:
            res[f"{c} {e * 1e9:g} ns"] = (None, f"not measured: {x}")
    return res


def rows_of(res: dict) -> dict:
    return {(r["name"], r["corner"]): r for r in res["rows"]}


def main(argv: list[str]) -> int:
    out = Path(argv[0])
    names = argv[1:] or list(SURVIVORS)
    unknown = [n for n in names if n not in SURVIVORS]
    if unknown:
        print(f"unknown fault {unknown[0]!r}: one of {', '.join(SURVIVORS)}")
        return 2
    benches = sorted({b for n in names for b in SURVIVORS[n][4]})
    base = rows_of(ck.run_checks(V, out / "unchanged", form(benches)))
    base_logic = logic_alone(out / "unchanged_logic", Edit(None))
    report = {"unchanged logic": base_logic}
    for n in names:
        cell, dev, w, l, bs, logic = SURVIVORS[n]
        tag = n.replace(" ", "_").replace(",", "")
        net = scale_device(V.interface.netlist(), cell, dev, w, l)
        rows = rows_of(ck.run_checks(V, out / tag, form(bs), netlist=net))
        moved = []
        for key, r in sorted(rows.items()):
            b = base.get(key)
            bm = None if b is None else b["measured"]
            moved.append({"row": key[0], "corner": key[1], "fault": r["measured"],
                          "unchanged": bm, "limit": r.get("limit"), "pass": r["pass"]})
        entry = {"rows": moved}
        if logic:
            entry["logic"] = logic_alone(out / f"{tag}_logic", Edit(cell, dev, w, l))
        report[n] = entry
        print(f"\n== {n}")
        for m in moved:
            print(f"  {m['row']:<28} {m['corner']:<12} fault {m['fault']!s:<14} "
                  f"unchanged {m['unchanged']!s:<14} limit {m['limit']!s:<16} "
                  f"{'info' if m['pass'] is None else 'PASS' if m['pass'] else 'FAIL'}")
        for k, v in entry.get("logic", {}).items():
            print(f"  logic alone {k}: margin {v[0]} gate delays (unchanged {base_logic[k][0]}), "
                  f"wrong periods {v[1]} (unchanged {base_logic[k][1]})")
    (out / "survivors.json").write_text(json.dumps(report, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
