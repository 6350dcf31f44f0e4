"""Parasitic extraction of a laid-out cell with Magic (kit tech file), as an ngspice netlist
the benches can run in place of the schematic one.

Flow (see docs/extraction.md):
  magic: gds read, flatten, extract all, ext2spice (parasitic C >= cthresh to the substrate,
  which the ptap1 ties merge into VSS, and between nets; parallel devices merged into m=)
  -> rename nets: every alias of a net (.ext `equiv` lines) that is a child-instance pin of
     the schematic top (`<cell>_<k>.<port>`) gives the net its schematic name (VC1, IBCA ...)
  -> rhigh/rppd/rsil: Magic reports the summed straight length of a meander and no bends; the
     kit model wants the segment length l and the bend count b. Each extracted resistor is
     matched (model, w, (b+1) l) to a resistor line of the LVS-checked CDL of the same build
     and written with that l and b.
  -> `.subckt top <the variant's top ports (ocpwgen.netlist.top_ports), read at run time>`.

Cells never contain taps in the simulated form: the substrate and VSS are one net in the
extracted netlist (ptap1 ties are contacts, not devices, in Magic's default style), as in
the schematic where NMOS bulks are on VSS.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .layout.kit import KIT, kit_env

MAGICRC = Path(KIT) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
EXTRACT_TECH = Path(KIT) / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
SENSITIVE = ("IN1", "IN2", "VC1", "VC2", "VS")
RC_NOMINAL = "nominal"        # ocpwgen.ngspice.Corner.rc of the () variant


def extract_style_variants(tech: Path = EXTRACT_TECH) -> tuple[str, ...]:
    """The variants of the kit's Magic extraction style `ngspice`, from its
    `style ngspice variants (),(lvs),(hrhc),...` line: ('', 'lvs', 'hrhc', ...)."""
    m = re.search(r"^\s*style\s+ngspice\s+variants\s+(\S+)\s*$", Path(tech).read_text(), re.M)
    if not m:
        raise RuntimeError(f"{tech}: no `style ngspice variants` line")
    return tuple(x.strip()[1:-1] for x in m.group(1).split(","))


def magic_style(rc: str = RC_NOMINAL) -> str:
    """Magic extraction style of an RC corner: nominal -> ngspice(), hrhc -> ngspice(hrhc)."""
    var = "" if rc == RC_NOMINAL else rc
    if var not in extract_style_variants() or var == "lvs":
        raise ValueError(f"RC corner {rc!r}: the kit's ngspice extraction style has variants "
                         f"{', '.join(x or RC_NOMINAL for x in extract_style_variants() if x != 'lvs')}")
    return f"ngspice({var})"


def magic_path() -> str:
    exe = shutil.which("magic")
    if exe is None:
        raise FileNotFoundError("magic not on PATH")
    return exe


@dataclass
class MagicRun:
    spice: str            # ext2spice output
    ext: Path             # flat .ext file (node aliases)
    seconds: float
    log: str


def run_magic(gds: Path, cell: str, work: Path, cthresh_ff: float = 0.01,
              rc: str = RC_NOMINAL) -> MagicRun:
    """Flat extraction of `cell` from `gds` in `work` (created). cthresh in fF; rc: the
    RC corner (Corner.rc), selected as `extract style ngspice(<variant>)` before `extract all`."""
    style = magic_style(rc)
    work.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    for f in work.glob("*"):        # no output of an earlier run may be read as this one's
        if f.is_file() and f.suffix in (".spice", ".ext", ".log", ".tcl"):
            f.unlink()
    script = "\n".join([
        f"gds read {Path(gds).resolve()}",
        f"load {cell}",
        "select top cell",
        f"flatten {flat}",
        f"load {flat}",
        f"extract style {style}",
        "extract all",
        "ext2spice lvs",
        f"ext2spice cthresh {cthresh_ff}",
        "ext2spice merge conservative",
        "ext2spice format ngspice",
        f"ext2spice -o {flat}.spice",
        "quit -noprompt", ""])
    (work / "extract.tcl").write_text(script)
    t0 = time.time()
    p = subprocess.run([magic_path(), "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                       cwd=work, env=kit_env(), capture_output=True, text=True)
    dt = time.time() - t0
    log = p.stdout + p.stderr
    (work / "magic.log").write_text(log)
    if f'Extraction style is now "{style}"' not in log:   # Magic keeps the old style on a bad name
        raise RuntimeError(f"magic did not select extraction style {style}; see {work / 'magic.log'}")
    out = work / f"{flat}.spice"
    if not out.exists():
        raise RuntimeError(f"magic wrote no netlist (rc={p.returncode}); see {work / 'magic.log'}")
    if p.returncode != 0:
        raise RuntimeError(f"magic exit {p.returncode} (a netlist was written, not trusted); "
                           f"see {work / 'magic.log'}")
    text = out.read_text()
    if not re.search(r"^\s*[XxMmCc]\S*\s", text, re.M):
        raise RuntimeError(f"magic's netlist {out.name} holds no device or capacitor line; "
                           f"see {work / 'magic.log'}")
    return MagicRun(text, work / f"{flat}.ext", dt, log)


def join_continuations(spice: str) -> str:
    """SPICE text with '+' continuation lines joined onto their line."""
    out: list[str] = []
    for ln in spice.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def _unquote(s: str) -> str:
    return s[1:-1] if s.startswith('"') and s.endswith('"') else s


def alias_classes(ext: Path) -> dict[str, set[str]]:
    """Every name of every net of a flat .ext file (node + equiv lines): name -> its class."""
    parent: dict[str, str] = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for line in ext.read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "node":
            find(_unquote(t[1]))
        elif t[0] == "equiv":
            a, b = find(_unquote(t[1])), find(_unquote(t[2]))
            if a != b:
                parent[a] = b
    classes: dict[str, set[str]] = {}
    for n in list(parent):
        classes.setdefault(find(n), set()).add(n)
    return {n: classes[find(n)] for n in parent}


def _tokens(line: str) -> list[str]:
    return line.split()


def spice_nets(spice: str) -> set[str]:
    nets: set[str] = set()
    for ln in spice.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0][0] in "Xx":
            nets.update(x for x in t[1:] if "=" not in x)
        elif t[0][0] in "CcRr":
            nets.update(t[1:3])
        elif t[0].lower() == ".subckt":
            nets.update(t[2:])
    return nets


@dataclass
class SchematicCell:
    name: str
    ports: tuple
    lines: list            # element lines (devices and X instances)


def build_schematic(v, build_dir: Path) -> dict[str, SchematicCell]:
    """The schematic as written by the same `ocpwgen build` as the GDS
    (<build>/spice/<variant>_top.spice): the layout's snapshot, not today's netlist.py."""
    f = Path(build_dir) / "spice" / f"{v.name}_top.spice"
    if not f.exists():
        raise FileNotFoundError(f"{f} (run `ocpwgen build {v.name} --out {build_dir}`)")
    cells: dict[str, SchematicCell] = {}
    cur = None
    for ln in f.read_text().splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = SchematicCell(t[1], tuple(x for x in t[2:] if "=" not in x), [])
            cells[cur.name] = cur
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur.lines.append(ln)
    return cells


def _instances(cell: SchematicCell, cells: dict[str, SchematicCell]):
    """(instance cell, nets) of every subcircuit instance (X line whose last word is a cell)."""
    for ln in cell.lines:
        t = ln.split()
        if t[0][0] in "Xx" and t[-1] in cells:
            yield t[-1], t[1:-1]


def top_net_names(sch: dict[str, SchematicCell], cell: str, ext: Path, spice: str) -> dict[str, str]:
    """extracted net name -> schematic net name of `cell`, for every net that reaches a pin of
    a child instance (Magic alias `<child>_<k>.<port>`). Raises on a schematic net split over
    several layout nets (an open) or a layout net with two schematic names (a short)."""
    classes = alias_classes(ext)
    present = spice_nets(spice)
    want: dict[str, set[str]] = {}           # schematic net -> alias patterns
    for child, nets in _instances(sch[cell], sch):
        for port, net in zip(sch[child].ports, nets):
            want.setdefault(net, set()).add(re.escape(child) + r"_\d+\." + re.escape(port))
    out: dict[str, str] = {}
    for net, pats in want.items():
        rx = re.compile("^(" + "|".join(sorted(pats)) + ")$")
        hits = {frozenset(classes[a]) for a in classes if rx.match(a)}
        if net in classes:
            hits.add(frozenset(classes[net]))
        if not hits:
            continue
        if len(hits) > 1:
            raise RuntimeError(f"extraction: schematic net {net} is split over {len(hits)} layout nets")
        names = [n for n in next(iter(hits)) if n in present]
        if not names:
            continue
        if len(names) > 1:
            raise RuntimeError(f"extraction: several netlist names for {net}: {names}")
        if names[0] in out and out[names[0]] != net:
            raise RuntimeError(f"extraction: layout net {names[0]} joins {out[names[0]]} and {net}")
        out[names[0]] = net
    return out


_NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(s: str) -> float:
    m = _NUM.match(s)
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def cdl_resistors(cdl_dir: Path) -> list[tuple[str, float, float, int]]:
    """(model, w um, l um per segment, bends) of every resistor line of every CDL file."""
    out = []
    for f in sorted(Path(cdl_dir).glob("*.cdl")):
        for ln in f.read_text().splitlines():
            t = ln.split()
            if len(t) < 6 or not t[0][0] in "Rr" or t[4] not in ("rhigh", "rppd", "rsil"):
                continue
            kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
            out.append((t[4], spice_value(kv["w"]) * 1e6, spice_value(kv["l"]) * 1e6, int(kv.get("b", 0))))
    return out


def fix_resistors(spice: str, cdl_dir: Path) -> str:
    """Give every extracted meander resistor the kit's segment length and bend count."""
    refs = cdl_resistors(cdl_dir)
    lines = []
    for ln in spice.splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx" and len(t) > 4 and t[4] in ("rhigh", "rppd", "rsil"):
            kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
            w, l = spice_value(kv["w"]) * 1e6, spice_value(kv["l"]) * 1e6
            best = [r for r in refs if r[0] == t[4] and abs(r[1] - w) < 1e-3
                    and abs((r[3] + 1) * r[2] - l) <= 0.005 * l]
            if not best:
                raise RuntimeError(f"extraction: no CDL resistor matches {ln.strip()}")
            _, _, lseg, b = best[0]
            refs.remove(best[0])
            ln = " ".join(t[:5] + [f"w={w:.4g}u", f"l={lseg:.6g}u", f"b={b}"])
        lines.append(ln)
    return "\n".join(lines) + "\n"


