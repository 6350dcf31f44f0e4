"""Planted faults for checking the checkers: each works on a copy and returns its path
(or, for missize, a modified Subckt to draw and compare against the original CDL)."""
from __future__ import annotations

import dataclasses

import klayout.db as db

from ..circuit import Mos, Cmim, Subckt
from .kit import L


def _load(gds, cell):
    ly = db.Layout()
    ly.read(gds)
    return ly, ly.cell(cell)


def _pin(ly, top, net):
    """(x, y) of the Metal3 pin label `net` in `top`."""
    tl = ly.layer(*L["Metal3.text"])
    for s in top.shapes(tl).each():
        if s.is_text() and s.text.string == net:
            return s.text.trans.disp
    raise ValueError(f"no pin label {net} in {top.name}")


def m1_gap(gds: str, out: str, cell: str, gap_um: float = 0.10) -> str:
    """Add a Metal1 piece gap_um right of the right-most Metal1 shape (expect M1.b)."""
    ly, top = _load(gds, cell)
    m1 = ly.layer(*L["Metal1"])
    reg = db.Region(top.begin_shapes_rec(m1)).merged()
    poly = max(reg.each(), key=lambda p: p.bbox().right)
    b = poly.bbox()
    g = int(round(gap_um * 1000))
    e = max((e for e in poly.each_edge() if e.p1.x == e.p2.x == b.right), key=lambda e: abs(e.dy()))
    cy = ((e.p1.y + e.p2.y) // 20) * 10
    top.shapes(m1).insert(db.Box(b.right + g, cy - 150, b.right + g + 400, cy + 150))
    ly.write(out)
    return out


def mim_cut(gds: str, out: str, cell: str, gap_um: float = 0.40) -> str:
    """Cut a gap_um slot through the first MIM plate: two MIM pieces gap_um apart (MIM.b)."""
    ly, top = _load(gds, cell)
    mim = ly.layer(*L["MIM"])
    reg = db.Region(top.begin_shapes_rec(mim)).merged()
    if reg.is_empty():
        raise ValueError(f"{cell} has no MIM")
    b = min(reg.each(), key=lambda p: p.bbox().left).bbox()
    g = int(round(gap_um * 1000))
    x = b.left + 3 * b.width() // 4
    x -= x % 10
    slot = db.Region(db.Box(x, b.bottom - 10, x + g, b.top + 10))
    new = reg - slot
    # replace the MIM of the whole hierarchy by the cut, flat, in the top cell
    for ci in top.called_cells():
        ly.cell(ci).shapes(mim).clear()
    top.shapes(mim).clear()
    top.shapes(mim).insert(new)
    ly.write(out)
    return out


def missize(sc: Subckt, device: str, factor: float = 1.5) -> Subckt:
    """Copy of `sc` with one MOS W (or cmim w) scaled: draw it, compare with the original CDL."""
    els = []
    hit = False
    for e in sc.elements:
        if getattr(e, "name", None) == device and isinstance(e, (Mos, Cmim)):
            e = dataclasses.replace(e, w=round(e.w * factor, 3))
            hit = True
        els.append(e)
    if not hit:
        raise KeyError(device)
    return dataclasses.replace(sc, elements=tuple(els))


def open_net(gds: str, out: str, cell: str, net: str) -> str:
    """Remove the lowest Via2 on the Metal3 spine of port `net`: one track (or the pin) floats."""
    ly, top = _load(gds, cell)
    p = _pin(ly, top, net)
    v2 = ly.layer(*L["Via2"])
    vias = [s for s in top.shapes(v2).each() if s.is_box() and s.box.center().x == p.x]
    if not vias:
        raise ValueError(f"no Via2 on the spine of {net}")
    top.shapes(v2).erase(min(vias, key=lambda s: s.box.bottom))
    ly.write(out)
    return out


def short_nets(gds: str, out: str, cell: str, net_a: str, net_b: str) -> str:
    """Draw a Metal3 bar joining the pin stubs of two ports on the bottom edge."""
    ly, top = _load(gds, cell)
    a, b = _pin(ly, top, net_a), _pin(ly, top, net_b)
    top.shapes(ly.layer(*L["Metal3"])).insert(
        db.Box(min(a.x, b.x) - 100, a.y - 150, max(a.x, b.x) + 100, a.y + 150))
    ly.write(out)
    return out


def swap_labels(gds: str, out: str, cell: str, net_a: str, net_b: str) -> str:
    """Exchange two pin labels (topology unchanged: only the pin-name check catches it)."""
    ly, top = _load(gds, cell)
    for s in top.shapes(ly.layer(*L["Metal3.text"])).each():
        t = s.text
        if t.string in (net_a, net_b):
            t.string = net_b if t.string == net_a else net_a
            s.text = t
    ly.write(out)
    return out
