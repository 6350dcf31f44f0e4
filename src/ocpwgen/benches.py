"""Generated ngspice benches. Ideal parts (supplies, clock, sensor capacitors) live only here."""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .ngspice import Corner
from .spec import Interface


@dataclass(frozen=True)
class TransferPoint:
    """One closed-loop transient: sensor dC at one corner (optionally one MC sample)."""
    dc: float
    corner: Corner
    n_settle: int = 10
    n_meas: int = 32
    mc_seed: int | None = None
    cpar1: float = 0.0                # parasitic from IN1 to ground, F
    cpar2: float = 0.0
    vc_init: tuple[float, float] | None = None
    temp: float | None = None         # overrides the corner's temperature (drift bench)
    vdd_step: float | None = None     # supply stepped to this value after n_settle/2 periods
    noise: tuple[int, float] | None = None   # (seed, one-sided A^2/Hz) across VC1-VC2
    chop: bool = True                 # False: SA1/SA1b gates held straight-through
    cal: str = "sensor"               # input mux: sensor, zero or full reference
    codes: tuple[tuple[str, int], ...] = ()  # trim codes, e.g. (("id_code", 20),)
    label: str = ""                   # bench name, part of the run directory
    solver: int = 0                   # index into SOLVER_OPTIONS (retry after a failed op)
    trtol: int | None = None          # None: TRTOL
    powerup: bool = False             # start from the plain operating point (no .ic)
    ck_edge: float | None = None      # clock rise/fall time, s; None: CK_EDGE
    steps: str = "bench"              # solver settings: a key of SOLVERS, or "default"
    max_step: float | None = None     # None: max_step(T, steps)
    supply_ramp: bool = False         # start unpowered: VDD, VDDCA ramp from 0 (SUPPLY_RAMP), no .ic
    rshunt: bool = False              # RETRY_RSHUNT from every node to ground (retry_point)

    def __post_init__(self):
        if self.steps not in SETTINGS:
            raise ValueError(f"steps = {self.steps!r}: one of {', '.join(SETTINGS)}")
        for k in ("ck_edge", "max_step"):
            x = getattr(self, k)
            if x is not None and not x > 0:
                raise ValueError(f"{k} = {x!r} must be positive")
        if self.powerup and self.vc_init is not None:
            raise ValueError("a power-up point starts from the operating point: no vc_init")
        if self.supply_ramp and (self.powerup or self.vc_init is not None or self.vdd_step is not None):
            raise ValueError("a supply-ramp point starts unpowered: no powerup, vc_init or vdd_step")

    @property
    def tag(self) -> str:
        t = f"{self.label + '_' if self.label else ''}{self.corner.name}_dc{self.dc * 1e15:07.2f}fF"
        if self.temp is not None:
            t += f"_t{self.temp:g}"
        if self.vdd_step is not None:
            t += f"_step{self.vdd_step:g}"
        if self.noise is not None:
            t += f"_n{self.noise[0]}"
        if not self.chop:
            t += "_nochop"
        if self.cal != "sensor":
            t += f"_cal{self.cal}"
        for k, c in self.codes:
            t += f"_{k.replace('_code', '')}{c}"
        if self.trtol is not None:
            t += f"_tt{self.trtol}"
        if self.powerup:
            t += "_pu"
        if self.supply_ramp:
            t += "_ramp"
        if self.ck_edge is not None:
            t += f"_e{self.ck_edge * 1e9:g}ns"
        if self.steps != "bench":
            t += f"_{self.steps}"
        if self.max_step is not None:
            t += f"_ms{self.max_step * 1e9:g}ns"
        if self.solver:
            t += f"_s{self.solver}"
        if self.rshunt:
            t += "_rsh"
        if self.mc_seed is not None:
            t += f"_mc{self.mc_seed}"
        if self.cpar1 or self.cpar2:
            t += f"_cp{self.cpar1 * 1e12:g}_{self.cpar2 * 1e12:g}pF"
        if self.vc_init is not None:
            t += f"_ic{self.vc_init[0]:+.2f}{self.vc_init[1]:+.2f}"
        return t


