"""Hierarchical cells: children in one row above a Metal2/Metal3 routing channel.

Every cell (leaf or not) exposes each port as a Metal3 stub that ends on its bottom edge.
A parent places its children side by side with their bottom edges on y = 0, drops each
child pin in Metal3 into the channel below (Via2 onto the net's Metal2 track, left-edge
track sharing) and brings its own ports to its bottom edge in a column left of the children.
Devices of a cell that also has instances are drawn as a leaf child `<cell>__core`
(no schematic counterpart: the kit LVS flattens it into the parent during alignment).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Tuple

import klayout.db as db

from .kit import L
from .leaf import Geometry

CH_TOP = 900          # first track centre below the children
TRK_PITCH, TRK_W = 500, 200
CHILD_GAP = 2500
PORT_PITCH = 600
PIN_LEN = 600


@dataclass
class Placed:
    inst: str
    cell: db.Cell
    geo: Geometry
    nets: Dict[str, str]          # child port -> parent net
    x: int = 0


def build_parent(ly: db.Layout, name: str, ports: List[str], children: List[Placed]) -> Geometry:
    top = ly.create_cell(name)
    li = {k: ly.layer(*v) for k, v in L.items()}
    geo = Geometry(name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # place children
    x = 0
    drops: Dict[str, List[int]] = {}
    for ch in children:
        bb = ch.geo.bbox
        dx, dy = x - bb.left, -bb.bottom
        top.insert(db.CellInstArray(ch.cell.cell_index(), db.Trans(db.Vector(dx, dy))))
        ch.x = x
        for port, pb in ch.geo.pins.items():
            net = ch.nets[port]
            drops.setdefault(net, []).append(pb.center().x + dx)
        x += bb.width() + CHILD_GAP
    # parent ports: columns left of the children
    port_x = {p: -1500 - i * PORT_PITCH for i, p in enumerate(ports)}
    for p in ports:
        if p not in drops:
            raise ValueError(f"{name}: port {p} not connected to any instance")
    # tracks (left-edge)
    spans = {}
    for n, xs in drops.items():
        xs = xs + ([port_x[n]] if n in port_x else [])
        spans[n] = (min(xs) - 200, max(xs) + 200)
    ends, trk = [], {}
    for n in sorted(spans, key=lambda k: spans[k][0]):
        x1, x2 = spans[n]
        for i, e in enumerate(ends):
            if x1 >= e + 400:
                ends[i] = x2
                trk[n] = i
                break
        else:
            ends.append(x2)
            trk[n] = len(ends) - 1
    ty = lambda i: -CH_TOP - i * TRK_PITCH
    ybot = ty(len(ends) - 1) - 1000
    for n, (x1, x2) in spans.items():
        y = ty(trk[n])
        box("Metal2", x1, y - TRK_W // 2, x2, y + TRK_W // 2)
        for xd in drops[n]:
            box("Metal3", xd - 100, y - 150, xd + 100, 10)
            box("Via2", xd - 95, y - 95, xd + 95, y + 95)
    for p, xp in port_x.items():
        y = ty(trk[p])
        box("Via2", xp - 95, y - 95, xp + 95, y + 95)
        box("Metal3", xp - 100, ybot, xp + 100, y + 150)
        b = db.Box(xp - 100, ybot, xp + 100, ybot + PIN_LEN)
        top.shapes(li["Metal3.pin"]).insert(b)
        top.shapes(li["Metal3.text"]).insert(db.Text(p, db.Trans(xp, ybot + 300)))
        geo.pins[p] = b
    bb = top.bbox()
    bb = db.Box((bb.left // 10) * 10 - 300, ybot, (bb.right // 10) * 10 + 300, (bb.top // 10) * 10 + 300)
    box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    geo.bbox = bb
    geo.matching += [f"{c.inst}: {c.cell.name}" for c in children]
    return geo
