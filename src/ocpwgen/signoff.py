"""`ocpwgen signoff`: build, DRC and LVS of every cell, extraction of the top, the spec
checker on the schematic and on the extracted netlist, one table with both views,
DIR/results/spec.json, the figure of merit and a one-page DIR/datasheet.md."""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import replace
from pathlib import Path

from .spec import Variant

# Reference 001, Table 1, row [60] (= reference 000, the prototype this design follows)
REF_PROTOTYPE = {"name": "ref. 000 prototype (001 Table 1 [60])", "power_w": 0.08e-3,
                 "time_s": 0.38e-3, "range_f": 0.256e-12, "resolution_f": 800e-18,
                 "area_mm2": 0.52, "tech_nm": 320, "supply_v": 3.0}


def fom(power_w: float, time_s: float, range_f: float, resolution_f: float) -> tuple[float, float]:
    """(FoM in pJ, SNR_cap in dB), eqs. 18-19 of reference 001."""
    snr = 20 * math.log10(range_f / (2 * math.sqrt(2)) / resolution_f)
    return power_w * time_s / (2 ** ((snr - 1.76) / 6.02)) * 1e12, snr


def layout_rows(v: Variant, out: Path) -> list[dict]:
    """DRC and LVS of every cell of the build (kit full decks, port order of the views) and
    the top's area. A run that decides nothing (exit, report, missing view) is a FAIL row
    with no measurement and its reason in the note; a build with no cell is one FAIL row."""
    from .layout import verify_all
    checks = verify_all(out)
    rows = []
    if not checks:
        rows.append({"name": "drc_errors", "unit": "count", "brief": v.row("drc_errors").brief,
                     "limit": "0", "corner": "-", "view": "layout", "measured": None,
                     "note": f"no cell in {out / 'gds'} and no variant description in {out}",
                     "pass": False})
    for cell, c in checks.items():
        rows.append({"name": "drc_errors", "unit": "count", "brief": v.row("drc_errors").brief,
                     "limit": "0", "corner": cell, "view": "layout",
                     "measured": None if c.drc.reason else float(sum(c.drc.counts.values())),
                     "note": c.drc.reason, "pass": c.drc.clean})
        rows.append({"name": "lvs_errors", "unit": "count", "brief": v.row("lvs_errors").brief,
                     "limit": "0", "corner": cell, "view": "layout",
                     "measured": float(len(c.lvs.problems) + len(c.lvs.reasons)
                                       or (0 if c.lvs.match else 1)),
                     "note": "; ".join(c.lvs.reasons), "pass": c.lvs.match})
    rows.append(area_row(v, lef_area_mm2((out / "lef" / "top.lef").read_text())
                         if (out / "lef" / "top.lef").is_file() else None))
    return rows


def lef_area_mm2(lef_text: str, macro: str | None = None) -> float | None:
    """Area (mm2) of the SIZE of MACRO `macro` (default: the first MACRO) of a LEF text, or
    None if there is none. Worked in whole nm (LEF SIZE has 3 decimals in um), so a boundary
    on the grid gives the exact product: 200.000 BY 400.000 is 0.08 mm2, not 0.0800000001."""
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", lef_text, re.M | re.S):
        if macro is not None and m.group(1) != macro:
            continue
        s = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2))
        if s is None:
            return None
        w, h = (round(float(x) * 1000) for x in s.groups())
        return w * h / 1e12
    return None


def area_row(v: Variant, area_mm2: float | None) -> dict:
    """The layout area row of the top: `area_mm2` (None: missing, fails) against the
    variant's spec row 'area'."""
    r = v.row("area")
    return {"name": "area", "unit": r.unit, "brief": r.brief, "limit": r.limit_text(),
            "corner": "top", "view": "layout", "measured": area_mm2, "pass": r.passes(area_mm2)}


def signoff(v: Variant, out: Path, form_name: str = "full", post_benches: frozenset | None = None,
            post_form=None) -> dict:
    from .build import build
    from .checker import FORMS, margins, run_checks
    from .extract import extracted_netlists
    from .ngspice import corners_of
    form = FORMS[form_name]
    t0 = time.time()

    def stage(what: str) -> None:      # one line per finished stage (a log shows progress)
        print(f"signoff {v.name}: {what} ({time.time() - t0:.0f} s elapsed)", flush=True)

    build(v, out)
    stage("build written")
    lay = layout_rows(v, out)
    stage(f"DRC, LVS and area: {len(lay)} rows, {sum(r['pass'] is False for r in lay)} failing")
    # the extracted campaign leaves out Monte Carlo and the logic bench: the latter simulates
    # the logic cell's own netlist (benches.logic_deck), the same runs as the schematic campaign
    pf = post_form or replace(form, mc=0, benches=post_benches or (form.benches - {"mc", "logic"}))
    # each process corner runs on the extraction of its paired RC corner (Corner.rc)
    cd = corners_of(v.interface)
    ext = extracted_netlists(v, out, [cd[c] for c in pf.corners])
    for c, text in ext.items():
        (out / "spice" / f"top_extracted_{c}.spice").write_text(text)
    stage(f"extraction: {len(ext)} RC corners")
    sch = run_checks(v, out / "schematic", form)
    stage(f"schematic campaign: {sch['info']['runs']} runs, "
          f"{sum(r['pass'] is False for r in sch['rows'])} failing rows")
    post = run_checks(v, out / "extracted", pf, netlist=ext, view="extracted")
    stage(f"extracted campaign: {post['info']['runs']} runs, "
          f"{sum(r['pass'] is False for r in post['rows'])} failing rows")
    rows = sch["rows"] + post["rows"] + lay
    margins(v, rows)
    res = {"rows": rows, "schematic": sch["info"], "extracted": post["info"]}
    res["fom"] = fom_rows(v, rows)
    (out / "results").mkdir(parents=True, exist_ok=True)
    (out / "results" / "spec.json").write_text(json.dumps(rows, indent=1))
    (out / "results" / "signoff_info.json").write_text(json.dumps(
        {k: res[k] for k in ("schematic", "extracted", "fom")}, indent=1, default=str))
    write_datasheet(v, out, res)
    return res


