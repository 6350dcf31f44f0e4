"""`ocpwgen sim`: closed-loop transfer curve per corner and a fixed-seed Monte Carlo."""
from __future__ import annotations

import json
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import benches as bn
from .ngspice import corners_of, run_many
from .spec import Variant


def dc_points(fs: float, n: int) -> list[float]:
    return [fs * k / (n - 1) for k in range(n)]


def simulate(v: Variant, out: Path, corners: list[str], n_points: int = 9, mc: int = 0,
             seed: int = 7, n_settle: int = 10, n_meas: int = 32) -> dict:
    iface = v.interface
    netlist = iface.netlist()
    cdefs = corners_of(iface)
    bad = [c for c in corners if c not in cdefs]
    if bad:
        raise ValueError(f"corner {bad[0]!r} is not one of {', '.join(cdefs)}")
    run_root = out / "sim"
    points: list[bn.TransferPoint] = []
    for c in corners:
        for dc in dc_points(iface.fs, n_points):
            points.append(bn.TransferPoint(dc, cdefs[c], n_settle, n_meas))
    # Monte Carlo: zero and full scale per sample, typical corner, seeds seed..seed+mc-1
    for k in range(mc):
        for dc in (0.0, iface.fs):
            points.append(bn.TransferPoint(dc, cdefs["typ"], n_settle, n_meas, mc_seed=seed + k))
    decks = [bn.write_point(iface, p, netlist, run_root) for p in points]
    t0 = time.time()
    runs = run_many(decks, label=f"sim {v.name}")
    wall = time.time() - t0
    meas = [bn.parse_point(iface, p, r.values, r.seconds) for p, r in zip(points, runs)]
    failed = [str(r.deck) for r, m in zip(runs, meas) if m.tau_mean is None]

    res: dict = {"variant": v.name, "wall_s": wall, "cpu_s": sum(r.seconds for r in runs),
                 "failed_runs": failed, "corners": {}, "mc": {}}
    s_pred = iface.sensitivity
    for c in corners:
        pts = [(p, m) for p, m in zip(points, meas) if p.mc_seed is None and p.corner.name == c]
        ok = [(p, m) for p, m in pts if m.tau_mean is not None]
        entry: dict = {"dc": [p.dc for p, _ in ok], "tau": [m.tau_mean for _, m in ok],
                       "itot": [m.itot for _, m in ok], "ica": [m.ica for _, m in ok],
                       "seconds": [m.seconds for _, m in ok],
                       "vdd": cdefs[c].vdd, "temp": cdefs[c].temp}
        if len(ok) == len(pts) and len(ok) >= 3:
            f = bn.fit_transfer(entry["dc"], entry["tau"])
            entry.update(fit=asdict(f),
                         sensitivity_us_pf=f.sensitivity * 1e-6,
                         sensitivity_error_pct=(f.sensitivity / s_pred - 1) * 100,
                         total_current_ua=max(a + b for a, b in zip(entry["itot"], entry["ica"])) * 1e6,
                         ca_current_ua=max(entry["ica"]) * 1e6)
        res["corners"][c] = entry
    if mc:
        offs, sens = [], []
        for k in range(mc):
            pair = [m for p, m in zip(points, meas) if p.mc_seed == seed + k]
            if all(m.tau_mean is not None for m in pair):
                s = (pair[1].tau_mean - pair[0].tau_mean) / iface.fs
                sens.append(s)
                offs.append(pair[0].tau_mean / s)
        res["mc"] = {"seed": seed, "n": mc, "n_ok": len(sens),
                     "sensitivity_us_pf": [s * 1e-6 for s in sens],
                     "offset_ff": [o * 1e15 for o in offs]}
    out.mkdir(parents=True, exist_ok=True)
    (out / "results").mkdir(exist_ok=True)
    (out / "results" / "sim.json").write_text(json.dumps(res, indent=1))
    return res



def parasitic_sweep(v: Variant, out: Path, cpar: float = 5e-12, n_settle: int = 12,
                    n_meas: int = 4) -> dict:
    """Sensitivity shift with cpar from either sensor node to ground (typ corner).
    Hand prediction: |shift| <= Cp / (CXM alpha_z) (eq. 11)."""
    iface = v.interface
    typ = corners_of(iface)["typ"]
    cases = {"none": (0.0, 0.0), "in1": (cpar, 0.0), "in2": (0.0, cpar)}
    pts = [bn.TransferPoint(dc, typ, n_settle, n_meas, cpar1=c1, cpar2=c2)
           for c1, c2 in cases.values() for dc in (0.0, iface.fs)]
    netlist = iface.netlist()
    decks = [bn.write_point(iface, p, netlist, out / "parasitic") for p in pts]
    runs = run_many(decks, label=f"parasitic {v.name}")
    taus = [bn.parse_point(iface, p, r.values, r.seconds).tau_mean for p, r in zip(pts, runs)]
    res: dict = {"cpar": cpar, "prediction_pct": cpar / (iface.cxm * iface.alpha_z) * 100}
    sens = {}
    for k, name in enumerate(cases):
        t0, t1 = taus[2 * k], taus[2 * k + 1]
        sens[name] = None if t0 is None or t1 is None else (t1 - t0) / iface.fs
    res["sensitivity"] = sens
    res["shift_pct"] = {n: None if sens[n] is None or sens["none"] is None
                        else (sens[n] / sens["none"] - 1) * 100 for n in ("in1", "in2")}
    return res


def startup(v: Variant, out: Path, vcs: tuple[float, ...] = (-0.3, 0.3), n_periods: int = 30,
            tol_fs: float = 0.005) -> dict:
    """Start-up from VC1 - VC2 = each of vcs (both nodes set by .ic about 0.6 V) at zero
    and full scale: periods until every later pulse is within tol_fs of the final one."""
    iface = v.interface
    typ = corners_of(iface)["typ"]
    pts = [bn.TransferPoint(dc, typ, 0, n_periods, vc_init=(0.6 + d / 2, 0.6 - d / 2))
           for d in vcs for dc in (0.0, iface.fs)]
    netlist = iface.netlist()
    decks = [bn.write_point(iface, p, netlist, out / "startup") for p in pts]
    runs = run_many(decks, label=f"startup {v.name}")
    tau_fs = iface.tau_fs
    res = {"tol_fs": tol_fs, "cases": []}
    for p, r in zip(pts, runs):
        w = bn.parse_point(iface, p, r.values, r.seconds).widths
        settled = None
        if len(w) == n_periods:
            final = w[-1]
            ok = [abs(x - final) <= tol_fs * tau_fs for x in w]
            # first period from which all later pulses are within tolerance (the last
            # four must agree, or the run never settled)
            if all(ok[-4:]):
                settled = next(k for k in range(n_periods) if all(ok[k:]))
        res["cases"].append({"dc": p.dc, "vc_init": p.vc_init, "widths": w,
                             "settled_period": settled})
    return res