# Integrator start for the benches that measure steady state: VC1 = VC2 at the loop's
# common mode (measured 0.48-0.50 V, humidity, all corners). From the power-up operating
# point instead (VC1 - VC2 = -0.36 V at typ) the loop needs 5-9 periods; the start-up
# bench starts from +/-0.3 V on purpose and shows there is no lock-up.
VC_START = 0.49
# ... with VC1 above VC2 by VC_SPLIT (in the steady state VC1 - VC2 is +4 mV at the clock's
# fall at dC = 0 and +36 mV at FS, humidity typ): the comparator fires in the first low
# phase. From VC1 = VC2 exactly it stayed low through that phase (the race-free logic of
# issue 15), the watchdog kicked (as it must after a phase without a pulse) and the widths
# came from full width: 0.975 / 0.935 / 0.928 us in periods 5-7 against 0.926 settled (typ,
# dC = 0). With +20 mV: 0.929 / 0.927 / 0.927 us (+1.2 ns on the settled width, 0.02 %FS).
# +5 mV was too little: no pulse in periods 0-1 (before the Schmitt clock input). A split
# predicted per point from its width (about 4-6 mV at dC = 0) settled dC = 0 by period 2
# (slow and fast, chgtol 1e-14), but the short form with it and 4 settle periods (chgtol
# 1e-13) read the on-chip reference span at slow 1.04 % (limit 1 %; 0.33 % from +20 mV and 5
# periods, same settings) and the resolution 0.79-0.89 fF (0.67-0.77): not kept (issue 16,
# docs/speed.md).
VC_SPLIT = 0.02
# ... and the logic's state bits as in the steady state just after the clock's fall, where
# the comparator is high: the pulse flag fs and its sample qs set, pulse-over dns and the
# ramp's stopped flag clear; each value is the one its own write path drives at t = 0.
# Without them the operating point of the bistable bits failed gmin and source stepping,
# ngspice's transient op left dns set ("pulse over") and VC1 - VC2 at -14 mV instead of
# +20 mV, and the widths were 1.136 / 0.966 / 0.933 us in periods 5-7 against 0.926 settled
# (typ, dC = 0); with fs held at 0 against P the operating point failed at ff; as .nodeset
# instead of .ic it left dns set again. Schematic top only: the extracted top names these
# nodes by instance pins. At typ, -20 C no operating point is found with or without them
# (the drift bench's cold point; listed in the unmet figures).
LOGIC_START = {"xtop.xlg.qs": 1.0, "xtop.xlg.fs": 1.0, "xtop.xlg.dns": 0.0, "xtop.xrg.qls": 0.0}
# and the ramp generator in its window: VS at the top of its ramp (Vstop, 0.8 V; at t = 0
# ck is low and VS ramps down) with the Miller integrator's input N at its virtual ground.
# (.ic on VS alone does not help: N is at the rail in the operating point.)
VS_START, N_START = 0.80, 0.22
# Periods before measuring, from that start (before issue 15: within 0.1 % of the final
# width from period 3, slow dC = 0 from period 4; since: see VC_SPLIT). From +20 mV the slow
# corner at dC = 0 is within 2.3 ns from period 5 (reference settings: 2352, 625, 166, 43,
# 10.3, 2.3, 1.6 ns above the settled width in periods 0-6).
N_SETTLE = 5
# trtol (ngspice default 7): at 7 the pulse latches of the logic flipped within one
# 4.6 ns time step at slow, dC = 0 (pulse cut 40 ns short and a false start-up kick).
# At 3 the same happened at ss, 1.08 V, -20 C (dC = 0, offset code 0, second solver set):
# the latches p, f, dn and q all flipped in one 2.7 ns step after a 43 ns one, 45 ns before
# the comparator fell, so KICK fired after a period that had a pulse and the loop locked
# into pulses that fill the half period (widths 5.39 2.73 16.67 12.85 16.67 15.43 us).
# At 1, and at 3 with a 5 ns maximum step, the same runs settle to the same widths
# (dC = 0: 1.85891 / 1.85891 us, FS: 7.32546 / 7.32534 us); where 3 had no flip, 1 reads the
# same (typ: 1.89445 / 1.89441 and 8.02569 / 8.02567 us; ff 85 C: 6.83918 / 6.83914 us).
# Cost: 1.5x the time points of 3. The benches run at 3 (the checker's figures, and the CI time
# budget: 1 would add about half to make check); `ocpwgen trim` (trim.measure) runs at 1.
TRTOL = 3
TRTOL_FINE = 1

# Solver settings of the benches (Solver). "reference": the options every figure was
# measured with up to issue 16 (gear, reltol 1e-4, chgtol 1e-17, trtol TRTOL, maximum step
# T/660). "bench": the options the benches run with now, chosen by the accuracy study of
# issue 16 (docs/speed.md: every figure of the short form within a tenth of its limit's
# margin of the reference settings; `make bench` reruns it). "default" = ngspice's own
# defaults (trap, trtol 7, reltol 1e-3, chgtol 1e-14: no .options line) with a maximum step
# of DEFAULT_MAX_STEP, as a user's bench written from scratch would run (power-up bench).


@dataclass(frozen=True)
class Solver:
    """Transient options of a bench: integration method, tolerances, and the maximum time
    step as a fraction of the clock period (T / step_division)."""
    method: str
    reltol: float
    chgtol: float
    trtol: int
    step_division: int = 660
    abstol: float = 1e-13
    vntol: float = 1e-7
    edge_points: int = 0       # > 0: the clock a PWL with this many segments per edge (clock_pwl)

    def options(self, trtol: int | None = None) -> str:
        return (f".options method={self.method} reltol={_e(self.reltol)} abstol={_e(self.abstol)} "
                f"vntol={_e(self.vntol)} chgtol={_e(self.chgtol)} "
                f"trtol={self.trtol if trtol is None else trtol}")