@dataclass
class NetCap:
    ground: float = 0.0        # F, to VSS/substrate
    coupling: float = 0.0      # F, to every other net
    to: dict = field(default_factory=dict)
    named: bool = False        # the net is a node of some line of the netlist: its figures
    # are measured; a net the extraction does not name has no figure (not 0 fF)

    @property
    def total(self) -> float:
        return self.ground + self.coupling


def cap_line(ln: str) -> tuple[str, str, float] | None:
    """(net a, net b, C in F) of a parasitic C line, else None."""
    t = ln.split()
    if not t or t[0][0] not in "Cc" or len(t) < 4:
        return None
    return t[1], t[2], spice_value(t[3])


def net_caps(spice: str, nets, ground=("VSS", "0", "sub!")) -> dict[str, NetCap]:
    """Parasitic C (C lines only, not devices) on each of `nets`; NetCap.named tells whether
    the net is a node of any element or .subckt line at all."""
    res = {n: NetCap() for n in nets}
    for ln in spice.splitlines():
        w = ln.split()
        if w and not w[0].startswith(("*", "+", ".ends")):
            for x in w[1:]:
                if x in res:
                    res[x].named = True
        cl = cap_line(ln)
        if cl is None:
            continue
        a, b, c = cl
        for x, y in ((a, b), (b, a)):
            if x in res:
                if y in ground:
                    res[x].ground += c
                else:
                    res[x].coupling += c
                    res[x].to[y] = res[x].to.get(y, 0.0) + c
    return res


