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
    clean: bool                     # exit 0, a report that parses as the kit's, zero items
    counts: Dict[str, int]          # category -> number of items (only categories with items)
    lyrdb: str
    seconds: float
    returncode: int
    reason: str = ""                # why the run decides nothing (exit, report); "" if it does

    def __str__(self):
        if self.reason:
            s = f"FAIL ({self.reason})"
        else:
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
    returncode: int = 0
    reasons: List[str] = field(default_factory=list)    # every term of the verdict that failed

    def __str__(self):
        s = "PASS" if self.match else "FAIL: " + "; ".join((self.reasons + self.problems)[:8])
        return f"LVS {self.cell}: {s} ({self.seconds:.1f} s)"


# Rule categories every report of the kit's full deck declares (FEOL, BEOL, MIM and the top
# metals; read off a clean report of ihp-sg13g2 0.3.0, 862 categories): a report without
# them is not the full deck's, whatever its items say.
REQUIRED_DRC_RULES = ("NW.b", "Act.a", "Gat.a", "Cnt.a", "Cnt.b", "M1.b", "M2.b", "V1.a",
                      "MIM.b", "TM1.a", "TM2.a")
KIT_DRC_DECK = "ihp-sg13g2.drc"


def parse_lyrdb(path: str, cell: str | None = None) -> Dict[str, int]:
    """Items per rule category of a KLayout report database written by the kit's DRC deck.
    Raises ValueError (one line) when the file is missing, empty or truncated, when it was
    not written by the kit's deck (generator), names another top cell than `cell`, lacks
    one of REQUIRED_DRC_RULES among its categories or has no <items> section: such a
    report decides nothing."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise ValueError(f"DRC report {os.path.basename(path)} unreadable: {e}") from None
    if root.tag != "report-database":
        raise ValueError(f"DRC report {os.path.basename(path)}: root <{root.tag}>, not <report-database>")
    gen = root.findtext("generator") or ""
    if KIT_DRC_DECK not in gen:
        raise ValueError(f"DRC report {os.path.basename(path)}: generator {gen!r} is not the kit's {KIT_DRC_DECK}")
    top = (root.findtext("top-cell") or "").strip()
    if cell is not None and top != cell:
        raise ValueError(f"DRC report {os.path.basename(path)}: top cell {top!r}, not {cell!r}")
    cats = root.find("categories")
    names = set() if cats is None else {(c.findtext("name") or "").strip().strip("'")
                                        for c in cats.iter("category")}
    missing = [r for r in REQUIRED_DRC_RULES if r not in names]
    if missing:
        raise ValueError(f"DRC report {os.path.basename(path)}: no rule categories {', '.join(missing)} "
                         f"({len(names)} declared): not the full deck's report")
    items = root.find("items")
    if items is None:
        raise ValueError(f"DRC report {os.path.basename(path)}: no <items> section")
    counts: Dict[str, int] = {}
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: str, cell: str, run_dir: str = None, verbose: bool = True) -> DrcResult:
    """Full deck (extra rules on), no density (block level). Clean only with the kit
    script's exit 0, its merged report (<layout>_<cell>_full.lyrdb) parsing as the full
    deck's report of this cell (parse_lyrdb) and zero items; otherwise `reason` or the
    counts say why."""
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
    dbs = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
    counts: Dict[str, int] = {}
    reason = ""
    if not dbs:
        reason = f"no merged report *_full.lyrdb (exit {p.returncode}); see {run_dir}/run.log"
    else:
        try:
            counts = parse_lyrdb(dbs[0], cell)
        except ValueError as e:
            reason = str(e)
    if not reason and p.returncode != 0:
        reason = f"kit DRC script exit {p.returncode}; see {run_dir}/run.log"
    r = DrcResult(cell, not reason and not counts, counts, dbs[0] if dbs else "", dt,
                  p.returncode, reason)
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
    """The kit's LVS (deep) of one cell. A match only with the kit script's exit 0, a
    readable lvsdb, the comparison's own match line and every pin paired under its own
    name; `reasons` lists each term that failed, `problems` the mismatches the lvsdb names.
    Port order is not LVS's to see (pins pair by name): verify_all adds layout.ports."""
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
    said_match = "Comparison mode: PASS" in log or re.search(r"Congratulations!? Netlists match", log) is not None
    lvsdb = os.path.join(run_dir, f"{cell}.lvsdb")
    if not os.path.exists(lvsdb):
        cands = sorted(glob.glob(os.path.join(run_dir, "*.lvsdb")), key=os.path.getmtime)
        lvsdb = cands[-1] if cands else lvsdb
    problems, nl, ns = ([], 0, 0)
    reasons: List[str] = []
    if p.returncode != 0:
        reasons.append(f"kit LVS script exit {p.returncode}")
    if os.path.exists(lvsdb):
        problems, nl, ns = _lvsdb_problems(lvsdb)
        if any(q.startswith("(could not read lvsdb") for q in problems):
            reasons.append("lvsdb unreadable")
        elif any(not q.startswith("pin name:") for q in problems):
            reasons.append("the lvsdb's cross-reference holds mismatches")
    else:
        reasons.append("no lvsdb")
    if any(q.startswith("pin name:") for q in problems):
        reasons.append("pins paired under different names")
    if not said_match:
        reasons.append("the kit's comparison reported no match")
        if not problems:
            problems = [ln.strip()[-120:] for ln in log.splitlines() if "ERROR :" in ln][:4]
    match = not reasons
    # MOS/cap problems first, taps and nets after
    problems.sort(key=lambda q: ("device" not in q, "tap" in q.lower()))
    r = LvsResult(cell, match, os.path.join(run_dir, "run.log"), lvsdb, dt, problems, nl, ns,
                  p.returncode, reasons)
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


