"""Tables and plots of measured results, each figure beside its limit and the brief's words."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .spec import Variant


def sim_rows(v: Variant, res: dict) -> list[dict]:
    """Rows of the spec table that the transfer/MC simulation measures, per corner."""
    rows = []
    s_nom = v.interface.sensitivity * 1e-6
    for c, e in res["corners"].items():
        fit = e.get("fit")
        vals = {
            "sensitivity_untrimmed": e.get("sensitivity_error_pct"),
            "inl": None if fit is None else fit["inl_endpoint"],
            "total_current": e.get("total_current_ua"),
            "ca_current": e.get("ca_current_ua"),
        }
        for name, meas in vals.items():
            r = v.row(name)
            rows.append({"name": name, "unit": r.unit, "brief": r.brief, "limit": r.limit_text(),
                         "corner": c, "measured": meas,
                         "pass": r.passes(meas) if r.applies(c) else None})
        if fit is not None:
            rows.append({"name": "offset_untrimmed", "unit": "fF", "brief": None,
                         "limit": "(trimmed later)", "corner": c,
                         "measured": fit["offset_f"] * 1e15, "pass": None})
            rows.append({"name": "sensitivity", "unit": "us/pF", "brief": None,
                         "limit": f"eq. 6: {s_nom:.4g}", "corner": c,
                         "measured": e["sensitivity_us_pf"], "pass": None})
    par = res.get("parasitic")
    if par:
        r = v.row("parasitic_shift")
        for node, shift in par["shift_pct"].items():
            rows.append({"name": "parasitic_shift", "unit": r.unit, "brief": r.brief,
                         "limit": r.limit_text() + f" (eq. 11: {par['prediction_pct']:.2f})",
                         "corner": f"typ {node}", "measured": shift, "pass": r.passes(shift)})
    st = res.get("startup")
    if st:
        for case in st["cases"]:
            s = case["settled_period"]
            rows.append({"name": "startup_periods", "unit": "periods", "brief": None,
                         "limit": "settles (no lock-up)",
                         "corner": f"dC {case['dc'] * 1e15:g} fF, VC0 "
                                   f"{case['vc_init'][0] - case['vc_init'][1]:+.2f} V",
                         "measured": s, "pass": s is not None})
    mc = res.get("mc") or {}
    if mc.get("n"):
        o = np.asarray(mc["offset_ff"])
        s = np.asarray(mc["sensitivity_us_pf"])
        ok = mc["n_ok"] == mc["n"]
        rows.append({"name": "mc_offset_sigma", "unit": "fF", "brief": None,
                     "limit": "(trimmed later)", "corner": f"mc{mc['n']}",
                     "measured": float(o.std(ddof=1)) if len(o) > 1 else None,
                     "pass": None if ok else False})
        rows.append({"name": "mc_sensitivity_sigma", "unit": "%", "brief": None,
                     "limit": "(trimmed later)", "corner": f"mc{mc['n']}",
                     "measured": float(s.std(ddof=1) / s.mean() * 100) if len(s) > 1 else None,
                     "pass": None if ok else False})
    return rows


def print_table(title: str, rows: list[dict]) -> None:
    from rich.console import Console
    from rich.table import Table
    t = Table(title=title)
    extra = any("predicted" in r for r in rows)
    heads = ("row", "corner", "measured", "unit", "limit", "brief") + (
        ("predicted", "margin") if extra else ()) + ("result",)
    for h in heads:
        t.add_column(h, overflow="fold", max_width=28 if h == "brief" else None)
    f = lambda x: "-" if x is None else f"{x:.4g}"
    for r in rows:
        m = r["measured"]
        res = {True: "[green]PASS", False: "[red]FAIL", None: "info"}[r["pass"]]
        cells = [r["name"], r["corner"], "missing" if m is None else f"{m:.4g}", r["unit"],
                 r["limit"], r["brief"] or "-"]
        if extra:
            cells += [f(r.get("predicted")), f(r.get("margin"))]
        t.add_row(*cells, res)
    Console().print(t)


def plot_transfer(v: Variant, series: dict, out: Path) -> Path:
    """Transfer curve and best-fit INL per corner; series: {corner: (dc list, tau list)}."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
    for c, (dc, tau) in series.items():
        x, y = np.asarray(dc) * 1e15, np.asarray(tau) * 1e6
        a1.plot(x, y, "o-", label=c)
        k = np.polyfit(x, y, 1)
        a2.plot(x, (y - np.polyval(k, x)) / (y[-1] - y[0]) * 100, "o-", label=c)
    xs = np.linspace(0, v.interface.fs, 5)
    a1.plot(xs * 1e15, v.interface.sensitivity * xs * 1e6, "k--", label="eq. 6")
    a1.set(xlabel="dC (fF)", ylabel="tau (us)", title=f"{v.name}: transfer curve")
    a2.set(xlabel="dC (fF)", ylabel="best-fit INL (% FS)", title="INL")
    a1.legend(), a2.legend()
    fig.tight_layout()
    f = out / "transfer.png"
    fig.savefig(f, dpi=110)
    plt.close(fig)
    return f