# nets whose coupling capacitance is kept in the simulated netlist; every other coupling
# cap is split to ground at both ends (standard decoupling: the Miller effect between two
# non-critical nets is dropped), and caps are merged per net pair
COUPLED = SENSITIVE + ("IN1I", "CMPO", "P", "PB", "C1", "C1B", "CK", "CKR", "CKRB", "KICK")


def decouple(spice: str, keep=COUPLED, ground: str = "VSS") -> tuple[str, int]:
    """Merge the parasitic C lines of `spice`: coupling caps that touch a net of `keep`
    stay (one per net pair), all others go to `ground` at both ends (one per net).
    Returns (spice, number of C lines written)."""
    gnd = {ground, "0", "sub!"}
    pair: dict[tuple[str, str], float] = {}
    to_gnd: dict[str, float] = {}
    other = []
    for ln in spice.splitlines():
        cl = cap_line(ln)
        if cl is None:
            other.append(ln)
            continue
        a, b, c = cl
        if a in gnd and b in gnd:
            continue
        if a in gnd or b in gnd:
            n = b if a in gnd else a
            to_gnd[n] = to_gnd.get(n, 0.0) + c
        elif a in keep or b in keep:
            k = tuple(sorted((a, b)))
            pair[k] = pair.get(k, 0.0) + c
        else:
            for n in (a, b):
                to_gnd[n] = to_gnd.get(n, 0.0) + c
    caps = [f"Cp{k} {a} {b} {c * 1e15:.5g}f" for k, ((a, b), c) in enumerate(sorted(pair.items()))]
    caps += [f"Cg{k} {n} {ground} {c * 1e15:.5g}f" for k, (n, c) in enumerate(sorted(to_gnd.items()))]
    return "\n".join(other + caps), len(caps)


