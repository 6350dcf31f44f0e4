"""draw(): Subckt (+ library of child Subckts) -> GDS, CDL, LEF."""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from typing import Dict, List, Optional

import klayout.db as db

from ..circuit import Inst, Subckt
from .hier import Placed, build_parent
from .kit import load_pcells
from .leaf import Geometry, LeafBuilder
from .netclass import net_classes
from .writers import element_lines, lef_text, subckt_text, tap_lines


@dataclass
class LayoutResult:
    cell: str
    gds: str
    cdl_path: str
    cdl: str
    lef_path: str
    lef: str
    bbox: tuple            # (x1, y1, x2, y2) um
    area: float            # um2 (prBoundary)
    geometry: Geometry = None
    children: Dict[str, "LayoutResult"] = field(default_factory=dict)

    @property
    def size(self):
        return (self.bbox[2] - self.bbox[0], self.bbox[3] - self.bbox[1])


def _default_outdir():
    return os.path.join(os.getcwd(), "build", "layout")


# Leaf widths (um) where the default (about square) floorplan of the top put a clock beside
# the comparator output or a sensitive net: chosen by building and extracting the humidity
# top over a grid of widths (issue 15's logic; docs/logic.md). Other leaves: about square.
LEAF_WIDTH_UM = {"logic": 25.0, "rampgen": 41.0, "cmp": 20.0, "trimcal": 105.0}


class _Ctx:
    def __init__(self, library: Dict[str, Subckt], vdd: str, vss: str, max_row_um):
        self.lib = library
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.cells: Dict[str, tuple] = {}      # name -> (cell, geo)
        self.cdl: Dict[str, str] = {}          # name -> .SUBCKT text (order = dependency order)
        self.vdd, self.vss = vdd, vss
        self.max_row_um = LEAF_WIDTH_UM if max_row_um is None else max_row_um
        self.classes = net_classes(library, (vdd, vss))

    def get(self, name: str):
        if name not in self.cells:
            if name not in self.lib:
                raise KeyError(f"cell {name} not in library")
            self.make(self.lib[name])
        return self.cells[name]

    def make(self, sc: Subckt):
        insts = sc.instances()
        devs = sc.devices()
        if not insts:
            b = LeafBuilder(self.ly, sc.name, sc.ports, devs, self.vdd, self.vss,
                            self.max_row_um.get(sc.name), self.classes.get(sc.name),
                            group_switching=bool(sc.sensitive))
            geo = b.build()
            lines = element_lines(devs, geo) + tap_lines(geo)
        else:
            children: List[Placed] = []
            lines = []
            if devs:
                # devices of a mixed cell go into a core leaf, flattened by the LVS alignment
                used = set()
                for i in insts:
                    used |= set(i.nets)
                dn = []
                for d in devs:
                    for v in _nets(d):
                        if v not in dn:
                            dn.append(v)
                core_ports = [n for n in dn if n in sc.ports or n in used]
                for r in (self.vss, self.vdd):
                    if r in dn and r not in core_ports:
                        core_ports.append(r)
                cname = sc.name + "__core"
                b = LeafBuilder(self.ly, cname, core_ports, devs, self.vdd, self.vss,
                                self.max_row_um.get(sc.name), self.classes.get(sc.name))
                cgeo = b.build()
                children.append(Placed("core", b.top, cgeo, {p: p for p in core_ports}))
                lines += element_lines(devs, cgeo) + tap_lines(cgeo, "core")
            for i in insts:
                cell, cgeo = self.get(i.cell)
                cp = self.lib[i.cell].ports
                if len(cp) != len(i.nets):
                    raise ValueError(f"{sc.name}/{i.name}: {len(i.nets)} nets for {len(cp)} ports of {i.cell}")
                children.append(Placed(i.name, cell, cgeo, dict(zip(cp, i.nets))))
                # the substrate is one net across the hierarchy: a pin of every nested cell
                lines.append(f"X{i.name} {' '.join(i.nets)}{' sub!' if cgeo.has_sub else ''} {i.cell}")
            geo = build_parent(self.ly, sc.name, list(sc.ports), children,
                               self.classes.get(sc.name), self.vss)
            geo.has_sub = any(c.geo.has_sub for c in children)
        self.cells[sc.name] = (self.ly.cell(sc.name), geo)
        self.cdl[sc.name] = (list(sc.ports), lines, geo.has_sub)


