"""Hierarchical cells: children on shelves, each shelf above a Metal2 routing channel.

Every cell (leaf or not) exposes each port as a Metal3 stub that ends on its bottom edge.
A parent sorts its children by height into shelves (width chosen for a small, not too
elongated box), drops each child pin in Metal3 into the channel under its shelf (Via2 onto the
net's Metal2 track, left-edge track sharing); nets in several shelves and the parent's ports
get vertical Metal3 spines left of the children, port spines end on the bottom edge.
Devices of a cell that also has instances are drawn as a leaf child `<cell>__core`
(no schematic counterpart: the kit LVS flattens it into the parent during alignment).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Dict, List, Tuple

import klayout.db as db

from .kit import L
from .leaf import Geometry

CH_BASE = 1000         # pin edge -> first track of shelf 0
TRK_PITCH, TRK_W = 500, 200
CHILD_GAP = 2500
SHELF_GAP = 1500       # top of a shelf -> first track of the next channel
PORT_PITCH = 600
PIN_LEN = 600
SPINE_X0 = -1500


@dataclass
class Placed:
    inst: str
    cell: db.Cell
    geo: Geometry
    nets: Dict[str, str]          # child port -> parent net
    x: int = 0
    y: int = 0


def _shelves(children: List[Placed], width: int) -> List[List[Placed]]:
    order = sorted(children, key=lambda c: -c.geo.bbox.height())
    shelves, cur, x = [], [], 0
    for c in order:
        w = c.geo.bbox.width()
        if cur and x + w > width:
            shelves.append(cur)
            cur, x = [], 0
        cur.append(c)
        x += w + CHILD_GAP
    if cur:
        shelves.append(cur)
    return shelves


def _cost(shelves) -> float:
    w = max(sum(c.geo.bbox.width() + CHILD_GAP for c in s) for s in shelves)
    h = 0
    for s in shelves:
        nets = {c.nets[p] for c in s for p in c.geo.pins}
        h += max(c.geo.bbox.height() for c in s) + SHELF_GAP + CH_BASE + TRK_PITCH * len(nets) // 2
    return (w + 3000) * h * (1 + 0.15 * abs(math.log(max(w, 1) / max(h, 1))))


def build_parent(ly: db.Layout, name: str, ports: List[str], children: List[Placed]) -> Geometry:
    """Shelf floorplan: children in rows (shelves, tallest first); under every shelf a channel
    of Metal2 tracks; every child pin drops in Metal3 onto its net's track; a net found in
    several shelves, or a port, gets a vertical Metal3 spine left of the children (Via2 on each
    of its tracks); port spines end on the bottom edge (pin).  The shelf width is chosen from a
    few candidates for the smallest (and least elongated) bounding box."""
    top = ly.create_cell(name)
    li = {k: ly.layer(*v) for k, v in L.items()}
    geo = Geometry(name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    for p in ports:
        if not any(p in c.nets.values() for c in children):
            raise ValueError(f"{name}: port {p} not connected to any instance")
    widths = [c.geo.bbox.width() for c in children]
    tot = sum(widths) + CHILD_GAP * len(children)
    cands = sorted({max(widths)} | {int(max(widths) + k * (tot - max(widths)) / 12) for k in range(13)})
    shelves = min((_shelves(children, w) for w in cands), key=_cost)

    # nets per shelf, spines
    shelf_nets = []
    for s in shelves:
        ns = []
        for c in s:
            for port in c.geo.pins:
                n = c.nets[port]
                if n not in ns:
                    ns.append(n)
        shelf_nets.append(ns)
    count: Dict[str, int] = {}
    for ns in shelf_nets:
        for n in ns:
            count[n] = count.get(n, 0) + 1
    spine_nets = [p for p in ports] + [n for n in count if count[n] > 1 and n not in ports]
    spine_x = {n: SPINE_X0 - i * PORT_PITCH for i, n in enumerate(spine_nets)}

    # x of the children in each shelf (fixed), drops per shelf
    y = CH_BASE
    spine_ys: Dict[str, List[int]] = {n: [] for n in spine_nets}
    for p in ports:
        spine_ys[p].append(150)
    for si, s in enumerate(shelves):
        drops: Dict[str, List[int]] = {}
        x = 0
        for c in s:
            c.x = x
            for port, pb in c.geo.pins.items():
                drops.setdefault(c.nets[port], []).append(pb.center().x - c.geo.bbox.left + x)
            x += c.geo.bbox.width() + CHILD_GAP
        spans = {}
        for n, xs in drops.items():
            xs = xs + ([spine_x[n]] if n in spine_x else [])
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
        ty = {n: y + i * TRK_PITCH for n, i in trk.items()}
        base = y + (len(ends) - 1) * TRK_PITCH + 900
        for c in s:
            bb = c.geo.bbox
            c.y = base
            top.insert(db.CellInstArray(c.cell.cell_index(),
                                        db.Trans(db.Vector(c.x - bb.left, base - bb.bottom))))
        for n, (x1, x2) in spans.items():
            yy = ty[n]
            box("Metal2", x1, yy - TRK_W // 2, x2, yy + TRK_W // 2)
            for xd in drops[n]:
                box("Metal3", xd - 100, yy - 150, xd + 100, base + 10)
                box("Via2", xd - 95, yy - 95, xd + 95, yy + 95)
            if n in spine_x:
                xs = spine_x[n]
                box("Via2", xs - 95, yy - 95, xs + 95, yy + 95)
                spine_ys[n].append(yy)
        y = base + max(c.geo.bbox.height() for c in s) + SHELF_GAP
    for n, xs in spine_x.items():
        ys = spine_ys[n]
        box("Metal3", xs - 100, min(ys) - 150, xs + 100, max(ys) + 150)
    for p in ports:
        xp = spine_x[p]
        b = db.Box(xp - 100, 0, xp + 100, PIN_LEN)
        top.shapes(li["Metal3.pin"]).insert(b)
        top.shapes(li["Metal3.text"]).insert(db.Text(p, db.Trans(xp, 300)))
        geo.pins[p] = b
    bb = top.bbox()
    bb = db.Box((bb.left // 10) * 10 - 300, 0, (bb.right // 10) * 10 + 300, (bb.top // 10) * 10 + 300)
    box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    geo.bbox = bb
    geo.matching += [f"{c.inst}: {c.cell.name}" for c in children]
    return geo
