"""Specification checker: every bench of the brief in one campaign of ngspice runs, every
row of the frozen table at typical and the two extreme corners plus the Monte Carlo
figures. A row that could not be measured fails. Writes DIR/results/spec.json.

Benches (each figure printed beside its hand-analysis prediction):
  transfer   eq. 6 sensitivity, end-point/best-fit INL, supply currents
  parasitic  5 pF from IN1 or IN2 to ground (eq. 11)
  zin        CA input impedance at fck, |z_in| w CXM against 1/alpha_z (eq. 11)
  noise      .noise of CA + ID at the VC nodes; sizes the injected noise of the jitter bench
  jitter     rms of the 32-period mean pulse width, in fF, and its spectrum
  drift      sensitivity and offset from temp_min to temp_max, ppm/C
  linestep   supply 1.08 <-> 1.32 V while running; settling in periods
  startup    from VC1 - VC2 = +/-0.3 V, and power-up from the plain operating point (no
             .ic) with 1 ns and 20 ns clock edges under ngspice's default and the bench
             solver settings; settling in periods, the same settled width both ways
  logic      the loop logic alone (ideal CK and CMP): every period's P and KICK as expected
             under both solver settings and clock edges; race margins in gate delays
  trim       two-point calibration on external CX0, CX0 + FS (ocpwgen.trim), re-simulated
  refspan    on-chip cmim references against the external ones, over the cmim corner
  trimrange  ID and offset words at their ends: monotonic, range covers the need
  mc         fixed-seed Monte Carlo with SA1 chopping and held straight-through
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import benches as bn
from .cells import cells_of
from .netlist import TOP_PORTS
from .ngspice import corners_of, run_many
from .sim import dc_points
from .spec import Variant
from .trim import measure_codes, offset_step, reference_points, solve_codes


@dataclass(frozen=True)
class Form:
    name: str
    corners: tuple[str, ...]
    n_points: int
    n_settle: int
    n_meas: int
    mc: int
    seed: int
    startup_periods: int
    jitter_seeds: int
    jitter_periods: int
    drift_corners: tuple[str, ...]
    full_trimrange: bool
    trim_temps: tuple = ()    # extra (corner, temperature) trim cases beyond the corners
    parasitic_corners: tuple = ("typ",)
    powerup: tuple = ()          # (corner, dC / FS, clock edge s) power-up cases
    powerup_steps: tuple = ("default",)   # solver settings each power-up case runs under
    benches: frozenset = frozenset(("transfer", "parasitic", "zin", "jitter", "drift", "linestep",
                                    "startup", "trim", "refspan", "trimrange", "mc", "logic"))
    steps: str = "bench"         # solver settings of every bench run (benches.SOLVERS)
    ramp_settle: int | None = None   # periods after a supply ramp (drift bench) before
    # measuring; None: n_settle + POWERUP_MAX_PERIODS

    def settings(self, st: str) -> str:
        """The solver settings a run of kind `st` ("bench" or "default") uses in this form."""
        return self.steps if st == "bench" else st


# Settling (bn.N_SETTLE): with IM2 = 3.5 IM1 the ramp is in its window after one period
# and the benches start the integrator near its steady state (bn.VC_START, bn.VC_SPLIT);
# the widths of periods 5-7 are within 3 ns of the settled one (typ, dC = 0 and FS; the
# race-free logic of issue 15). The start-up and power-up benches start away from it on
# purpose.
# Measured periods of the short form: 2. With the measurement windows from clock rise to
# clock rise (benches.WINDOW_LEAD) the per-period widths of a settled run agree to 0.5 ns
# (typ dC = 0 and slow FS, bench settings; issue 16, docs/speed.md). From a supply ramp (the drift
# bench) the widths were within a few ns of their settled value from period 8 (typ, 20 periods,
# chgtol 1e-13: -20 C FS, 85 C dC = 0 and FS; the -20 C dC = 0 run stopped): RAMP_SETTLE
# periods before measuring.
RAMP_SETTLE = 12
# short: what `make check` runs; full: what `ocpwgen check` runs by default.
# Power-up: the short form runs typ, dC = 0, 20 ns edges under the default settings and
# holds its settled width against the transfer bench's (bench settings, .ic start);
# the full form runs every corner, dC = 0 and FS, both edges, under both settings.
SHORT = Form("short", ("typ", "slow", "fast"), 3, bn.N_SETTLE, 2, 2, 7, 16, 1, 12, ("typ",), False,
             powerup=(("typ", 0.0, bn.CK_EDGE),), ramp_settle=RAMP_SETTLE)
FULL = Form("full", ("typ", "slow", "fast"), 9, bn.N_SETTLE + 3, 16, 16, 7, 30, 2, 64,
            ("typ", "slow", "fast"), True,
            (("typ", -20.0), ("typ", 85.0), ("slow", -20.0), ("fast", 85.0)),
            ("typ", "slow", "fast"),
            tuple((c, x, e) for c in ("typ", "slow", "fast") for x in (0.0, 1.0)
                  for e in (1e-9, bn.CK_EDGE)), ("default", "bench"))
FORMS = {"short": SHORT, "full": FULL}


@dataclass
class Figure:
    row: str
    corner: str
    measured: float | None
    predicted: float | None = None
    note: str = ""


class Campaign:
    """Collects transient points from every bench, runs each distinct one once."""

    def __init__(self, v: Variant, root: Path, benches: frozenset,
                 netlist: str | dict[str, str] | None = None):
        self.v, self.iface, self.root = v, v.interface, root
        self.benches, self.netlist = benches, netlist
        self.points: dict[str, bn.TransferPoint] = {}
        self.meas: dict[str, bn.Measured] = {}
        self.errors: dict[str, str] = {}     # points that could not be written
        self.retried: list[str] = []          # points measured on a retry (benches.retry_point)
        self.reasons: dict[str, str] = {}     # tag -> why its last run gave nothing (RunResult.reason)
        self.retried_how: dict[str, str] = {}  # tag -> what the retry that measured it changed
        self.bench: dict[str, str] = {}       # tag -> the bench that registered it first
        self.cpu: dict[str, float] = {}       # tag -> CPU seconds of its run (a cached result:
        # those of the run that made it, where recorded)
        self.shared: dict[str, str] = {}      # tag -> tag of the run with the same deck text
        self._first: dict[str, str] = {}      # deck text key -> the first tag written with it

    def netlist_for(self, corner: str) -> str | None:
        return netlist_for(self.netlist, corner)

    def add(self, pts: list[bn.TransferPoint], bench: str) -> list[bn.TransferPoint]:
        """Register the points if the bench is part of this run (else they stay unmeasured)."""
        if bench in self.benches:
            for p in pts:
                self.points.setdefault(p.tag, p)
                self.bench.setdefault(p.tag, bench)
        return pts

    def run(self, label: str) -> None:
        todo, decks, first = [], [], self._first
        for t, p in self.points.items():
            if t in self.meas:
                continue
            d = self.root / p.tag
            before = {f.name: f.read_text() for f in (d.glob("*.cir") if d.exists() else [])}
            before.update({f.name: f.read_text() for f in (d.glob("*.sp") if d.exists() else [])})
            try:
                deck = bn.write_point(self.iface, p, self.netlist_for(p.corner.name), self.root)
            except ValueError as e:   # e.g. a bench option the cells do not offer
                self.errors[t] = str(e)
                self.meas[t] = bn.Measured(None, [], None, None, 0.0)
                continue
            key = _deck_text_key(deck)
            if key in first:          # the same circuit and bench under another tag: run once
                self.shared[t] = first[key]
                continue
            first[key] = t
            cached = _cached(deck, before)
            if cached is not None:    # same deck text already run in this directory
                self.meas[t] = bn.parse_point(self.iface, p, cached["values"], cached["seconds"])
                self.cpu[t] = cached.get("cpu", 0.0)     # the CPU of the run that made it
            else:
                decks.append(deck)
                todo.append(p)
        from .ngspice import toolchain_key
        for d in decks:         # the log fallback of _cached trusts a log of this toolchain only
            (d.parent / "toolchain.txt").write_text(toolchain_key())
        write = lambda p: bn.write_point(self.iface, p, self.netlist_for(p.corner.name), self.root)
        ran, decks, runs, cpus = bn.run_retried(todo, decks, write, label, run_many)
        cpu = {p.tag: c for p, c in zip(todo, cpus)}
        for p, q, r in zip(todo, ran, runs):
            if q != p and "pmean" in r.values:
                self.retried.append(p.tag)
                self.retried_how[p.tag] = ("second operating-point option set" if q.solver else
                                           "reference settings" if q.steps == "reference" else
                                           f"rshunt {bn.RETRY_RSHUNT:g}" if q.rshunt else q.tag)
        for p, d, r in zip(todo, decks, runs):
            if not r.ok:
                self.reasons[p.tag] = r.reason
            self.meas[p.tag] = bn.parse_point(self.iface, p, r.values, r.seconds)
            self.cpu[p.tag] = cpu[p.tag]
            if r.values:
                (d.parent / "result.json").write_text(json.dumps(
                    {"hash": _deck_hash(d), "values": r.values, "seconds": r.seconds,
                     "cpu": cpu[p.tag]}))
        for t, src in self.shared.items():
            if t not in self.meas and src in self.meas:
                self.meas[t] = self.meas[src]

    def cost(self) -> dict[str, dict]:
        """Per bench: runs made, runs shared with another bench's identical deck, CPU seconds."""
        out: dict[str, dict] = {}
        for t, b in self.bench.items():
            e = out.setdefault(b, {"runs": 0, "shared": 0, "cpu_s": 0.0})
            if t in self.shared:
                e["shared"] += 1
            elif t in self.cpu:
                e["runs"] += 1
                e["cpu_s"] += self.cpu[t]
        return out

    def tau(self, p: bn.TransferPoint) -> float | None:
        m = self.meas.get(p.tag)
        return None if m is None else m.tau_mean

    def widths(self, p: bn.TransferPoint) -> list[float]:
        m = self.meas.get(p.tag)
        return [] if m is None else m.widths


