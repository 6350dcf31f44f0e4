"""Run the kit's full DRC deck and LVS (deep) and parse their results."""
from __future__ import annotations

import glob
import os
import re
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from typing import Dict, List

from .kit import KLAYOUT_PYTHON, RUN_DRC, RUN_LVS, kit_env


@dataclass
class DrcResult:
    cell: str
    clean: bool
    counts: Dict[str, int]          # category -> number of items (only categories with items)
    lyrdb: str
    seconds: float
    returncode: int

    def __str__(self):
        s = "CLEAN" if self.clean else "FAIL " + ", ".join(f"{k}:{v}" for k, v in sorted(self.counts.items()))
        return f"DRC {self.cell}: {s} ({self.seconds:.1f} s)"


@dataclass
class LvsResult:
    cell: str
    match: bool
    log: str
    lvsdb: str
    seconds: float
    problems: List[str] = field(default_factory=list)   # mismatching devices / nets / pins
    layout_devices: int = 0
    schematic_devices: int = 0

    def __str__(self):
        s = "PASS" if self.match else "FAIL: " + "; ".join(self.problems[:8])
        return f"LVS {self.cell}: {s} ({self.seconds:.1f} s)"


def parse_lyrdb(path: str) -> Dict[str, int]:
    counts: Dict[str, int] = {}
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        return counts
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: str, cell: str, run_dir: str = None, verbose: bool = True) -> DrcResult:
    """Full deck (extra rules on), no density (block level)."""
    run_dir = os.path.abspath(run_dir or os.path.join(os.path.dirname(gds), f"drc_{cell}"))
    os.makedirs(run_dir, exist_ok=True)
    for f in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(f)
    cmd = [KLAYOUT_PYTHON, RUN_DRC, f"--path={os.path.abspath(gds)}", f"--run_dir={run_dir}",
           f"--topcell={cell}", "--no_density"]
    t = time.time()
    p = subprocess.run(cmd, env=kit_env(), capture_output=True, text=True)
    dt = time.time() - t
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    dbs = glob.glob(os.path.join(run_dir, "*_full.lyrdb")) or glob.glob(os.path.join(run_dir, "*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no lyrdb (rc={p.returncode}); see {run_dir}/run.log")
    counts: Dict[str, int] = {}
    for d in dbs:
        for k, v in parse_lyrdb(d).items():
            counts[k] = counts.get(k, 0) + v
    r = DrcResult(cell, not counts, counts, dbs[0], dt, p.returncode)
    if verbose:
        print(r)
    return r


_STATUS = None


def _lvsdb_problems(path: str) -> (List[str], int, int):
    import klayout.db as db
    out: List[str] = []
    nl = ns = 0
    try:
        lvs = db.LayoutVsSchematic()
        lvs.read(path)
        xref = lvs.xref()
        def cname(cp):
            a, b = cp.first(), cp.second()
            return (a or b).name if (a or b) is not None else "?"
        ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
        for cp in xref.each_circuit_pair():
            for dp in xref.each_device_pair(cp):
                a, b = dp.first(), dp.second()
                if a is not None:
                    nl += 1
                if b is not None:
                    ns += 1
                if dp.status() not in ok:
                    def dd(d):
                        if d is None:
                            return "-"
                        ps = {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()}
                        keep = {k: round(v, 4) for k, v in ps.items() if k in ("W", "L", "ng", "m", "w", "l", "A", "P")}
                        return f"{d.expanded_name()}[{d.device_class().name}]{keep}"
                    out.append(f"{cname(cp)}: device {dd(a)} <-> {dd(b)} ({dp.status()})")
            for np_ in xref.each_net_pair(cp):
                if np_.status() not in ok:
                    a, b = np_.first(), np_.second()
                    out.append(f"{cname(cp)}: net {a.expanded_name() if a else '-'} <-> {b.expanded_name() if b else '-'} ({np_.status()})")
            for pp in xref.each_pin_pair(cp):
                a, b = pp.first(), pp.second()
                if (a is not None and b is not None and b.expanded_name().upper() != "SUB!"
                        and a.expanded_name().upper() != b.expanded_name().upper()):
                    out.append(f"pin name: layout {a.expanded_name()} <-> schematic {b.expanded_name()}")
                if pp.status() not in ok:
                    a, b = pp.first(), pp.second()
                    out.append(f"{cname(cp)}: pin {a.expanded_name() if a else '-'} <-> {b.expanded_name() if b else '-'} ({pp.status()})")
    except Exception as e:  # pragma: no cover
        out.append(f"(could not read lvsdb: {e})")
    return out, nl, ns


def run_lvs(gds: str, cdl: str, cell: str, run_dir: str = None, verbose: bool = True) -> LvsResult:
    run_dir = os.path.abspath(run_dir or os.path.join(os.path.dirname(gds), f"lvs_{cell}"))
    os.makedirs(run_dir, exist_ok=True)
    for f in glob.glob(os.path.join(run_dir, "*.log")) + glob.glob(os.path.join(run_dir, "*.lvsdb")):
        os.remove(f)   # the kit script re-reports errors from stale logs in run_dir
    cmd = [KLAYOUT_PYTHON, RUN_LVS, f"--layout={os.path.abspath(gds)}", f"--netlist={os.path.abspath(cdl)}",
           f"--run_dir={run_dir}", f"--topcell={cell}", "--run_mode=deep"]
    t = time.time()
    p = subprocess.run(cmd, env=kit_env(), capture_output=True, text=True)
    dt = time.time() - t
    log = p.stdout + p.stderr
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(log)
    match = "Comparison mode: PASS" in log or re.search(r"Congratulations!? Netlists match", log) is not None
    lvsdb = os.path.join(run_dir, f"{cell}.lvsdb")
    if not os.path.exists(lvsdb):
        cands = sorted(glob.glob(os.path.join(run_dir, "*.lvsdb")), key=os.path.getmtime)
        lvsdb = cands[-1] if cands else lvsdb
    problems, nl, ns = ([], 0, 0)
    if os.path.exists(lvsdb):
        problems, nl, ns = _lvsdb_problems(lvsdb)
    else:
        problems = ["no lvsdb: " + log[-400:]]
    if not match and not problems:
        problems = [ln.strip()[-120:] for ln in log.splitlines() if "ERROR :" in ln][:4]
    # MOS/cap problems first, taps and nets after
    problems.sort(key=lambda q: ("device" not in q, "tap" in q.lower()))
    r = LvsResult(cell, match, os.path.join(run_dir, "run.log"), lvsdb, dt, problems, nl, ns)
    if verbose:
        print(r)
    return r


@dataclass
class CellCheck:
    cell: str
    drc: DrcResult
    lvs: LvsResult

    @property
    def ok(self) -> bool:
        return self.drc.clean and self.lvs.match

    def __str__(self):
        return f"{self.drc}\n{self.lvs}"


def run_drc_lvs(tasks, jobs: int = None, verbose: bool = False) -> dict:
    """Run DRC and LVS jobs in a thread pool (each is its own kit process): tasks are
    (key, kind "drc"/"lvs", gds, cdl or None, cell, run_dir); returns {key: result}."""
    from concurrent.futures import ThreadPoolExecutor

    def run(t):
        key, kind, gds, cdl, cell, rd = t
        r = run_drc(gds, cell, rd, verbose=False) if kind == "drc" else \
            run_lvs(gds, cdl, cell, rd, verbose=False)
        if verbose:
            print(r, flush=True)
        return key, r

    jobs = jobs or len(os.sched_getaffinity(0)) or 2
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(ex.map(run, list(tasks)))


def verify_all(build_dir, cells=None, jobs: int = None, verbose: bool = True) -> Dict[str, CellCheck]:
    """DRC (full deck, --no_density) and LVS (deep) of every cell written by
    `ocpwgen build` (<build_dir>/gds/<cell>.gds against <build_dir>/cdl/<cell>.cdl), all runs
    in parallel (`jobs`, default nproc).  `cells`: names or Subckt objects (default: every
    GDS in <build_dir>/gds).  Run directories: <build_dir>/verify/<cell>/{drc,lvs}.
    Prints one line per check (failing rules with counts, mismatching devices/nets/pins)."""
    bd = os.path.abspath(str(build_dir))
    if cells is None:
        names = sorted(os.path.splitext(f)[0] for f in os.listdir(os.path.join(bd, "gds")) if f.endswith(".gds"))
    else:
        names = [getattr(c, "name", c) for c in cells]
    tasks = []
    for n in names:
        gds, cdl = os.path.join(bd, "gds", n + ".gds"), os.path.join(bd, "cdl", n + ".cdl")
        for f in (gds, cdl):
            if not os.path.exists(f):
                raise FileNotFoundError(f)
        for kind in ("drc", "lvs"):
            tasks.append(((n, kind), kind, gds, cdl, n, os.path.join(bd, "verify", n, kind)))
    # big cells first: the longest runs start early
    tasks.sort(key=lambda t: -os.path.getsize(t[2]))
    res = run_drc_lvs(tasks, jobs, verbose)
    return {n: CellCheck(n, res[(n, "drc")], res[(n, "lvs")]) for n in names}
