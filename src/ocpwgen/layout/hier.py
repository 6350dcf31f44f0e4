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
import os
from dataclasses import dataclass, field
from typing import Dict, List, Tuple

import klayout.db as db

from .kit import L
from .leaf import Geometry

CH_BASE = 1000         # pin edge -> first track of shelf 0
TRK_PITCH, TRK_W = 500, 200
TRK_MIN_LEN = 800      # 0.8 x 0.2 um > Metal2 minimum area
CHILD_GAP = 2000
SHELF_GAP = 1000       # top of a shelf -> first track of the next channel
PORT_PITCH = 500
PIN_LEN = 600
SPINE_X0 = -1500
ASPECT_MAX = 3.0       # floorplans up to this aspect ratio compete on area alone


@dataclass
class Placed:
    inst: str
    cell: db.Cell
    geo: Geometry
    nets: Dict[str, str]          # child port -> parent net
    x: int = 0
    y: int = 0


COL_SPINE0 = 700       # column right edge -> first local spine
MINI_GAP = 1000        # lower child top -> first track of an upper child's channel


def _min_len(x1: int, x2: int) -> Tuple[int, int]:
    """A track of a net with a single drop still meets the Metal2 minimum area (M2.d)."""
    if x2 - x1 < TRK_MIN_LEN:
        c = (x1 + x2) // 2
        return c - TRK_MIN_LEN // 2, c + TRK_MIN_LEN // 2
    return x1, x2


def _npins(c: Placed) -> int:
    return len({c.nets[p] for p in c.geo.pins})


def _col_h(col: List[Placed]) -> int:
    """Height of a column of stacked children (each upper child over its own channel)."""
    h = col[0].geo.bbox.height()
    for c in col[1:]:
        h += MINI_GAP + TRK_PITCH * max(_npins(c) - 1, 0) + 900 + c.geo.bbox.height()
    return h


def _col_nets(col: List[Placed]) -> List[str]:
    out = []
    for c in col[1:]:
        for p in c.geo.pins:
            if c.nets[p] not in out:
                out.append(c.nets[p])
    return out


def _col_w(col: List[Placed]) -> int:
    n = len(_col_nets(col))
    return _col_bw(col) + (COL_SPINE0 + n * PORT_PITCH if n else 0)


def _col_bw(col: List[Placed]) -> int:
    return max(c.geo.bbox.width() for c in col)


def _shelves(children: List[Placed], width: int, stack=True, key=None) -> List[List[List[Placed]]]:
    """Shelves of columns: tallest first; a child that fits on top of an existing column of
    the current shelf (not wider than its base, not above the shelf's tallest) is stacked
    there, else it opens a new column, else a new shelf."""
    order = sorted(children, key=key or (lambda c: (-c.geo.bbox.height(), -c.geo.bbox.width())))
    shelves: List[List[List[Placed]]] = []
    cur: List[List[Placed]] = []
    for c in order:
        if cur and stack:
            hmax = _col_h(cur[0])
            best = None
            for col in cur:
                if stack == "narrow" and c.geo.bbox.width() > col[0].geo.bbox.width():
                    continue
                if _col_h(col + [c]) > hmax:
                    continue
                if sum(_col_w(k) + CHILD_GAP for k in cur) - _col_w(col) + _col_w(col + [c]) > width \
                        and len(cur) > 1:
                    continue
                if best is None or _col_h(col) > _col_h(best):
                    best = col
            if best is not None:
                best.append(c)
                continue
        x = sum(_col_w(k) + CHILD_GAP for k in cur)
        if cur and x + c.geo.bbox.width() > width:
            shelves.append(cur)
            cur = []
        cur.append([c])
    if cur:
        shelves.append(cur)
    return shelves