def _deck_text_key(deck: Path) -> str:
    """The run's input without the deck's title line (which names the point's tag): two
    points with the same key simulate the same circuit the same way."""
    import hashlib
    h = hashlib.sha256()
    for f in sorted(deck.parent.glob("*.cir")) + sorted(deck.parent.glob("*.sp")):
        text = f.read_text()
        h.update(f.name.encode() + b"\0" + (text.split("\n", 1)[-1] if f.suffix == ".cir" else text).encode())
    return h.hexdigest()


def _deck_hash(deck: Path) -> str:
    """The deck text, the ngspice version and the kit model files (toolchain_key): a cached
    result is reused only when all three are the same."""
    import hashlib
    from .ngspice import toolchain_key
    h = hashlib.sha256(toolchain_key().encode())
    for f in sorted(deck.parent.glob("*.cir")) + sorted(deck.parent.glob("*.sp")):
        h.update(f.read_bytes())
    return h.hexdigest()


def _cached(deck: Path, before: dict[str, str] | None = None) -> dict | None:
    """Values of an earlier run of the same deck text: result.json, or the ngspice log of
    a run interrupted before result.json was written (deck text unchanged)."""
    f = deck.parent / "result.json"
    if f.exists():
        d = json.loads(f.read_text())
        if d.get("hash") == _deck_hash(deck):
            return d
    from .ngspice import toolchain_key
    log = deck.parent / (deck.stem + ".log")
    tk = deck.parent / "toolchain.txt"
    if before and log.exists() and tk.exists() and tk.read_text() == toolchain_key() and all(
            (deck.parent / n).exists() and (deck.parent / n).read_text() == t
            for n, t in before.items()):
        from .ngspice import _MEAS, asked_measurements
        vals = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(log.read_text())}
        if vals and all(n in vals for n in asked_measurements(deck)):
            return {"values": vals, "seconds": 0.0}
    return None


def _line(c: Campaign, p0, p1) -> tuple[float | None, float | None]:
    """(sensitivity s/F, offset F) from two points at dC = p0.dc and p1.dc."""
    t0, t1 = c.tau(p0), c.tau(p1)
    if t0 is None or t1 is None or not (math.isfinite(t0) and math.isfinite(t1)) \
            or p1.dc == p0.dc or t1 == t0:
        return None, None
    s = (t1 - t0) / (p1.dc - p0.dc)
    return s, (t0 - s * p0.dc) / s