def clock_pwl(v0: float, v1: float, delay: float, edge: float, period: float, t_stop: float,
              edge_points: int) -> str:
    """The bench clock VCK as a PWL: from v0, to v1 at `delay`, back at delay + period / 2,
    every `period`, linear edges of `edge` (the waveform of the benches' PULSE), with
    edge_points segments along each edge up to t_stop: every corner is a time point
    the solver must take, so no step spans the clock input's switching. Under chgtol 1e-14 a
    step across a 20 ns edge took the Schmitt clock input's regenerative switch in one Newton
    solve, the kit's PSP model returned NaN and the transient stopped ('timestep too small'):
    4 of the 6 first-stage runs of the short form that stopped did so in a clock edge; with 10
    segments those four, and one that had stopped at the ramp's stop, ran through (issue 16,
    docs/speed.md)."""
    pts, k = [(0.0, v0)], 0
    while delay + k * period < t_stop:
        for t0, a, b in ((delay + k * period, v0, v1), (delay + k * period + period / 2, v1, v0)):
            pts += [(t0 + edge * j / edge_points, a + (b - a) * j / edge_points)
                    for j in range(edge_points + 1) if t0 + edge * j / edge_points > pts[-1][0]]
        k += 1
    return "VCK ck 0 PWL(" + " ".join(f"{t:.12e} {x:.6g}" for t, x in pts) + ")"


def _e(x: float) -> str:
    """1e-4, 2.5e-14: a tolerance as the options line writes it."""
    m, e = f"{x:e}".split("e")
    return f"{m.rstrip('0').rstrip('.')}e{int(e)}"


REFERENCE = Solver("gear", 1e-4, 1e-17, TRTOL)
BENCH = Solver("gear", 1e-4, 1e-14, TRTOL, edge_points=10)
SOLVERS = {"bench": BENCH, "reference": REFERENCE}
STEPS = ("bench", "default")       # the two settings the power-up and logic benches compare
SETTINGS = tuple(SOLVERS) + ("default",)
# Supply-ramp start (supply_ramp=True): VDD and VDDCA rise from 0 over SUPPLY_RAMP, no .ic;
# the operating point is the unpowered circuit. The drift bench starts so: at typ -20 C the
# operating point from the bench start (.ic) or the plain one was not found with either
# option set (Newton iterates ran to 1e8 V and the kit's PSP model returned NaN; docs/logic.md).
SUPPLY_RAMP = 10e-6
DEFAULT_MAX_STEP = 20e-9


def max_step(period: float, steps: str) -> float:
    """The maximum time step of a bench under solver settings `steps` (see SETTINGS)."""
    return period / SOLVERS[steps].step_division if steps in SOLVERS else DEFAULT_MAX_STEP


CK_EDGE = 20e-9            # clock rise/fall time of the benches (T/200 when that is shorter)

# Solver options; the second set is tried once when the first finds no operating point
# (seen: mos_tt at -20 C, where 20 static gmin steps end in NaN; dynamic gmin works).
SOLVER_OPTIONS = ("gminsteps=20", "gminsteps=1 srcsteps=50")

BENCH_NETS = {"VDD": "vdd", "VDDCA": "vddca", "VSS": "vss", "CK": "ck", "IN1": "in1",
              "IN2": "in2", "VS": "vs", "P": "p"}


def xtop_line(iface: Interface, cal: str = "sensor") -> str:
    """Instance of the top cell: analog ports to bench nets, trim and calibration
    ports (when the top has them) to vdd/vss from the interface's codes."""
    from . import netlist as nl
    levels = nl.trim_port_levels(iface, cal=cal) if hasattr(nl, "trim_port_levels") else {}
    if cal != "sensor" and not levels:
        raise ValueError(f"cal = {cal!r} needs the calibration mux, which this top lacks")
    if hasattr(nl, "top_ports"):
        from .cells import cells_of
        ports = nl.top_ports(cells_of(iface))
    else:
        ports = nl.TOP_PORTS
    nets = []
    for port in ports:
        if port in BENCH_NETS:
            nets.append(BENCH_NETS[port])
        elif port in levels:
            nets.append("vdd" if levels[port] else "vss")
        else:
            raise ValueError(f"top port {port} has no bench connection")
    return "XTOP " + " ".join(nets) + " top"


def straight_through(netlist: str) -> str:
    """Copy of the netlist with the CA instance's chopper gates CH/CHB tied to VDD/VSS
    (SA1 and SA1b held in one position); the cells themselves are unchanged."""
    lines = netlist.splitlines()
    ca_ports = next((ln.split()[2:] for ln in lines if ln.lower().startswith(".subckt ca ")), None)
    if ca_ports is None or "CH" not in ca_ports or "CHB" not in ca_ports:
        raise ValueError("the ca cell has no CH/CHB chopper ports")
    ca_ports = [p for p in ca_ports if "=" not in p]
    out, in_top = [], False
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt top "):
            in_top = True
        elif low.startswith(".ends"):
            in_top = False
        w = ln.split()
        if in_top and w and w[0].upper() == "XCA":
            nets = w[1:1 + len(ca_ports)]
            vdd = nets[ca_ports.index("VDD")]
            vss = nets[ca_ports.index("VSS")]
            nets[ca_ports.index("CH")] = vdd
            nets[ca_ports.index("CHB")] = vss
            ln = " ".join([w[0]] + nets + w[1 + len(ca_ports):])
        out.append(ln)
    return "\n".join(out)


