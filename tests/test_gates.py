"""Every gate of the checker has a case just inside that passes and one just past each limit
that fails: every row of every variant's table (generated from the table itself), the
checker's own rules and thresholds, and a missing or NaN figure. No simulator runs here."""
from __future__ import annotations

import math

import numpy as np
import pytest

from ocpwgen import VARIANTS
from ocpwgen import checker as ck
from ocpwgen.checker import FULL, SHORT, Figure, evaluate

SIM_BENCHES = FULL.benches
CASES = [(v.name, r.name) for v in VARIANTS.values() for r in v.spec if r.bench in SIM_BENCHES]


def _corner(row) -> str:
    return "typ" if row.at in ("all", "typ") else row.at


def _eval(vname: str, row: str, value) -> bool | None:
    """The checker's verdict on one figure of one row, through evaluate()."""
    v = VARIANTS[vname]
    c = _corner(v.row(row))
    out = [r for r in evaluate(v, [Figure(row, c, value)], FULL, None)
           if r["name"] == row and r["corner"] == c]
    assert len(out) == 1, out
    return out[0]["pass"]


def test_every_simulated_row_has_cases():
    names = {(v, r) for v, r in CASES}
    for v in VARIANTS.values():
        for r in v.spec:
            assert r.bench in SIM_BENCHES | {"layout", "drc", "lvs"}, (v.name, r.name, r.bench)
            if r.bench in SIM_BENCHES:
                assert (v.name, r.name) in names


@pytest.mark.parametrize("vname,row", CASES)
def test_row_gate(vname, row):
    sr = VARIANTS[vname].row(row)
    assert sr.lo is not None or sr.hi is not None, f"{vname}.{row} has no limit"
    for lim, outward in ((sr.lo, -math.inf), (sr.hi, math.inf)):
        if lim is None:
            continue
        assert _eval(vname, row, lim) is True, f"{vname}.{row}: exactly at {lim} must pass"
        inward = math.inf if outward < 0 else -math.inf
        assert _eval(vname, row, math.nextafter(lim, inward)) is True
        assert _eval(vname, row, math.nextafter(lim, outward)) is False, \
            f"{vname}.{row}: just past {lim} must fail"
        # and by a visible amount (a tenth of a percent of the limit, or 1e-6 absolute)
        step = max(abs(lim) * 1e-3, 1e-6)
        assert _eval(vname, row, lim + step * (1 if outward > 0 else -1)) is False
    if sr.lo is None:     # a one-sided upper limit has no lower side: 0 passes
        assert sr.hi > 0 and _eval(vname, row, 0.0) is True
    assert _eval(vname, row, None) is False, "a missing figure must fail"
    assert _eval(vname, row, float("nan")) is False, "NaN must fail"
    assert _eval(vname, row, float("inf")) is False


@pytest.mark.parametrize("vname", list(VARIANTS))
def test_row_absent_altogether_fails(vname):
    """A row of the table with no figure at a corner of the form is reported as FAIL."""
    v = VARIANTS[vname]
    rows = evaluate(v, [], SHORT, None)
    names = {r["name"] for r in rows}
    want = {r.name for r in v.spec if r.bench in SHORT.benches}
    assert want <= names
    assert all(r["pass"] is False for r in rows)


# ---- the checker's own rules -------------------------------------------------------------

def _extra(row, value, predicted=None) -> bool | None:
    v = VARIANTS["humidity"]
    out = evaluate(v, [Figure(row, "typ", value, predicted)], FULL, None)
    return [r for r in out if r["name"] == row][0]["pass"]


@pytest.mark.parametrize("row", ["startup_periods", "linestep_periods", "powerup_periods"])
def test_settling_rows(row):
    assert _extra(row, 3.0) is True and _extra(row, 0.0) is True
    assert _extra(row, None) is False and _extra(row, float("nan")) is False


@pytest.mark.parametrize("row,limit", [("startup_periods", ck.STARTUP_MAX_PERIODS),
                                       ("powerup_periods", ck.POWERUP_MAX_PERIODS)])