# The checker's own thresholds (each has a test just inside and just past it: test_gates.py)
SETTLE_TOL_FS = 0.005      # settled: every later width within 0.5 % of tau_FS of the last one
SETTLE_TAIL = 4            # ... and at least the last 4 widths are
SATURATED_HALF = 0.95      # a width >= 0.95 T/2 is the PWM saturated, not an offset
NOISE_ACTING = 0.2         # single-period sigma below 0.2x the predicted one: noise not acting
OFFSET_STEP_TOL = 0.1      # offset array step within 10 % of its unit
REGULATES_PCT = 50.0       # the loop regulates: untrimmed S within 50 % of eq. 6
NOISE_RATIO_MAX = 3.0      # measured resolution within 3x of the .noise prediction
STARTUP_MAX_PERIODS = 12   # start-up (VC1 - VC2 = +/-0.3 V) settles within this many periods
POWERUP_MAX_PERIODS = 12   # power-up from the operating point settles within this many
POWERUP_HOLD = 20          # ... and stays settled this many periods more (the run's length)
POWERUP_AGREE_FS = 0.001   # settled width, default vs bench settings: within 0.1 % of tau_FS
LOGIC_MARGIN_GATES = 100   # every race of the loop logic: at least 100 gate delays
LOGIC_WIDTH_TOL = 0.002    # P width within 0.002 T of the pattern's (66 ns at 30 kHz)
LOGIC_KICK_ON = 0.4        # a KICK expected: high for at least 0.4 T of the period
LOGIC_KICK_OFF = 0.001     # no KICK expected: high for at most 0.001 T
LOGIC_EDGES = (1e-9, bn.CK_EDGE)


def _settled(w: list[float], tol: float, start: int = 0) -> int | None:
    """First period index >= start after which every width is within tol of the last."""
    if len(w) < start + SETTLE_TAIL:
        return None
    ok = [abs(x - w[-1]) <= tol for x in w]
    if not all(ok[-SETTLE_TAIL:]):
        return None
    return next(k for k in range(start, len(w)) if all(ok[k:])) - start


def saturated(width: float, period: float) -> bool:
    """A width that fills (nearly) the whole half period: the PWM saturated."""
    return width >= SATURATED_HALF * period / 2


def settles_within(k: int | None, limit: int) -> bool:
    """A settling count (periods; None: did not settle in the run) within its limit."""
    return k is not None and 0 <= k <= limit


def logic_errors(t: bn.LogicTiming, expected: list[tuple[float, bool]]) -> int:
    """Periods whose P width or KICK differ from the pattern's (LOGIC_WIDTH_TOL, LOGIC_KICK_*);
    a missing period counts as wrong."""
    bad = max(0, len(expected) - len(t.widths))
    for (w, kick), mw, mk in zip(expected, t.widths, t.kicks):
        bad += not abs(mw - w) <= LOGIC_WIDTH_TOL or not (mk >= LOGIC_KICK_ON if kick else mk <= LOGIC_KICK_OFF)
    return bad


def logic_margin_gates(t: bn.LogicTiming, gate_delay: float) -> float | None:
    """The smallest race margin in gate delays (None: a race event was missing)."""
    m = list(t.margins.values())
    if not m or not all(math.isfinite(x) for x in m) or not gate_delay > 0:
        return None
    return min(m) / gate_delay


def noise_acting(single_sigma: float, predicted_single: float) -> bool:
    """The injected noise moves the widths: single-period sigma at least NOISE_ACTING x the
    predicted single-period sigma."""
    return single_sigma >= NOISE_ACTING * predicted_single


def id_covers(s_corner: float, lo_f: float, hi_f: float, s_nom: float) -> bool:
    """The ID word brings S at this corner to eq. 6: S_c lo_f <= S(eq. 6) <= S_c hi_f."""
    return lo_f < 1 < hi_f and s_corner * lo_f <= s_nom <= s_corner * hi_f


def offset_trim_ok(reading_lo_code: float, reading_hi_code: float, step: float, unit: float) -> bool:
    """Monotonic offset word with a step within OFFSET_STEP_TOL of its unit."""
    return reading_lo_code > reading_hi_code and abs(step / unit - 1) <= OFFSET_STEP_TOL


def netlist_for(netlist: str | dict[str, str] | None, corner: str) -> str | None:
    """The netlist a corner's benches use: one for all, or one per corner (an extracted top
    per RC corner paired with the process corner); None: the schematic."""
    if isinstance(netlist, dict):
        if corner not in netlist:
            raise ValueError(f"no netlist for corner {corner!r} (have {', '.join(netlist)})")
        return netlist[corner]
    return netlist


