"""CDL (element-letter form for the kit LVS) and LEF, both derived from the Subckt + drawing."""
from __future__ import annotations

from typing import List

import klayout.db as db

from .. import pins
from ..circuit import Cmim, Inst, Mos, Res
from .leaf import Geometry, fmt_um
from .kit import L


def _ename(letter: str, name: str) -> str:
    return name if name.upper().startswith(letter) else letter + name


def element_lines(elements, geo: Geometry, res_bends=None) -> List[str]:
    """Device lines of one cell: MOS bulk -> sub! (NMOS) / well net (PMOS, tied by ntap1)."""
    out = []
    for e in elements:
        if isinstance(e, Mos):
            if e.kind == "n":
                groups = [(geo.sub_net, e.m)]
            else:        # units split over bands sit in different NWells: one line per well
                wells = geo.unit_wells.get(e.name, [geo.well_net] * e.m)
                groups = [(w, wells.count(w)) for w in dict.fromkeys(wells)]
            for k, (b, m) in enumerate(groups):
                nm = _ename('M', e.name) + (f"_w{k}" if len(groups) > 1 else "")
                out.append(f"{nm} {e.d} {e.g} {e.s} {b} {e.model} "
                           f"W={fmt_um(e.w * e.ng)} L={fmt_um(e.l)} ng={e.ng} m={m}")
        elif isinstance(e, Cmim):
            out.append(f"{_ename('C', e.name)} {e.p} {e.n} cap_cmim w={fmt_um(e.w)} l={fmt_um(e.l)} m={e.m}")
        elif isinstance(e, Res):
            bends = geo.res_bends.get(e.name, 0)
            out.append(f"{_ename('R', e.name)} {e.a} {e.b} {geo.sub_net} {e.model} "
                       f"w={fmt_um(e.w)} l={fmt_um(geo.res_lseg[e.name] / 1000)} ps=0.18u b={bends}")
    return out


def tap_lines(geo: Geometry, prefix="") -> List[str]:
    return [f"R{model}_{prefix}{i} {tie} {well} {model} A={a:.4f}p P={p:.3f}u"
            for i, (model, tie, well, a, p) in enumerate(geo.taps)]


def subckt_text(name, ports, lines) -> str:
    return "\n".join([f".SUBCKT {name} {' '.join(ports)}"] + lines + [".ENDS", ""])


def _r(b: db.Box, org: db.Point) -> str:
    return (f"RECT {(b.left - org.x) / 1000:.3f} {(b.bottom - org.y) / 1000:.3f} "
            f"{(b.right - org.x) / 1000:.3f} {(b.top - org.y) / 1000:.3f} ;")


def lef_text(cell: db.Cell, geo: Geometry, ports) -> str:
    """MACRO: SIZE from prBoundary, PIN = the Metal3 stub on the bottom edge (plus the whole
    connected Metal3 shape of this cell), OBS = all other routing metal (merged). DIRECTION
    and USE of each PIN from the cell's port table (ocpwgen.pins)."""
    ly = cell.layout()
    bb = geo.bbox
    org = db.Point(bb.left, bb.bottom)
    o = [f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {bb.width() / 1000:.3f} BY {bb.height() / 1000:.3f} ;", "  SYMMETRY X Y ;"]
    merged = {}

    def reg(layer):
        if layer not in merged:
            li = ly.find_layer(*L[layer])
            merged[layer] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        return merged[layer]

    pin_reg = db.Region()
    for p in ports:
        b = geo.pins[p]
        o += [f"  PIN {p}", f"    DIRECTION {pins.direction(cell.name, p)} ;", f"    USE {pins.use(p)} ;", "    PORT", "      LAYER Metal3 ;",
              f"        {_r(b, org)}", "    END", f"  END {p}"]
        pin_reg.insert(b)
    o.append("  OBS")
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        r = reg(layer).dup()
        if layer == "Metal3":
            r -= pin_reg
        if r.is_empty():
            continue
        o.append(f"    LAYER {layer} ;")
        rects = r.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        if rects.count() > 3000:       # big blocks: one obstruction over the whole cell
            o.append(f"      {_r(bb, org)}")
            continue
        for poly in rects.each():
            o.append(f"      {_r(poly.bbox(), org)}")
    o += ["  END", f"END {cell.name}", ""]
    return "\n".join(o)
