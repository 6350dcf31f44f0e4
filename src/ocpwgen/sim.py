"""`ocpwgen sim`: closed-loop transfer curve per corner and a fixed-seed Monte Carlo.
The other benches and the spec table are in ocpwgen.checker (`ocpwgen check`)."""
from __future__ import annotations

import json
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import benches as bn
from .ngspice import corners_of
from .spec import Variant


def dc_points(fs: float, n: int) -> list[float]:
    return [fs * k / (n - 1) for k in range(n)]


def simulate(v: Variant, out: Path, corners: list[str], n_points: int = 9, mc: int = 0,
             seed: int = 7, n_settle: int = 6, n_meas: int = 32) -> dict:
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
    t0 = time.time()
    # a run that gives no widths is run once more (benches.retry_point)
    ran, runs = bn.run_points(iface, points, netlist, run_root, f"sim {v.name}")
    wall = time.time() - t0
    meas = [bn.parse_point(iface, p, r.values, r.seconds) for p, r in zip(ran, runs)]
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