def run_checks(v: Variant, out: Path, form: Form = SHORT, with_layout: dict | None = None,
               netlist: str | dict[str, str] | None = None, view: str = "schematic") -> dict:
    """Run every bench in the form; return {"rows": [...], "info": {...}}. netlist: a
    netlist defining `top` (e.g. extracted) in place of the schematic, or one such netlist
    per corner name."""
    iface = v.interface
    cd = corners_of(iface)
    T, fs = iface.period, iface.fs
    cam = Campaign(v, out / "check", form.benches, netlist)
    t_start = time.time()
    figs: list[Figure] = []
    info: dict = {"form": form.name}
    ns, nm = form.n_settle, form.n_meas
    P = lambda dc, corner, **kw: bn.TransferPoint(dc, corner, kw.pop("n_settle", ns),
                                                 kw.pop("n_meas", nm),
                                                 steps=form.settings(kw.pop("steps", "bench")), **kw)

    # ---- static .ac / .noise (quick, one deck per corner) --------------------------
    static = {c: {} for c in form.corners}
    sc = list(form.corners) if {"zin", "jitter"} & form.benches else []
    decks = []
    for c in sc:
        d = out / "check" / f"static_{c}"
        d.mkdir(parents=True, exist_ok=True)
        (d / "bench.cir").write_text(bn.static_deck(iface, cd[c], netlist_for(netlist, c)))
        decks.append(d / "bench.cir")
    cost = {}
    label = f"check {v.name} ({form.name}, {view}): static .ac/.noise"
    for c, r in zip(sc, run_many(decks, label=label) if decks else []):
        static[c] = r.values
        e = cost.setdefault("static", {"runs": 0, "shared": 0, "cpu_s": 0.0})
        e["runs"] += 1
        e["cpu_s"] += r.cpu
    psd = {}
    for c in form.corners:
        vals = static[c]
        w = 2 * math.pi * iface.fck
        for port in ("zin1", "zin2"):
            z = vals.get(port)
            figs.append(Figure(f"zin_{port[-1]}", c, None if z is None else z * w * iface.cxm,
                               1 / iface.alpha_z, "|z_in| w CXM at fck; eq. 11 target 1/alpha_z"))
        tot = vals.get("inoise_total")
        psd[c] = None if tot is None else tot ** 2 / (1.5 * iface.fck)

    # ---- loop logic alone: function under both settings and edges, race margins -------
    # (race margins counted in the gate delay of a tl_inv chain under the reference settings:
    # benches.gate_deck)
    lg, gd = {}, {}
    if "logic" in form.benches:
        keys, decks = [], []
        for c in form.corners:
            for e in LOGIC_EDGES:
                d = out / "check" / f"gate_{c}_e{e * 1e9:g}ns"
                d.mkdir(parents=True, exist_ok=True)
                (d / "bench.cir").write_text(bn.gate_deck(iface, cd[c], e))
                keys.append((c, e, "gate"))
                decks.append(d / "bench.cir")
                for st in bn.STEPS:
                    d = out / "check" / f"logic_{c}_e{e * 1e9:g}ns_{st}"
                    d.mkdir(parents=True, exist_ok=True)
                    (d / "bench.cir").write_text(bn.logic_deck(iface, cd[c], e, form.settings(st)))
                    keys.append((c, e, st))
                    decks.append(d / "bench.cir")
        label = f"check {v.name} ({form.name}, {view}): logic alone"
        for key, r in zip(keys, run_many(decks, label=label)):
            e = cost.setdefault("logic", {"runs": 0, "shared": 0, "cpu_s": 0.0})
            e["runs"] += 1
            e["cpu_s"] += r.cpu
            try:
                if key[2] == "gate":
                    gd[key[:2]] = bn.parse_gate(r.deck.parent / "gate.txt", cd[key[0]].vdd)
                else:
                    lg[key] = bn.parse_logic(r.deck.parent / "logic.txt", iface, cd[key[0]].vdd,
                                             len(bn.LOGIC_PATTERN) + 1)
            except (OSError, ValueError, IndexError):
                lg[key] = None
        expected = bn.logic_expected()
        for c in form.corners:
            keys = [(e, st) for e in LOGIC_EDGES for st in bn.STEPS]
            per_run = [None if lg.get((c, e, st)) is None else logic_errors(lg[(c, e, st)], expected)
                       for e, st in keys]
            errs = None if None in per_run else sum(per_run)
            wrong = "; ".join(f"{e * 1e9:g} ns edge, {st} settings: "
                              + ("no run" if n is None else f"{n} period(s) differ")
                              for (e, st), n in zip(keys, per_run) if n != 0)
            figs.append(Figure("logic_function", c, errs, 0.0,
                               f"periods of {len(keys)} runs x {len(expected)} whose P or KICK "
                               "differ from the pattern (1 and 20 ns edges, default and bench settings)"
                               + (f"; {wrong}" if wrong else "")))
            per_edge = [(e, lg.get((c, e, "bench")), gd.get((c, e))) for e in LOGIC_EDGES]
            gm = [None if t is None or g is None else logic_margin_gates(t, g) for e, t, g in per_edge]
            note = "; ".join(
                f"{e * 1e9:g} ns edge: gate {g * 1e12:.1f} ps, smallest "
                f"{min(t.margins, key=t.margins.get)} {min(t.margins.values()) * 1e9:.2f} ns"
                if m is not None else f"{e * 1e9:g} ns edge: " + (
                    "no run" if t is None else "no gate delay" if g is None else "no margin of "
                    + (", ".join(k for k, x in t.margins.items() if not math.isfinite(x)) or "any race"))
                for (e, t, g), m in zip(per_edge, gm))
            bind = "" if None in gm else f"binding: {per_edge[gm.index(min(gm))][0] * 1e9:g} ns edge; "
            figs.append(Figure("logic_margin", c, None if None in gm else min(gm), None,
                               "smallest race margin in gate delays (bench settings); " + bind + note))
            info.setdefault("logic", {})[c] = {
                f"{e * 1e9:g}ns_{st}": None if lg.get((c, e, st)) is None else
                {"gate_delay": gd.get((c, e)), "margins": lg[(c, e, st)].margins,
                 "widths": lg[(c, e, st)].widths, "kicks": lg[(c, e, st)].kicks}
                for e in LOGIC_EDGES for st in bn.STEPS}

    # ---- stage 1: every bench that needs no earlier result ----------------------------
    pts_tr = {c: cam.add([P(dc, cd[c]) for dc in dc_points(fs, form.n_points)], "transfer")
              for c in form.corners}
    typ = cd["typ"]
    pts_par = {(c, k): cam.add([P(dc, cd[c], **{f"cpar{k}": 5e-12}) for dc in (0.0, fs)],
                               "parasitic")
               for c in form.parasitic_corners for k in (1, 2)}
    n_su = form.startup_periods
    full = form.name == "full"
    pts_su = cam.add([P(dc, typ, n_settle=0, n_meas=n_su, vc_init=(0.6 + d / 2, 0.6 - d / 2))
                      for d in ((-0.3, 0.3) if full else (-0.3,))
                      for dc in ((0.0, fs) if full else (0.0,))], "startup")
    n_pu = POWERUP_MAX_PERIODS + POWERUP_HOLD
    pts_pu = {(c, x, e, st): cam.add([P(x * fs, cd[c], n_settle=0, n_meas=n_pu, powerup=True,
                                       ck_edge=e, steps=st)], "startup")[0]
              for c, x, e in form.powerup for st in form.powerup_steps}
    lo, hi = iface.vdd_min, iface.vdd_max
    pts_ls = cam.add([P(fs / 2, replace(typ, vdd=a), n_settle=0, n_meas=n_su, vdd_step=b)
                      for a, b in (((lo, hi), (hi, lo)) if full else ((lo, hi),))], "linestep")
    # drift: each temperature from a supply ramp (benches.SUPPLY_RAMP), form.ramp_settle periods
    # to settle: at typ -20 C the operating point from the bench start is not found (docs/logic.md)
    n_ramp = ns + POWERUP_MAX_PERIODS if form.ramp_settle is None else form.ramp_settle
    pts_dr = {c: {t: cam.add([P(dc, cd[c], temp=None if t == cd[c].temp else t, supply_ramp=True,
                                n_settle=n_ramp) for dc in (0.0, fs)], "drift")
                  for t in (iface.temp_min, iface.temp_max)}
              for c in form.drift_corners}
    # trim cases: each corner at its own temperature, plus the form's extra temperatures
    tcases = {c: (cd[c], None) for c in form.corners}
    tcases.update({f"{c}@{t:g}C": (cd[c], t) for c, t in form.trim_temps})
    pts_ref = {k: cam.add(reference_points(iface, cn, ns, nm, temp=t, steps=form.steps), "trim")
               for k, (cn, t) in tcases.items()}
    onchip = "CAL0" in TOP_PORTS
    pts_onc = {c: cam.add(reference_points(iface, cd[c], ns, nm, temp=None, label="onchip", steps=form.steps,
                                           source="onchip"), "refspan")
               for c in form.corners} if onchip else {}
    for c in pts_onc:          # the span is read against the external references
        cam.add(pts_ref[c], "refspan")
    pts_mc = [cam.add([P(dc, typ, mc_seed=form.seed + k) for dc in (0.0, fs)], "mc")
              for k in range(form.mc)]
    pts_nc = [cam.add([P(0.0, typ, mc_seed=form.seed + k, chop=False)], "mc")
              for k in range(form.mc)]
    pts_jt = {c: [cam.add([P(fs / 2, cd[c], n_meas=form.jitter_periods,
                             noise=(s + 1, psd[c]))], "jitter")
                  for s in range(form.jitter_seeds)]
              for c in form.corners if psd.get(c)}
    id_ends = [0, iface.id_dac.codes - 1]
    # offset word: code 0 and the nominal code (readings about 64 and 24 fF at typ). Codes
    # above nominal bring the reading below about 15 fF, where widths go irregular (measured
    # at code 21: 0.0596, 0.0188, 0 V averages in three periods); see spec.OffsetArray
    arr = iface.offset_array
    off_ends = [0, arr.nominal_code]
    # S ratio from the full-scale width alone: tau(fs) = S (fs + offset), offset in F
    # independent of ID (eq. 5/6), so tau(fs) scales as S
    pts_trr = {"id": {k: cam.add([P(fs, typ, codes=(("id_code", k),))], "trimrange")
                      for k in id_ends},
               "offset": {k: cam.add([P(0.0, typ, codes=(("offset_code", k),))], "trimrange")
                          for k in off_ends}}
    if form.full_trimrange:
        pts_trr["imi"] = {k: cam.add([P(dc, typ, codes=(("imi_code", k),)) for dc in (0.0, fs)],
                                     "trimrange")
                          for k in (0, iface.imi_dac.codes - 1)}
        pts_trr["dib"] = {k: cam.add([P(fs, typ, codes=(("dib_code", k),))], "trimrange")
                          for k in (0, iface.dib_dac.codes - 1)}
    cam.run(f"check {v.name} ({form.name}, {view}): stage 1")

    # ---- transfer --------------------------------------------------------------------
    s_nom = iface.sensitivity
    for c in form.corners:
        pts = pts_tr[c]
        taus = [cam.tau(p) for p in pts]
        ms = [cam.meas.get(p.tag) for p in pts]
        ok = None not in taus
        fit = bn.fit_transfer([p.dc for p in pts], taus) if ok else None
        info.setdefault("transfer", {})[c] = {"dc": [p.dc for p in pts], "tau": taus}
        figs.append(Figure("sensitivity_untrimmed", c,
                           None if fit is None else (fit.sensitivity / s_nom - 1) * 100, 0.0,
                           f"S = {fit.sensitivity * 1e-6:.4g} us/pF; eq. 6: {s_nom * 1e-6:.4g}"
                           if fit else ""))
        figs.append(Figure("loop_regulates", c,
                           None if fit is None else (fit.sensitivity / s_nom - 1) * 100, 0.0,
                           f"untrimmed S within {REGULATES_PCT:g} % of eq. 6"))
        figs.append(Figure("inl", c, None if fit is None else fit.inl_endpoint, 0.0,
                           f"at dC = {fit.inl_at * 1e15:.4g} fF; best-fit {fit.inl_bestfit:.3g} %FS"
                           if fit else ""))
        itot = [m.itot + m.ica for m in ms if m and m.itot is not None and m.ica is not None]
        ica = [m.ica for m in ms if m and m.ica is not None]
        full = len(itot) == len(pts)
        at = lambda vals: f"at dC = {pts[vals.index(max(vals))].dc * 1e15:.4g} fF" if full else ""
        figs.append(Figure("total_current", c, max(itot) * 1e6 if full else None, None,
                           f"max over the transfer points, {at(itot)}"))
        figs.append(Figure("ca_current", c, max(ica) * 1e6 if full else None,
                           4 * iface.ibias * 1e6, f"prediction 4 IBIAS (eq. 13); max {at(ica)}"))
        if fit:
            figs.append(Figure("offset_untrimmed", c, fit.offset_f * 1e15, None, "fF, info"))
    # ---- parasitic ---------------------------------------------------------------------
    s0, _ = _line(cam, pts_tr["typ"][0], pts_tr["typ"][-1])
    pred = 5e-12 / (iface.cxm * iface.alpha_z) * 100
    for (c, k), pts in pts_par.items():
        sc, _ = _line(cam, pts_tr[c][0], pts_tr[c][-1])
        s1, _ = _line(cam, *pts)
        figs.append(Figure("parasitic_shift", f"{c} in{k}",
                           None if sc is None or s1 is None else (s1 / sc - 1) * 100, pred,
                           "eq. 11 bound Cp / (CXM alpha_z)"))
    # ---- start-up and line step ------------------------------------------------------
    tol = SETTLE_TOL_FS * iface.tau_fs
    for p in pts_su:
        w = cam.widths(p)
        k = _settled(w, tol) if len(w) == n_su else None
        figs.append(Figure("startup_periods", f"typ dC {p.dc * 1e15:g} fF VC0 "
                           f"{p.vc_init[0] - p.vc_init[1]:+.1f} V", k, None,
                           "periods to 0.5 %FS; none = lock-up"))
    for (c, x, e, st), p in pts_pu.items():
        w = cam.widths(p)
        k = _settled(w, tol) if len(w) == n_pu else None
        figs.append(Figure("powerup_periods", f"{c} dC {x * fs * 1e15:g} fF edge {e * 1e9:g} ns {st}",
                           k, None, f"periods to {SETTLE_TOL_FS * 100:g} %FS from the operating "
                           f"point, then {n_pu - (k or 0)} periods within it; none = no settling"))
    for c, x, e in form.powerup:
        wd = cam.widths(pts_pu[(c, x, e, "default")]) if (c, x, e, "default") in pts_pu else []
        if "bench" in form.powerup_steps:
            wb = cam.widths(pts_pu[(c, x, e, "bench")])
            ref = float(np.mean(wb[-POWERUP_HOLD:])) if len(wb) == n_pu else None
            what = "power-up under bench settings"
        else:       # the transfer bench's point (bench settings, .ic start, same edge)
            tp = [q for q in pts_tr.get(c, []) if q.dc == x * fs] if e == bn.CK_EDGE else []
            ref = cam.tau(tp[0]) if tp else None
            what = "transfer bench (bench settings, .ic start)"
        d = (abs(float(np.mean(wd[-POWERUP_HOLD:])) - ref) / iface.tau_fs * 100
             if ref is not None and len(wd) == n_pu else None)
        figs.append(Figure("powerup_agreement", f"{c} dC {x * fs * 1e15:g} fF edge {e * 1e9:g} ns", d,
                           0.0, f"%FS: mean of the last {POWERUP_HOLD} widths under ngspice's "
                           f"default settings against the {what}"))
    for p in pts_ls:
        w = cam.widths(p)
        half = n_su // 2   # the step is at mid-run (benches.transfer_deck)
        k = _settled(w, tol, half) if len(w) == n_su else None
        shift = (w[-1] - w[half - 1]) / (iface.sensitivity * fs) * 100 if len(w) == n_su else None
        figs.append(Figure("linestep_periods", f"typ {p.corner.vdd:g}->{p.vdd_step:g} V", k,
                           None, "periods to 0.5 %FS after the step"))
        figs.append(Figure("linestep_shift", f"typ {p.corner.vdd:g}->{p.vdd_step:g} V", shift,
                           0.0, "%FS change of the settled width"))
    # ---- drift -------------------------------------------------------------------------
    dt = iface.temp_max - iface.temp_min
    for c in form.drift_corners:
        lines = {t: _line(cam, *pts_dr[c][t]) for t in (iface.temp_min, iface.temp_max)}
        (sa, oa), (sb, ob) = lines[iface.temp_min], lines[iface.temp_max]
        okd = None not in (sa, sb)
        gone = "no transfer line at " + ", ".join(f"{t:g} C" for t, (s, _) in lines.items() if s is None)
        figs.append(Figure("drift_sensitivity", c,
                           (sb - sa) / (0.5 * (sa + sb)) / dt * 1e6 if okd else None, None,
                           f"S {sa * 1e-6:.4g} -> {sb * 1e-6:.4g} us/pF" if okd else gone))
        figs.append(Figure("drift_offset", c, (ob - oa) / fs / dt * 1e6 if okd else None, None,
                           f"offset {oa * 1e15:.3g} -> {ob * 1e15:.3g} fF" if okd else gone))
    # ---- jitter ------------------------------------------------------------------------
    for c in form.corners:
        if c not in pts_jt:
            figs.append(Figure("resolution", c, None, None, "no noise psd from .noise"))
            continue
        raw = [cam.widths(p[0]) for p in pts_jt[c]]
        # a seed with fewer widths than asked, or a period without a pulse (a malfunction,
        # not a quiet output), leaves the corner without a figure: no seed is dropped
        bad = [s + 1 for s, w in enumerate(raw)
               if len(w) != form.jitter_periods or min(w, default=0.0) <= 0.01 * T]
        seqs = [] if bad else [np.asarray(w) for w in raw]
        pred = math.sqrt(psd[c] * T / (2 * 32)) / iface.dvs
        res, single = _mean32_rms_bound(seqs) if seqs else (None, None)
        res = None if res is None else res / iface.sensitivity
        note = (f"injected {math.sqrt(psd[c]) * 1e15:.3g} fA/rtHz from .noise; prediction "
                "sqrt(psd T / 64) / dVS; measured: white bound sigma(width) / sqrt(32)")
        if bad:
            note += (f"; seed(s) {', '.join(map(str, bad))} gave fewer than {form.jitter_periods} "
                     "widths or a period without a pulse: no figure")
        if single is not None and not noise_acting(single / iface.sensitivity, pred * math.sqrt(32)):
            # the widths barely move: the noise source is not acting, so nothing was measured
            note += f"; single-period sigma {single / iface.sensitivity * 1e15:.3g} fF is below " \
                    "0.2x the predicted one: noise source not acting"
            res = None
        info.setdefault("jitter", {})[c] = {"psd": psd[c], "widths": [w.tolist() for w in seqs]}
        figs.append(Figure("resolution", c, None if res is None else res * 1e15, pred * 1e15, note))
        figs.append(Figure("resolution_vs_noise", c, None if res is None else res / pred, 1.0,
                           "measured white bound / .noise prediction"))
    # ---- Monte Carlo: chopping ---------------------------------------------------------
    offs, sens, offs_nc, n_sat, lost = [], [], [], 0, []
    for k in range(form.mc):
        s, o = _line(cam, *pts_mc[k])
        if s is None:
            lost.append(form.seed + k)
        else:
            sens.append(s)
            offs.append(o)
            t_nc = cam.tau(pts_nc[k][0])
            # a width of (nearly) the whole half period is the PWM saturated, not an offset
            if t_nc is not None and saturated(t_nc, T):
                n_sat += 1
            elif t_nc is not None:
                offs_nc.append(t_nc / s)
    n_ok = len(offs)
    info["mc"] = {"seed": form.seed, "n": form.mc, "offset_ff": [o * 1e15 for o in offs],
                  "offset_nochop_ff": [o * 1e15 for o in offs_nc], "nochop_saturated": n_sat,
                  "sensitivity_us_pf": [s * 1e-6 for s in sens]}
    figs.append(Figure("mc_runs_ok", f"mc{form.mc}", float(n_ok), float(form.mc),
                       "samples that produced a transfer line"
                       + (f"; seed(s) {', '.join(map(str, lost))} gave none" if lost else "")))
    if n_ok > 1:
        figs.append(Figure("mc_offset_sigma", f"mc{form.mc} chop", float(np.std(offs, ddof=1)) * 1e15,
                           None, "fF; trim covers it if mean +/- 3 sigma is in the array range"))
        figs.append(Figure("mc_sensitivity_sigma", f"mc{form.mc}",
                           float(np.std(sens, ddof=1) / np.mean(sens) * 100), None, "%"))
        figs.append(Figure("mc_nochop_saturated", f"mc{form.mc} SA1 straight", float(n_sat), None,
                           "samples whose width fills the half period without chopping "
                           f"(offset above {SATURATED_HALF * T / 2 / s_nom * 1e15:.0f} fF)"))
        figs.append(Figure("mc_offset_sigma", f"mc{form.mc} SA1 straight",
                           float(np.std(offs_nc, ddof=1)) * 1e15 if len(offs_nc) > 1 else None, None,
                           "same seeds, SA1/SA1b held; bench option"))
    # ---- trim range ----------------------------------------------------------------------
    t_id = {k: cam.tau(pts_trr["id"][k][0]) for k in id_ends}
    t_nom = cam.tau(pts_tr["typ"][-1])
    if None not in t_id.values() and t_nom and s0:
        lo_f, hi_f = t_id[id_ends[-1]] / t_nom, t_id[id_ends[0]] / t_nom   # S at top / bottom code
        figs.append(Figure("trimrange_id", "typ", (hi_f - lo_f) * 100, None,
                           f"S x{lo_f:.3f} .. x{hi_f:.3f} of the nominal code"))
        # corner c is covered if S_c lo_f <= S(eq. 6) <= S_c hi_f (S ~ 1/ID at every corner)
        for c in form.corners:
            sc, _ = _line(cam, pts_tr[c][0], pts_tr[c][-1])
            ok = sc is not None and id_covers(sc, lo_f, hi_f, s_nom)
            figs.append(Figure("trimrange_id_covers", c, 1.0 if ok else 0.0, 1.0,
                               "" if sc is None else f"needs x{s_nom / sc:.3f}"))
    else:
        figs.append(Figure("trimrange_id_covers", "typ", None, 1.0, "runs missing"))
    t_off = {k: cam.tau(pts_trr["offset"][k][0]) for k in off_ends}
    if None not in t_off.values() and s0:
        o_lo, o_hi = (t_off[k] / s0 for k in off_ends)
        step = (o_lo - o_hi) / (off_ends[1] - off_ends[0])
        figs.append(Figure("trimrange_offset_step", "typ", step * 1e15, arr.unit * 1e15,
                           f"reading {o_lo * 1e15:.3g} fF at code 0, {o_hi * 1e15:.3g} fF at "
                           f"code {off_ends[1]}; monotonic {o_lo > o_hi}"))
        figs.append(Figure("trimrange_offset_ok", "typ",
                           1.0 if offset_trim_ok(o_lo, o_hi, step, arr.unit) else 0.0, 1.0,
                           "monotonic, step within 10 % of the unit (so half a step <= limit)"))
    else:
        figs.append(Figure("trimrange_offset_ok", "typ", None, 1.0, "runs missing"))
    for word in ("imi", "dib"):
        if word in pts_trr:
            ks = sorted(pts_trr[word])
            vals = [cam.tau(pts_trr[word][k][-1]) for k in ks]
            figs.append(Figure(f"trimrange_{word}", "typ",
                               None if None in vals else (vals[1] / vals[0] - 1) * 100, None,
                               "% change of the full-scale width from code 0 to top"))

    # ---- on-chip references: their span against the external one, at the same codes ----
    # span ratio = (CF - CZ) / FS x the cmim corner factor (CF - CZ is cmim, FS is not)
    czero = cells_of(iface).calref.c_zero
    for c in pts_onc:
        zo, fo = (cam.tau(p) for p in pts_onc[c])
        ze, fe = (cam.tau(p) for p in pts_ref[c])
        ok = None not in (zo, fo, ze, fe) and fe > ze
        k = cd[c].cap_factor      # predicted span ratio: CF - CZ is drawn as FS of cmim
        span = (fo - zo) / (fe - ze) if ok else None
        figs.append(Figure("reference_span_onchip", c,
                           None if span is None else (span / k - 1) * 100, 0.0,
                           f"span ratio {span:.4f} against cmim factor {k:g}; low reference reads "
                           f"{(zo - ze) / ((fe - ze) / iface.fs) * 1e15:+.1f} fF from CX0 "
                           f"(predicted {(k * czero - iface.cx0) * 1e15:+.1f})" if ok else ""))

    # ---- stage 2: calibration; one verification step on the zero reference ------------
    # The closed form assumes the offset in farads does not move with ID/IMI; a comparator
    # delay (a time offset) breaks that (typ, ID+IMI solve: predicted -1.08 fF, read +2.24).
    # So the zero reference is read once more at the solved codes and the offset code is
    # corrected from it (the same step a user does on silicon with the reference capacitors).
    sols, pts_vz, pts_ver = {}, {}, {}
    for c, (cn, t) in tcases.items():
        taus = [cam.tau(p) for p in pts_ref[c]]
        if None in taus or not taus[1] > taus[0]:
            continue
        sols[c] = solve_codes(iface.with_codes(**measure_codes(iface)), *taus)   # as measured
        pts_vz[c] = cam.add(reference_points(iface, cn, ns, nm, codes=sols[c].codes(), steps=form.steps,
                                             temp=t, label="trimstep")[:1], "trim")
    cam.run(f"check {v.name} ({form.name}, {view}): stage 2 (verification step)")
    for c, (cn, t) in tcases.items():
        if c not in sols:
            continue
        tz = cam.tau(pts_vz[c][0])
        if tz is None:          # no verification step: the codes are not verified, no trimmed run
            info.setdefault("trim_unverified", []).append(c)
            del sols[c]
            continue
        sols[c] = offset_step(iface, sols[c], tz)
        # verified with the sensor at dC = 0 and fs at the solved codes
        codes = tuple(sorted(sols[c].codes().items()))
        pts_ver[c] = cam.add([P(dc, cn, codes=codes, temp=t, label="trimmed")
                              for dc in (0.0, fs)], "trim")
    cam.run(f"check {v.name} ({form.name}, {view}): stage 3 (trimmed)")
    for c in tcases:
        sol = sols.get(c)
        s, o = _line(cam, *pts_ver[c]) if c in pts_ver else (None, None)
        note = ("the verification step gave no width: codes not verified, no trimmed run"
                if c in info.get("trim_unverified", []) else "") if sol is None else (f"codes id {sol.id_code} imi {sol.imi_code} dib {sol.dib_code} offset "
                                       f"{sol.offset_code}; before {sol.sensitivity_before * 1e-6:.4g} "
                                       f"us/pF, {sol.offset_before * 1e15:.3g} fF"
                                       + (f"; clipped {','.join(sol.clipped)}" if sol.clipped else ""))
        figs.append(Figure("sensitivity_trimmed", c, None if s is None else s * 1e-6,
                           None if sol is None else sol.sensitivity_predicted * 1e-6, note))
        z = iface.offset_array.zero_reading
        figs.append(Figure("offset_trimmed", c, None if o is None else (o - z) * 1e15,
                           None if sol is None else sol.offset_predicted * 1e15, ""))
    info["wall_s"] = time.time() - t_start
    info["runs"] = len(cam.meas)
    info["cost"] = {**cost, **cam.cost()}
    info["failed_runs"] = [t for t, m in cam.meas.items() if m.tau_mean is None]
    info["failed_reasons"] = {t: cam.reasons.get(t, cam.errors.get(t, "no width"))
                              for t in info["failed_runs"]}   # one line each
    info["unwritable"] = cam.errors
    info["retried"] = cam.retried          # points measured on a retry (benches.retry_point)
    # a retry is a fact of the run, printed as a row (info): which points, and how
    figs.append(Figure("retried_runs", "all", float(len(cam.retried)), None,
                       "; ".join(f"{t}: {cam.retried_how[t]}" for t in cam.retried)
                       or "every run measured at its first attempt"))
    rows = evaluate(v, figs, form, with_layout)
    for r in rows:
        r["view"] = view
    return {"rows": rows, "info": info}