def _cost(shelves) -> float:
    w = max(sum(_col_w(k) + CHILD_GAP for k in s) for s in shelves)
    h = 0
    for s in shelves:
        nets = {c.nets[p] for k in s for c in k for p in c.geo.pins}
        h += max(_col_h(k) for k in s) + SHELF_GAP + CH_BASE + TRK_PITCH * len(nets) // 2
    return (w + 3000 + PORT_PITCH * 20) * h * (1 + 0.05 * abs(math.log(max(w, 1) / max(h, 1))))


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
    cands = sorted({max(widths)} | {int(max(widths) + k * (tot - max(widths)) / 24) for k in range(25)})
    keys = [lambda c: (-c.geo.bbox.height(), -c.geo.bbox.width()),
            lambda c: -c.geo.bbox.width() * c.geo.bbox.height(),
            lambda c: (-c.geo.bbox.width(), -c.geo.bbox.height())]

    def realize(shelves, draw: bool):
        """Place (and, if `draw`, draw) the shelves; returns spines and the extent."""
        ext = [0, 0]                     # max x, max y of everything placed

        def box(layer, x1, y1, x2, y2):
            ext[0], ext[1] = max(ext[0], x1, x2), max(ext[1], y1, y2)
            if draw:
                top.shapes(li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2),
                                                    max(y1, y2)))

        # nets per shelf (an upper child of a column reaches the shelf channel by a local spine)
        shelf_nets = []
        for s in shelves:
            ns = []
            for col in s:
                for c in col:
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

        def tracks(spans):
            """Left-edge track assignment: net -> track index, number of tracks."""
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
            return trk, len(ends)

        def put(c, x, base):
            bb = c.geo.bbox
            c.x, c.y = x, base
            ext[0], ext[1] = max(ext[0], x + bb.width()), max(ext[1], base + bb.height())
            if draw:
                top.insert(db.CellInstArray(c.cell.cell_index(),
                                            db.Trans(db.Vector(x - bb.left, base - bb.bottom))))

        def pin_xs(c, x):
            return [(c.nets[port], pb.center().x - c.geo.bbox.left + x) for port, pb in c.geo.pins.items()]

        y = CH_BASE
        spine_ys: Dict[str, List[int]] = {n: [] for n in spine_nets}
        for p in ports:
            spine_ys[p].append(150)
        for si, s in enumerate(shelves):
            drops: Dict[str, List[int]] = {}
            local: List[Tuple[int, Dict[str, int]]] = []     # per column: its local spines
            x = 0
            for col in s:
                for n, xd in pin_xs(col[0], x):
                    drops.setdefault(n, []).append(xd)
                lx = {n: x + _col_bw(col) + COL_SPINE0 + i * PORT_PITCH
                      for i, n in enumerate(_col_nets(col))}
                for n, xl in lx.items():
                    drops.setdefault(n, []).append(xl)
                local.append((x, lx))
                x += _col_w(col) + CHILD_GAP
            spans = {}
            for n, xs in drops.items():
                xs = xs + ([spine_x[n]] if n in spine_x else [])
                spans[n] = _min_len(min(xs) - 200, max(xs) + 200)
            trk, ntr = tracks(spans)
            ty = {n: y + i * TRK_PITCH for n, i in trk.items()}
            base = y + (ntr - 1) * TRK_PITCH + 900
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
            shelf_top = base
            for col, (x, lx) in zip(s, local):
                put(col[0], x, base)
                yc = base + col[0].geo.bbox.height()
                ltop = {n: base for n in lx}
                for c in col[1:]:
                    # the upper child's own channel: its pins and the column's local spines
                    cd: Dict[str, List[int]] = {}
                    for n, xd in pin_xs(c, x):
                        cd.setdefault(n, []).append(xd)
                    cspans = {n: _min_len(min(xs) - 200, lx[n] + 200) for n, xs in cd.items()}
                    ctrk, cn = tracks(cspans)
                    y0 = yc + MINI_GAP
                    cbase = y0 + (cn - 1) * TRK_PITCH + 900
                    for n, (x1, x2) in cspans.items():
                        yy = y0 + ctrk[n] * TRK_PITCH
                        box("Metal2", x1, yy - TRK_W // 2, x2, yy + TRK_W // 2)
                        for xd in cd[n]:
                            box("Metal3", xd - 100, yy - 150, xd + 100, cbase + 10)
                            box("Via2", xd - 95, yy - 95, xd + 95, yy + 95)
                        box("Via2", lx[n] - 95, yy - 95, lx[n] + 95, yy + 95)
                        ltop[n] = max(ltop[n], yy + 150)
                    put(c, x, cbase)
                    yc = cbase + c.geo.bbox.height()
                for n, xl in lx.items():
                    box("Metal3", xl - 100, base, xl + 100, ltop[n])
                shelf_top = max(shelf_top, yc)
            y = shelf_top + SHELF_GAP
        return spine_x, spine_ys, ext

    def area(shelves):
        sx, _, ext = realize(shelves, False)
        x0 = min(sx.values(), default=0) - 400
        w, h = ext[0] - x0, ext[1]
        return w * h * (1 + 0.1 * max(0.0, abs(math.log(w / h)) - math.log(ASPECT_MAX)))

    cset = {}
    for w in cands:
        for st in (False, True, "narrow"):
            for k in keys:
                sh = _shelves(children, w, st, k)
                cset[repr([[[c.inst for c in col] for col in s_] for s_ in sh])] = sh
    shelves = min(cset.values(), key=area)
    if os.environ.get("OCPW_HIER_DEBUG"):
        for kk, sh in sorted(cset.items(), key=lambda t: area(t[1]))[:4]:
            print(name, "cand", int(area(sh) / 1e6), kk)
        for s_ in shelves:
            print(name, [[(c.inst, c.geo.bbox.width() // 1000, c.geo.bbox.height() // 1000, _npins(c))
                          for c in col] for col in s_])
    spine_x, spine_ys, _ = realize(shelves, True)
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