def step_period(pt: TransferPoint) -> int | None:
    return None if pt.vdd_step is None else (pt.n_settle + pt.n_meas) // 2


def transfer_deck(iface: Interface, pt: TransferPoint, netlist: str) -> tuple[str, str | None]:
    """Return (bench text, MC driver text or None). Measures, with .meas avg, the mean
    pulse width over the last n_meas periods and each period's width."""
    iface = iface.with_codes(**dict(pt.codes)) if pt.codes else iface
    if not pt.chop:
        netlist = straight_through(netlist)
    T = 1.0 / iface.fck
    vdd = pt.corner.vdd
    temp = pt.corner.temp if pt.temp is None else pt.temp
    t0 = pt.n_settle * T
    t1 = (pt.n_settle + pt.n_meas) * T
    tr = min(CK_EDGE, T / 200) if pt.ck_edge is None else pt.ck_edge
    edges = SOLVERS[pt.steps].edge_points if pt.steps in SOLVERS else 0
    lines = [f"* transfer bench {pt.tag}",
             pt.corner.lib_lines(mismatch=pt.mc_seed is not None).rstrip(),
             netlist,
             f".temp {temp}"]
    if pt.supply_ramp:
        pwl = f"PWL(0 0 {SUPPLY_RAMP:.6e} {vdd})"
        lines += [f"VDD vdd 0 {pwl}", f"VDDCA vddca 0 {pwl}"]
    elif pt.vdd_step is None:
        lines += [f"VDD vdd 0 {vdd}", f"VDDCA vddca 0 {vdd}"]
    else:   # 10 us supply edge at the start of the middle period of the run
        ts = step_period(pt) * T
        pwl = f"PWL(0 {vdd} {ts:.6e} {vdd} {ts + 10e-6:.6e} {pt.vdd_step})"
        lines += [f"VDD vdd 0 {pwl}", f"VDDCA vddca 0 {pwl}"]
    lines += [
             "VSS vss 0 0",
             clock_pwl(0.0, vdd, T / 2, tr, T, t1, edges) if edges else
             f"VCK ck 0 PULSE(0 {vdd} {T / 2} {tr} {tr} {T / 2 - tr} {T})",
             f"CX vs in1 {iface.cx0 + pt.dc:.6e}",
             f"CR vs in2 {iface.cr:.6e}",
             xtop_line(iface, pt.cal)]
    if pt.steps in SOLVERS:
        lines.append(SOLVERS[pt.steps].options(pt.trtol) + f" itl4=100 {SOLVER_OPTIONS[pt.solver]}"
                     + (f" rshunt={_e(RETRY_RSHUNT)}" if pt.rshunt else ""))
    elif pt.solver:     # default settings; the retry only changes how the op is found
        lines.append(f".options {SOLVER_OPTIONS[pt.solver]}")
    if pt.cpar1:
        lines.append(f"CP1 in1 0 {pt.cpar1:.6e}")
    if pt.cpar2:
        lines.append(f"CP2 in2 0 {pt.cpar2:.6e}")
    if pt.noise is not None:   # white current noise of the CA outputs and ID, from .noise
        seed, psd = pt.noise
        nt = 2 * tr                          # one-sided psd of held samples: 2 rms^2 nt
        lines.append(noise_source("INZ", "xtop.vc1", "xtop.vc2", psd, nt))
    if not (pt.powerup or pt.supply_ramp):
        vc1, vc2 = pt.vc_init if pt.vc_init is not None else (VC_START + VC_SPLIT / 2,
                                                              VC_START - VC_SPLIT / 2)
        ramp = (f" v(vs)={VS_START} v(xtop.xrg.n)={N_START}"
                if ".subckt rampgen" in netlist.lower() else "")   # extracted top: flat, no N
        if ".subckt logic" in netlist.lower():
            ramp += "".join(f" v({n})={x * vdd:g}" for n, x in LOGIC_START.items())
        lines.append(f".ic v(xtop.vc1)={vc1} v(xtop.vc2)={vc2}{ramp}")  # held during the op
    hmax = pt.max_step or max_step(T, pt.steps)
    lines.append(f".tran {T / 2000:.4e} {t1:.6e} 0 {hmax:.4e}")
    w0, w1 = _window(t0, T), _window(t1, T)
    lines.append(f".meas tran pmean avg v(p) from={w0:.12e} to={w1:.12e}")
    lines.append(f".meas tran itot avg i(VDD) from={w0:.12e} to={w1:.12e}")
    lines.append(f".meas tran ica avg i(VDDCA) from={w0:.12e} to={w1:.12e}")
    for k in range(pt.n_settle, pt.n_settle + pt.n_meas):
        lines.append(f".meas tran pw{k} avg v(p) from={_window(k * T, T):.12e} "
                     f"to={_window((k + 1) * T, T):.12e}")
    lines.append(".end")
    bench = "\n".join(lines) + "\n"
    if pt.mc_seed is None and pt.noise is None:
        return bench, None
    seed = pt.mc_seed if pt.noise is None else (pt.mc_seed or 0) * 1000 + pt.noise[0]
    return bench, driver_deck(seed)