def build_ports(build_dir) -> tuple[Dict[str, List[str]], Dict[str, tuple]] | None:
    """(ports of every cell in the generator's order, {cell: (Verilog-A file, module)}) of a
    build, from the variant description it holds (<variant>.toml); None if it holds none
    or more than one."""
    from pathlib import Path
    from ..cells import cells_of
    from ..netlist import subckts
    from ..spec import from_toml
    tomls = sorted(Path(build_dir).glob("*.toml"))
    if len(tomls) != 1:
        return None
    v = from_toml(tomls[0].read_text(), str(tomls[0]))
    ports = {s.name: list(s.ports) for s in subckts(cells_of(v.interface))}
    return ports, {"top": (f"{v.name}_top.va", f"{v.name}_top_va")}


def _missing(cell: str, kind: str, what: str):
    if kind == "drc":
        return DrcResult(cell, False, {}, "", 0.0, -1, what)
    return LvsResult(cell, False, "", "", 0.0, [], 0, 0, -1, [what])


def verify_all(build_dir, cells=None, jobs: int = None, verbose: bool = True) -> Dict[str, CellCheck]:
    """DRC (full deck, --no_density) and LVS (deep) of every cell written by
    `ocpwgen build` (<build_dir>/gds/<cell>.gds against <build_dir>/cdl/<cell>.cdl), all runs
    in parallel (`jobs`, default nproc), and the port order of each cell's views
    (layout.ports: CDL, SPICE, LEF and for the top the Verilog-A module against the
    generator's order, read from the build's variant description), which fails its LVS.
    `cells`: names or Subckt objects (default: every cell of the build's variant and every
    GDS in <build_dir>/gds). A cell whose gds or cdl is missing, or a build without its
    variant description, fails with the reason. Run directories:
    <build_dir>/verify/<cell>/{drc,lvs}. Prints one line per check."""
    from .ports import port_problems
    bd = os.path.abspath(str(build_dir))
    known = build_ports(bd)
    gds_dir = os.path.join(bd, "gds")
    on_disk = sorted(os.path.splitext(f)[0] for f in os.listdir(gds_dir) if f.endswith(".gds")) \
        if os.path.isdir(gds_dir) else []
    if cells is None:
        names = sorted(set(on_disk) | set(known[0] if known else ()))
    else:
        names = [getattr(c, "name", c) for c in cells]
    tasks, absent = [], {}
    for n in names:
        gds, cdl = os.path.join(bd, "gds", n + ".gds"), os.path.join(bd, "cdl", n + ".cdl")
        gone = [os.path.basename(f) for f in (gds, cdl) if not os.path.exists(f)]
        if gone:
            absent[n] = f"{' and '.join(gone)} missing from the build"
            continue
        for kind in ("drc", "lvs"):
            tasks.append(((n, kind), kind, gds, cdl, n, os.path.join(bd, "verify", n, kind)))
    # big cells first: the longest runs start early
    tasks.sort(key=lambda t: -os.path.getsize(t[2]))
    res = run_drc_lvs(tasks, jobs, verbose)
    out = {}
    for n in names:
        if n in absent:
            out[n] = CellCheck(n, _missing(n, "drc", absent[n]), _missing(n, "lvs", absent[n]))
            continue
        lvs = res[(n, "lvs")]
        if known is None:
            bad = [f"{n}: the build holds no single variant description (*.toml): port order not checked"]
        elif n not in known[0]:
            bad = [f"{n}: not a cell of the build's variant: port order not checked"]
        else:
            bad = port_problems(bd, n, known[0][n], known[1].get(n))
        if bad:
            lvs.reasons = lvs.reasons + bad
            lvs.match = False
            if verbose:
                print(lvs, flush=True)
        out[n] = CellCheck(n, res[(n, "drc")], lvs)
    return out
