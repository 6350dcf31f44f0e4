"""Hierarchical cells: children on shelves, each shelf above a Metal2 routing channel.

Every cell (leaf or not) exposes each port as a Metal3 stub that ends on its bottom edge.
A parent arranges its children in shelves of columns (heuristic candidates, then a bounded
local search for the smallest, not too elongated box), drops each child pin in Metal3 into
the channel under its shelf (Via2 onto the net's Metal2 track, left-edge track sharing); nets
in several shelves and the parent's ports climb from channel to channel on vertical Metal4
segments routed over the children wherever they have no Metal4 (else left of them), port
pins end on the bottom edge.
Devices of a cell that also has instances are drawn as a leaf child `<cell>__core`
(no schematic counterpart: the kit LVS flattens it into the parent during alignment).
"""
from __future__ import annotations

import bisect
import math
import os
import time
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
PIN_VIA_Y = 400        # Via3 of a port spine on its Metal3 pin stub (0 .. PIN_STUB)
PIN_STUB = 800
M4_CLEAR = 420         # spine centre -> a child's Metal4 (0.1 half width + 0.21 space + margin)
DROP_CLEAR = 500       # spine centre -> another net's Metal3 drop in a channel it lands in
SPINE_X0 = -1500
ASPECT_MAX = 3.0       # floorplans up to this aspect ratio compete on area alone
SH_CLEAR = 8500        # sensitive <-> switching Metal4 segments: beyond the extractor's 8 um halo
# sensitive <-> sensitive Metal4 segments: IN2 climbing 0.3 um from VS over the children
# added 34 fF to CR (a -34 fF offset, the trim range is -40 fF; extracted, 09be055)
SH_SENS = 4000
SH_BIAS = 3000         # bias <-> switching Metal4 segments (8500 made humidity 0.0813 mm2)
# clearance between two nets' Metal4 segments by their classes (pairs not listed: none)
CLEARANCE = {frozenset("sw"): SH_CLEAR, frozenset("s"): SH_SENS, frozenset("bw"): SH_BIAS}
SH_M3 = 1000           # sensitive segment centre -> a child's Metal3 (no run over child spines)
# switching nets that take a shielded channel track of their own, as the sensitive ones do:
# the comparator output ends the pulse when it falls (a clock beside it in a channel put
# 10-46 fF on it in the floorplans of issue 15's logic)
SHIELDED_SWITCHING = ("CMPO",)


@dataclass
class Placed:
    inst: str
    cell: db.Cell
    geo: Geometry
    nets: Dict[str, str]          # child port -> parent net
    x: int = 0
    y: int = 0
    pcls: Dict[str, str] = None   # the parent's net classes (netclass.py)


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


def shield_order(nets, cls):
    """Order of a row of parallel wires: every sensitive one between two quiet ones
    (q s q s q ...), then the other quiet ones, then the rest; with too few quiet nets a
    sensitive one gets an empty slot (None) instead."""
    sens = [n for n in nets if cls.get(n) == "s"]
    if not sens:
        return list(nets)
    quiet = [n for n in nets if cls.get(n, "q") == "q"]
    out = []
    for n in sens:
        out += [quiet.pop(0) if quiet else None, n]
    out.append(quiet.pop(0) if quiet else None)
    return out + quiet + [n for n in nets if n not in out]


def _col_nets(col: List[Placed]) -> List[str]:
    out = []
    for c in col[1:]:
        for p in c.geo.pins:
            if c.nets[p] not in out:
                out.append(c.nets[p])
    return shield_order(out, col[0].pcls or {})


def _col_w(col: List[Placed]) -> int:
    n = len(_col_nets(col))
    return _col_bw(col) + (COL_SPINE0 + n * PORT_PITCH if n else 0)


def _col_bw(col: List[Placed]) -> int:
    return max(c.geo.bbox.width() for c in col)