# The measurement window of a period runs from the clock rise before its fall to the next
# rise: P rises at the fall (kT) and ends within the low phase, and every clock rise is a time
# point of the run (a corner of the clock source). ngspice's `.meas avg` ends a window at the
# first time point at or after `to` and divides by the longer span. With boundaries at kT
# written to 7 digits the FS widths (typ, 16 periods, reference settings) carried +6.6 ns in
# one period of three (T = 100/3 us: the rounding of kT repeats every three periods), and
# the three-period mean was 2.9 ns below the mean of its three periods; boundaries a quarter
# period early (no time point there) ended up to 46 ns late (a 50 ns step) and moved a width
# by up to 10 ns. Boundaries are written to 12 digits.
WINDOW_LEAD = 0.5


def _window(t: float, T: float) -> float:
    """A measurement window boundary for the period starting at t (0 stays 0)."""
    return max(0.0, t - WINDOW_LEAD * T)


def noise_source(name: str, a: str, b: str, psd: float, nt: float) -> str:
    """White current noise of one-sided density psd (A^2/Hz) from a to b: Gaussian samples
    held for nt (one-sided psd 2 rms^2 nt below 1/nt). trrandom, not trnoise: ngspice 45's
    trnoise ignores setseed (three runs of one deck and seed gave three sequences);
    trrandom follows it (tests/test_seeds.py)."""
    return f"{name} {a} {b} dc 0 trrandom(2 {nt:.4e} 0 {(psd / (2 * nt)) ** 0.5:.4e} 0)"


def driver_deck(seed: int, bench: str = "bench.cir") -> str:
    """Control deck that seeds ngspice's random numbers (mismatch, trrandom) and runs bench."""
    return (f"* driver, seed {seed} (mismatch and/or trrandom)\n.control\nsetseed {seed}\n"
            f"source {bench}\nrun\nquit\n.endc\n.end\n")


def write_point(iface: Interface, pt: TransferPoint, netlist: str | None, root: Path) -> Path:
    """Write the point's deck under root/tag; netlist None: the schematic of the
    interface with the point's trim codes."""
    d = root / pt.tag
    d.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = (iface.with_codes(**dict(pt.codes)) if pt.codes else iface).netlist()
    bench, driver = transfer_deck(iface, pt, netlist)
    (d / "bench.cir").write_text(bench)
    if driver is None:
        return d / "bench.cir"
    (d / "mc.sp").write_text(driver)
    return d / "mc.sp"


# A stopped bench transient is run once more under the same settings with a resistance of
# RETRY_RSHUNT from every node to ground (ngspice's rshunt option), and only if that stops
# too under the reference settings. Where the stop falls depends on the exact step sequence
# (docs/speed.md). Two decks stopped in every run under the bench settings: the Verilog-A
# test's transistor point (humidity typ FS, 10 periods: at 7.67 T, node vs) and the short
# campaign's typ jitter point (FS/2 with noise, 17 periods: at 16.12 T, node vs, where the
# reference-settings retry then ran alone for about 15 min at the end of a 2-core make check).
# With rshunt = 1e15 both ran through at the bench settings' cost (pmean 0.2542037 against
# 0.2542047-0.2542075 with finer maximum steps; 0.1463578 against 0.1463579 with abstol 1e-14
# and 0.1463588 with vntol 1e-8); a finer maximum step (T/661, T/700) did not move the
# jitter point's stop, rshunt = 1e13 stopped it earlier (issue 16). 1e15 ohm draws 1 fA at
# 1 V: 3.3e-20 C over one period, 3.3 uV on a 10 fF node.
RETRY_RSHUNT = 1e15
RETRIES = 2        # at most this many further runs of a point that gave no widths


def retry_point(p: TransferPoint, log: str) -> TransferPoint | None:
    """The point to run next after a run that gave no widths, or None when none is left:
    the second option set for the operating point (SOLVER_OPTIONS) if the log says no
    operating point was found; else (the transient stopped: 'timestep too small', where the
    kit's PSP model returned NaN on a far Newton iterate) the same settings with rshunt
    (RETRY_RSHUNT), then the reference settings, with the operating point found as before
    (the second option set failed the operating point of a trim verification point at slow
    that the first had found)."""
    import re
    op_failed = re.search(r"operating point could not|no operating point|op failed|gmin stepping "
                          r"failed.*\n.*source stepping failed", log, re.I) is not None
    if op_failed or p.steps not in SOLVERS:
        return replace(p, solver=1) if p.solver == 0 else None
    if p.steps != "reference" and not p.rshunt:
        return replace(p, rshunt=True)
    if p.steps != "reference":
        return replace(p, steps="reference", rshunt=False)
    return None