def test_settling_limit_in_periods(row, limit):
    assert _extra(row, limit) is True and ck.settles_within(limit, limit)
    assert _extra(row, limit + 1) is False and not ck.settles_within(limit + 1, limit)
    assert _extra(row, -1) is False and not ck.settles_within(None, limit)


def test_powerup_agreement():
    lim = ck.POWERUP_AGREE_FS * 100
    assert _extra("powerup_agreement", lim) is True and _extra("powerup_agreement", 0.0) is True
    for x in (math.nextafter(lim, math.inf), lim * 1.001, -1e-9, None, float("nan")):
        assert _extra("powerup_agreement", x) is False


def test_logic_rows():
    assert _extra("logic_function", 0) is True
    for x in (1, None, float("nan")):
        assert _extra("logic_function", x) is False
    lim = ck.LOGIC_MARGIN_GATES
    assert _extra("logic_margin", lim) is True and _extra("logic_margin", 1e4) is True
    for x in (math.nextafter(lim, -math.inf), 0.0, None, float("nan")):
        assert _extra("logic_margin", x) is False


def _timing(widths, kicks, margins=None):
    from ocpwgen.benches import LogicTiming
    return LogicTiming(20e-12, {"a": 5e-9} if margins is None else margins, list(widths), list(kicks))


def test_logic_errors_thresholds():
    """P width off by just under / over LOGIC_WIDTH_TOL, KICK just inside / outside its
    on and off fractions, a missing period."""
    exp = [(0.1, False), (0.0, True)]
    tol = ck.LOGIC_WIDTH_TOL
    assert ck.logic_errors(_timing([0.1 + tol * 0.99, 0.0], [0.0, ck.LOGIC_KICK_ON]), exp) == 0
    assert ck.logic_errors(_timing([0.1 + tol * 1.01, 0.0], [0.0, ck.LOGIC_KICK_ON]), exp) == 1
    assert ck.logic_errors(_timing([0.1 - tol * 1.01, 0.0], [0.0, ck.LOGIC_KICK_ON]), exp) == 1
    assert ck.logic_errors(_timing([0.1, 0.0], [ck.LOGIC_KICK_OFF, 0.45]), exp) == 0
    assert ck.logic_errors(_timing([0.1, 0.0], [ck.LOGIC_KICK_OFF * 1.01, 0.45]), exp) == 1
    assert ck.logic_errors(_timing([0.1, 0.0], [0.0, ck.LOGIC_KICK_ON * 0.99]), exp) == 1
    assert ck.logic_errors(_timing([0.1], [0.0]), exp) == 1


def test_logic_margin_gates():
    g = 20e-12
    t = _timing([], [], {"a": 100 * g, "b": 300 * g})
    assert ck.logic_margin_gates(t, g) == pytest.approx(100)
    assert ck.logic_margin_gates(_timing([], [], {"a": float("nan")}), g) is None
    assert ck.logic_margin_gates(_timing([], [], {}), g) is None
    assert ck.logic_margin_gates(t, 0.0) is None


def test_mc_runs_ok():
    assert _extra("mc_runs_ok", 2.0, 2.0) is True
    assert _extra("mc_runs_ok", 1.0, 2.0) is False
    assert _extra("mc_runs_ok", None, 2.0) is False


@pytest.mark.parametrize("row", ["trimrange_id_covers", "trimrange_offset_ok"])
def test_trimrange_flags(row):
    assert _extra(row, 1.0) is True
    assert _extra(row, 0.0) is False and _extra(row, None) is False


def test_loop_regulates():
    lim = ck.REGULATES_PCT
    for x in (lim, -lim, 0.0):
        assert _extra("loop_regulates", x) is True
    for x in (math.nextafter(lim, math.inf), math.nextafter(-lim, -math.inf), None, float("nan")):
        assert _extra("loop_regulates", x) is False