def _mean32_rms_bound(seqs: list[np.ndarray]) -> tuple[float | None, float | None]:
    """(rms of the 32-period mean width, single-period sigma), in s. The per-period widths
    (linear trend removed per run) are treated as white: sigma / sqrt(32). The loop's first
    difference shaping of comparator noise only lowers the true figure, so this is an upper
    bound; the CA and ID noise integrated over each period is white, so it is close."""
    res = []
    for w in seqs:
        k = np.arange(len(w))
        res.append(w - np.polyval(np.polyfit(k, w, 1), k))
    dof = sum(len(x) - 2 for x in res)
    if dof < 4:
        return None, None
    sigma = math.sqrt(sum(float(np.dot(x, x)) for x in res) / dof)
    return sigma / math.sqrt(32), sigma


# rows of the frozen table measured by benches, and extra checks that must hold
def _finite(m) -> bool:
    return m is not None and math.isfinite(m)


EXTRA = {"startup_periods": lambda m: settles_within(m, STARTUP_MAX_PERIODS),
         "powerup_periods": lambda m: settles_within(m, POWERUP_MAX_PERIODS),
         "powerup_agreement": lambda m: _finite(m) and 0 <= m <= POWERUP_AGREE_FS * 100,
         "logic_function": lambda m: m == 0,
         "logic_margin": lambda m: _finite(m) and m >= LOGIC_MARGIN_GATES,
         "linestep_periods": _finite,
         "mc_runs_ok": None, "trimrange_id_covers": lambda m: m == 1.0,
         "trimrange_offset_ok": lambda m: m == 1.0,
         "loop_regulates": lambda m: _finite(m) and abs(m) <= REGULATES_PCT,
         "resolution_vs_noise": lambda m: _finite(m) and 0 < m <= NOISE_RATIO_MAX}


