"""Issue 16 (speed): the benches' solver settings against the reference ones, the bench start
(integrator split), the measurement windows, the campaign's sharing of identical decks, the
retry after a stopped run, progress lines off a terminal, and the accuracy table of `make
bench` (ocpwgen.speed) with its gate just inside and just past a tenth of the margin."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

from ocpwgen import VARIANTS
from ocpwgen import benches as bn
from ocpwgen import checker as ck
from ocpwgen import speed
from ocpwgen.ngspice import RunResult, corners_of

V = VARIANTS["humidity"]
I = V.interface
TYP = corners_of(I)["typ"]


def test_reference_options_are_the_old_line():
    """The reference settings write the options line every figure was measured with before
    issue 16, character for character."""
    assert bn.REFERENCE.options() == (".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 "
                                      "chgtol=1e-17 trtol=3")
    assert bn.max_step(I.period, "reference") == I.period / 660
    assert bn.max_step(I.period, "default") == bn.DEFAULT_MAX_STEP


def test_deck_follows_the_point_settings():
    for steps in ("bench", "reference"):
        text, _ = bn.transfer_deck(I, bn.TransferPoint(0.0, TYP, 4, 2, steps=steps), I.netlist())
        assert bn.SOLVERS[steps].options() in text
    text, _ = bn.transfer_deck(I, bn.TransferPoint(0.0, TYP, 4, 2, steps="default"), I.netlist())
    assert "reltol" not in text
    with pytest.raises(ValueError, match="steps = 'nosuch'"):
        bn.TransferPoint(0.0, TYP, steps="nosuch")


def test_start_split_is_the_fixed_one():
    """The bench start (.ic) puts VC1 VC_SPLIT above VC2 under either solver settings."""
    for steps in ("bench", "reference"):
        text, _ = bn.transfer_deck(I, bn.TransferPoint(0.0, TYP, steps=steps), I.netlist())
        m = re.search(r"v\(xtop\.vc1\)=(\S+) v\(xtop\.vc2\)=(\S+)", text)
        assert abs(float(m.group(1)) - float(m.group(2)) - bn.VC_SPLIT) < 1e-12


def test_measurement_windows_run_from_clock_rise_to_clock_rise():
    """Every width window runs from the clock rise before its clock fall (P rises at the
    fall) to the next rise, written to 12 digits; the first of a run starts at 0."""
    T = I.period
    text, _ = bn.transfer_deck(I, bn.TransferPoint(0.0, TYP, 4, 2), I.netlist())
    w = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
         re.finditer(r"\.meas tran (pw\d+|pmean) avg v\(p\) from=(\S+) to=(\S+)", text)}
    assert set(w) == {"pmean", "pw4", "pw5"}
    assert abs(w["pw4"][0] - 3.5 * T) < 1e-15 and abs(w["pw4"][1] - 4.5 * T) < 1e-15
    assert abs(w["pmean"][0] - 3.5 * T) < 1e-15 and abs(w["pmean"][1] - 5.5 * T) < 1e-15
    text, _ = bn.transfer_deck(I, bn.TransferPoint(0.0, TYP, 0, 2), I.netlist())
    assert re.search(r"pw0 avg v\(p\) from=0\.0+e\+00 ", text)
    assert re.search(r"pw1 avg v\(p\) from=\d\.\d{12}e-\d\d to=", text)


def test_retry_point():
    p = bn.TransferPoint(0.0, TYP)
    op = "Warning: spice3 gmin stepping failed\nWarning: source stepping failed\nError: Transient op failed"
    tran = 'doAnalyses: TRAN:  Timestep too small; time = 8.9e-05: trouble with node "vs"'
    assert bn.retry_point(p, op) == replace(p, solver=1)
    assert bn.retry_point(replace(p, solver=1), op) is None
    shunt = bn.retry_point(p, tran)
    assert shunt == replace(p, rshunt=True)
    text, _ = bn.transfer_deck(I, shunt, I.netlist())
    assert re.search(r"^\.options method=gear .*chgtol=1e-14 .* rshunt=1e15$", text, re.M)
    assert "rshunt" not in bn.transfer_deck(I, p, I.netlist())[0]
    assert shunt.tag == p.tag + "_rsh"
    assert bn.retry_point(shunt, tran) == replace(p, steps="reference")
    assert bn.retry_point(replace(p, steps="reference"), tran) is None
    d = replace(p, steps="default")
    assert bn.retry_point(d, tran) == replace(d, solver=1)
    assert bn.retry_point(replace(d, solver=1), tran) is None


def test_run_retried_follows_the_chain(tmp_path):
    """A point that stops twice is run three times (bench, rshunt, reference), its CPU
    summed; a point that runs through is run once."""
    seen = []

    def runner(decks, label="", jobs=None):
        out = []
        for d in decks:
            seen.append(d.name)
            ok = d.name in ("b.cir", "a_reference.cir")
            out.append(RunResult(d, {"pmean": 0.03} if ok else {}, 1.0,
                                 "" if ok else "Timestep too small", ok, 3.0))
        return out

    a, b = bn.TransferPoint(0.0, TYP, 4, 2), bn.TransferPoint(I.fs, TYP, 4, 2)

    def write(p):
        name = "a" if p.dc == 0 else "b"
        name += "_reference" if p.steps == "reference" else "_rsh" if p.rshunt else ""
        (tmp_path / f"{name}.cir").write_text("*")
        return tmp_path / f"{name}.cir"

    pts, decks, runs, cpu = bn.run_retried([a, b], [write(a), write(b)], write, "t", runner)
    assert seen == ["a.cir", "b.cir", "a_rsh.cir", "a_reference.cir"]
    assert pts == [replace(a, steps="reference"), b] and cpu == [9.0, 3.0]
    assert "pmean" in runs[0].values and decks[0].name == "a_reference.cir"


def test_identical_decks_run_once(tmp_path, monkeypatch):
    """Two points that differ only in their tag (label) are one run; both get its widths."""
    calls = []

    def fake_run_many(decks, label="", jobs=None):
        calls.append(list(decks))
        return [RunResult(d, {"pmean": 0.03, "pw4": 0.03, "pw5": 0.03}, 1.0, "", True, 2.0)
                for d in decks]
    monkeypatch.setattr(ck, "run_many", fake_run_many)
    cam = ck.Campaign(V, tmp_path, frozenset({"transfer", "trimrange"}))
    a = cam.add([bn.TransferPoint(0.0, TYP, 4, 2)], "transfer")[0]
    b = cam.add([bn.TransferPoint(0.0, TYP, 4, 2, codes=(("offset_code", I.offset_code),))],
                "trimrange")[0]
    c = cam.add([bn.TransferPoint(I.fs, TYP, 4, 2)], "transfer")[0]
    assert a.tag != b.tag
    cam.run("test")
    assert len(calls) == 1 and len(calls[0]) == 2
    assert cam.tau(a) == cam.tau(b) is not None and cam.tau(c) is not None
    cost = cam.cost()
    assert cost["transfer"] == {"runs": 2, "shared": 0, "cpu_s": 4.0}
    assert cost["trimrange"] == {"runs": 0, "shared": 1, "cpu_s": 0.0}


def test_progress_lines_off_a_terminal(tmp_path, monkeypatch, capsys):
    from ocpwgen import ngspice
    monkeypatch.setattr(ngspice, "_on_terminal", lambda: False)
    monkeypatch.setattr(ngspice, "run_deck", lambda d: RunResult(d, {}, 0.1, "", True, 1.5))
    ngspice.run_many([tmp_path / f"{k}.cir" for k in range(20)], label="group", jobs=2)
    lines = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("group")]
    assert len(lines) == ngspice.PROGRESS_LINES
    assert lines[-1].startswith("group (20 runs, 2 jobs): 20/20 done") and "30 CPU-s" in lines[-1]


# ---- the accuracy table of make bench: a tenth of the margin, both sides -----------------
def _row(name, corner, m, ok=True):
    return {"name": name, "corner": corner, "measured": m, "pass": ok}


@pytest.mark.parametrize("side", [-1, 1])
def test_accuracy_gate_just_inside_and_past(side):
    """inl (limit <= 0.5 %FS) at 0.1: margin 0.4, a tenth 0.04. A move of 0.0399 either way
    is within, 0.0401 is not."""
    ref = [_row("inl", "typ", 0.1)]
    inside = speed.accuracy(V, ref, [_row("inl", "typ", 0.1 + side * 0.0399)])
    past = speed.accuracy(V, ref, [_row("inl", "typ", 0.1 + side * 0.0401)])
    assert inside[0]["within"] is True and abs(inside[0]["tenth"] - 0.04) < 1e-12
    assert past[0]["within"] is False


def test_accuracy_margin_is_the_nearer_limit():
    """A two-sided limit: the margin is to the nearer side whichever side that is (min, not
    max); checked with the figure near the low and near the high limit."""
    lo, hi = speed.bounds(V, "sensitivity_untrimmed")
    assert lo is not None and hi is not None and lo < hi
    near_lo, near_hi = lo + 0.1 * (hi - lo), hi - 0.1 * (hi - lo)
    assert abs(speed.margin((lo, hi), near_lo) - 0.1 * (hi - lo)) < 1e-9
    assert abs(speed.margin((lo, hi), near_hi) - 0.1 * (hi - lo)) < 1e-9
    assert speed.margin((lo, hi), hi + 1) == -1


def test_accuracy_one_corner_off_among_three():
    ref = [_row("inl", c, 0.1) for c in ("typ", "slow", "fast")]
    new = [_row("inl", "typ", 0.1), _row("inl", "slow", 0.2), _row("inl", "fast", 0.1)]
    got = {e["corner"]: e["within"] for e in speed.accuracy(V, ref, new)}
    assert got == {"typ": True, "slow": False, "fast": True}


def test_accuracy_missing_or_flag_rows():
    ref = [_row("inl", "typ", 0.1), _row("logic_function", "typ", 0.0), _row("offset_untrimmed", "typ", 30.0, None)]
    new = [_row("inl", "typ", None, False), _row("logic_function", "typ", 1.0, False),
           _row("offset_untrimmed", "typ", 99.0, None)]
    got = {e["name"]: e["within"] for e in speed.accuracy(V, ref, new)}
    assert got == {"inl": False, "logic_function": False, "offset_untrimmed": None}
    assert speed.accuracy(V, [_row("logic_function", "typ", 0.0)],
                          [_row("logic_function", "typ", 0.0)])[0]["within"] is True


def test_extra_bounds_are_the_checker_limits():
    assert ck.EXTRA_BOUNDS["startup_periods"] == (None, ck.STARTUP_MAX_PERIODS)
    assert ck.EXTRA_BOUNDS["logic_margin"] == (ck.LOGIC_MARGIN_GATES, None)
    assert ck.EXTRA_BOUNDS["powerup_agreement"] == (None, ck.POWERUP_AGREE_FS * 100)
    assert ck.EXTRA_BOUNDS["loop_regulates"] == (-ck.REGULATES_PCT, ck.REGULATES_PCT)


def test_reference_form_is_the_old_short_form():
    r = speed.REFERENCE_SHORT
    assert (r.steps, r.n_settle, r.n_meas, r.ramp_settle) == ("reference", 5, 3, None)
    assert (ck.SHORT.steps, ck.SHORT.n_settle, ck.SHORT.n_meas, ck.SHORT.ramp_settle) == \
        ("bench", 5, 2, ck.RAMP_SETTLE)
    assert (r.corners, r.n_points, r.mc, r.jitter_periods) == (ck.SHORT.corners, ck.SHORT.n_points,
                                                              ck.SHORT.mc, ck.SHORT.jitter_periods)


def test_clock_pwl_is_the_pulse_waveform():
    """Bench settings: the clock is a PWL with BENCH.edge_points corners per edge, the same
    waveform as the reference settings' PULSE (checked at the edges' mid-points and between
    them), times strictly increasing; reference settings: the PULSE line."""
    import numpy as np
    T, v = I.period, TYP.vdd
    pt = bn.TransferPoint(0.0, TYP, 2, 2)
    text, _ = bn.transfer_deck(I, pt, I.netlist())
    line = next(ln for ln in text.splitlines() if ln.startswith("VCK"))
    xs = [float(x) for x in line[line.index("(") + 1:-1].split()]
    t, y = np.array(xs[0::2]), np.array(xs[1::2])
    assert np.all(np.diff(t) > 0) and t[-1] >= 4 * T
    tr = bn.CK_EDGE
    per_edge = bn.BENCH.edge_points
    assert per_edge > 0 and np.sum((t > T / 2) & (t <= T / 2 + tr)) == per_edge
    for when, want in ((T / 2 + tr / 2, v / 2), (T * 0.75, v), (T + tr / 2, v / 2), (T * 1.25, 0.0)):
        assert abs(np.interp(when, t, y) - want) < 1e-9, (when, np.interp(when, t, y), want)
    ref, _ = bn.transfer_deck(I, replace(pt, steps="reference"), I.netlist())
    assert f"VCK ck 0 PULSE(0 {v} {T / 2} {tr} {tr} {T / 2 - tr} {T})" in ref
    logic = bn.logic_deck(I, TYP, 1e-9, "bench")
    line = next(ln for ln in logic.splitlines() if ln.startswith("VCK"))
    xs = [float(x) for x in line[line.index("(") + 1:-1].split()]
    assert xs[:2] == [0.0, v] and np.all(np.diff(xs[0::2]) > 0)


def test_run_many_longest_first_results_in_order(tmp_path, monkeypatch):
    """run_many starts the longest run first (deck_weight: simulated time, doubled with a
    noise source or the reference settings) and returns results in input order."""
    from ocpwgen import ngspice as ng
    decks = []
    for name, tran, extra in (("a", "1e-4", ""), ("b", "3e-4", ""), ("c", "2e-4", "trrandom"),
                              ("d", "2.5e-4", "chgtol=1e-17"), ("e", "5u", "")):
        d = tmp_path / name
        d.mkdir()
        (d / "bench.cir").write_text(f"* {name}\n{extra}\n.tran 1e-8 {tran} 0 5e-8\n.end\n")
        decks.append(d / "bench.cir")
    assert ng.deck_weight(decks[2]) == 4e-4 and ng.deck_weight(decks[3]) == 5e-4
    assert ng.deck_weight(decks[4]) == 0.0 and ng.deck_weight(tmp_path / "none.cir") == 0.0
    started = []

    def fake(deck):
        started.append(deck.parent.name)
        return RunResult(deck, {"x": float(ord(deck.parent.name))}, 0.0, "", True, 0.0)
    monkeypatch.setattr(ng, "run_deck", fake)
    res = ng.run_many(decks, "t", jobs=1)
    assert started == ["d", "c", "b", "a", "e"]
    assert [r.deck.parent.name for r in res] == ["a", "b", "c", "d", "e"]