LEF_HEAD = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"


def _deps(lib: Dict[str, Subckt], name: str, out=None) -> List[str]:
    """`name` and every cell below it, leaves first."""
    out = [] if out is None else out
    for i in lib[name].instances():
        _deps(lib, i.cell, out)
    if name not in out:
        out.append(name)
    return out


def _cdl_text(ctx: "_Ctx", lib, name: str) -> str:
    return f"* {name}: generated by ocpwgen.layout from the ocpwgen.circuit Subckt\n" + \
        "\n".join(subckt_text(n, ctx.cdl[n][0] + (["sub!"] if ctx.cdl[n][2] and n != name else []),
                              ctx.cdl[n][1]) for n in _deps(lib, name))


def _result(ctx, lib, name, gds, cdl_path, cdl, lef_path, lef) -> LayoutResult:
    cell, geo = ctx.cells[name]
    bb = geo.bbox
    box = (bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000)
    return LayoutResult(name, gds, cdl_path, cdl, lef_path, lef, box,
                        bb.width() * bb.height() * 1e-6, geo)


def draw(subckt: Subckt, library: Optional[Dict[str, Subckt]] = None, outdir: Optional[str] = None,
         vdd: str = "VDD", vss: str = "VSS", max_row_um: Optional[Dict[str, float]] = None) -> LayoutResult:
    """Lay out `subckt` (and, recursively, the cells its Inst elements name, taken from
    `library`) into <outdir>/<name>.gds/.cdl/.lef.  Not thread-safe (kit PCells)."""
    load_pcells()
    outdir = outdir or _default_outdir()
    os.makedirs(outdir, exist_ok=True)
    lib = dict(library or {})
    lib[subckt.name] = subckt
    ctx = _Ctx(lib, vdd, vss, max_row_um)
    ctx.make(subckt)
    base = os.path.join(outdir, subckt.name)
    ctx.ly.write(base + ".gds")
    cdl = _cdl_text(ctx, lib, subckt.name)
    with open(base + ".cdl", "w") as f:
        f.write(cdl)
    lef = LEF_HEAD + "".join(lef_text(c, g, self_ports(lib, n)) for n, (c, g) in ctx.cells.items()
                             if n in lib) + "END LIBRARY\n"
    with open(base + ".lef", "w") as f:
        f.write(lef)
    return _result(ctx, lib, subckt.name, base + ".gds", base + ".cdl", cdl, base + ".lef", lef)


def draw_library(cells: List[Subckt], outdir: str, vdd: str = "VDD", vss: str = "VSS",
                 max_row_um: Optional[Dict[str, float]] = None) -> Dict[str, LayoutResult]:
    """Draw every cell of `cells` once (children shared) and write, per cell,
    <outdir>/gds/<cell>.gds (the cell and everything below it), <outdir>/cdl/<cell>.cdl
    (element-letter LVS netlist, the cell as top, substrate ties included) and
    <outdir>/lef/<cell>.lef (the cell's MACRO).  Returns {cell: LayoutResult}."""
    load_pcells()
    lib = {s.name: s for s in cells}
    ctx = _Ctx(lib, vdd, vss, max_row_um)
    for s in cells:
        ctx.get(s.name)
    for d in ("gds", "cdl", "lef"):
        os.makedirs(os.path.join(outdir, d), exist_ok=True)
    out = {}
    for s in cells:
        n = s.name
        cell, geo = ctx.cells[n]
        gds = os.path.join(outdir, "gds", n + ".gds")
        opt = db.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        ctx.ly.write(gds, opt)
        cdl = _cdl_text(ctx, lib, n)
        cdl_path = os.path.join(outdir, "cdl", n + ".cdl")
        with open(cdl_path, "w") as f:
            f.write(cdl)
        lef = LEF_HEAD + lef_text(cell, geo, list(s.ports)) + "END LIBRARY\n"
        lef_path = os.path.join(outdir, "lef", n + ".lef")
        with open(lef_path, "w") as f:
            f.write(lef)
        out[n] = _result(ctx, lib, n, gds, cdl_path, cdl, lef_path, lef)
    return out


def _nets(e):
    from ..circuit import Cmim, Mos
    if isinstance(e, Mos):
        return [e.d, e.g, e.s, e.b]
    if isinstance(e, Cmim):
        return [e.p, e.n]
    return [e.a, e.b]


def self_ports(lib, name):
    return list(lib[name].ports)
