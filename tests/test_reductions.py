"""Every min or max the project judges or reports a figure by, on synthetic inputs (no
simulator runs here; a process started by a test fails it): each reduction is fed unequal
inputs in both orders and must give the exact figure (min and max in their places, magnitudes
where a sign does not count, signs where it does), and where the figure names the item that
set it (corner, clock edge, race, seed, net, dC point) that item.

Inputs: transfer lines with a bent point (benches.fit_transfer); wrdata text files of the
gate and logic benches (benches.parse_gate, parse_logic); the checker's campaign
(checker.run_checks) on run results made up per run folder; `ocpwgen sim` (sim.simulate) on
made-up run results; the Verilog-A comparison (veriloga.compare) on made-up model runs; a
parasitic netlist text (extract.net_caps)."""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ocpwgen import VARIANTS, ngspice, sim, speed
from ocpwgen import benches as bn
from ocpwgen import checker as ck
from ocpwgen import veriloga as va
from ocpwgen.extract import net_caps
from ocpwgen.ngspice import RunResult, corners_of
from ocpwgen.report import sim_rows

V = VARIANTS["humidity"]
IFACE = V.interface
CD = corners_of(IFACE)
T, FS, S = IFACE.period, IFACE.fs, IFACE.sensitivity
NS = 1e-9
TIME_TOL = 1e-15          # s: crossing times of piecewise-linear test waveforms are exact to this


# ---- helpers -------------------------------------------------------------------------------

def _no_process(monkeypatch):
    """No simulator and no other process may start in these tests: a start fails the test."""
    def refuse(*a, **k):
        raise AssertionError(f"a process was started: {a[:1]}")
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(ngspice, "toolchain_key", lambda: "synthetic")


def _campaign(monkeypatch, tmp_path, benches, values, **form_kw) -> dict[tuple[str, str], dict]:
    """checker.run_checks (short form, only `benches`) on run results made up by
    values(run folder name) -> the figures that run would print. Rows by (name, corner)."""
    _no_process(monkeypatch)
    monkeypatch.setattr(ck, "run_many", lambda decks, label="", jobs=None: [
        RunResult(d, values(d.parent.name), 0.0, "", True) for d in decks])
    form = replace(ck.SHORT, benches=frozenset(benches), **form_kw)
    res = ck.run_checks(V, tmp_path, form)
    return {(r["name"], r["corner"]): r for r in res["rows"]}


TAG = re.compile(r"^(typ|slow|fast)_dc(\d+\.\d\d)fF(?:_n(\d+))?$")


def _point(name: str) -> tuple[str, float, int | None]:
    """(corner, dC in fF, noise seed or None) of a transfer point's run folder (its tag)."""
    m = TAG.match(name)
    assert m, f"unexpected run folder {name}"
    return m.group(1), float(m.group(2)), None if m.group(3) is None else int(m.group(3))


def _run_values(corner: str, tau: float, widths=(), itot: float = 1e-6, ica: float = 1e-7,
                n_settle: int = bn.N_SETTLE) -> dict[str, float]:
    """What a transfer run prints: pmean and pwK as VDD-scaled widths (benches.parse_point),
    supply currents as ngspice's source currents (negative when the source delivers)."""
    vdd = CD[corner].vdd
    out = {"pmean": tau / T * vdd, "itot": -itot, "ica": -ica}
    out.update({f"pw{n_settle + k}": w / T * vdd for k, w in enumerate(widths)})
    return out


def _digital(events, start: int, t_end: float, vdd: float, ramp: float = 0.2e-9):
    """Breakpoints (t, v) of a logic waveform starting at `start` (0/1) that toggles at each
    event time; an event time is the VDD/2 crossing, mid-way along a linear edge of `ramp`."""
    pts, lvl = [(0.0, start * vdd)], start
    for tc in sorted(events):
        pts += [(tc - ramp / 2, lvl * vdd), (tc + ramp / 2, (1 - lvl) * vdd)]
        lvl = 1 - lvl
    pts.append((t_end, lvl * vdd))
    ts = [p[0] for p in pts]
    assert all(b > a for a, b in zip(ts, ts[1:])), "test waveform: overlapping edges"
    return pts