def _m4_x(cell: db.Cell, layers=("Metal4", "Metal4.pin")) -> List[Tuple[int, int]]:
    """x intervals (cell coordinates) holding Metal4 anywhere in the cell's hierarchy: a
    parent's Metal4 spine may pass over the cell only outside them."""
    ly = cell.layout()
    r = db.Region()
    for nm in layers:
        r += db.Region(cell.begin_shapes_rec(ly.layer(*L[nm])))
    iv = db.Region([db.Box(p.bbox().left, 0, p.bbox().right, 1) for p in r.each()]).merged()
    return sorted((p.bbox().left, p.bbox().right) for p in iv.each())


def _route_xs(ports, shelf_drops, blocked, wmax, cls=None, blocked3=None, spins=None):
    """Global routing over the children.  A net found in several shelves (or a port) climbs
    from channel to channel: crossing shelf i (channel i -> channel i+1) it gets a vertical
    Metal4 segment at an x clear of every Metal4 of that shelf's children; in each channel
    where it lands (Via2 + Metal3 pad + Via3 on its track) the x keeps clear of the other nets'
    Metal3 drops; segments crossing the same or a neighbouring shelf keep one pitch apart.  A
    port ends on the bottom edge: a port of shelf 0 by a Metal3 drop from its channel-0 track
    down to the edge, any other by its first Metal4 segment onto a Metal3 pin stub.  Where no
    x over the children fits, the segment goes left of them (x < 0).
    Coupling: a sensitive net's segment keeps SH_CLEAR from switching nets' segments, SH_SENS
    from other sensitive ones, and
    SH_M3 from the children's Metal3 (`blocked3`); a switching net's segment keeps SH_CLEAR
    from sensitive segments and SH_M3 from the children's sensitive pins (`spins`, leaf
    spines run up from them); quiet nets go anywhere.
    Returns (pin x per port, {(net, i): x of the segment crossing shelf i})."""
    cls = cls or {}

    def kind(n):
        return cls.get(n, "w")
    ns = len(shelf_drops)
    sh: Dict[str, List[int]] = {}
    for i, d in enumerate(shelf_drops):
        for n in d:
            sh.setdefault(n, []).append(i)
    # Metal3 points of each channel: (x, net)
    pts = [[(x, n) for n, xs in d.items() for x in xs] for d in shelf_drops]
    lo_x, hi_x = PORT_PITCH, wmax - PORT_PITCH

    def pick(pref, forb):
        """x nearest `pref` outside the open intervals `forb`, over the children if possible,
        else the first free place left of them."""
        forb = sorted(forb)
        merged: List[List[int]] = []
        for a, b in forb:
            if merged and a < merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        starts = [m[0] for m in merged]

        def free(x):
            i = bisect.bisect_right(starts, x - 1) - 1     # last interval starting below x
            return i < 0 or x >= merged[i][1]
        pref = max(lo_x, min(hi_x, (pref // 10) * 10))
        cands = [pref] + [v for m in merged for v in m]
        ok = [x for x in cands if lo_x <= x <= hi_x and free(x)]
        if ok:
            return min(ok, key=lambda x: (abs(x - pref), x))
        x = SPINE_X0
        while not free(x):
            x -= PORT_PITCH
        return x

    def drops_forb(k, n, clr=DROP_CLEAR):
        """Other nets' Metal3 of channel k: keep `clr` away; the net's own: land exactly on
        it or keep `clr` away (no partly overlapping vias)."""
        if k >= ns:
            return []
        out = []
        for x, m in pts[k]:
            out += [(x - clr, x + clr)] if m != n else [(x - clr, x), (x, x + clr)]
        return out

    pin: Dict[str, int] = {}
    seg: Dict[Tuple[str, int], int] = {}
    segs_at: List[List[Tuple[str, int]]] = [[] for _ in range(ns + 1)]
    # ports of shelf 0: a drop-like pin near their channel-0 drops
    for p in ports:
        if 0 in sh.get(p, []):
            own = sorted(shelf_drops[0][p])
            forb = drops_forb(0, p) + [(u - PORT_PITCH, u + PORT_PITCH) for u in pin.values()]
            x = pick(own[len(own) // 2], forb)
            pin[p] = x
            pts[0].append((x, p))
    need = {}
    for n, s_ in sh.items():
        lo, hi = (0 if n in ports else min(s_)), max(s_)
        if hi > lo:
            need[n] = (lo, hi)
    for i in range(ns - 1):
        nets = sorted((n for n, (lo, hi) in need.items() if lo <= i < hi),
                      key=lambda n: ("sbwq".index(kind(n)), n not in ports, n))
        for n in nets:
            if (n, i - 1) in seg:
                pref = seg[(n, i - 1)]
            elif n in pin:
                pref = pin[n]
            else:
                own = sorted(shelf_drops[i + 1].get(n, []) + shelf_drops[i].get(n, []))
                pref = own[len(own) // 2] if own else wmax // 2
            bottom_pin = i == 0 and n in ports and n not in pin
            forb = [(a - M4_CLEAR, b + M4_CLEAR) for a, b in blocked[i]]
            forb += [(u - PORT_PITCH, u + PORT_PITCH) for j in (i - 1, i) if j >= 0
                     for m, u in segs_at[j] if m != n]
            own = [seg[(n, i - 1)]] if (n, i - 1) in seg else []
            own += [pin[n]] if i == 0 and n in pin else []
            for u in own:
                forb += [(u - PORT_PITCH, u), (u, u + PORT_PITCH)]
            if bottom_pin:
                forb += [(u - PORT_PITCH, u + PORT_PITCH) for u in pin.values()]
            forb += drops_forb(i, n) + drops_forb(i + 1, n)
            k = kind(n)
            if k != "q":
                for m, u in (mu for j in (i - 1, i, i + 1) if 0 <= j < ns for mu in segs_at[j]):
                    c = CLEARANCE.get(frozenset((k, kind(m))))
                    if m != n and c:
                        forb.append((u - c, u + c))
                if k == "s" and blocked3:
                    forb += [(a - SH_M3, b + SH_M3) for a, b in blocked3[i]]
                if k == "w" and spins:
                    forb += [(u - SH_M3, u + SH_M3) for u in spins[i]]
            x = pick(pref, forb)
            seg[(n, i)] = x
            segs_at[i].append((n, x))
            if bottom_pin:
                pin[n] = x
    return pin, seg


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


LOCAL_MAX = 10         # local search of the floorplan for parents with at most this many children
LOCAL_EVALS = 3000


def _neighbours(shelves):
    """Floorplans one move away: a child moved into another column (any height), into a new
    column (any shelf, any position) or a new shelf; two shelves or two columns swapped."""
    def clean(sh):
        return [[col for col in s if col] for s in sh if any(col for col in s)]
    for si, s in enumerate(shelves):
        for ci, col in enumerate(s):
            for k, c in enumerate(col):
                base = [[list(cc) for cc in ss] for ss in shelves]
                del base[si][ci][k]
                for sj, s2 in enumerate(base):
                    for cj, col2 in enumerate(s2):
                        for pos in range(len(col2) + 1):
                            nb = [[list(cc) for cc in ss] for ss in base]
                            nb[sj][cj].insert(pos, c)
                            yield clean(nb)
                    for pos in range(len(s2) + 1):
                        nb = [[list(cc) for cc in ss] for ss in base]
                        nb[sj].insert(pos, [c])
                        yield clean(nb)
                for pos in range(len(base) + 1):
                    nb = [[list(cc) for cc in ss] for ss in base]
                    nb.insert(pos, [[c]])
                    yield clean(nb)
    for a in range(len(shelves)):
        for b in range(a + 1, len(shelves)):
            nb = list(shelves)
            nb[a], nb[b] = nb[b], nb[a]
            yield nb
        s = shelves[a]
        for i in range(len(s)):
            for j in range(i + 1, len(s)):
                ns = list(s)
                ns[i], ns[j] = ns[j], ns[i]
                nb = list(shelves)
                nb[a] = ns
                yield nb


def _improve(shelves, area):
    """Best-improvement local search over `_neighbours` (deterministic, bounded)."""
    def key(sh):
        return repr([[[c.inst for c in col] for col in s] for s in sh])
    seen = {key(shelves): area(shelves)}
    cur, best = shelves, seen[key(shelves)]
    while len(seen) < LOCAL_EVALS:
        nxt = None
        for nb in _neighbours(cur):
            k = key(nb)
            if k in seen:
                continue
            seen[k] = a = area(nb)
            if a < best:
                nxt, best = nb, a
            if len(seen) >= LOCAL_EVALS:
                break
        if nxt is None:
            break
        cur = nxt
    return cur


def _cost(shelves) -> float:
    w = max(sum(_col_w(k) + CHILD_GAP for k in s) for s in shelves)
    h = 0
    for s in shelves:
        nets = {c.nets[p] for k in s for c in k for p in c.geo.pins}
        h += max(_col_h(k) for k in s) + SHELF_GAP + CH_BASE + TRK_PITCH * len(nets) // 2
    return (w + 3000 + PORT_PITCH * 20) * h * (1 + 0.05 * abs(math.log(max(w, 1) / max(h, 1))))


def build_parent(ly: db.Layout, name: str, ports: List[str], children: List[Placed],
                 classes: Dict[str, str] = None, vss: str = "VSS") -> Geometry:
    """Shelf floorplan: children in rows (shelves) of columns; under every shelf a channel
    of Metal2 tracks; every child pin drops in Metal3 onto its net's track; a net found in
    several shelves, or a port, climbs on Metal4 segments over the children (`_route_xs`;
    Via2 + Metal3 pad + Via3 on each track it lands on); port pins end on the bottom edge.
    The floorplan is the best of a few shelf-packing candidates, improved by local search
    (`_improve`), for the smallest (and least elongated) bounding box."""
    top = ly.create_cell(name)
    li = {k: ly.layer(*v) for k, v in L.items()}
    geo = Geometry(name)

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    for p in ports:
        if not any(p in c.nets.values() for c in children):
            raise ValueError(f"{name}: port {p} not connected to any instance")
    m4 = {c.inst: _m4_x(c.cell) for c in children}
    cls = dict(classes or {})
    for c in children:
        c.pcls = cls
    m3 = {c.inst: _m4_x(c.cell, ("Metal3", "Metal3.pin")) for c in children} \
        if any(v == "s" for v in cls.values()) else {}
    widths = [c.geo.bbox.width() for c in children]
    tot = sum(widths) + CHILD_GAP * len(children)
    cands = sorted({max(widths)} | {int(max(widths) + k * (tot - max(widths)) / 24) for k in range(25)})
    keys = [lambda c: (-c.geo.bbox.height(), -c.geo.bbox.width()),
            lambda c: -c.geo.bbox.width() * c.geo.bbox.height(),
            lambda c: (-c.geo.bbox.width(), -c.geo.bbox.height())]

    def pin_xs(c, x):
        return [(c.nets[port], pb.center().x - c.geo.bbox.left + x) for port, pb in c.geo.pins.items()]

    def realize(shelves, draw: bool):
        """Place (and, if `draw`, draw) the shelves; returns spines and the extent."""
        ext = [0, 0]                     # max x, max y of everything placed

        def box(layer, x1, y1, x2, y2):
            ext[0], ext[1] = max(ext[0], x1, x2), max(ext[1], y1, y2)
            if draw:
                top.shapes(li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2),
                                                    max(y1, y2)))

        # x of every column and every Metal3 drop of each shelf channel (independent of tracks;
        # an upper child of a column reaches the shelf channel by a local spine)
        shelf_drops: List[Dict[str, List[int]]] = []
        shelf_local: List[List[Tuple[int, Dict[str, int]]]] = []
        blocked: List[List[Tuple[int, int]]] = []        # Metal4 x intervals of each shelf
        blocked3: List[List[Tuple[int, int]]] = []       # Metal3 x intervals of each shelf
        spins: List[List[int]] = []                      # sensitive child pins of each shelf
        wmax = 0
        for s in shelves:
            x, drops, local, blk, blk3, sp = 0, {}, [], [], [], []
            for col in s:
                for n, xd in pin_xs(col[0], x):
                    drops.setdefault(n, []).append(xd)
                lx = {n: x + _col_bw(col) + COL_SPINE0 + i * PORT_PITCH
                      for i, n in enumerate(_col_nets(col)) if n is not None}
                for n, xl in lx.items():
                    drops.setdefault(n, []).append(xl)
                local.append((x, lx))
                for c in col:
                    blk += [(a + x - c.geo.bbox.left, b + x - c.geo.bbox.left) for a, b in m4[c.inst]]
                    blk3 += [(a + x - c.geo.bbox.left, b + x - c.geo.bbox.left)
                             for a, b in m3.get(c.inst, [])]
                    sp += [xd for n, xd in pin_xs(c, x) if cls.get(n) == "s"]
                wmax = max(wmax, x + _col_w(col))
                x += _col_w(col) + CHILD_GAP
            shelf_drops.append(drops)
            shelf_local.append(local)
            blocked.append(blk)
            blocked3.append(blk3)
            spins.append(sp)
        pin, seg = _route_xs(ports, shelf_drops, blocked, wmax, cls, blocked3, spins)
        land: Dict[Tuple[str, int], int] = {}          # (net, channel) -> y of its segment end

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

        def shielded_tracks(spans, gd, y):
            """`tracks`, then the sensitive nets on own tracks above the others, each between
            two shield tracks of the ground net tied by Via2 to its nearest drop `gd` (drops
            rise from the ground net's track, below, through these tracks to the children);
            without a ground drop they only get own tracks on top."""
            own = lambda n: cls.get(n) == "s" or n in SHIELDED_SWITCHING
            trk, ntr = tracks({n: v for n, v in spans.items() if not own(n)})
            sens = sorted((n for n in spans if own(n)), key=lambda n: spans[n][0])
            shields = {}
            if sens and gd:
                for j, n in enumerate(sens):
                    trk[n] = ntr + 2 * j + 1
                    x1, x2 = spans[n]
                    for t in (ntr + 2 * j, ntr + 2 * j + 2):
                        a, b = shields.get(t, (x1 - 500, x2 + 500))
                        shields[t] = (min(a, x1 - 500), max(b, x2 + 500))
                ntr += 2 * len(sens) + 1
            else:
                for n in sens:
                    trk[n] = ntr
                    ntr += 1
            for t, (a, b) in shields.items():
                yy = y + t * TRK_PITCH
                xv = min(gd, key=lambda u: 0 if a <= u <= b else min(abs(u - a), abs(u - b)))
                a, b = _min_len(min(a, xv - 200), max(b, xv + 200))
                box("Metal2", a, yy - TRK_W // 2, b, yy + TRK_W // 2)
                box("Via2", xv - 95, yy - 95, xv + 95, yy + 95)
            return trk, ntr

        def put(c, x, base):
            bb = c.geo.bbox
            c.x, c.y = x, base
            ext[0], ext[1] = max(ext[0], x + bb.width()), max(ext[1], base + bb.height())
            if draw:
                top.insert(db.CellInstArray(c.cell.cell_index(),
                                            db.Trans(db.Vector(x - bb.left, base - bb.bottom))))

        y = CH_BASE
        for si, s in enumerate(shelves):
            drops = shelf_drops[si]
            local = shelf_local[si]
            pads: Dict[str, List[int]] = {}
            for n in list(drops) + sorted({m for (m, i) in seg if i in (si - 1, si)} - set(drops)):
                up, dn = seg.get((n, si)), seg.get((n, si - 1))
                if si == 0 and n not in drops:
                    continue                       # a port whose first segment starts at its pin
                if n not in drops and up is not None and up == dn:
                    land[(n, si)] = y              # passes straight through: no track
                    continue
                pads[n] = sorted({v for v in (up, dn) if v is not None})
            spans = {}
            for n, px in pads.items():
                xs = drops.get(n, []) + px + ([pin[n]] if si == 0 and n in pin and n in drops else [])
                spans[n] = _min_len(min(xs) - 200, max(xs) + 200)
            trk, ntr = shielded_tracks(spans, drops.get(vss, []), y)
            ty = {n: y + i * TRK_PITCH for n, i in trk.items()}
            base = y + (ntr - 1) * TRK_PITCH + 900
            for n, (x1, x2) in spans.items():
                yy = ty[n]
                box("Metal2", x1, yy - TRK_W // 2, x2, yy + TRK_W // 2)
                for xd in drops.get(n, []):
                    box("Metal3", xd - 100, yy - 150, xd + 100, base + 10)
                    box("Via2", xd - 95, yy - 95, xd + 95, yy + 95)
                if si == 0 and n in pin and n in drops:     # port pin: a drop down to the edge
                    xp = pin[n]
                    box("Metal3", xp - 100, 0, xp + 100, yy + 150)
                    box("Via2", xp - 95, yy - 95, xp + 95, yy + 95)
                for xs in pads[n]:
                    box("Via2", xs - 95, yy - 95, xs + 95, yy + 95)
                    box("Metal3", xs - 100, yy - 370, xs + 100, yy + 370)
                    box("Via3", xs - 95, yy - 95, xs + 95, yy + 95)
                land[(n, si)] = yy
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
                    y0 = yc + MINI_GAP
                    ctrk, cn = shielded_tracks(cspans, cd.get(vss, []), y0)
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
                hi = max(ltop.values(), default=base)
                for n, xl in lx.items():      # quiet spines shield the sensitive ones full length
                    box("Metal3", xl - 100, base, xl + 100, hi if cls.get(n, "q") == "q" else ltop[n])
                shelf_top = max(shelf_top, yc)
            y = shelf_top + SHELF_GAP
        for (n, i), xs in seg.items():
            y1 = PIN_VIA_Y if (n, i) not in land else land[(n, i)]
            y2 = land[(n, i + 1)]
            box("Metal4", xs - 100, y1 - 150, xs + 100, y2 + 150)
        for p in ports:
            xp = pin[p]
            box("Metal3", xp - 100, 0, xp + 100, PIN_STUB)
            if p not in shelf_drops[0]:
                box("Via3", xp - 95, PIN_VIA_Y - 95, xp + 95, PIN_VIA_Y + 95)
        xall = list(pin.values()) + list(seg.values())
        return pin, xall, ext

    def area(shelves):
        _, xall, ext = realize(shelves, False)
        x0 = min([0] + [x - 400 for x in xall])
        w, h = ext[0] - x0, ext[1]
        return w * h * (1 + 0.1 * max(0.0, abs(math.log(w / h)) - math.log(ASPECT_MAX)))

    cset = {}
    for w in cands:
        for st in (False, True, "narrow"):
            for k in keys:
                sh = _shelves(children, w, st, k)
                cset[repr([[[c.inst for c in col] for col in s_] for s_ in sh])] = sh
    _t = time.time()
    shelves = min(cset.values(), key=area)
    if len(children) <= LOCAL_MAX:
        shelves = _improve(shelves, area)
    if os.environ.get("OCPW_HIER_DEBUG"):
        print(name, len(cset), "cands", "%.3f s" % (time.time() - _t))
    if os.environ.get("OCPW_HIER_DEBUG"):
        for kk, sh in sorted(cset.items(), key=lambda t: area(t[1]))[:4]:
            print(name, "cand", int(area(sh) / 1e6), kk)
        for s_ in shelves:
            print(name, [[(c.inst, c.geo.bbox.width() // 1000, c.geo.bbox.height() // 1000, _npins(c))
                          for c in col] for col in s_])
    pin, _, _ = realize(shelves, True)
    for p in ports:
        xp = pin[p]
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