def drop_floating(spice: str, keep=()) -> tuple[str, list[str]]:
    """Eliminate nets that only parasitic C lines touch (floating conductors: no device
    terminal, no port; one sits in bias's rhigh, 26.8 fF to VSS, and made the fast-corner
    operating point singular): star-mesh, each pair of its neighbours gets c_i c_j / sum c.
    Returns (spice, names of the eliminated nets)."""
    touched: dict[str, dict[str, float]] = {}
    devnets = set(keep)
    lines = spice.splitlines()
    caps = [cap_line(ln) for ln in lines]
    for ln, cl in zip(lines, caps):
        if cl is None:
            devnets.update(x for x in ln.split()[1:] if "=" not in x)
            continue
        a, b, c = cl
        touched.setdefault(a, {})[b] = touched.get(a, {}).get(b, 0.0) + c
        touched.setdefault(b, {})[a] = touched.get(b, {}).get(a, 0.0) + c
    floating = [n for n in touched if n not in devnets and n not in ("VSS", "0", "sub!")]
    if not floating:
        return spice, []
    fl = set(floating)
    out = [ln for ln, cl in zip(lines, caps) if cl is None or not fl & {cl[0], cl[1]}]
    k = 0
    for f in floating:
        nb = {n: c for n, c in touched[f].items() if n not in fl}
        tot = sum(touched[f].values())
        names = sorted(nb)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                out.append(f"Cfl{k} {a} {b} {nb[a] * nb[b] / tot * 1e15:.5g}f")
                k += 1
    return "\n".join(out) + "\n", floating


@dataclass
class Extraction:
    netlist: str               # SPICE: .subckt top <top ports> ... .ends top
    ports: tuple
    devices: dict              # model -> number of device lines
    n_caps: int
    cthresh_ff: float
    caps: dict                 # sensitive net -> NetCap
    seconds: float
    work: Path
    rc: str = RC_NOMINAL       # RC corner (Magic style ngspice(<variant>))


def _rename(spice: str, names: dict[str, str]) -> str:
    out = []
    for ln in spice.splitlines():
        t = ln.split()
        if t and (t[0][0] in "XxCcRr" or t[0].lower() == ".subckt"):
            ln = " ".join(names.get(x, x) for x in t)
        out.append(ln)
    return "\n".join(out) + "\n"