def _wrdata(path: Path, waves) -> Path:
    """A wrdata text file: one (time, value) column pair per waveform, every waveform on the
    union of all breakpoints (linear between them, as the waveforms themselves are)."""
    grid = np.unique(np.concatenate([[p[0] for p in w] for w in waves]))
    cols = []
    for w in waves:
        tw, vw = zip(*w)
        cols += [grid, np.interp(grid, tw, vw)]
    np.savetxt(path, np.column_stack(cols), fmt="%.17e")
    return path


# ---- 1. INL, end-point and best-fit (benches.fit_transfer) ---------------------------------

DCS = [FS * k / 4 for k in range(5)]
TAU0 = 0.3e-6


def _bent(bends: dict[int, float]) -> list[float]:
    """A straight transfer S dC + TAU0 with the points of `bends` (index -> s) moved."""
    return [TAU0 + S * x + bends.get(k, 0.0) for k, x in enumerate(DCS)]


def _lstsq(x, y) -> tuple[float, float]:
    """(slope, intercept) of a plain least-squares line, worked in fF and us."""
    xf, yu = np.asarray(x) * 1e15, np.asarray(y) * 1e6
    (a, b), *_ = np.linalg.lstsq(np.column_stack([xf, np.ones_like(xf)]), yu, rcond=None)
    return a * 1e-6 / 1e-15, b * 1e-6


def _inl_by_hand(x, y) -> tuple[float, float]:
    """(end-point, best-fit) INL in % of the span of the transfer, from lstsq."""
    x, y = np.asarray(x), np.asarray(y)
    span = abs(y[-1] - y[0])
    end = y[0] + (x - x[0]) * (y[-1] - y[0]) / (x[-1] - x[0])
    a, b = _lstsq(x, y)
    return (float(np.max(np.abs(y - end)) / span * 100),
            float(np.max(np.abs(y - (a * x + b))) / span * 100))


@pytest.mark.parametrize("bend", [+12e-9, -12e-9])
def test_inl_one_point_bent_up_or_down(bend):
    """One point bent up, then down: end-point INL |bend| / span; best-fit INL and line as lstsq."""
    y = _bent({2: bend})
    f = bn.fit_transfer(DCS, y)
    ep, bf = _inl_by_hand(DCS, y)
    assert f.inl_endpoint == pytest.approx(abs(bend) / (S * FS) * 100, rel=1e-9)
    assert f.inl_endpoint == pytest.approx(ep, rel=1e-9)
    # the middle of five even points: the fitted line moves by bend / 5, the point is 4/5 off it
    assert f.inl_bestfit == pytest.approx(0.8 * abs(bend) / (S * FS) * 100, rel=1e-9)
    assert f.inl_bestfit == pytest.approx(bf, rel=1e-9)
    a, b = _lstsq(DCS, y)
    assert f.sensitivity == pytest.approx(a, rel=1e-9) and f.offset_s == pytest.approx(b, rel=1e-9)
    assert f.offset_f == pytest.approx(b / a, rel=1e-9)


@pytest.mark.parametrize("bends", [{1: +5e-9, 3: -15e-9}, {1: -15e-9, 3: +5e-9}])
def test_inl_larger_bend_sets_the_figure_either_way(bends):
    """A small bend up and a larger one down, in both places: the larger magnitude sets both INL figures."""
    y = _bent(bends)
    f = bn.fit_transfer(DCS, y)
    ep, bf = _inl_by_hand(DCS, y)
    assert f.inl_endpoint == pytest.approx(15e-9 / (S * FS) * 100, rel=1e-9)
    assert f.inl_endpoint == pytest.approx(ep, rel=1e-9)
    assert f.inl_bestfit == pytest.approx(bf, rel=1e-9)
    assert f.inl_at == DCS[max(bends, key=lambda k: abs(bends[k]))]     # the point that set it


def test_inl_same_for_reversed_point_order():
    """The transfer points listed from FS down to 0 give the same line and INL figures."""
    y = _bent({1: +5e-9, 3: -15e-9})
    f, r = bn.fit_transfer(DCS, y), bn.fit_transfer(DCS[::-1], y[::-1])
    for k in ("sensitivity", "offset_s", "inl_endpoint", "inl_bestfit"):
        assert getattr(r, k) == pytest.approx(getattr(f, k), rel=1e-9), k


# ---- 2. gate delay (benches.parse_gate) ------------------------------------------------------

