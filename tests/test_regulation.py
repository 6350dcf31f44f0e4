"""Every variant through the checker's transfer bench at typ on three points (dC = 0, FS/2,
FS), so that a variant the shared cells break is seen: its loop regulates (untrimmed S within
50 % of eq. 6) and its transfer rows pass, or the misses stand in the list of unmet figures.
humidity is measured at three corners by test_check.py; mems and touch here."""
from dataclasses import replace

import pytest

from conftest import need
from ocpwgen import VARIANTS, unmet
from ocpwgen.checker import SHORT, run_checks

TYP3 = replace(SHORT, corners=("typ",), n_points=3, mc=0, drift_corners=(),
               benches=frozenset({"transfer"}))


@pytest.mark.parametrize("name", ["mems", "touch"])
def test_variant_transfer_at_typ(name, tmp_path):
    need("ngspice", "kit")
    v = VARIANTS[name]
    res = run_checks(v, tmp_path / name, TYP3)
    rows = res["rows"]
    for r in rows:
        m = r["measured"]
        print(f"{name} {r['name']:<24} {r['corner']:<6} {'missing' if m is None else f'{m:.4g}':>10} "
              f"{r['limit']:<24} {r['pass']}")
    held = {r["name"] for r in rows if r["pass"] is not None}
    assert {"loop_regulates", "sensitivity_untrimmed", "inl", "total_current", "ca_current"} <= held
    new, stale = unmet.reconcile(name, rows)
    assert not new and not stale, unmet.explain(new, stale)
