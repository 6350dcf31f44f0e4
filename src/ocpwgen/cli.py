"""Command line: ocpwgen spec|build|verify|sim|check|trim|signoff VARIANT.

Every argument is checked (validate) before anything is simulated or written; a bad one
ends the command with one line `ocpwgen: error: ...` on stderr and exit code 2."""
from __future__ import annotations

import argparse
import signal
import json
import math
import sys
from pathlib import Path

from .analysis import DesignError
from .spec import SpecError, Variant, load_variant, to_toml


class UsageError(ValueError):
    """A command-line value breaks a rule; the message names the value and the rule."""


class _Parser(argparse.ArgumentParser):
    """argparse with its own errors (bad type, missing argument, unknown option) as one
    line on stderr, exit code 2, no usage block."""

    def error(self, message: str):
        self.exit(2, f"ocpwgen: error: {_one_line(message)}\n")


def _one_line(text: str) -> str:
    return " ".join(str(text).split())


def _out_dir(out: str | None, default: str, option: str = "--out") -> Path:
    """The output directory: it may exist (as a directory) or not; no file in the way."""
    if out is not None and not out.strip():
        raise UsageError(f"{option} {out!r} is empty; it must name a directory")
    path = Path(out or default)
    label = f"{option} {str(path)!r}" if out else f"{str(path)!r} (the default {option})"
    if path.exists() and not path.is_dir():
        raise UsageError(f"{label} is an existing file; it must name a directory")
    for parent in path.parents:
        if parent.exists():
            if not parent.is_dir():
                raise UsageError(f"{label}: {str(parent)!r} is a file, not a directory")
            break
    return path


def _at_least(option: str, value: int, low: int, why: str) -> None:
    if value < low:
        raise UsageError(f"{option} {value} must be an integer >= {low} ({why})")


def _corners(text: str, known: dict) -> list[str]:
    names = [c.strip() for c in text.split(",") if c.strip()]
    if not names:
        raise UsageError(f"--corners {text!r} names no corner; give one or more of "
                         f"{', '.join(known)}, comma-separated")
    for c in names:
        if c not in known:
            raise UsageError(f"--corners {text!r}: {c!r} is not one of {', '.join(known)}")
        if names.count(c) > 1:
            raise UsageError(f"--corners {text!r}: {c!r} is given twice; each corner once")
    return names


def validate(args) -> Variant:
    """Check every argument of a parsed command line; nothing is simulated or written.
    Returns the variant; raises UsageError, SpecError or DesignError (one line each)."""
    if args.cmd == "unmet":
        return None if args.variant is None else load_variant(args.variant)
    v = load_variant(args.variant)
    default = f"build/{v.name}"
    if args.cmd == "trim":
        _validate_trim(args, v, default)
    elif args.cmd != "spec":
        _out_dir(args.out, default)
    if args.cmd == "sim":
        from .ngspice import corners_of
        _corners(args.corners, corners_of(v.interface))
        _at_least("--points", args.points, 3, "dC points from 0 to full scale: the sensitivity and "
                  "INL fit of a transfer curve needs three points")
        _at_least("--mc", args.mc, 0, "Monte Carlo samples")
        _at_least("--seed", args.seed, 0, "first Monte Carlo seed")
        _at_least("--settle", args.settle, 0, "periods before measuring")
        _at_least("--periods", args.periods, 1, "measured periods")
    return v


def _validate_trim(args, v: Variant, default: str) -> None:
    from .ngspice import corners_of
    i = v.interface
    if args.widths is not None:
        t0, t1 = args.widths
        for opt, t in (("TAU_ZERO", t0), ("TAU_FULL", t1)):
            if not (math.isfinite(t) and t > 0):
                raise UsageError(f"--widths {t0:g} {t1:g}: {opt} = {t:g} must be a positive "
                                 "finite pulse width in s")
        if not t1 > t0:
            raise UsageError(f"--widths {t0:g} {t1:g}: TAU_FULL must exceed TAU_ZERO (the "
                             "full-scale reference gives the longer pulse)")
    cd = corners_of(i)
    if args.corner not in cd:
        raise UsageError(f"--corner {args.corner!r} is not one of {', '.join(cd)}")
    if args.temp is not None:
        if not math.isfinite(args.temp):
            raise UsageError(f"--temp {args.temp:g} must be a finite temperature in C")
        if not i.temp_min <= args.temp <= i.temp_max:
            raise UsageError(f"--temp {args.temp:g} C lies outside the variant's temperature "
                             f"range {i.temp_min:g}..{i.temp_max:g} C (temp_min..temp_max)")
    _at_least("--settle", args.settle, 0, "periods before measuring")
    _at_least("--periods", args.periods, 1, "measured periods")
    if args.widths is not None:
        return                  # solved from the widths: nothing is simulated or written
    root = _out_dir(args.out, default)
    _out_dir(str(root / "trim" / f"{args.corner}_{args.temp}_{args.source}"), default)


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
    return 0 if rows and all(r["pass"] for r in rows) else 1


def _print_unmet(name: str | None) -> int:
    """The entries of the list of unmet figures (all, or one variant's and those of all)."""
    from .unmet import load, of_variant, summary
    entries = load() if name is None else of_variant(name)
    for ln in summary(entries, title="Unmet figures" + (f" of {name}" if name else "")):
        print(ln)
    return len(entries)


def _unmet(args) -> int:
    _print_unmet(None if args.variant is None else load_variant(args.variant).name)
    return 0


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
    _print_unmet(v.name)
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
    from .checker import all_pass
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
    _print_unmet(v.name)
    return 0 if all_pass(res["rows"]) else 1   # an empty or info-only table is no pass


def build_parser() -> argparse.ArgumentParser:
    p = _Parser(prog="ocpwgen", description=__doc__,
                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", metavar="COMMAND", required=True)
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
    u = sub.add_parser("unmet", help="print the list of unmet figures (all, or one variant's)")
    u.add_argument("variant", nargs="?", default=None)
    u.set_defaults(func=_unmet)
    return p


def main(argv: list[str] | None = None) -> int:
    if argv is None and hasattr(signal, "SIGPIPE"):    # `ocpwgen unmet | head`: no traceback
        signal.signal(signal.SIGPIPE, signal.SIG_DFL)
    try:
        args = build_parser().parse_args(argv)
    except SystemExit as e:      # --help (0) or a one-line argparse error (2)
        return e.code if isinstance(e.code, int) else 0
    try:
        validate(args)
        return args.func(args)
    except (SpecError, DesignError, ValueError, FileNotFoundError) as e:
        print(f"ocpwgen: error: {_one_line(e)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