def _gate_file(path: Path, d_rise: float, d_fall: float, first: str, periods: int = 2) -> Path:
    """gate.txt as gate_deck's wrdata writes it (t ck t g2 t g8): g8 follows g2 through six
    gates, rising edges d_rise per gate later, falling edges d_fall; `first` is g2's first
    edge ('fall': g2 starts high); the same edges again in each of `periods` 10 us periods."""
    vdd, t_end = CD["typ"].vdd, periods * 10e-6
    e1, e2 = [], []
    for k in range(periods):
        e1.append(k * 10e-6 + 1e-6)
        e2.append(k * 10e-6 + 6e-6)
    start = 1 if first == "fall" else 0
    d1, d2 = (d_fall, d_rise) if first == "fall" else (d_rise, d_fall)
    ck = _digital([t - 50e-12 for t in e1 + e2], start, t_end, vdd)
    g2 = _digital(e1 + e2, start, t_end, vdd)
    g8 = _digital([t + 6 * d1 for t in e1] + [t + 6 * d2 for t in e2], start, t_end, vdd)
    return _wrdata(path, [ck, g2, g8])


@pytest.mark.parametrize("first", ["fall", "rise"])
@pytest.mark.parametrize("d_rise,d_fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_gate_delay_is_the_mean_of_rise_and_fall(tmp_path, first, d_rise, d_fall):
    """Unequal rise and fall delays, either edge first, two periods: the mean of the two, per gate."""
    f = _gate_file(tmp_path / "gate.txt", d_rise, d_fall, first)
    assert abs(bn.parse_gate(f, CD["typ"].vdd) - 25e-12) < 1e-18


# ---- 3. race margins (benches.parse_logic) ---------------------------------------------------

FULL_PERIODS = (2, 4, 7)         # periods whose P is cut by the clock's rise
PERIODS = range(1, len(bn.LOGIC_PATTERN) + 1)
# each race's gap per period, ns (race 1: per full-width period); the smallest of each race
# is that race's figure in docs/logic.md (typ, 1 ns edge), so no two races share a minimum
GAPS = {"P final -> qs holds (ck rise)": [10.88, 14.0, 12.5],
        "qs holds -> fs cleared (ck rise)": [13.06, 15, 17, 14, 19, 16, 18, 20, 14.5, 13.5],
        "qs holds -> KICK window (ck rise)": [21.56, 30, 25, 28, 22, 35, 27, 24, 26, 23],
        "KICK window closed -> qs follows (ck fall)": [11.29, 12, 15, 13, 18, 14, 16, 17, 12.5, 11.5]}
R1, R2, R3, R4, R5 = bn.LOGIC_RACES


def _logic_file(path: Path, gaps: dict[str, list[float]]) -> tuple[Path, dict[str, float]]:
    """logic.txt as logic_deck's wrdata writes it (LOGIC_NODES), with every race's events
    placed per period from `gaps` (ns); returns it with each race's gap per period taken
    from the event times by period index."""
    vdd, n = CD["typ"].vdd, len(bn.LOGIC_PATTERN) + 1
    t_end = n * T + 1e-6
    ck_fall = [k * T + 10 * NS for k in range(n + 1)]
    ck_rise = [(k + 0.5) * T for k in range(n)]
    ev = {k: [] for k in bn.LOGIC_NODES}
    per = {r: [] for r in bn.LOGIC_RACES}
    full = iter(gaps[R1])
    for j, k in enumerate(PERIODS):
        ev["p"].append(k * T + 1e-6)
        if k in FULL_PERIODS:
            pf = ck_rise[k] + 0.3 * NS           # P cut by the clock's rise
            cka_r = pf + next(full) * NS
            per[R1].append(cka_r - pf)
        else:
            pf = k * T + 3e-6                    # an ordinary pulse, ended by the comparator
            cka_r = ck_rise[k] + 40 * NS
        ev["p"].append(pf)
        y_r = cka_r + gaps[R2][j] * NS
        y_f = y_r + 70 * NS
        w_r = cka_r + gaps[R3][j] * NS
        w_f = ck_fall[k + 1] + 2 * NS
        cka_f = w_f + gaps[R4][j] * NS
        ev["x1.cka"] += [cka_r, cka_f]
        ev["x1.y"] += [y_r, y_f]
        ev["x1.w"] += [w_r, w_f]
        per[R2].append(y_r - cka_r)
        per[R3].append(w_r - cka_r)
        per[R4].append(cka_f - w_f)
        per[R5].append(ck_fall[k + 1] - y_f)
    ev["ck"] = ck_fall + ck_rise
    ev["g2"] = [0.5e-6, 20e-6]
    ev["g8"] = [0.5e-6 + 6 * 20e-12, 20e-6 + 6 * 30e-12]
    start = {"ck": 1, "g2": 1, "g8": 1}
    waves = [_digital(ev[k], start.get(k, 0), t_end, vdd) for k in bn.LOGIC_NODES]
    return _wrdata(path, waves), {r: min(g) for r, g in per.items()}


def _rev(g: dict) -> dict:
    return {r: x[::-1] for r, x in g.items()}


@pytest.mark.parametrize("gaps", [GAPS, _rev(GAPS)], ids=["smallest first", "smallest last"])
def test_race_margin_is_the_smallest_gap_of_each_race(tmp_path, gaps):
    """Smallest gap first or last: each race's margin is its own smallest gap over the run."""
    f, want = _logic_file(tmp_path / "logic.txt", gaps)
    t = bn.parse_logic(f, IFACE, CD["typ"].vdd, len(bn.LOGIC_PATTERN) + 1)
    assert set(t.margins) == set(bn.LOGIC_RACES)
    for r in (R1, R2, R3, R4):
        assert abs(want[r] - min(gaps[r]) * NS) < TIME_TOL
    for r, m in t.margins.items():
        assert abs(m - want[r]) < TIME_TOL, (r, m, want[r])
    assert abs(t.gate_delay - 25e-12) < 1e-18


@pytest.mark.parametrize("where", [0, -1], ids=["first period", "last period"])
def test_race_lost_in_one_period_gives_a_negative_margin(tmp_path, where):
    """A race lost by 1 ns in the first or the last period: that race's margin is -1 ns."""
    gaps = {r: list(g) for r, g in GAPS.items()}
    gaps[R2][where] = -1.0
    f, want = _logic_file(tmp_path / "logic.txt", gaps)
    assert abs(want[R2] + 1 * NS) < TIME_TOL
    t = bn.parse_logic(f, IFACE, CD["typ"].vdd, len(bn.LOGIC_PATTERN) + 1)
    assert abs(t.margins[R2] + 1 * NS) < TIME_TOL, \
        f"{R2}: {t.margins[R2] / NS:.3f} ns reported for a race lost by 1 ns"
    assert ck.logic_margin_gates(t, 25e-12) < ck.LOGIC_MARGIN_GATES


# ---- 4. logic margin in gate delays, min over clock edges (checker) --------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_logic_margin_gates_is_the_smallest_race_over_the_gate(order):
    """Races in either order: smallest margin / gate delay; a NaN race or no gate delay: none."""
    m = dict(list(zip(bn.LOGIC_RACES, (10.9e-9, 13.1e-9, 21.6e-9, 11.3e-9, 16.6e-6)))[::order])
    t = bn.LogicTiming(25e-12, m, [], [])
    assert ck.logic_margin_gates(t, 25e-12) == pytest.approx(10.9e-9 / 25e-12, rel=1e-12)
    assert ck.logic_margin_gates(t, 0.0) is None
    nan = bn.LogicTiming(25e-12, {**m, R3: float("nan")}, [], [])
    assert ck.logic_margin_gates(nan, 25e-12) is None


def _edge_data(swap: bool):
    """Per (corner, edge): gate delay and race margins. At the 1 ns edge race R1 is the
    smallest, at the 20 ns edge R4; the 20 ns edge has the fewer gate delays (swap: the
    1 ns edge has them). Each corner scaled apart so that no corner's figure fits another."""
    e1, e20 = ck.LOGIC_EDGES
    base = {e1: (20e-12, {R1: 10.0e-9, R2: 13.0e-9, R3: 21.0e-9, R4: 12.0e-9, R5: 16e-6}),
            e20: (30e-12, {R1: 11.0e-9, R2: 14.0e-9, R3: 22.0e-9, R4: 9.0e-9, R5: 16e-6})}
    if swap:
        base = {e1: base[e20], e20: base[e1]}
    scale = {"typ": 1.0, "slow": 1.5, "fast": 0.8}
    return {(c, e): (g, {r: x * s for r, x in m.items()})
            for c, s in scale.items() for e, (g, m) in base.items()}


@pytest.mark.parametrize("swap", [False, True], ids=["20 ns edge binds", "1 ns edge binds"])
def test_logic_margin_row_takes_the_smaller_edge(monkeypatch, tmp_path, swap):
    """logic_margin per corner: the smaller of the two edges' counts; each edge names its smallest race."""
    data = _edge_data(swap)
    key = lambda p: re.match(r"(gate|logic)_(\w+)_e(\d+)ns(?:_(\w+))?", p.parent.name).groups()
    edge = {f"{e * 1e9:g}": e for e in ck.LOGIC_EDGES}    # as the run folders name them

    def gate(path, vdd):
        _, c, e, _ = key(path)
        return data[(c, edge[e])][0]

    def logic(path, iface, vdd, n):
        _, c, e, st = key(path)
        g, m = data[(c, edge[e])]
        if st == "default":        # the default settings' runs do not enter the margin row
            m = {r: x / 10 for r, x in m.items()}
        return bn.LogicTiming(g, m, [], [])

    monkeypatch.setattr(bn, "parse_gate", gate)
    monkeypatch.setattr(bn, "parse_logic", logic)
    rows = _campaign(monkeypatch, tmp_path, {"logic"}, lambda name: {})
    for c in ("typ", "slow", "fast"):
        counts = {e: min(data[(c, e)][1].values()) / data[(c, e)][0] for e in ck.LOGIC_EDGES}
        binding = min(counts, key=counts.get)
        assert binding == ck.LOGIC_EDGES[0 if swap else 1]
        r = rows[("logic_margin", c)]
        assert r["measured"] == pytest.approx(counts[binding], rel=1e-12), (c, r["measured"], counts)
        parts = r["note"].split("; ")
        assert parts[1] == f"binding: {binding * 1e9:g} ns edge", parts
        for e, part in zip(ck.LOGIC_EDGES, parts[2:]):
            g, m = data[(c, e)]
            race = min(m, key=m.get)
            assert part == (f"{e * 1e9:g} ns edge: gate {g * 1e12:.1f} ps, smallest {race} "
                            f"{m[race] * 1e9:.2f} ns"), part


# ---- 5. supply currents: max over the transfer points (checker, sim) -------------------------

I_VDD = [5.0e-6, 3.0e-6, 4.1e-6]     # per dC point (0, FS/2, FS): max of the sum at FS,
I_CA = [1.0e-6, 2.5e-6, 2.0e-6]      # max of the CA alone at FS/2, neither at max(I_VDD)
CORNER_EXTRA = {"typ": 0.0, "slow": 10e-6, "fast": 20e-6}


def _currents(corner: str, dc_ff: float, reverse: bool) -> tuple[float, float]:
    k = round(dc_ff / (FS * 1e15 / 2))
    iv, ia = (I_VDD[::-1], I_CA[::-1]) if reverse else (I_VDD, I_CA)
    return iv[k] + CORNER_EXTRA[corner], ia[k] + CORNER_EXTRA[corner] / 10


def test_supply_currents_read_as_positive():
    """ngspice's source currents (negative when delivering) are read as positive currents."""
    m = bn.parse_point(IFACE, bn.TransferPoint(0.0, CD["typ"]), {"itot": -3e-6, "ica": -1e-6}, 0.0)
    assert m.itot == 3e-6 and m.ica == 1e-6


@pytest.mark.parametrize("reverse", [False, True])
def test_checker_currents_are_maxima_over_the_points(monkeypatch, tmp_path, reverse):
    """Either point order: per corner the largest VDD + VDDCA sum and the largest VDDCA current."""
    def values(name):
        c, dc, _ = _point(name)
        iv, ia = _currents(c, dc, reverse)
        return _run_values(c, TAU0 + S * dc * 1e-15, itot=iv, ica=ia)
    rows = _campaign(monkeypatch, tmp_path, {"transfer"}, values)
    for c, x in CORNER_EXTRA.items():
        assert rows[("total_current", c)]["measured"] == pytest.approx((6.1e-6 + 1.1 * x) * 1e6, rel=1e-12)
        assert rows[("ca_current", c)]["measured"] == pytest.approx((2.5e-6 + x / 10) * 1e6, rel=1e-12)
        # the note names the point that set each maximum: the sum at FS (dC = 0 reversed),
        # the CA current at FS/2 in either order
        assert f"at dC = {0.0 if reverse else FS * 1e15:.4g} fF" in rows[("total_current", c)]["note"]
        assert f"at dC = {FS * 1e15 / 2:.4g} fF" in rows[("ca_current", c)]["note"]


@pytest.mark.parametrize("reverse", [False, True])
def test_sim_currents_are_maxima_over_the_points(monkeypatch, tmp_path, reverse):
    """`ocpwgen sim`, either point order: the same maxima per corner, in its result and its rows."""
    _no_process(monkeypatch)

    def run_points(iface, pts, netlist, root, label):
        runs = []
        for p in pts:
            iv, ia = _currents(p.corner.name, p.dc * 1e15, reverse)
            runs.append(RunResult(root / p.tag / "bench.cir",
                                  _run_values(p.corner.name, TAU0 + S * p.dc, itot=iv, ica=ia),
                                  0.0, "", True))
        return pts, runs
    monkeypatch.setattr(bn, "run_points", run_points)
    res = sim.simulate(V, tmp_path, ["typ", "slow", "fast"], n_points=3)
    rows = {(r["name"], r["corner"]): r["measured"] for r in sim_rows(V, res)}
    for c, x in CORNER_EXTRA.items():
        e = res["corners"][c]
        assert e["total_current_ua"] == pytest.approx((6.1e-6 + 1.1 * x) * 1e6, rel=1e-12)
        assert e["ca_current_ua"] == pytest.approx((2.5e-6 + x / 10) * 1e6, rel=1e-12)
        assert rows[("total_current", c)] == e["total_current_ua"]
        assert rows[("ca_current", c)] == e["ca_current_ua"]


# ---- 6. jitter: seeds and the statistic over them (checker) ---------------------------------

N_JIT = 12                           # widths per seed (ck.SHORT.jitter_periods)
TAU_HALF = TAU0 + S * FS / 2


def _jitter_widths(sigma: float, seed: int) -> list[float]:
    rng = np.random.default_rng(seed)
    return list(TAU_HALF + 1e-10 * np.arange(N_JIT) + sigma * rng.standard_normal(N_JIT))


def _white_bound_ff(seqs) -> float:
    """The white bound by hand: residuals of a straight line per seed, pooled over the seeds
    (N - 2 degrees of freedom each), over sqrt(32), in fF."""
    ss, dof = 0.0, 0
    for w in seqs:
        k = np.arange(len(w), dtype=float)
        a = np.column_stack([k, np.ones_like(k)])
        coef, *_ = np.linalg.lstsq(a, np.asarray(w) - TAU_HALF, rcond=None)
        r = np.asarray(w) - TAU_HALF - a @ coef
        ss, dof = ss + float(r @ r), dof + len(w) - 2
    return math.sqrt(ss / dof) / math.sqrt(32) / S * 1e15


def _jitter_rows(monkeypatch, tmp_path, per_seed: dict[int, list[float]]):
    def values(name):
        if name.startswith("static_"):      # .noise: a tiny psd, so the noise counts as acting
            return {"zin1": 1.0, "zin2": 1.0, "inoise_total": 1e-20}
        c, dc, seed = _point(name)
        assert seed is not None, name
        return _run_values(c, TAU_HALF, per_seed[seed])
    assert ck.SHORT.jitter_periods == N_JIT
    return _campaign(monkeypatch, tmp_path, {"jitter"}, values, corners=("typ",), jitter_seeds=2)


@pytest.mark.parametrize("order", [1, -1], ids=["quiet seed first", "quiet seed last"])
def test_resolution_pools_the_seeds(monkeypatch, tmp_path, order):
    """Two seeds of unequal noise, either order: the white bound pooled over both, not one seed's."""
    a, b = _jitter_widths(1e-9, 3), _jitter_widths(4e-9, 4)
    seqs = [a, b][::order]
    rows = _jitter_rows(monkeypatch, tmp_path, {1: seqs[0], 2: seqs[1]})
    r = rows[("resolution", "typ")]
    assert r["measured"] == pytest.approx(_white_bound_ff([a, b]), rel=1e-9)
    assert r["measured"] != pytest.approx(_white_bound_ff([a]), rel=1e-3)
    assert r["measured"] != pytest.approx(_white_bound_ff([b]), rel=1e-3)
    assert "seed(s)" not in r["note"]


@pytest.mark.parametrize("bad", [1, 2])
@pytest.mark.parametrize("fault", ["short", "no pulse"])
def test_a_bad_seed_leaves_no_figure_and_is_named(monkeypatch, tmp_path, bad, fault):
    """A width missing or a period without a pulse, in either seed: no figure; the note names that seed."""
    seqs = {1: _jitter_widths(2e-9, 5), 2: _jitter_widths(2e-9, 6)}
    seqs[bad] = seqs[bad][:-1] if fault == "short" else seqs[bad][:5] + [0.0] + seqs[bad][6:]
    rows = _jitter_rows(monkeypatch, tmp_path, seqs)
    r = rows[("resolution", "typ")]
    assert r["measured"] is None and r["pass"] is False
    assert f"seed(s) {bad} gave fewer than {N_JIT} widths or a period without a pulse" in r["note"]


# ---- 7. margin to the nearer limit (checker.margins, speed.margin) --------------------------

@pytest.mark.parametrize("measured,margin", [(24.80, 0.05), (25.10, 0.15), (25.30, -0.05),
                                             (24.70, -0.05)])
def test_margin_is_to_the_nearer_limit(measured, margin):
    """A two-sided row near either limit, inside or out: distance to the nearer one, negative outside."""
    row = V.row("sensitivity_trimmed")
    assert (row.lo, row.hi) == (24.75, 25.25)
    rows = [{"name": "sensitivity_trimmed", "corner": c, "measured": measured} for c in ("typ", "slow")]
    ck.margins(V, rows)
    assert all(r["margin"] == pytest.approx(margin, abs=1e-12) for r in rows)
    assert speed.margin((row.lo, row.hi), measured) == pytest.approx(margin, abs=1e-12)


def test_margins_are_per_row_in_any_row_order():
    """Rows listed either way round: each keeps its own margin; one-sided rows to their one limit."""
    rows = [{"name": "inl", "corner": "typ", "measured": 0.1},
            {"name": "inl", "corner": "slow", "measured": 0.45},
            {"name": "drift_offset", "corner": "fast", "measured": -450.0},
            {"name": "drift_offset", "corner": "typ", "measured": 300.0},
            {"name": "logic_margin", "corner": "typ", "measured": 300.0, "margin": None}]
    want = [0.4, 0.05, 50.0, 200.0, None]
    for order in (1, -1):
        rs = [dict(r) for r in rows][::order]
        ck.margins(V, rs)
        got = [r["margin"] for r in rs][::order]
        assert got[:4] == pytest.approx(want[:4], abs=1e-9) and got[4] is None
    assert speed.margin(ck.EXTRA_BOUNDS["logic_margin"], 300.0) == 200.0
    assert speed.margin(ck.EXTRA_BOUNDS["loop_regulates"], -45.0) == 5.0


# ---- 8. Verilog-A model against the transistor level (veriloga.compare) ---------------------

VA_DC = [32e-15, 128e-15, FS]
VA_FIT = {"typ": (25e6, 0.2e-6), "slow": (24e6, 0.3e-6)}
VA_ERR = {"typ": [-0.70, +0.30, +0.50], "slow": [+0.20, +0.10, -0.90]}   # % of tau_FS
STEP_ERR = [0.10, -0.60, 0.20, 0.05, -0.10, 0.30, 0.00, 0.25]


def _va_case(reverse: bool):
    """(char, model taus by (corner, dC), model step widths by corner): every characterised
    point's model tau off the transistor's by VA_ERR (listed in reverse dC order if reverse)."""
    char = {"n_settle": 6, "n_meas": 4, "corners": {}, "step": {}}
    model, step = {}, {}
    for c, (s, o) in VA_FIT.items():
        tau_fs = s * FS + o
        dcs, err = (VA_DC[::-1], VA_ERR[c][::-1]) if reverse else (VA_DC, VA_ERR[c])
        taus = [o + s * x for x in dcs]
        char["corners"][c] = {"dc": dcs, "tau": taus, "fit": {"sensitivity": s, "offset_s": o},
                              "cpu_s_per_period": [1.0]}
        for x, t, e in zip(dcs, taus, err):
            model[(c, round(x * 1e15, 6))] = t + e / 100 * tau_fs
    s, o = VA_FIT["typ"]
    se = STEP_ERR[::-1] if reverse else STEP_ERR
    w = [o + s * FS * 3 / 4 - 1e-9 * k for k in range(len(se))]
    char["step"]["typ"] = {"dc0": FS / 4, "dc1": FS * 3 / 4, "n_settle": 7, "widths": w}
    step["typ"] = [x + e / 100 * (s * FS + o) for x, e in zip(w, se)]
    return char, model, step


def _va_compare(monkeypatch, tmp_path, reverse: bool):
    _no_process(monkeypatch)
    char, model, step = _va_case(reverse)

    def run_model(v, osdi, root, points, params, step_point=None):
        out = []
        for pt in points:
            w = step[pt.corner.name] if step_point else [model[(pt.corner.name, round(pt.dc * 1e15, 6))]]
            out.append((bn.Measured(float(np.mean(w)), w, None, None, 0.0), w, 0.01, {}))
        return out
    monkeypatch.setattr(va, "run_model", run_model)
    return char, va.compare(V, tmp_path / "x.osdi", tmp_path, char)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst first", "worst last"])
def test_veriloga_max_error_over_the_points(monkeypatch, tmp_path, reverse):
    """Model above and below, either order: largest |model - transistor| per corner and step; summary."""
    char, res = _va_compare(monkeypatch, tmp_path, reverse)
    for c, errs in VA_ERR.items():
        e = res["corners"][c]
        assert e["max_err_pct_fs"] == pytest.approx(max(abs(x) for x in errs), rel=1e-9), c
        assert e["dc"] == char["corners"][c]["dc"]
    assert res["step"]["typ"]["max_err_pct_fs"] == pytest.approx(0.60, rel=1e-9)
    lines = va.summary(res).splitlines()
    for c, errs in VA_ERR.items():
        dcs = ", ".join(f"{d * 1e15:.0f}" for d in char["corners"][c]["dc"])
        want = f"{c:5s} transfer max |model - transistor| = {max(map(abs, errs)):.3f} % FS at dC = "
        line = next(ln for ln in lines if ln.startswith(f"{c:5s} transfer"))
        assert line.startswith(want) and dcs in line, line
    assert "step     max |model - transistor| = 0.600 % FS over 8 periods" in va.summary(res)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst first", "worst last"])
def test_veriloga_summary_names_the_worst_dc(monkeypatch, tmp_path, reverse):
    """The summary's transfer line names the dC point of the maximum error it reports."""
    char, res = _va_compare(monkeypatch, tmp_path, reverse)
    lines = va.summary(res).splitlines()
    for c, worst in (("typ", 32e-15), ("slow", FS)):
        e = res["corners"][c]
        assert e["dc"][int(np.argmax(e["err_pct_fs"]))] == worst
        line = next(ln for ln in lines if ln.startswith(f"{c:5s} transfer"))
        assert f"at dC = {worst * 1e15:.0f} fF" in line, \
            f"{c}: the line lists every compared dC, not the one of the maximum: {line!r}"


# ---- 9. coupling of switching nets onto sensitive nets (extract.net_caps) -------------------

CAP_LINES = ["C1 VC1 CK 0.3f", "C2 CK VC1 0.4f", "C3 VC1 C1 0.6f", "C4 P VC1 0.2f",
             "C5 VC1 VSS 5f", "C6 VC2 C1 0.45f", "C7 CK VC2 0.1f", "C8 0 VC2 3f",
             "X1 VC1 VC2 VSS VSS sg13_lv_nmos w=1u l=1u"]


@pytest.mark.parametrize("order", [1, -1])
def test_coupling_sums_per_net_pair_in_any_order(order):
    """C lines of a net pair, either terminal order and line order, add up; ground lines stay ground."""
    caps = net_caps("\n".join(CAP_LINES[::order]) + "\n", ("VC1", "VC2"))
    assert caps["VC1"].to == pytest.approx({"CK": 0.7e-15, "C1": 0.6e-15, "P": 0.2e-15}, rel=1e-12)
    assert caps["VC2"].to == pytest.approx({"C1": 0.45e-15, "CK": 0.1e-15}, rel=1e-12)
    assert caps["VC1"].ground == pytest.approx(5e-15) and caps["VC2"].ground == pytest.approx(3e-15)
    assert caps["VC1"].coupling == pytest.approx(1.5e-15, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_switching_coupling_row_is_the_worst_net_pair(order):
    """coupling_rows (tests/test_extract.py): each sensitive net's row, its largest summed coupling."""
    from test_extract import coupling_rows
    caps = net_caps("\n".join(CAP_LINES[::order]) + "\n", ("VC1", "VC2"))
    rows = {r["corner"]: r for r in coupling_rows({n: caps[n].to for n in ("VC1", "VC2")})}
    assert rows["VC1"]["measured"] == pytest.approx(0.7, rel=1e-12)      # CK: 0.3 + 0.4 fF
    assert rows["VC2"]["measured"] == pytest.approx(0.45, rel=1e-12)     # C1
    assert rows["VC1"]["pass"] is False and rows["VC2"]["pass"] is True