# (lo, hi) of the extra rows that have a limit (the accuracy study takes a tenth of the
# margin to it: ocpwgen.speed); the others are held by equality (flags, counts). The floors of
# EXTRA's rules (a count or a ratio of magnitudes is not negative) are not limits.
EXTRA_BOUNDS = {"startup_periods": (None, STARTUP_MAX_PERIODS),
                "powerup_periods": (None, POWERUP_MAX_PERIODS),
                "powerup_agreement": (None, POWERUP_AGREE_FS * 100),
                "logic_margin": (LOGIC_MARGIN_GATES, None),
                "loop_regulates": (-REGULATES_PCT, REGULATES_PCT),
                "resolution_vs_noise": (None, NOISE_RATIO_MAX)}


EXTRA_LIMIT = {"startup_periods": f"settles to {SETTLE_TOL_FS * 100:g} %FS within "
                                  f"{STARTUP_MAX_PERIODS} periods",
               "powerup_periods": f"settles to {SETTLE_TOL_FS * 100:g} %FS within "
                                  f"{POWERUP_MAX_PERIODS} periods and stays {POWERUP_HOLD} more",
               "powerup_agreement": f"<= {POWERUP_AGREE_FS * 100:g} %FS",
               "logic_function": "0 periods differ",
               "logic_margin": f">= {LOGIC_MARGIN_GATES} gate delays",
               "linestep_periods": f"settles to {SETTLE_TOL_FS * 100:g} %FS within the run",
               "mc_runs_ok": "every sample measured",
               "trimrange_id_covers": "ID word reaches eq. 6",
               "trimrange_offset_ok": f"monotonic, step within {OFFSET_STEP_TOL * 100:g} % of the unit",
               "loop_regulates": f"-{REGULATES_PCT:g} .. {REGULATES_PCT:g} % of eq. 6",
               "resolution_vs_noise": f"<= {NOISE_RATIO_MAX:g} x the .noise prediction"}


