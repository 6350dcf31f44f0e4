"""Generated ngspice benches. Ideal parts (supplies, clock, sensor capacitors) live only here."""
from __future__ import annotations

from dataclasses import dataclass, field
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
    codes: dict = field(default_factory=dict)

    @property
    def tag(self) -> str:
        t = f"{self.corner.name}_dc{self.dc * 1e15:07.2f}fF"
        if self.mc_seed is not None:
            t += f"_mc{self.mc_seed}"
        if self.cpar1 or self.cpar2:
            t += f"_cp{self.cpar1 * 1e12:g}_{self.cpar2 * 1e12:g}pF"
        if self.vc_init is not None:
            t += f"_ic{self.vc_init[0]:+.2f}{self.vc_init[1]:+.2f}"
        return t


def transfer_deck(iface: Interface, pt: TransferPoint, netlist: str) -> tuple[str, str | None]:
    """Return (bench text, MC driver text or None). Measures, with .meas avg, the mean
    pulse width over the last n_meas periods and each period's width."""
    T = 1.0 / iface.fck
    vdd = pt.corner.vdd
    t0 = pt.n_settle * T
    t1 = (pt.n_settle + pt.n_meas) * T
    tr = min(20e-9, T / 200)
    lines = [f"* transfer bench {pt.tag}",
             pt.corner.lib_lines(mismatch=pt.mc_seed is not None).rstrip(),
             netlist,
             f".temp {pt.corner.temp}",
             f"VDD vdd 0 {vdd}",
             f"VDDCA vddca 0 {vdd}",
             "VSS vss 0 0",
             f"VCK ck 0 PULSE(0 {vdd} {T / 2} {tr} {tr} {T / 2 - tr} {T})",
             f"CX vs in1 {iface.cx0 + pt.dc:.6e}",
             f"CR vs in2 {iface.cr:.6e}",
             "XTOP vdd vddca vss ck in1 in2 vs p top",
             ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 "
             "itl4=100 gminsteps=20"]
    if pt.cpar1:
        lines.append(f"CP1 in1 0 {pt.cpar1:.6e}")
    if pt.cpar2:
        lines.append(f"CP2 in2 0 {pt.cpar2:.6e}")
    if pt.vc_init is not None:
        lines.append(f".ic v(xtop.vc1)={pt.vc_init[0]} v(xtop.vc2)={pt.vc_init[1]}")
    lines.append(f".tran {T / 2000:.4e} {t1:.6e} 0 {T / 660:.4e}")  # .ic holds VC during the op
    lines.append(f".meas tran pmean avg v(p) from={t0:.6e} to={t1:.6e}")
    lines.append(f".meas tran itot avg i(VDD) from={t0:.6e} to={t1:.6e}")
    lines.append(f".meas tran ica avg i(VDDCA) from={t0:.6e} to={t1:.6e}")
    for k in range(pt.n_settle, pt.n_settle + pt.n_meas):
        lines.append(f".meas tran pw{k} avg v(p) from={k * T:.6e} to={(k + 1) * T:.6e}")
    lines.append(".end")
    bench = "\n".join(lines) + "\n"
    if pt.mc_seed is None:
        return bench, None
    driver = (f"* mc driver seed {pt.mc_seed}\n.control\nsetseed {pt.mc_seed}\n"
              "source bench.cir\nrun\nquit\n.endc\n.end\n")
    return bench, driver


def write_point(iface: Interface, pt: TransferPoint, netlist: str, root: Path) -> Path:
    d = root / pt.tag
    d.mkdir(parents=True, exist_ok=True)
    bench, driver = transfer_deck(iface, pt, netlist)
    (d / "bench.cir").write_text(bench)
    if driver is None:
        return d / "bench.cir"
    (d / "mc.sp").write_text(driver)
    return d / "mc.sp"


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
    widths = [values[f"pw{k}"] / vdd * T for k in range(pt.n_settle, pt.n_settle + pt.n_meas)
              if f"pw{k}" in values]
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


def fit_transfer(dcs: list[float], taus: list[float]) -> LineFit:
    x, y = np.asarray(dcs), np.asarray(taus)
    slope, icpt = np.polyfit(x, y, 1)
    span = y[-1] - y[0]
    end_line = y[0] + (x - x[0]) * span / (x[-1] - x[0])
    inl_ep = float(np.max(np.abs(y - end_line)) / abs(span) * 100)
    inl_bf = float(np.max(np.abs(y - (slope * x + icpt))) / abs(span) * 100)
    return LineFit(float(slope), float(icpt), float(icpt / slope), inl_ep, inl_bf)