def fom_rows(v: Variant, rows: list[dict]) -> dict:
    """FoM of this design from the extracted (else schematic) typical figures: power =
    total current x 1.2 V, measuring time 32 clock periods, range = fs."""
    def pick(name):
        for view in ("extracted", "schematic"):
            for r in rows:
                if r["name"] == name and r["corner"] == "typ" and r.get("view") == view \
                        and r["measured"] is not None:
                    return r["measured"], view
        return None, None
    itot, view_i = pick("total_current")
    res_ff, view_r = pick("resolution")
    i = v.interface
    out = {"reference": REF_PROTOTYPE}
    f_ref, snr_ref = fom(REF_PROTOTYPE["power_w"], REF_PROTOTYPE["time_s"],
                         REF_PROTOTYPE["range_f"], REF_PROTOTYPE["resolution_f"])
    out["reference"] = {**REF_PROTOTYPE, "fom_pj": f_ref, "snr_db": snr_ref}
    if itot is not None and res_ff:
        p = itot * 1e-6 * 1.2
        t = 32 * i.period
        f, snr = fom(p, t, i.fs, res_ff * 1e-15)
        out["design"] = {"power_w": p, "time_s": t, "range_f": i.fs, "resolution_f": res_ff * 1e-15,
                         "fom_pj": f, "snr_db": snr, "views": [view_i, view_r]}
    return out


def write_datasheet(v: Variant, out: Path, res: dict) -> Path:
    i = v.interface
    rows = res["rows"]
    lines = [f"# ocpwgen {v.name}: datasheet", "",
             f"{v.description}. IHP SG13G2, 1.2 V sg13_lv devices. Generated by "
             f"`ocpwgen signoff {v.name}`; every figure below is measured by that command.", "",
             f"Sensitivity (eq. 6): {i.sensitivity * 1e-6:.4g} us/pF; full scale {i.fs * 1e15:g} fF; "
             f"fck {i.fck * 1e-3:g} kHz; dVS {i.dvs:g} V; ID {i.id * 1e9:g} nA.", "",
             "| row | corner | view | measured | limit | brief | result |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        m = r["measured"]
        res_s = {True: "PASS", False: "**FAIL**", None: "info"}[r["pass"]]
        lines.append(f"| {r['name']} | {r['corner']} | {r.get('view', '')} | "
                     f"{'missing' if m is None else f'{m:.4g}'} {r['unit']} | {r['limit']} | "
                     f"{r['brief'] or '-'} | {res_s} |")
    f = res.get("fom", {})
    ref = f.get("reference", {})
    lines += ["", "## Figure of merit (reference 001, eqs. 18-19)", "",
              "| design | power | measuring time | range | resolution | SNR_cap | FoM |",
              "|---|---|---|---|---|---|---|"]
    d = f.get("design")
    if d:
        lines.append(f"| this ({'/'.join(x or '-' for x in d['views'])}) | {d['power_w'] * 1e6:.3g} uW | "
                     f"{d['time_s'] * 1e3:.3g} ms | {d['range_f'] * 1e12:.3g} pF | "
                     f"{d['resolution_f'] * 1e18:.0f} aF | {d['snr_db']:.1f} dB | {d['fom_pj']:.3g} pJ |")
    else:
        lines.append("| this | missing | | | | | |")
    if ref:
        lines.append(f"| {ref['name']} | {ref['power_w'] * 1e6:.3g} uW | {ref['time_s'] * 1e3:.3g} ms | "
                     f"{ref['range_f'] * 1e12:.3g} pF | {ref['resolution_f'] * 1e18:.0f} aF | "
                     f"{ref['snr_db']:.1f} dB | {ref['fom_pj']:.3g} pJ |")
    plots = sorted((out / "results").glob("*.png"))
    if plots:
        lines += ["", "## Plots", ""] + [f"![{p.stem}](results/{p.name})" for p in plots]
    from .checker import all_pass
    ok = all_pass(rows)
    lines += ["", f"Result: {'PASS' if ok else 'FAIL'} ({sum(r['pass'] is False for r in rows)} "
              f"failing rows of {len(rows)})."]
    p = out / "datasheet.md"
    p.write_text("\n".join(lines) + "\n")
    return p