def bench_of(v: Variant, row: str) -> str:
    try:
        return v.row(row).bench
    except KeyError:
        pass
    for prefix, bench in (("loop_regulates", "transfer"), ("resolution_vs_noise", "jitter"),
                          ("zin", "zin"), ("startup", "startup"), ("linestep", "linestep"),
                          ("powerup", "startup"), ("logic_", "logic"),
                          ("mc_", "mc"), ("trimrange", "trimrange"), ("offset_untrimmed", "transfer")):
        if row.startswith(prefix):
            return bench
    return "other"


ALL_BENCHES = ("retried_runs",)    # info rows of the whole run, whatever its benches


def evaluate(v: Variant, figs: list[Figure], form: Form, layout: dict | None) -> list[dict]:
    """One output row per (spec row, corner) and per extra figure. Spec rows that apply
    at a corner of the form and have no figure are reported as missing (FAIL)."""
    rows = []
    figs = [f for f in figs if f.row in ALL_BENCHES or bench_of(v, f.row) in form.benches]
    have = {(f.row, f.corner) for f in figs}
    for f in figs:
        try:
            sr = v.row(f.row)
        except KeyError:
            sr = None
        if sr is not None:
            applies = sr.applies(f.corner.split()[0])
            ok = sr.passes(f.measured) if applies else None
            rows.append(_row(f, sr.unit, sr.brief, sr.limit_text(), ok))
        elif f.row in EXTRA:
            rule = EXTRA[f.row]
            ok = (f.measured == f.predicted) if rule is None else bool(rule(f.measured))
            rows.append(_row(f, "", None, EXTRA_LIMIT.get(f.row, "must hold"), ok))
        else:
            rows.append(_row(f, "", None, "info", None))
    from .unmet import row_corners
    for sr in v.spec:
        if sr.bench not in form.benches:
            continue
        for c in row_corners(v, sr, form):
            if (sr.name, c) not in have:
                rows.append(_row(Figure(sr.name, c, None), sr.unit, sr.brief, sr.limit_text(), False))
    for r in (layout or {}).get("rows", []):
        rows.append(r)
    return rows


def _row(f: Figure, unit, brief, limit, ok) -> dict:
    margin = None
    return {"name": f.row, "unit": unit, "brief": brief, "limit": limit, "corner": f.corner,
            "view": "schematic", "measured": f.measured, "predicted": f.predicted,
            "note": f.note, "pass": ok, "margin": margin}


def margins(v: Variant, rows: list[dict]) -> None:
    """Distance to the nearer limit, in the row's unit (negative: outside)."""
    for r in rows:
        try:
            sr = v.row(r["name"])
        except KeyError:
            continue
        m = r["measured"]
        if m is None:
            continue
        ds = [x for x in ((m - sr.lo) if sr.lo is not None else None,
                          (sr.hi - m) if sr.hi is not None else None) if x is not None]
        r["margin"] = min(ds) if ds else None


def write_results(out: Path, result: dict) -> Path:
    (out / "results").mkdir(parents=True, exist_ok=True)
    f = out / "results" / "spec.json"
    f.write_text(json.dumps(result["rows"], indent=1))
    (out / "results" / "check_info.json").write_text(json.dumps(result["info"], indent=1))
    return f


def all_pass(rows: list[dict]) -> bool:
    return all(r["pass"] is not False for r in rows) and any(r["pass"] for r in rows)