def run_retried(pts: list[TransferPoint], decks: list[Path], write, label: str,
                runner=None) -> tuple[list[TransferPoint], list[Path], list, list[float]]:
    """Run the decks of the points (runner: ngspice.run_many, or one with its signature); a
    point whose run gave no widths is written (write(point) -> deck) and run again as
    retry_point says, at most RETRIES times. Returns (the points as last run, their decks,
    their RunResults, the CPU seconds of all runs of each point)."""
    from .ngspice import run_many
    run_many = runner or run_many
    pts, decks = list(pts), list(decks)
    runs = run_many(decks, label=label)
    cpu = [r.cpu for r in runs]
    for n in range(RETRIES):
        todo = [(k, retry_point(pts[k], runs[k].log)) for k, r in enumerate(runs)
                if "pmean" not in r.values]
        todo = [(k, q) for k, q in todo if q is not None]
        if not todo:
            break
        new = [write(q) for _, q in todo]
        for (k, q), d, r in zip(todo, new, run_many(new, label=f"{label} (retry {n + 1})")):
            pts[k], decks[k], runs[k] = q, d, r
            cpu[k] += r.cpu
    return pts, decks, runs, cpu


def run_points(iface: Interface, pts: list[TransferPoint], netlist: str | None, root: Path,
               label: str) -> tuple[list[TransferPoint], list]:
    """Write and run the points; a point whose run gave no widths is run again as
    retry_point says (run_retried). Returns (the points as run, their RunResults)."""
    write = lambda p: write_point(iface, p, netlist, root)
    pts, _, runs, _ = run_retried(pts, [write(p) for p in pts], write, label)
    return pts, runs


@dataclass
class Measured:
    tau_mean: float | None
    widths: list[float]
    itot: float | None
    ica: float | None
    seconds: float


def parse_point(iface: Interface, pt: TransferPoint, values: dict[str, float],
                seconds: float) -> Measured:
    T, vdd = 1.0 / iface.fck, pt.corner.vdd
    pm = values.get("pmean")
    ks = step_period(pt)
    widths = [values[f"pw{k}"] / (pt.vdd_step if ks is not None and k >= ks else vdd) * T
              for k in range(pt.n_settle, pt.n_settle + pt.n_meas) if f"pw{k}" in values]
    itot = values.get("itot")
    ica = values.get("ica")
    return Measured(None if pm is None else pm / vdd * T, widths,
                    None if itot is None else -itot, None if ica is None else -ica, seconds)


@dataclass
class LineFit:
    sensitivity: float     # s/F
    offset_s: float        # s at dC = 0
    offset_f: float        # F equivalent
    inl_endpoint: float    # % of FS
    inl_bestfit: float     # % of FS
    inl_at: float          # F: the dC of the point that sets inl_endpoint


def fit_transfer(dcs: list[float], taus: list[float]) -> LineFit:
    x, y = np.asarray(dcs), np.asarray(taus)
    slope, icpt = np.polyfit(x, y, 1)
    span = y[-1] - y[0]
    end_line = y[0] + (x - x[0]) * span / (x[-1] - x[0])
    dev = np.abs(y - end_line)
    inl_ep = float(np.max(dev) / abs(span) * 100)
    inl_bf = float(np.max(np.abs(y - (slope * x + icpt))) / abs(span) * 100)
    return LineFit(float(slope), float(icpt), float(icpt / slope), inl_ep, inl_bf,
                   float(x[int(np.argmax(dev))]))


def static_deck(iface: Interface, corner: Corner, netlist: str | None = None) -> str:
    """Clock held high (interval A, the CA integrating), ramp stopped, VC1/VC2 held at DC
    through 1 GH inductors (noiseless, open at the frequencies of interest).
    Measures the CA input impedance at fck at IN1 and IN2 (.ac, eq. 11 of ref. 000) and the
    short-circuit noise current across VC1-VC2 (.noise; input-referred to a current source
    there), averaged over fck/2 .. 2 fck where the chopped CA noise lands."""
    netlist = iface.netlist() if netlist is None else netlist
    fck, vdd = iface.fck, corner.vdd
    return "\n".join([
        f"* static ac/noise bench {corner.name}",
        corner.lib_lines().rstrip(),
        netlist,
        f".temp {corner.temp}",
        f"VDD vdd 0 {vdd}", f"VDDCA vddca 0 {vdd}", "VSS vss 0 0",
        f"VCK ck 0 {vdd}", f"VVS vs 0 {vdd / 2}",
        xtop_line(iface),
        "LV1 xtop.vc1 vcm 1e9", "LV2 xtop.vc2 vcm 1e9", f"VCM vcm 0 {vdd / 2}",
        "IAC xtop.vc1 xtop.vc2 dc 0 ac 0",
        "IZ1 0 in1 dc 0 ac 0", "IZ2 0 in2 dc 0 ac 0",
        ".options gminsteps=20",
        ".control",
        "op",
        "alter IZ1 acmag=1",
        f"ac lin 1 {fck} {fck}",
        "let zin1 = mag(v(in1))",
        "print zin1",
        "alter IZ1 acmag=0",
        "alter IZ2 acmag=1",
        f"ac lin 1 {fck} {fck}",
        "let zin2 = mag(v(in2))",
        "print zin2",
        "alter IZ2 acmag=0",
        "alter IAC acmag=1",
        f"noise v(xtop.vc1,xtop.vc2) IAC lin 16 {fck / 2} {2 * fck}",
        "print inoise_total",       # rms over the band: psd = inoise_total^2 / (1.5 fck)
        ".endc",
        ".end"]) + "\n"


