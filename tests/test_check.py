"""Short form of every bench (humidity, typ + slow + fast, 3-seed Monte Carlo), held
against the frozen table by the specification checker, plus the checker's own rules
(a missing measurement fails) on hand-made figures."""
import json

import pytest

from conftest import need
from ocpwgen import VARIANTS, unmet
from ocpwgen.checker import SHORT, Figure, all_pass, evaluate, run_checks, write_results


# The benches' maximum step is T/660 (50 ns at 30 kHz); test_step_accuracy runs the same two
# points at 5 ns. Those two runs go beside the short campaign (the fixture starts them at once).
FINE_STEP = 5e-9


def fine_points(v):
    from ocpwgen import benches as bn
    from ocpwgen.ngspice import corners_of
    typ = corners_of(v.interface)["typ"]
    return [bn.TransferPoint(dc, typ, SHORT.n_settle, SHORT.n_meas, max_step=FINE_STEP)
            for dc in (0.0, v.interface.fs)]


@pytest.fixture(scope="module")
def short_check(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    from ocpwgen import benches as bn
    from ocpwgen.ngspice import run_many
    need("ngspice", "kit")
    v = VARIANTS["humidity"]
    out = tmp_path_factory.mktemp("check") / "humidity"
    fine = fine_points(v)
    decks = [bn.write_point(v.interface, p, None, tmp_path_factory.mktemp("fine")) for p in fine]
    with ThreadPoolExecutor(1) as pool:
        runs = pool.submit(run_many, decks, "max step 5 ns")
        res = run_checks(v, out, SHORT)
        runs = runs.result()
    write_results(out, res)
    res["fine"] = [bn.parse_point(v.interface, p, r.values, r.seconds).tau_mean
                   for p, r in zip(fine, runs)]
    return v, out, res


def test_every_run_measured(short_check):
    """Every run gives its widths: the power-up run under ngspice's default settings and the
    drift bench's cold point (typ, -20 C, from a supply ramp) included, which stopped before
    the Schmitt clock input and the ramp start of issue 15 (docs/logic.md)."""
    _, _, res = short_check
    assert res["info"]["failed_runs"] == []
    assert res["info"]["unwritable"] == {}


def test_spec_json_has_every_row_at_every_corner(short_check):
    v, out, res = short_check
    rows = json.loads((out / "results" / "spec.json").read_text())
    for r in rows:
        assert {"name", "unit", "brief", "limit", "corner", "measured", "pass"} <= set(r)
    names = {(r["name"], r["corner"].split()[0]) for r in rows}
    for sr in v.spec:
        if sr.bench in ("layout", "drc", "lvs"):
            continue
        for c in {"drift": SHORT.drift_corners,
                  "parasitic": SHORT.parasitic_corners}.get(sr.bench, SHORT.corners):
            if sr.applies(c):
                assert (sr.name, c) in names, (sr.name, c)


def _rows(res, name):
    return [r for r in res["rows"] if r["name"] == name]


ROWS = ["total_current", "ca_current", "sensitivity_untrimmed", "loop_regulates", "inl",
        "parasitic_shift", "drift_sensitivity", "drift_offset", "resolution", "resolution_vs_noise",
        "sensitivity_trimmed", "offset_trimmed", "reference_span_onchip", "startup_periods",
        "linestep_periods", "mc_runs_ok", "trimrange_id_covers", "trimrange_offset_ok",
        "powerup_periods", "powerup_agreement", "logic_function", "logic_margin"]


@pytest.mark.parametrize("name", ROWS)
def test_row_passes_or_is_listed(short_check, name):
    """Each held row passes, or its miss stands in the list of unmet figures (and a listed
    row that passes now fails here until its entry is removed)."""
    _, _, res = short_check
    rows = _rows(res, name)
    assert rows, f"no {name} row"
    # pass None: the row does not apply at that corner (e.g. untrimmed S is held at typ only)
    assert any(r["pass"] is not None for r in rows), f"{name}: applies at no corner"
    new, stale = unmet.reconcile("humidity", rows)
    assert not new and not stale, unmet.explain(new, stale)


def test_no_row_outside_the_list(short_check):
    v, _, res = short_check
    new, stale = unmet.reconcile(v.name, res["rows"])
    assert not new and not stale, unmet.explain(new, stale)
    held = {r["name"] for r in res["rows"] if r["pass"] is not None}
    assert held <= set(ROWS), f"rows held but not in ROWS: {held - set(ROWS)}"


def test_predictions_stand_beside_measurements(short_check):
    """Every resolution row carries the .noise prediction; the untrimmed sensitivity row
    carries eq. 6 in its note."""
    _, _, res = short_check
    for r in _rows(res, "resolution"):
        assert r["predicted"] and r["predicted"] > 0, r
    for r in _rows(res, "sensitivity_untrimmed"):
        assert "eq. 6" in r["note"], r


def test_missing_measurement_fails():
    v = VARIANTS["humidity"]
    figs = [Figure("inl", "typ", 0.1), Figure("inl", "slow", None)]
    rows = evaluate(v, figs, SHORT, None)
    by = {(r["name"], r["corner"]): r["pass"] for r in rows}
    assert by[("inl", "typ")] is True
    assert by[("inl", "slow")] is False
    assert by[("inl", "fast")] is False                 # absent altogether: reported, FAIL
    assert by[("total_current", "typ")] is False
    assert not all_pass(rows)


def test_out_of_limit_fails():
    v = VARIANTS["humidity"]
    rows = evaluate(v, [Figure("inl", "typ", 0.51)], SHORT, None)
    assert [r["pass"] for r in rows if r["name"] == "inl" and r["corner"] == "typ"] == [False]


def test_mean32_bound_on_known_sequences():
    import math

    import numpy as np

    from ocpwgen.checker import _mean32_rms_bound
    rng = np.random.default_rng(1)
    seqs = [1e-6 + 2e-9 * rng.standard_normal(400) + 1e-10 * np.arange(400)]   # white + drift
    res, single = _mean32_rms_bound(seqs)
    assert abs(single / 2e-9 - 1) < 0.1
    assert abs(res / (2e-9 / math.sqrt(32)) - 1) < 0.1
    assert _mean32_rms_bound([np.ones(3)]) == (None, None)     # too few periods: not measured


def test_step_accuracy(short_check):
    """No figure of the checker moves by more than a tenth of its margin between the
    benches' maximum step and 5 ns: S and offset of the typ transfer line (dC = 0 and FS,
    the same points and periods as the short form) against the margins of the untrimmed and
    trimmed sensitivity and the trimmed offset at typ."""
    from ocpwgen.checker import margins
    v, _, res = short_check
    fs = v.interface.fs
    t_fine = res["fine"]
    tr = res["info"]["transfer"]["typ"]
    assert tr["dc"][0] == 0.0 and tr["dc"][-1] == fs, tr["dc"]
    t_bench = [tr["tau"][0], tr["tau"][-1]]
    assert None not in t_fine + t_bench, (t_fine, t_bench)
    s_b, s_f = ((b - a) / fs for a, b in (t_bench, t_fine))
    o_b, o_f = t_bench[0] / s_b, t_fine[0] / s_f
    rows = [dict(r) for r in res["rows"] if r["corner"] == "typ"]
    margins(v, rows)
    m = {r["name"]: r for r in rows}
    ds_pct = abs(s_f / s_b - 1) * 100
    do_ff = abs(o_f - o_b) * 1e15
    print(f"max step {FINE_STEP * 1e9:g} ns vs T/660: S {s_b * 1e-6:.5g} -> {s_f * 1e-6:.5g} us/pF "
          f"({ds_pct:.4f} %), offset {o_b * 1e15:.4g} -> {o_f * 1e15:.4g} fF ({do_ff:.4f} fF); "
          f"widths {[f'{t * 1e6:.5f}' for t in t_bench]} -> {[f'{t * 1e6:.5f}' for t in t_fine]} us")
    su, st, ot = (m[k]["margin"] for k in ("sensitivity_untrimmed", "sensitivity_trimmed",
                                            "offset_trimmed"))
    assert ds_pct <= su / 10, f"S moved {ds_pct:.4f} %: a tenth of the untrimmed margin is {su / 10:.4f} %"
    st_pct = st / m["sensitivity_trimmed"]["measured"] * 100
    assert ds_pct <= st_pct / 10, f"S moved {ds_pct:.4f} %: a tenth of the trimmed margin is {st_pct / 10:.4f} %"
    assert do_ff <= ot / 10, f"offset moved {do_ff:.4f} fF: a tenth of the trimmed margin is {ot / 10:.4f} fF"