def extract(v, build_dir: Path, cell: str = "top", cthresh_ff: float = 0.01,
            work: Path | None = None, coupled: bool = False, rc: str = RC_NOMINAL) -> Extraction:
    """Magic extraction of `cell` of the build at RC corner `rc` (default nominal)."""
    from .cells import cells_of
    from .netlist import top_ports
    build_dir = Path(build_dir)
    sch = build_schematic(v, build_dir)
    ports = sch[cell].ports
    want = top_ports(cells_of(v.interface))     # per variant: mems has a 6-bit ID word
    if cell == "top" and tuple(ports) != tuple(want):
        raise RuntimeError(f"{build_dir} was built with top ports {ports}, the {v.name} top has "
                           f"{want} now: rebuild (`ocpwgen build {v.name} --out {build_dir}`)")
    gds = build_dir / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} (run `ocpwgen build {v.name} --out {build_dir}`)")
    work = Path(work or build_dir / "extract")
    run = run_magic(gds, cell, work, cthresh_ff, rc)
    body = [ln for ln in join_continuations(run.spice).splitlines()
            if ln.strip() and not ln.startswith("*") and ln.split()[0].lower() not in (".end",)]
    head = [ln for ln in body if ln.lower().startswith(".subckt")]
    if len(head) != 1:
        raise RuntimeError(f"extraction: expected one .subckt in the Magic netlist, got {len(head)}")
    mports = head[0].split()[2:]
    missing = [p for p in ports if p not in mports]
    if missing:
        raise RuntimeError(f"extraction: layout has no pin for {missing} (pins: {mports})")
    devs = [ln for ln in body if not ln.lower().startswith((".subckt", ".ends"))]
    text = "\n".join(devs) + "\n"
    text = _rename(text, top_net_names(sch, cell, run.ext, text))
    text = fix_resistors(text, build_dir / "cdl")
    text, floating = drop_floating(text, ports)
    devices: dict[str, int] = {}
    n_caps = 0
    for ln in text.splitlines():
        t = ln.split()
        if t[0][0] in "Xx":
            model = next(x for x in t[1:] if x in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh",
                                                    "rppd", "rsil") or "=" in x)
            devices[model] = devices.get(model, 0) + 1
        elif t[0][0] in "Cc":
            n_caps += 1
    extra = [p for p in mports if p not in ports]
    caps = net_caps(text, SENSITIVE)
    sim_text, n_sim = (text, n_caps) if coupled else decouple(text)
    doc = [f"* {v.name} {cell}: Magic {cthresh_ff:g} fF flat extraction of {gds.name}" +
           ("" if rc == RC_NOMINAL else f", RC corner {rc} (style {magic_style(rc)})"),
           f"* devices {devices}, {n_caps} parasitic C" +
           ("" if coupled else f", written as {n_sim} (coupling kept on {', '.join(COUPLED)}; "
            "the rest to VSS, merged per net)") +
           (f"; layout pins not top ports (internal here): {extra}" if extra else "") +
           (f"; floating conductors eliminated (star-mesh): {floating}" if floating else "")]
    netlist = "\n".join(doc + [f".subckt {cell} {' '.join(ports)}", sim_text.rstrip(), f".ends {cell}", ""])
    return Extraction(netlist, ports, devices, n_caps, cthresh_ff, caps, run.seconds, work, rc)


def extracted_netlist(v, build_dir: Path) -> str:
    """SPICE text defining `.subckt top <top ports>` from the layout in build_dir (kit
    devices + parasitic C >= 0.01 fF), for the benches in place of Interface.netlist()."""
    return extract(v, build_dir).netlist


def extracted_netlists(v, build_dir: Path, corners, cell: str = "top") -> dict[str, str]:
    """{corner name: extracted netlist text} with each process corner's RC corner
    (Corner.rc): one Magic extraction per distinct RC corner, each in its own work folder
    <build_dir>/extract_<rc>. corners: Corners, or a dict of them (ngspice.corners_of)."""
    cs = list(corners.values()) if hasattr(corners, "values") else list(corners)
    by_rc: dict[str, str] = {}
    for rc in dict.fromkeys(c.rc for c in cs):
        by_rc[rc] = extract(v, build_dir, cell, work=Path(build_dir) / f"extract_{rc}", rc=rc).netlist
    return {c.name: by_rc[c.rc] for c in cs}


# ---------------- lone cap_cmim check (kit issue #802) ----------------