# ---- loop logic alone: function and race margins ---------------------------------------------
# CMP stimulus, one entry per period after period 0 (the operating point's): the
# comparator's (rise, fall) times in units of T from the period start (the low phase is
# [0, T/2)); a list of them for several pulses; None: no pulse. Expected: P = NOT(ck) AND
# cmp, first pulse of the low phase only; KICK in the high phase after a phase without one.
LOGIC_PATTERN = (
    ((-0.05, 0.10),), ((-0.05, 0.30),), None, ((-0.05, 0.52),),   # normal, none, full width
    ((0.49, 0.55),), ((-0.02, 0.003),),                           # runts at both phase ends
    ((-0.05, 0.10), (0.20, 0.30)),                                 # re-fire: P stays low
    ((0.20, 0.25),), None, ((-0.05, 0.10),))
LOGIC_NODES = ("ck", "cmp", "p", "kick", "x1.fs", "x1.dns", "x1.qs", "x1.cka", "x1.y", "x1.w",
               "g2", "g8")
GATE_CHAIN = 10           # bench-side chain of tl_inv on CK: g2 -> g8 is six loaded gates


def logic_expected(pattern=LOGIC_PATTERN) -> list[tuple[float, bool]]:
    """(P width in units of T, KICK expected in the high phase) for periods 1.. ."""
    out = []
    for cmp in pattern:
        if cmp is None:
            out.append((0.0, True))
            continue
        r, f = cmp[0]
        out.append((min(f, 0.5) - max(r, 0.0), False))
    return out


def logic_deck(iface: Interface, corner: Corner, edge: float, steps: str = "bench",
               pattern=LOGIC_PATTERN) -> str:
    """The logic cell alone with ideal CK (edges `edge`) and CMP (2 ns edges) following
    `pattern`; a chain of GATE_CHAIN tl_inv on CK gives the gate delay. Writes the nodes
    of LOGIC_NODES to logic.txt (wrdata)."""
    from . import netlist as nl
    from .cells import cells_of
    if steps not in SETTINGS:
        raise ValueError(f"steps = {steps!r}: one of {', '.join(SETTINGS)}")
    if not edge > 0:
        raise ValueError(f"clock edge {edge!r} must be positive")
    lg = cells_of(iface).logic
    cells = (nl.inv(), nl.nor2(), nl.logic(lg))
    T, v = iface.period, corner.vdd
    pts, ce = [(0.0, 0.0)], 2e-9
    for k, cmp in enumerate(pattern):
        for r, f in cmp or ():
            t0 = (k + 1) * T
            pts += [(t0 + r * T, 0.0), (t0 + r * T + ce, v), (t0 + f * T, v), (t0 + f * T + ce, 0.0)]
    pwl = " ".join(f"{a:.9e} {b:g}" for a, b in pts)
    chain = [f"XG{k} vdd 0 g{k} g{k + 1} tl_inv" for k in range(GATE_CHAIN)]
    opts = SOLVERS[steps].options() if steps in SOLVERS else ""
    edges = SOLVERS[steps].edge_points if steps in SOLVERS else 0
    hmax = max_step(T, steps)
    return "\n".join([
        f"* loop logic alone, {corner.name}, clock edge {edge * 1e9:g} ns, {steps} solver settings",
        corner.lib_lines().rstrip(), *(c.spice() for c in cells), f".temp {corner.temp}",
        f"VDD vdd 0 {v}",
        clock_pwl(v, 0.0, 0.0, edge, T, (len(pattern) + 1) * T, edges) if edges else
        f"VCK ck 0 PULSE({v} 0 0 {edge:.4e} {edge:.4e} {T / 2 - edge:.6e} {T:.6e})",
        f"VCMP cmp 0 PWL({pwl})",
        "X1 vdd 0 ck cmp p pb c1 c1b ckr ckrb kick logic",
        "RG0 ck g0 1", *chain, opts,
        f".tran {T / 2000:.4e} {(len(pattern) + 1) * T:.6e} 0 {hmax:.4e}",
        ".control", "run", "wrdata logic.txt " + " ".join(f"v({n})" for n in LOGIC_NODES),
        "quit", ".endc", ".end"]) + "\n"