def test_resolution_vs_noise():
    lim = ck.NOISE_RATIO_MAX
    assert _extra("resolution_vs_noise", lim) is True and _extra("resolution_vs_noise", 1.0) is True
    for x in (math.nextafter(lim, math.inf), 0.0, -1.0, None, float("nan")):
        assert _extra("resolution_vs_noise", x) is False


def test_settled_threshold():
    tol = 1e-9
    base = [1e-6] * 10
    w = [2e-6, 1.5e-6] + base                   # settles at index 2
    assert ck._settled(w, tol) == 2
    inside = [2e-6] + [1e-6 + tol * 0.999] + base   # just inside the tolerance: settled there
    assert ck._settled(inside, tol) == 1
    past = [2e-6] + [1e-6 + tol * 1.001] + base
    assert ck._settled(past, tol) == 2
    tail = base[:-1] + [1e-6 + 2 * tol]         # the last widths disagree: not settled
    assert ck._settled(base[:ck.SETTLE_TAIL - 1] + [5e-6], tol) is None
    assert ck._settled(tail, tol) is None
    assert ck._settled(base[:ck.SETTLE_TAIL - 1], tol) is None     # too short to say
    assert ck._settled(w, tol, start=3) == 0


def test_saturation_threshold():
    T = 1 / 30e3
    edge = ck.SATURATED_HALF * T / 2
    assert ck.saturated(edge, T) and ck.saturated(T / 2, T)
    assert not ck.saturated(math.nextafter(edge, 0), T)


def test_noise_acting_threshold():
    pred = 3e-15
    edge = ck.NOISE_ACTING * pred
    assert ck.noise_acting(edge, pred)
    assert not ck.noise_acting(math.nextafter(edge, 0), pred)


def test_id_covers():
    s_nom, lo_f, hi_f = 25e6, 0.8, 1.36
    assert ck.id_covers(s_nom, lo_f, hi_f, s_nom)
    assert ck.id_covers(s_nom / lo_f, lo_f, hi_f, s_nom)            # needs the bottom code exactly
    assert not ck.id_covers(s_nom / lo_f * 1.001, lo_f, hi_f, s_nom)
    assert ck.id_covers(s_nom / hi_f, lo_f, hi_f, s_nom)
    assert not ck.id_covers(s_nom / hi_f * 0.999, lo_f, hi_f, s_nom)
    assert not ck.id_covers(s_nom, 1.0, hi_f, s_nom)               # word does not move S down


def test_offset_trim_ok():
    unit = 2.5e-15
    assert ck.offset_trim_ok(64e-15, 24e-15, unit, unit)
    hi = unit * (1 + ck.OFFSET_STEP_TOL)
    lo = unit * (1 - ck.OFFSET_STEP_TOL)
    assert ck.offset_trim_ok(64e-15, 24e-15, hi * (1 - 1e-12), unit)
    assert ck.offset_trim_ok(64e-15, 24e-15, lo * (1 + 1e-12), unit)
    assert not ck.offset_trim_ok(64e-15, 24e-15, hi * 1.001, unit)
    assert not ck.offset_trim_ok(64e-15, 24e-15, lo * 0.999, unit)
    assert not ck.offset_trim_ok(24e-15, 64e-15, unit, unit)        # not monotonic


def test_mean32_too_few_periods_is_not_measured():
    assert ck._mean32_rms_bound([np.ones(3)]) == (None, None)


@pytest.mark.parametrize("vname", list(VARIANTS))
def test_layout_count_rows(vname):
    """DRC and LVS error counts: 0 passes, one error fails, a missing count fails (the DRC
    and LVS decks themselves are gated in test_gates_layout.py, the area row there too)."""
    v = VARIANTS[vname]
    for name in ("drc_errors", "lvs_errors"):
        r = v.row(name)
        assert r.hi == 0 and r.lo is None
        assert r.passes(0.0) and not r.passes(1.0) and not r.passes(None) and not r.passes(float("nan"))
