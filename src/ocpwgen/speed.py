"""`make bench` (`python -m ocpwgen.speed`): the short form's simulations of a variant run
twice in one command, under the benches' settings (checker.SHORT: benches.BENCH, N_SETTLE)
and under the reference settings they replaced (REFERENCE_SHORT: benches.REFERENCE, the
settle periods before issue 16), side by side: per bench the runs and their CPU seconds with
the ratio, and per row the two figures with their difference against a tenth of the row's
margin (the accuracy study of issue 16; docs/speed.md). A benchmark, not a test: nothing is
timed against a limit here, and the reference side takes about three hours of CPU."""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import replace
from pathlib import Path

from . import checker as ck

# The short form as it ran before issue 16: reference solver settings and start (fixed
# integrator split), 5 settle and 3 measured periods, 17 periods after a supply ramp.
REFERENCE_SHORT = replace(ck.SHORT, name="short-reference", steps="reference", n_settle=5,
                          n_meas=3, ramp_settle=None)


def bounds(v, name: str) -> tuple[float | None, float | None] | None:
    """(lo, hi) of a row: the specification's limits, or the checker's own bound of an
    extra row; None for a row judged by equality (flags, counts) or not judged (info)."""
    try:
        sr = v.row(name)
        return sr.lo, sr.hi
    except KeyError:
        return ck.EXTRA_BOUNDS.get(name)


def margin(lohi: tuple[float | None, float | None], x: float) -> float:
    """Distance of x to the nearer limit (negative: outside)."""
    lo, hi = lohi
    return min(d for d in ((x - lo) if lo is not None else None,
                           (hi - x) if hi is not None else None) if d is not None)


def accuracy(v, ref_rows: list[dict], new_rows: list[dict]) -> list[dict]:
    """One entry per (row, corner) held in either campaign: both figures, their difference,
    a tenth of the margin of the reference figure, and whether the new one is within it.
    Rows with a bound: |new - ref| <= margin(ref) / 10. Rows held without a bound (flags,
    counts): equal. Info rows: reported, not judged (within None)."""
    ref = {(r["name"], r["corner"]): r for r in ref_rows}
    new = {(r["name"], r["corner"]): r for r in new_rows}
    out = []
    for key in sorted(set(ref) | set(new)):
        a, b = ref.get(key), new.get(key)
        ma = None if a is None else a["measured"]
        mb = None if b is None else b["measured"]
        held = any(r is not None and r["pass"] is not None for r in (a, b))
        lohi = bounds(v, key[0])
        e = {"name": key[0], "corner": key[1], "reference": ma, "bench": mb, "diff": None,
             "tenth": None, "within": None}
        if ma is not None and mb is not None:
            e["diff"] = mb - ma
        if not held:
            pass
        elif ma is None or mb is None or not (math.isfinite(ma) and math.isfinite(mb)):
            e["within"] = False
        elif lohi is None:
            e["within"] = bool(ma == mb)
        else:
            e["tenth"] = abs(margin(lohi, ma)) / 10
            e["within"] = bool(abs(mb - ma) <= e["tenth"])
        out.append(e)
    return out


def cost_table(ref_cost: dict, new_cost: dict) -> list[dict]:
    out = []
    for b in sorted(set(ref_cost) | set(new_cost)):
        a, n = ref_cost.get(b, {}), new_cost.get(b, {})
        ca, cn = a.get("cpu_s", 0.0), n.get("cpu_s", 0.0)
        out.append({"bench": b, "runs_reference": a.get("runs", 0), "cpu_reference": ca,
                    "runs_bench": n.get("runs", 0), "shared_bench": n.get("shared", 0),
                    "cpu_bench": cn, "ratio": ca / cn if cn else None})
    return out


def _fmt(x) -> str:
    return "-" if x is None else (f"{x:.5g}" if isinstance(x, float) else str(x))


def report(v, res_ref: dict, res_new: dict) -> str:
    cost = cost_table(res_ref["info"]["cost"], res_new["info"]["cost"])
    acc = accuracy(v, res_ref["rows"], res_new["rows"])
    tr, tn = (sum(c[k] for c in cost) for k in ("cpu_reference", "cpu_bench"))
    lines = [f"## CPU per bench ({v.name}, short form)", "",
             f"reference: {REFERENCE_SHORT.steps} settings, {REFERENCE_SHORT.n_settle} settle "
             f"periods; bench: {ck.SHORT.steps} settings, {ck.SHORT.n_settle} settle periods", "",
             "| bench | runs (reference) | CPU s (reference) | runs (bench) | shared | CPU s (bench) "
             "| ratio |", "|---|---|---|---|---|---|---|"]
    for c in cost:
        lines.append(f"| {c['bench']} | {c['runs_reference']} | {c['cpu_reference']:.0f} | "
                     f"{c['runs_bench']} | {c['shared_bench']} | {c['cpu_bench']:.0f} | "
                     f"{_fmt(c['ratio'])} |")
    lines.append(f"| all | | {tr:.0f} | | | {tn:.0f} | {_fmt(tr / tn if tn else None)} |")
    lines += ["", "## Figures: reference settings against the benches' settings", "",
              "| row | corner | reference | bench | difference | tenth of margin | within |",
              "|---|---|---|---|---|---|---|"]
    for e in acc:
        w = {True: "yes", False: "**NO**", None: "info"}[e["within"]]
        lines.append(f"| {e['name']} | {e['corner']} | {_fmt(e['reference'])} | {_fmt(e['bench'])} "
                     f"| {_fmt(e['diff'])} | {_fmt(e['tenth'])} | {w} |")
    bad = [e for e in acc if e["within"] is False]
    lines += ["", f"{len(bad)} held figure(s) outside a tenth of their margin"
              + (": " + ", ".join(f"{e['name']} {e['corner']}" for e in bad) if bad else "")]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    from .spec import load_variant
    ap = argparse.ArgumentParser(prog="python -m ocpwgen.speed", description=__doc__.split("\n\n")[0])
    ap.add_argument("variant", nargs="?", default="humidity")
    ap.add_argument("--out", default="build/bench")
    a = ap.parse_args(argv)
    v = load_variant(a.variant)
    out = Path(a.out)
    res = {}

    def one(key, form):
        print(f"bench: {v.name}, {form.name} form ({form.steps} settings)", flush=True)
        res[key] = ck.run_checks(v, out / key, form)
        ck.write_results(out / key, res[key])

    # both campaigns at once (each run is one ngspice process; CPU seconds are its own)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        for f in [pool.submit(one, "reference", REFERENCE_SHORT), pool.submit(one, "bench", ck.SHORT)]:
            f.result()
    text = report(v, res["reference"], res["bench"])
    (out / "speed.md").write_text(text)
    (out / "speed.json").write_text(json.dumps(
        {"cost": cost_table(res["reference"]["info"]["cost"], res["bench"]["info"]["cost"]),
         "accuracy": accuracy(v, res["reference"]["rows"], res["bench"]["rows"])}, indent=1))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