def _crossings(t, x, level, rising: bool):
    b = x > level
    k = np.nonzero((~b[:-1] & b[1:]) if rising else (b[:-1] & ~b[1:]))[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


@dataclass
class LogicTiming:
    gate_delay: float                  # s, one tl_inv in a chain (mean of rise and fall)
    margins: dict[str, float]          # s, the smallest over the run, per race
    widths: list[float]                # P width per period / T, periods 1..
    kicks: list[float]                 # KICK high time per period / T


# The races of the loop logic, each as (later event, earlier event): the margin is the
# time from the earlier to the later one at the same clock edge (see netlist.logic).
LOGIC_RACES = {
    "P final -> qs holds (ck rise)": ("cka rise", "P fall at ck rise"),
    "qs holds -> fs cleared (ck rise)": ("y rise", "cka rise"),
    "qs holds -> KICK window (ck rise)": ("w rise", "cka rise"),
    "KICK window closed -> qs follows (ck fall)": ("cka fall", "w fall"),
    "fs cleared -> P may start (ck fall)": ("ck fall", "y fall"),
}


# a race's earlier-named event that follows its later one within this fraction of T is the
# race lost in that period (every race but the fifth keeps tens of ns; the fifth about T/2)
RACE_LOST = 0.1


def gate_deck(iface: Interface, corner: Corner, edge: float) -> str:
    """The gate delay alone: the bench-side chain of GATE_CHAIN tl_inv on an ideal CK with
    edges `edge`, one period under the reference solver settings. The logic bench's race
    margins are counted in this delay: under the benches' settings (chgtol 1e-13) a time
    step held several inverters of the chain, and the delay read from the logic deck's own
    chain came out 11 times shorter (logic_margin 4039 against 366 gate delays, typ)."""
    from . import netlist as nl
    T, v = iface.period, corner.vdd
    chain = [f"XG{k} vdd 0 g{k} g{k + 1} tl_inv" for k in range(GATE_CHAIN)]
    return "\n".join([
        f"* gate delay, {corner.name}, clock edge {edge * 1e9:g} ns, reference solver settings",
        corner.lib_lines().rstrip(), nl.inv().spice(), f".temp {corner.temp}",
        f"VDD vdd 0 {v}",
        f"VCK ck 0 PULSE({v} 0 0 {edge:.4e} {edge:.4e} {T / 2 - edge:.6e} {T:.6e})",
        "RG0 ck g0 1", *chain, REFERENCE.options(),
        f".tran {T / 2000:.4e} {T:.6e} 0 {max_step(T, 'reference'):.4e}",
        ".control", "run", "wrdata gate.txt v(ck) v(g2) v(g8)", "quit", ".endc", ".end"]) + "\n"


def _gate(t, g2, g8, h) -> float:
    """One tl_inv's delay from the chain: g2 -> g8 is six gates (mean of rise and fall)."""
    g2r, g2f = _crossings(t, g2, h, True), _crossings(t, g2, h, False)
    g8r, g8f = _crossings(t, g8, h, True), _crossings(t, g8, h, False)
    return float(np.mean([np.min(np.abs(g8r[:, None] - g2r[None, :])),
                          np.min(np.abs(g8f[:, None] - g2f[None, :]))])) / 6


def parse_gate(path: Path, vdd: float) -> float:
    d = np.loadtxt(path)
    return _gate(d[:, 0], d[:, 3], d[:, 5], vdd / 2)


def parse_logic(path: Path, iface: Interface, vdd: float, n_periods: int) -> LogicTiming:
    d = np.loadtxt(path)
    t = d[:, 0]
    s = {n: d[:, 2 * k + 1] for k, n in enumerate(LOGIC_NODES)}
    T, h = iface.period, vdd / 2
    cr = lambda n, r: _crossings(t, s[n], h, r)
    gate = _gate(t, s["g2"], s["g8"], h)
    ck_r, ck_f = cr("ck", True), cr("ck", False)
    ev = {"cka rise": cr("x1.cka", True), "cka fall": cr("x1.cka", False),
          "y rise": cr("x1.y", True), "y fall": cr("x1.y", False),
          "w rise": cr("x1.w", True), "w fall": cr("x1.w", False),
          "ck fall": ck_f, "P fall": cr("p", False)}
    # P falling at a clock rise: the full-width periods' pulses, cut by ck
    ev["P fall at ck rise"] = np.array([p for p in ev["P fall"]
                                        if np.min(np.abs(ck_r - p)) < 0.01 * T])
    margins = {}
    for name, (late, early) in LOGIC_RACES.items():
        a, b = ev[late], ev[early]
        gaps = [x - b[b <= x].max() for x in a if (b <= x).any() and x - b[b <= x].max() < 0.6 * T]
        # the race lost in a period: its earlier-named event comes after the later one
        # (a negative margin)
        gaps += [x - b[b > x].min() for x in a if (b > x).any() and b[b > x].min() - x < RACE_LOST * T]
        margins[name] = min(gaps) if gaps else float("nan")
    widths, kicks = [], []
    for k in range(1, n_periods):
        m = (t >= k * T) & (t <= (k + 1) * T)
        widths.append(float(np.trapezoid((s["p"][m] > h).astype(float), t[m])) / T)
        kicks.append(float(np.trapezoid((s["kick"][m] > h).astype(float), t[m])) / T)
    return LogicTiming(gate, margins, widths, kicks)
