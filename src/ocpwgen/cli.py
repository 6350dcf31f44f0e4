"""Command line: ocpwgen spec VARIANT (later: build, sim, trim, signoff)."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .analysis import DesignError
from .spec import SpecError, load_variant, to_toml


def _spec(args) -> int:
    sys.stdout.write(to_toml(load_variant(args.variant)))
    return 0


def _build(args) -> int:
    from .build import build
    v = load_variant(args.variant)
    files = build(v, Path(args.out))
    print(f"wrote {len(files)} files under {args.out}")
    return 0


def _sim(args) -> int:
    from .report import plot_sim, print_table, sim_rows
    from .sim import simulate
    v = load_variant(args.variant)
    out = Path(args.out or f"build/{v.name}")
    res = simulate(v, out, [c.strip() for c in args.corners.split(",") if c.strip()],
                   n_points=args.points, mc=args.mc, seed=args.seed, n_settle=args.settle,
                   n_meas=args.periods)
    (out / "results" / "sim.json").write_text(json.dumps(res, indent=1))
    rows = sim_rows(v, res)
    (out / "results" / "sim_table.json").write_text(json.dumps(rows, indent=1))
    plots = plot_sim(v, res, out / "results")
    print_table(f"ocpwgen sim {v.name}: wall {res['wall_s']:.0f} s, cpu {res['cpu_s']:.0f} s", rows)
    print("plots: " + ", ".join(str(p) for p in plots))
    if res["failed_runs"]:
        print(f"{len(res['failed_runs'])} runs gave no measurement, e.g. {res['failed_runs'][0]}")
    return 0 if all(r["pass"] is not False for r in rows) and not res["failed_runs"] else 1


def _verify(args) -> int:
    from .build import build
    from .report import print_table
    from .signoff import layout_rows
    v = load_variant(args.variant)
    out = Path(args.out or f"build/{v.name}")
    build(v, out)
    rows = layout_rows(v, out)
    (out / "results").mkdir(parents=True, exist_ok=True)
    (out / "results" / "verify.json").write_text(json.dumps(rows, indent=1))
    print_table(f"ocpwgen verify {v.name}: DRC (full deck) and LVS (deep) of every cell", rows)
    return 0 if all(r["pass"] for r in rows) else 1


def _check(args) -> int:
    from .checker import FORMS, all_pass, margins, run_checks, write_results
    from .report import print_table
    v = load_variant(args.variant)
    out = Path(args.out or f"build/{v.name}")
    res = run_checks(v, out, FORMS[args.form])
    margins(v, res["rows"])
    f = write_results(out, res)
    from .report import plot_check
    plot_check(v, res["info"], out / "results")
    print_table(f"ocpwgen check {v.name} ({args.form} form): {res['info']['runs']} runs, "
                f"wall {res['info']['wall_s']:.0f} s", res["rows"])
    print(f"written: {f}")
    return 0 if all_pass(res["rows"]) else 1


def _print_solution(sol: dict) -> None:
    clipped = f" (clipped: {', '.join(sol['clipped'])})" if sol["clipped"] else ""
    print(f"before: S = {sol['sensitivity_before'] * 1e-6:.4f} us/pF, offset = "
          f"{sol['offset_before'] * 1e15:.2f} fF")
    print(f"codes: id {sol['id_code']}, dib {sol['dib_code']}, offset {sol['offset_code']}, "
          f"imi {sol['imi_code']}{clipped}")
    print(f"predicted: S = {sol['sensitivity_predicted'] * 1e-6:.4f} us/pF, offset = "
          f"{sol['offset_predicted'] * 1e15:.2f} fF")


def _trim(args) -> int:
    from .ngspice import corners_of
    from .trim import MEASURE_OFFSET_CODE, calibrate, solve_codes
    from dataclasses import asdict, replace
    v = load_variant(args.variant)
    i = v.interface
    if args.widths:     # silicon: two widths measured at the interface's codes, offset code 0
        t0, t1 = args.widths
        sol = solve_codes(i.with_codes(offset_code=MEASURE_OFFSET_CODE), t0, t1)
        _print_solution(asdict(sol))
        return 1 if sol.clipped else 0
    cd = corners_of(i)
    if args.corner not in cd:
        raise ValueError(f"corner {args.corner!r} is not one of {', '.join(cd)}")
    out = Path(args.out or f"build/{v.name}") / "trim" / f"{args.corner}_{args.temp}_{args.source}"
    corner = cd[args.corner] if args.temp is None else replace(cd[args.corner], temp=args.temp)
    r = calibrate(i, corner, out, n_settle=args.settle, n_meas=args.periods, source=args.source)
    print(f"corner {r['corner']} at {r['temp']} C, {args.source} references")
    _print_solution(r["solution"])
    s, o = r.get("sensitivity_after"), r.get("offset_after")
    if s is None:
        print("re-simulation gave no pulse width")
        return 1
    rs, ro = v.row("sensitivity_trimmed"), v.row("offset_trimmed")
    o_rel = (o - i.offset_array.zero_reading) * 1e15
    ok = rs.passes(s * 1e-6) and ro.passes(o_rel)
    print(f"re-simulated with the sensor: S = {s * 1e-6:.4f} us/pF ({rs.limit_text()}), "
          f"offset = {o_rel:+.2f} fF from the zero-scale reading ({ro.limit_text()}): "
          f"{'PASS' if ok else 'FAIL'}")
    (out / "trim.json").write_text(json.dumps(r, indent=1))
    return 0 if ok else 1


def _signoff(args) -> int:
    from .report import plot_check, print_table
    from .signoff import signoff
    v = load_variant(args.variant)
    out = Path(args.out or f"build/{v.name}")
    res = signoff(v, out, args.form)
    plot_check(v, res["schematic"], out / "results")
    from .signoff import write_datasheet
    write_datasheet(v, out, res)
    print_table(f"ocpwgen signoff {v.name} ({args.form} form): schematic, extracted, layout",
                res["rows"])
    d = res["fom"].get("design")
    if d:
        print(f"FoM (ref. 001 eq. 18): {d['fom_pj']:.3g} pJ at SNR_cap {d['snr_db']:.1f} dB; "
              f"reference prototype {res['fom']['reference']['fom_pj']:.3g} pJ")
    print(f"written: {out / 'results' / 'spec.json'}, {out / 'datasheet.md'}")
    ok = all(r["pass"] is not False for r in res["rows"])
    return 0 if ok else 1


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="ocpwgen", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("spec", help="print the variant as TOML")
    s.add_argument("variant", help="humidity, mems, touch or a .toml file")
    s.set_defaults(func=_spec)
    b = sub.add_parser("build", help="write SPICE, CDL, GDS and LEF of every cell")
    b.add_argument("variant")
    b.add_argument("--out", required=True)
    b.set_defaults(func=_build)
    f = sub.add_parser("verify", help="build, then DRC and LVS of every cell and area")
    f.add_argument("variant")
    f.add_argument("--out", default=None, help="default build/VARIANT")
    f.set_defaults(func=_verify)
    m = sub.add_parser("sim", help="closed-loop transfer curve over corners and Monte Carlo")
    m.add_argument("variant")
    m.add_argument("--out", default=None, help="default build/VARIANT")
    m.add_argument("--corners", default="typ,slow,fast")
    m.add_argument("--points", type=int, default=9, help="dC points from 0 to full scale")
    m.add_argument("--mc", type=int, default=0, help="Monte Carlo samples (mismatch)")
    m.add_argument("--seed", type=int, default=7)
    m.add_argument("--settle", type=int, default=6, help="periods before measuring")
    m.add_argument("--periods", type=int, default=32, help="measured periods")
    m.set_defaults(func=_sim)
    k = sub.add_parser("check", help="every bench against the frozen spec table; results/spec.json")
    k.add_argument("variant")
    k.add_argument("--out", default=None, help="default build/VARIANT")
    k.add_argument("--form", choices=("short", "full"), default="full")
    k.set_defaults(func=_check)
    g = sub.add_parser("signoff", help="DRC, LVS, extraction, re-simulation, spec table, datasheet")
    g.add_argument("variant")
    g.add_argument("--out", default=None, help="default build/VARIANT")
    g.add_argument("--form", choices=("short", "full"), default="full")
    g.set_defaults(func=_signoff)
    t = sub.add_parser("trim", help="two-point calibration at one corner, re-simulated")
    t.add_argument("variant")
    t.add_argument("--corner", default="typ")
    t.add_argument("--temp", type=float, default=None, help="override the corner's temperature")
    t.add_argument("--out", default=None, help="default build/VARIANT")
    t.add_argument("--settle", type=int, default=6)
    t.add_argument("--periods", type=int, default=8)
    t.add_argument("--source", choices=("external", "onchip"), default="external",
                   help="reference capacitors: external CX0, CX0+FS (default) or the on-chip cmim pair")
    t.add_argument("--widths", type=float, nargs=2, metavar=("TAU_ZERO", "TAU_FULL"),
                   help="no simulation: solve from two widths (s) measured on silicon")
    t.set_defaults(func=_trim)
    args = p.parse_args(argv)
    try:
        return args.func(args)
    except (SpecError, DesignError, ValueError, FileNotFoundError) as e:
        print(f"ocpwgen: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