@dataclass
class CmimCheck:
    w: float                   # um, drawn
    l: float
    model_c: float             # F, ngspice AC of the kit cap_cmim model alone
    extracted_c: float         # F, ngspice AC at the top plate of the extracted netlist (bottom, sub at 0)
    c_top_sub: float           # F, parasitic top plate (TopMetal1) -> substrate
    c_bot_sub: float           # F, parasitic bottom plate (Metal5) -> substrate
    device_line: str
    seconds: float


def _ac_cap(netlist: str, work: Path, plate: str, other: str) -> float:
    """C seen at `plate` (1 V AC, 1 MHz) with `other` and the substrate at ground."""
    from .ngspice import ngspice_path, write_spiceinit
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    deck = "\n".join(["* cmim check", ".lib cornerCAP.lib cap_typ", netlist,
                      f"V1 {plate} 0 DC 0 AC 1", f"V2 {other} 0 0", "Vsub sub 0 0",
                      ".ac lin 1 1meg 1meg", ".control", "run",
                      "let c = -imag(i(V1)) / (2 * pi * 1e6)", "print c", ".endc", ".end", ""])
    (work / "ac.cir").write_text(deck)
    p = subprocess.run([ngspice_path(), "-b", "ac.cir"], cwd=work, capture_output=True, text=True,
                       env={**os.environ, "PDK": "ihp-sg13g2"})
    m = re.search(r"^\s*c\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    if not m:
        raise RuntimeError("cmim check: ngspice printed no c:\n" + p.stdout[-800:] + p.stderr[-800:])
    return float(m.group(1))


def cmim_check(w: float = 20.0, l: float = 20.0, work: Path | None = None) -> CmimCheck:
    """Draw one cap_cmim with the kit PCell (as ocpwgen.layout does), label its plates,
    extract it with Magic (cthresh 0) and compare with the kit model in ngspice."""
    import klayout.db as db
    from .layout.kit import L, load_pcells
    from .layout.leaf import fmt_um
    t0 = time.time()
    work = Path(work or tempfile.mkdtemp(prefix="cmimchk"))
    work.mkdir(parents=True, exist_ok=True)
    load_pcells()
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell("capchk")
    pc = ly.create_cell("cmim", "SG13_dev", {"w": fmt_um(w), "l": fmt_um(l)})
    if pc is None:
        raise RuntimeError("cmim PCell failed")
    top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    m5 = pc.bbox_per_layer(ly.layer(*L["Metal5"]))
    tm = pc.bbox_per_layer(ly.layer(*L["TopMetal1"]))
    top.shapes(ly.layer(*L["Metal5.text"])).insert(db.Text("BOT", db.Trans(m5.left + 100, m5.bottom + 100)))
    top.shapes(ly.layer(*L["TopMetal1.text"])).insert(db.Text("TOP", db.Trans(tm.center().x, tm.center().y)))
    gds = work / "capchk.gds"
    ly.write(str(gds))
    run = run_magic(gds, "capchk", work / "magic", cthresh_ff=0)
    sp = join_continuations(run.spice)
    dev = [ln for ln in sp.splitlines() if "cap_cmim" in ln]
    if len(dev) != 1:
        raise RuntimeError(f"cmim check: expected one cap_cmim line, got {dev}")
    body = [ln for ln in sp.splitlines() if ln and not ln.startswith("*")
            and not ln.lower().startswith((".subckt", ".ends", ".end"))]
    # Magic calls the substrate node of an isolated cell 'sub' or 'VSUBS'
    body = [" ".join("sub" if x in ("VSUBS", "sub!", "SUB") else x for x in ln.split()) for ln in body]
    caps = net_caps("\n".join(body), ("TOP", "BOT"), ground=("sub",))
    ext_c = _ac_cap("\n".join(body), work / "ac_ext", "TOP", "BOT")   # incl. TOP -> sub
    t = dev[0].split()
    model = _ac_cap(f"XC1 TOP BOT cap_cmim {' '.join(x for x in t if x.startswith(('w=', 'l=')))}",
                    work / "ac_model", "TOP", "BOT")
    return CmimCheck(w, l, model, ext_c, caps["TOP"].ground, caps["BOT"].ground, dev[0].strip(),
                     time.time() - t0)


# ---------------- device totals: extracted vs schematic ----------------

def _kv(tokens) -> dict[str, str]:
    return {k.lower(): x for k, x in (t.split("=", 1) for t in tokens if "=" in t)}


RES_DW = {"rhigh": -0.04, "rppd": 0.006, "rsil": 0.01}   # weff - w (um), kit resistors_mod.lib


def device_totals(spice: str) -> dict[tuple, float]:
    """Flat device lines of one netlist -> {(model, l um): total W*m um} for MOS,
    {('cap_cmim',): total area um2}, {(res model,): total kit leff um}."""
    out: dict[tuple, float] = {}
    for ln in spice.splitlines():
        t = ln.split()
        if not t or t[0][0] not in "Xx":
            continue
        kv = _kv(t)
        m = float(kv.get("m", 1))
        if "sg13_lv_nmos" in t or "sg13_lv_pmos" in t:
            model = "sg13_lv_nmos" if "sg13_lv_nmos" in t else "sg13_lv_pmos"
            k = (model, round(spice_value(kv["l"]) * 1e6, 3))
            out[k] = out.get(k, 0.0) + spice_value(kv["w"]) * 1e6 * m
        elif "cap_cmim" in t:
            out[("cap_cmim",)] = out.get(("cap_cmim",), 0.0) + spice_value(kv["w"]) * spice_value(kv["l"]) * 1e12 * m
        else:
            for r, dw in RES_DW.items():
                if r in t:     # kit model: leff = (b+1) l + (2/kappa weff + ps) b
                    b = int(kv.get("b", 0))
                    weff = spice_value(kv["w"]) * 1e6 + dw
                    leff = (b + 1) * spice_value(kv["l"]) * 1e6 + (2 / 1.85 * weff + 0.18) * b
                    out[(r,)] = out.get((r,), 0.0) + leff * m
    return out


def schematic_totals(v, build_dir: Path, cell: str = "top") -> dict[tuple, float]:
    """device_totals of the build's schematic cell, flattened through its instances."""
    sch = build_schematic(v, build_dir)

    def lines(name):
        for ln in sch[name].lines:
            t = ln.split()
            if t[0][0] in "Xx" and t[-1] in sch:
                yield from lines(t[-1])
            else:
                yield ln
    return device_totals("\n".join(lines(cell)))


# ---------------- pre/post-layout transfer check ----------------

@dataclass
class PrePost:
    tau: dict              # view -> [tau(dC=0), tau(FS)] s
    sensitivity: dict      # view -> s/F
    offset_f: dict         # view -> F (tau(0) / S)
    seconds: dict          # view -> [cpu s per run]


def pre_post_transfer(v, build_dir: Path, out: Path, corner: str = "typ", n_settle: int = 12,
                      n_meas: int = 4, extraction: Extraction | None = None) -> PrePost:
    """Closed-loop transfer at dC = 0 and full scale on the build's schematic netlist and
    on the extracted one (same bench, same corner); all four runs in parallel."""
    from . import benches as bn
    from .ngspice import corners_of, run_many
    iface = v.interface
    c = corners_of(iface)[corner]
    ext = extraction or extract(v, build_dir)
    views = {"schematic": (Path(build_dir) / "spice" / f"{v.name}_top.spice").read_text(),
             "extracted": ext.netlist}
    jobs = []
    for view, text in views.items():
        for dc in (0.0, iface.fs):
            pt = bn.TransferPoint(dc, c, n_settle, n_meas)
            jobs.append((view, pt, bn.write_point(iface, pt, text, Path(out) / view)))
    runs = run_many([j[2] for j in jobs], label=f"pre/post {v.name} {corner}")
    res = PrePost({}, {}, {}, {})
    for (view, pt, _), r in zip(jobs, runs):
        m = bn.parse_point(iface, pt, r.values, r.seconds)
        res.tau.setdefault(view, []).append(m.tau_mean)
        res.seconds.setdefault(view, []).append(r.seconds)
    for view, (t0, t1) in res.tau.items():
        if t0 is None or t1 is None:
            res.sensitivity[view] = res.offset_f[view] = None
            continue
        s = (t1 - t0) / iface.fs
        res.sensitivity[view], res.offset_f[view] = s, t0 / s
    return res