def plot_sim(v: Variant, res: dict, out: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    files = []
    series = {c: (e["dc"], e["tau"]) for c, e in res["corners"].items() if e.get("fit")}
    files.append(plot_transfer(v, series, out))
    mc = res.get("mc") or {}
    if mc.get("n_ok", 0) > 1:
        fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
        a1.hist(mc["offset_ff"], bins=12)
        a1.set(xlabel="offset (fF)", title=f"MC offset, n={mc['n_ok']}, seed {mc['seed']}")
        a2.hist(mc["sensitivity_us_pf"], bins=12)
        a2.set(xlabel="sensitivity (us/pF)", title="MC sensitivity")
        fig.tight_layout()
        files.append(out / "mc.png")
        fig.savefig(files[-1], dpi=110)
        plt.close(fig)
    return files


def plot_check(v: Variant, info: dict, out: Path) -> list[Path]:
    """Transfer curve and INL per corner, jitter spectrum of the per-period widths,
    Monte Carlo offset histograms (chopping on and SA1 held)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    files = []
    tr = info.get("transfer") or {}
    series = {c: (e["dc"], e["tau"]) for c, e in tr.items() if None not in e["tau"]}
    if series:
        files.append(plot_transfer(v, series, out))
    jt = info.get("jitter") or {}
    if jt:
        fig, ax = plt.subplots(figsize=(6, 4))
        T = v.interface.period
        for c, e in jt.items():
            for w in e["widths"]:
                w = np.asarray(w)
                k = np.arange(len(w))
                x = w - np.polyval(np.polyfit(k, w, 1), k)
                f = np.fft.rfftfreq(len(x), T)[1:]
                p = (np.abs(np.fft.rfft(x)) ** 2 * 2 * T / len(x))[1:]
                ax.loglog(f, np.sqrt(p) / v.interface.sensitivity * 1e15, label=c)
        ax.set(xlabel="frequency (Hz)", ylabel="fF / sqrt(Hz)",
               title="spectrum of the per-period pulse width (injected noise)")
        ax.legend()
        fig.tight_layout()
        files.append(out / "jitter.png")
        fig.savefig(files[-1], dpi=110)
        plt.close(fig)
    mc = info.get("mc") or {}
    if len(mc.get("offset_ff", [])) > 1:
        fig, ax = plt.subplots(figsize=(6, 4))
        ax.hist(mc["offset_ff"], bins=10, alpha=0.7, label="SA1 chopping")
        nc = [o for o in mc.get("offset_nochop_ff", []) if isinstance(o, (int, float))]
        if len(nc) > 1:
            ax.hist(nc, bins=10, alpha=0.5, label="SA1 held straight")
        ax.set(xlabel="offset (fF)", title=f"Monte Carlo, {mc['n']} seeds from {mc['seed']}")
        ax.legend()
        fig.tight_layout()
        files.append(out / "mc.png")
        fig.savefig(files[-1], dpi=110)
        plt.close(fig)
    return files
