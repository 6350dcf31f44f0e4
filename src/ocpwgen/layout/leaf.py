"""Leaf-cell layout: MOS rows in stacked bands, rhigh/rppd rows, a cmim row, channel routing.

Floorplan (bottom to top, dbu = 1 nm):

    pin edge (y = -PIN_DROP): every port net ends as a Metal3 stub on the bottom edge
    band 0 :  ptap1 rail (VSS) | channel A (Metal2 tracks) | NMOS row (poly strap below)
              | PMOS row in NWell (strap above) | channel C (Metal2 tracks) | ntap1 rail (VDD)
    band 1 ... (long rows wrap into more bands; a resistor band is a ptap rail, a channel
              and a row of rhigh/rppd meanders with both heads at the bottom)
    cap channel : Metal4 tracks, one per capacitor net
    cap row   : cmim PCells; bottom plate (Metal5) stub and top plate (TopMetal1 strip ->
                TopVia1 -> Metal5) stub drop onto the Metal4 tracks with Via4

Each device terminal is a vertical Metal1 column at its own x into the channel of its row:
into the rail if it is the rail's net, else Via1 onto the net's Metal2 track (left-edge
track sharing inside a channel).  A net that appears in more than one channel, in the cap
channel, on a rail of another band, or is a port, gets one vertical Metal3 spine over the
rows (from their right end leftwards, clear of the unit arrays' Metal3; right of the rows
when they are full): Via2 on each of its tracks, Via1+Via2 stacks on its rails, Via3 on its Metal4
cap track; port spines run down to the bottom edge (pin).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from ..circuit import Cmim, Mos, Res
from .kit import L, load_pcells
from .array import BUS_OFF, BUS_PITCH, BUS_W, RAIL_EVERY, ROW_PITCH_MARGIN, UnitArray, plan_arrays, shape_rows

CONT = 160
V = 190
VPAD_W, VPAD_H = 210, 290
TRK_W, TRK_PITCH = 200, 500
SPINE_W, SPINE_PITCH = 200, 500
SPINE_CLEAR = 350        # spine centre -> array Metal3 (0.1 + 0.21 M3.b + margin)
TRK_END, TRK_MIN_LEN = 160, 800
GATE_DX = 260
STRAP_H, STRAP_GAP = 330, 150
UNIT_GAP = 820
TAP_W = 780
X0 = 1000
PIN_DROP = 1200          # port stubs end this far below the first ptap rail
PIN_LEN = 600
BAND_GAP = 1100          # ntap rail top -> next band's ptap rail
RES_GAP = 1200           # between resistor meanders
CAP_GAP = 3000
K_PITCH, K_W = 900, 400  # Metal4 cap tracks
RES_SEG = 20.0
LU_REACH = 17000         # nm: design reach of a tap rail (kit LU.a/LU.b limit 20 um)
RSIL_DW = 0.01           # um per rhigh/rppd meander segment (target)


def fmt_um(x: float) -> str:
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s + "u"


def snap(x: float, g: int = 10) -> int:
    return int(round(x / g)) * g


@dataclass
class Item:
    """One placed row element: a MOS unit (one of m) or a resistor."""
    dev: object
    idx: int
    kind: str          # 'n' | 'p' | 'r'
    x: int = 0
    y: int = 0         # MOS: active bottom; res: PCell origin
    wf: int = 0
    l: int = 0
    pitch: int = 0
    bends: int = 0
    width: int = 0     # x extent used in the row (without gap)
    height: int = 0    # resistors: y extent above the origin
    res_b_x: int = 0   # resistors: x of the second head
    cell: object = None  # MOS: the PCell variant
    sd: tuple = ()       # MOS: S/D Metal1 column x offsets (measured on the PCell)
    fingers: tuple = ()  # MOS: gate poly fingers (x1, x2, y1, y2)
    m1: tuple = (0, 0)   # MOS: S/D Metal1 y extent

    def terminals(self) -> List[Tuple[str, int, str]]:
        d = self.dev
        if self.kind == "r":
            return [(d.a, self.x + 500 * d.w, "r"), (d.b, self.x + self.res_b_x, "r")]
        out = [(d.g, self.x - GATE_DX, "g")]
        for k, xo in enumerate(self.sd):
            t = d.s if k % 2 == 0 else d.d
            out.append((t, self.x + xo, "sd"))
        return out


@dataclass
class Band:
    n: List[Item]
    p: List[Item]
    res: bool = False
    y0: int = 0


@dataclass
class Geometry:
    cell: str
    bbox: db.Box = None
    taps: List[Tuple[str, str, str, float, float]] = field(default_factory=list)
    pins: Dict[str, db.Box] = field(default_factory=dict)       # port -> Metal3 stub on the edge
    well_net: str = "vdd_well"
    sub_net: str = "sub!"
    matching: List[str] = field(default_factory=list)            # notes for docs
    res_bends: Dict[str, int] = field(default_factory=dict)
    res_lseg: Dict[str, int] = field(default_factory=dict)   # nm per segment (kit l)
    has_sub: bool = False
    unit_wells: Dict[str, List[str]] = field(default_factory=dict)  # PMOS name -> well per unit        # substrate reaches a device/tap: sub! is a pin when nested


def _is_dummy(m: Mos) -> bool:
    return m.name.upper().startswith("DUM") or len({m.d, m.g, m.s}) == 1


def unit_order(mos: List[Mos]) -> Tuple[List[Tuple[Mos, int]], List[str]]:
    """Row order of all units: matched groups (same kind/size and same gate, or same source
    for pairs) are interleaved so that every member's centroid sits at the group centre
    (1-D common centroid); dummies go to the row ends."""
    notes = []
    dummies = [m for m in mos if _is_dummy(m)]
    rest = [m for m in mos if not _is_dummy(m)]
    groups: List[List[Mos]] = []
    byg: Dict[tuple, List[Mos]] = {}
    for m in rest:
        byg.setdefault((m.w, m.l, m.ng, m.g), []).append(m)
    singles = []
    for k, g in byg.items():
        (groups if len(g) > 1 else singles).append(g)
    bys: Dict[tuple, List[Mos]] = {}
    for (m,) in singles:
        bys.setdefault((m.w, m.l, m.ng, m.s, m.m), []).append(m)
    for g in bys.values():
        groups.append(g)
    # keep the netlist order of first appearance
    pos = {m.name: i for i, m in enumerate(mos)}
    groups.sort(key=lambda g: min(pos[m.name] for m in g))
    out: List[Tuple[Mos, int]] = []
    left = [(m, i) for m in dummies[: (len(dummies) + 1) // 2] for i in range(m.m)]
    right = [(m, i) for m in dummies[(len(dummies) + 1) // 2:] for i in range(m.m)]
    out += left
    for g in groups:
        if len(g) == 1:
            out += [(g[0], i) for i in range(g[0].m)]
            continue
        tot = sum(m.m for m in g)
        seq = []
        for m in g:
            for k in range(m.m):
                seq.append(((k + 0.5) * tot / m.m, -m.m, m.name, k, m))
        seq.sort(key=lambda t: t[:3])
        out += [(t[4], t[3]) for t in seq]
        notes.append("interleaved " + "/".join(f"{m.name}x{m.m}" for m in g) + ": "
                     + "".join(chr(65 + g.index(t[4])) for t in seq[:60])
                     + ("..." if len(seq) > 60 else ""))
    out += right
    return out, notes


def measure_res_l(ly: db.Layout, cell: db.Cell) -> int:
    """Length (nm) of a poly resistor PCell as the kit LVS extractor computes it."""
    def reg(name):
        li = ly.find_layer(*{"PolyRes": (128, 0), "GatPoly": (5, 0), "SalBlock": (28, 0)}[name])
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    body = reg("PolyRes") & reg("SalBlock")
    ports = reg("GatPoly").interacting(body) - body
    width_edges = body.edges() & ports.edges()
    w = width_edges.each().__next__().length()
    length_edges = body.edges().interacting(width_edges) - width_edges
    length = min(e.length() for e in length_edges.each())   # the kit takes the min
    return length + w        # our meanders always have bends


class LeafBuilder:
    def __init__(self, ly: db.Layout, name: str, ports, elements, vdd="VDD", vss="VSS",
                 max_row_um: Optional[float] = None, classes: Optional[Dict[str, str]] = None,
                 group_switching: bool = False):
        load_pcells()
        self.cls = dict(classes or {})          # net -> 's' | 'q' | 'w' (netclass.py)
        self.ly = ly
        self.top = ly.create_cell(name)
        self.name = name
        self.ports = list(ports)
        self.mos = [e for e in elements if isinstance(e, Mos)]
        self.caps = [e for e in elements if isinstance(e, Cmim)]
        self.res = [e for e in elements if isinstance(e, Res)]
        self.vdd, self.vss = vdd, vss
        self.li = {k: ly.layer(*v) for k, v in L.items()}
        self.geo = Geometry(name)
        self.max_row_um = max_row_um
        # an analog cell (one that names sensitive local nets, netclass.py) keeps its
        # switching nets' channel tracks together above a shield track
        self.group_switching = group_switching
        self._pc = {}
        self._geo_cache = {}
        for m in self.mos:
            want = vss if m.kind == "n" else vdd
            if m.b != want:
                raise ValueError(f"{name}/{m.name}: {m.kind}mos bulk {m.b} must be {want} "
                                 "(one substrate, one NWell per band)")

    # ---------------- primitives ----------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, kind, x, y):
        h = V // 2
        self.box(kind, x - h, y - h, x + h, y + h)

    def via1(self, x, y, m1pad=True, m2pad=False):
        self.via("Via1", x, y)
        if m1pad:
            self.box("Metal1", x - VPAD_W // 2, y - VPAD_H // 2, x + VPAD_W // 2, y + VPAD_H // 2)
        if m2pad:
            self.box("Metal2", x - 200, y - 200, x + 200, y + 200)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pc:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise RuntimeError(f"PCell {name} {params} failed (technology set?)")
            self._pc[key] = c
        return self._pc[key]

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def tap_rail(self, kind, x0, y0, length, tie, well):
        length = (length // 10) * 10
        c = self.pcell(kind, {"w": fmt_um(TAP_W / 1000), "l": fmt_um(length / 1000)})
        self.place(c, db.Trans(db.Trans.R90, db.Vector(x0 + length, y0)))
        self.geo.has_sub = True
        self.geo.taps.append((kind, tie, well, TAP_W * length * 1e-6, 2 * (TAP_W + length) * 1e-3))
        self.box("Metal1", x0 + 110, y0 + 140, x0 + length - 110, y0 + 640)
        return y0 + 390

    # ---------------- planning ----------------
    def make_items(self):
        self.arrays, rest = plan_arrays(self.mos, {"n": self.vss, "p": self.vdd})
        self.geo.matching += [a.notes for a in self.arrays]
        order, notes = unit_order(rest)
        self.geo.matching += notes
        items = {"n": [], "p": []}
        for m, i in order:
            it = Item(m, i, m.kind)
            it.cell = self.pcell(m.kind + "mos", {"model": m.model, "w": fmt_um(m.w * m.ng),
                                                  "l": fmt_um(m.l), "ng": str(m.ng)})
            self._measure(it)
            items[m.kind].append(it)
        ritems = []
        for r in self.res:
            it = Item(r, 0, "r")
            nseg = max(2, math.ceil(r.l / RES_SEG))
            it.bends = nseg - 1
            if it.bends % 2 == 0:
                it.bends += 1          # odd bends: both heads at the bottom
            self.geo.res_bends[r.name] = it.bends
            ritems.append(it)
        return items, ritems

    def split_bands(self, items, ritems) -> List[Band]:
        def width(lst):
            return sum(i.width + UNIT_GAP + GATE_DX for i in lst)
        Ln, Lp = width(items["n"]), width(items["p"])
        Lmax = max(Ln, Lp)
        wmax = max([i.width + UNIT_GAP + GATE_DX for k in items for i in items[k]] + [1])
        hb = 9000 + max([i.wf for i in items["n"]] + [0]) + max([i.wf for i in items["p"]] + [0])
        if self.max_row_um:
            wt = self.max_row_um * 1000
        elif self.arrays:
            wt = self._arr_w
        else:
            wt = max(60000, math.sqrt(Lmax * hb) * 1.3)
        wt = max(wt, wmax)
        nb = max(1, math.ceil(Ln / wt), math.ceil(Lp / wt)) if Lmax else 0

        def chunks(lst, nb):
            out = [[] for _ in range(nb)]
            tot = width(lst)
            acc = 0
            for it in lst:
                k = min(nb - 1, int(acc * nb / tot)) if tot else 0
                out[k].append(it)
                acc += it.width + UNIT_GAP + GATE_DX
            return out
        bands = []
        if nb:
            cn, cp = chunks(items["n"], nb), chunks(items["p"], nb)
            bands = [Band(cn[k], cp[k]) for k in range(nb)]
        if ritems:
            bands.append(Band(ritems, [], res=True))
        return bands

    # ---------------- build ----------------
    def build(self) -> Geometry:
        items, ritems = self.make_items()
        # the largest array is about square; the others and the MOS rows take its width
        self.arrays.sort(key=lambda a: -len(a.pairs) * a.l)
        w0 = 0
        if len(self.arrays) > 1 or (self.arrays and (items["n"] or items["p"])):
            # several blocks stacked: the common width from their total area (about square)
            tot = 0
            for a in self.arrays:
                self._array_x(a)
                tot += (a.right - a.x0) * len(a.rows) * self._arr_py
            tot += sum((i.width + UNIT_GAP + GATE_DX) * (i.wf + 4000) for k in items for i in items[k])
            w0 = int(math.sqrt(tot) * 1.1)
            if self.max_row_um:
                w0 = int(self.max_row_um * 1000)
        for a in self.arrays:
            self._array_x(a, (self.arrays[0].right - self.arrays[0].x0 if a is not self.arrays[0]
                              else w0))
        if self.arrays:
            self._arr_w = self.arrays[0].right - X0
        bands = self.split_bands(items, ritems)
        vss, vdd = self.vss, self.vdd
        # x placement
        for b in bands:
            for row in (b.n, b.p):
                x = X0
                for it in row:
                    if it.kind == "r":
                        self._res_geom(it)
                    it.x = x
                    x += it.width + (RES_GAP if it.kind == "r" else UNIT_GAP)
        row_right = max([it.x + it.width for b in bands for it in b.n + b.p] + [X0]
                        + [a.right for a in self.arrays])
        # channels: (band index, 'A'|'C') -> net -> [(x, item, kind)]
        term: Dict[tuple, Dict[str, list]] = {}
        for bi, b in enumerate(bands):
            for ch, row in (("A", b.n), ("C", b.p)):
                d = term.setdefault((bi, ch), {})
                for it in row:
                    for net, xc, k in it.terminals():
                        d.setdefault(net, []).append((xc, it, k))
        for ai, a in enumerate(self.arrays):
            d = term.setdefault((("a", ai), "X"), {})
            d.setdefault(a.gate, []).append((a.xg, None, "g"))
            for (c, net), bx in a.bus_x.items():
                d.setdefault(net, []).append((bx, None, "bus"))
        rail_of = {"A": vss, "C": vdd, "X": None}
        track_nets = {key: [n for n in d if n != rail_of[key[1]]] for key, d in term.items()}
        cap_nets = []
        for c in self.caps:
            for n in (c.n, c.p):
                if n not in cap_nets:
                    cap_nets.append(n)
        # rails present
        n_ptap = len(bands) + sum(2 for a in self.arrays if a.kind == "n")
        n_ntap = sum(1 for b in bands if b.p) + sum(2 for a in self.arrays if a.kind == "p")
        chan_count: Dict[str, int] = {}
        for key, nets in track_nets.items():
            for n in nets:
                chan_count[n] = chan_count.get(n, 0) + 1
        all_nets = []
        for n in list(self.ports) + [n for d in term.values() for n in d] + cap_nets:
            if n not in all_nets:
                all_nets.append(n)
        spine_nets = []
        for n in all_nets:
            rails = (n_ptap if n == vss else 0) + (n_ntap if n == vdd else 0)
            k = chan_count.get(n, 0) + rails + (1 if n in cap_nets and (self.mos or self.res) else 0)
            if n in self.ports or k > 1:
                spine_nets.append(n)
        spine_nets = self._shield_order(spine_nets)
        spine_x = self._spine_slots(spine_nets, row_right)
        spine_nets = [n for n in spine_nets if n is not None]
        flank = self._flanks(spine_x)
        cap_x0 = X0
        right = max(row_right, max(spine_x.values(), default=0)) + 700

        # left-edge tracks per channel
        spans, trk, ntrk = {}, {}, {}
        shield_q = next((n for n in (vss, vdd) if n in spine_x), None)
        for key in term:
            spans[key], trk[key] = {}, {}
            for n in track_nets[key]:
                xs = [t[0] for t in term[key][n]] + ([spine_x[n]] if n in spine_x else [])
                x1, x2 = min(xs) - TRK_END, max(xs) + TRK_END
                if x2 - x1 < TRK_MIN_LEN:
                    c = (x1 + x2) // 2
                    x1, x2 = c - TRK_MIN_LEN // 2, c + TRK_MIN_LEN // 2
                spans[key][n] = (x1, x2)
            sens = [n for n in spans[key] if self.cls.get(n) == "s" and n in flank]
            sw = [n for n in spans[key] if self.cls.get(n) == "w"] if self.group_switching else []
            ntrk[key] = self._left_edge(spans[key], trk[key], 0,
                                        [n for n in spans[key] if n not in sens and n not in sw])
            # sensitive nets: their own tracks above the others, each between two shield
            # tracks of a quiet net (the spine flanking its spine, Via2 there)
            k = ntrk[key]
            for j, n in enumerate(sorted(sens, key=lambda m: spine_x[m])):
                x1, x2 = spans[key][n]
                for side, t in ((0, k + 2 * j), (1, k + 2 * j + 2)):
                    sh = f"__shield_{t}"            # shared by two neighbouring nets
                    q = self._shield_net.get((key, sh), flank[n][side])
                    self._shield_net[(key, sh)] = q
                    old = spans[key].get(sh)
                    a = min(x1 - 500, spine_x[q] - TRK_END, old[0] if old else x1)
                    b = max(x2 + 500, spine_x[q] + TRK_END, old[1] if old else x2)
                    spans[key][sh] = (a, b)
                    trk[key][sh] = t
                trk[key][n] = k + 2 * j + 1
            if sens:
                ntrk[key] = k + 2 * len(sens) + 1
            if sw and shield_q is not None:
                # analog cell: its switching nets on tracks of their own above one shield
                # track (quiet, tied to its spine) that spans them all
                k, sh = ntrk[key], "__shield_sw"
                a = min(min(spans[key][n][0] for n in sw), spine_x[shield_q] - TRK_END)
                b = max(max(spans[key][n][1] for n in sw), spine_x[shield_q] + TRK_END)
                spans[key][sh], trk[key][sh] = (a - 500, b + 500), k
                self._shield_net[(key, sh)] = shield_q
                ntrk[key] = self._left_edge(spans[key], trk[key], k + 1, sw)
            elif sw:
                ntrk[key] = self._left_edge(spans[key], trk[key], ntrk[key], sw)

        # ---- y floorplan ----
        ytrk: Dict[tuple, List[int]] = {}
        rails: Dict[str, List[int]] = {vss: [], vdd: []}
        y = 0
        for bi, b in enumerate(bands):
            b.y0 = y
            rails[vss].append(self.tap_rail("ptap1", 0, y, right, vss, self.geo.sub_net))
            yA0 = y + 1200
            na = max(ntrk.get((bi, "A"), 0), 1)
            ytrk[(bi, "A")] = [yA0 + i * TRK_PITCH for i in range(na)]
            yAtop = ytrk[(bi, "A")][-1]
            if b.res:
                yr = yAtop + 145 + 500 + 630
                for it in b.n:
                    it.y = yr
                    self.place(self._res_cell(it), db.Trans(db.Vector(it.x, it.y)))
                top_y = max(it.y + it.height for it in b.n)
                self._draw_columns(b.n, "A", ytrk[(bi, "A")], trk[(bi, "A")], rails[vss][-1],
                                   vss, down=True)
                y = top_y + 800 + BAND_GAP
                continue
            yN = yAtop + 145 + 300 + STRAP_GAP + STRAP_H + 200
            wn = max([it.wf for it in b.n] + [0])
            for it in b.n:
                it.y = yN
            yNtop = yN + wn
            if b.p:
                yP = yNtop + 1400 if b.n else yAtop + 145 + 300 + 1400
                for it in b.p:
                    it.y = yP
                ypt = yP + max(it.wf for it in b.p)
                yC0 = ypt + STRAP_GAP + STRAP_H + 300 + 145
                nc = max(ntrk.get((bi, "C"), 0), 1)
                ytrk[(bi, "C")] = [yC0 + i * TRK_PITCH for i in range(nc)]
                y_ntap = ytrk[(bi, "C")][-1] + 145 + 300 + 300
                nwb = sum(1 for bb in bands if bb.p)
                well = self.geo.well_net if nwb == 1 else f"{self.geo.well_net}{bi}"
                for it in b.p:       # each band's NWell is its own net (tied by its ntap1)
                    self.geo.unit_wells.setdefault(it.dev.name, []).append(well)
                rails[vdd].append(self.tap_rail("ntap1", 0, y_ntap, right, vdd, well))
                self.box("NWell", -240, yP - 600, right + 240, y_ntap + TAP_W + 240)
                y = y_ntap + TAP_W + 240 + BAND_GAP
            else:
                y = yNtop + STRAP_GAP + 800 + BAND_GAP
            for r in ("n", "p"):
                for it in getattr(b, r):
                    m = it.dev
                    self.place(it.cell, db.Trans(db.Vector(it.x, it.y)))
                    self._gate(it, r)
            if b.p:
                up = b.p
                self.box("pSD", up[0].x - 180, min(u.y for u in up) - 300,
                         max(u.x + u.width for u in up) + 180, max(u.y + u.wf for u in up) + 300)
            self._draw_columns(b.n, "A", ytrk.get((bi, "A")), trk.get((bi, "A"), {}),
                               rails[vss][-1], vss, down=True)
            if b.p:
                self._draw_columns(b.p, "C", ytrk[(bi, "C")], trk[(bi, "C")], rails[vdd][-1],
                                   vdd, down=False)
        for ai, a in enumerate(self.arrays):
            key = (("a", ai), "X")
            ytrk[key] = [y + 600 + i * TRK_PITCH for i in range(max(ntrk.get(key, 0), 1))]
            y = self._array_draw(a, ai, ytrk[key], trk[key], right, rails)
            y += BAND_GAP
        y_top_bands = y - BAND_GAP if (bands or self.arrays) else 0

        # tracks
        shield_ys: Dict[str, List[int]] = {}
        named = set()
        for key, sp in spans.items():
            for n, (x1, x2) in sp.items():
                yy = ytrk[key][trk[key][n]]
                self.box("Metal2", x1, yy - TRK_W // 2, x2, yy + TRK_W // 2)
                if (key, n) in self._shield_net:
                    shield_ys.setdefault(self._shield_net[(key, n)], []).append(yy)
                elif self.group_switching and self.cls.get(n) == "s" and n not in self.ports \
                        and n not in named:
                    # name the cell's own sensitive nets: symmetric pairs (o17/o18 of ca)
                    # are ambiguous to the LVS compare, which then uses net names
                    named.add(n)
                    self.top.shapes(self.li["Metal2.text"]).insert(
                        db.Text(n, db.Trans(db.Vector((x1 + x2) // 2, yy))))

        # ---- caps ----
        ktrack = {}
        if self.caps:
            yk0 = y_top_bands + 1500 if (bands or self.arrays) else 0
            for i, n in enumerate(cap_nets):
                ktrack[n] = yk0 + i * K_PITCH
            ycap = yk0 + (len(cap_nets) - 1) * K_PITCH + 2600 + 600
            self._caps(cap_x0, ycap, ktrack, spine_x)

        # ---- spines ----
        ybot = -PIN_DROP
        spine_ys: Dict[str, Tuple[int, int]] = {}
        for n, xs in spine_x.items():
            ys = []
            for key in trk:
                if n in trk[key]:
                    yy = ytrk[key][trk[key][n]]
                    self.via("Via2", xs, yy)
                    ys.append(yy)
            for ry in rails.get(n, []):
                self.via1(xs, ry, m1pad=False, m2pad=True)
                self.via("Via2", xs, ry)
                ys.append(ry)
            if n in ktrack:
                self.via("Via3", xs, ktrack[n])
                ys.append(ktrack[n])
            for yy in shield_ys.get(n, []):
                self.via("Via2", xs, yy)
                ys.append(yy)
            if n in self.ports:
                ys.append(ybot + 150)
            if not ys:
                continue
            spine_ys[n] = (min(ys) - 150, max(ys) + 150)
        for n, (q1, q2) in flank.items():   # a sensitive spine's quiet flanks cover its length
            for q in (q1, q2):
                if q in spine_ys and n in spine_ys:
                    spine_ys[q] = (min(spine_ys[q][0], spine_ys[n][0] - 1000),
                                   max(spine_ys[q][1], spine_ys[n][1] + 1000))
        for n, (y1, y2) in spine_ys.items():
            xs = spine_x[n]
            self.box("Metal3", xs - SPINE_W // 2, y1, xs + SPINE_W // 2, y2)
        self.finish(right, ybot, spine_x)
        return self.geo

    # ---------------- pieces ----------------
    @staticmethod
    def _left_edge(spans, trk, first: int, nets) -> int:
        """Left-edge track assignment of `nets` from track `first` up; returns the next free
        track index."""
        ends: List[int] = []
        for n in sorted(nets, key=lambda k: spans[k][0]):
            x1, x2 = spans[n]
            for i, e in enumerate(ends):
                if x1 >= e + 400:
                    ends[i] = x2
                    trk[n] = first + i
                    break
            else:
                ends.append(x2)
                trk[n] = first + len(ends) - 1
        return first + len(ends)

    def _shield_order(self, nets):
        """Spine order (right to left): every sensitive spine between two quiet ones
        (q s q s q ...), then the other quiet spines, then the rest; with too few quiet
        spines a sensitive one gets empty slots instead."""
        self._shield_net: Dict[tuple, str] = {}   # (channel, shield track) -> quiet net
        sens = [n for n in nets if self.cls.get(n) == "s"]
        if not sens:
            return list(nets)
        quiet = [n for n in nets if self.cls.get(n, "q") == "q" and n not in sens]
        # supplies first: they are the widest-spanning shields
        quiet.sort(key=lambda n: (n not in (self.vss, self.vdd), nets.index(n)))
        out: List[Optional[str]] = []
        for n in sens:
            out.append(quiet.pop(0) if quiet else None)
            out.append(n)
        out.append(quiet.pop(0) if quiet else None)
        return out + quiet + [n for n in nets if n not in out]

    def _flanks(self, spine_x) -> Dict[str, Tuple[str, str]]:
        """Sensitive net -> (left, right) neighbouring spines when both are quiet."""
        order = sorted(spine_x, key=lambda n: spine_x[n])
        out = {}
        for i, n in enumerate(order):
            if self.cls.get(n) != "s" or i == 0 or i == len(order) - 1:
                continue
            a, b = order[i - 1], order[i + 1]
            if self.cls.get(a, "q") == "q" and self.cls.get(b, "q") == "q" \
                    and spine_x[b] - spine_x[n] <= SPINE_PITCH and spine_x[n] - spine_x[a] <= SPINE_PITCH:
                out[n] = (a, b)
        return out

    def _spine_slots(self, nets, row_right) -> Dict[str, int]:
        """x of each Metal3 spine: over the rows from their right end leftwards (the rows use
        Metal1/Metal2 only; over a unit array the spines keep clear of its Metal3 jogs and bus
        drops), the rest right of the rows."""
        forb = []
        for a in self.arrays:
            for (c, net), bx in a.bus_x.items():
                forb.append((a.col_x[c] - 150 - SPINE_CLEAR, bx + 150 + SPINE_CLEAR))
        out: Dict[str, int] = {}
        x = row_right - 300 - SPINE_W // 2
        k = 0
        for n in nets:
            if n is None:                   # an empty slot
                if x >= X0 + 400:
                    x -= SPINE_PITCH
                else:
                    k += 1
                continue
            while x >= X0 + 400 and any(a < x < b for a, b in forb):
                x -= 10
            if x >= X0 + 400:
                out[n] = x
                x -= SPINE_PITCH
            else:
                out[n] = row_right + 700 + k * SPINE_PITCH
                k += 1
        return out

    def _res_geom(self, it: Item):
        r = it.dev
        w = snap(r.w * 1000)
        nseg = it.bends + 1
        # the kit meander: segments at pitch w + ps (ps default 0.18 um)
        ps = 180 if r.model != "rhigh" else 180
        it.width = nseg * w + (nseg - 1) * ps + 400
        it.res_b_x = (nseg - 1) * (w + ps) + w // 2 if nseg > 1 else w // 2
        it.height = snap(r.l * 1000 / nseg) + 1500
        if nseg == 1:
            raise ValueError(f"{r.name}: resistor needs >= 2 segments (both heads at the bottom)")

    def _res_cell(self, it):
        """Meander PCell equivalent to the straight Subckt resistor.  The kit's rhigh/rppd
        model takes l per segment: leff = (b+1)*l + (2/kappa*(w-0.04u) + ps)*b.  The Subckt
        (b = 0) asks for leff = l, so each of the b+1 segments gets
        l_seg = (l - b*(2/kappa*weff + ps)) / (b+1) (weff per model, ps = 0.18u); the PCell length is then iterated until
        the kit LVS measurement of the drawing equals l_seg (CDL: l=l_seg b=b)."""
        r = it.dev
        kappa = 1.85                                      # resistors_mod.lib
        weff = r.w + {"rhigh": -0.04, "rppd": 0.006, "rsil": RSIL_DW}[r.model]
        lseg = (r.l - it.bends * (2 / kappa * weff + 0.18)) / (it.bends + 1)
        target = snap(lseg * 1000, 5)
        self.geo.res_lseg[r.name] = target
        lp, prev = target, None
        for _ in range(8):
            c = self.pcell(r.model, {"w": fmt_um(r.w), "l": fmt_um(lp / 1000), "b": str(it.bends)})
            got = measure_res_l(self.ly, c)
            if got == target:
                break
            slope = 1.0
            if prev and prev[0] != lp and prev[1] != got:
                slope = (got - prev[1]) / (lp - prev[0])
            prev = (lp, got)
            lp = snap(lp + (target - got) / slope, 5)
        else:
            raise RuntimeError(f"{r.name}: cannot match l={r.l} um with {it.bends} bends (got {got} nm)")
        it.height = c.bbox().top + 800
        return c

    def _measure(self, it: Item):
        """S/D columns, poly fingers and active extent of the PCell (narrow devices get
        dog-bone contact heads, so nothing is assumed about the drawing)."""
        key = it.cell.cell_index()
        if key not in self._geo_cache:
            c = it.cell
            def boxes(layer):
                li = self.ly.find_layer(*L[layer])
                return [p.bbox() for p in db.Region(c.begin_shapes_rec(li)).merged().each()]
            act = db.Box()
            for b in boxes("Activ"):
                act += b
            m1 = sorted(boxes("Metal1"), key=lambda b: b.left)
            fing = sorted(boxes("GatPoly"), key=lambda b: b.left)
            self._geo_cache[key] = (act.top, act.right, tuple(b.center().x for b in m1),
                                    tuple((b.left, b.right, b.bottom, b.top) for b in fing),
                                    (min(b.bottom for b in m1), max(b.top for b in m1)))
        it.wf, it.width, it.sd, it.fingers, it.m1 = self._geo_cache[key]

    # ---------------- unit arrays ----------------
    def _row_item(self, a: UnitArray, nf: int) -> Item:
        it = Item(None, 0, a.kind)
        if nf not in a.cells:
            a.cells[nf] = self.pcell(a.kind + "mos", {"model": a.members[0].model,
                                                      "w": fmt_um(a.w * nf), "l": fmt_um(a.l),
                                                      "ng": str(nf)})
        it.cell = a.cells[nf]
        self._measure(it)
        return it

    def _array_x(self, a: UnitArray, width: int = 0):
        probe = self._row_item(a, 2)
        px = (probe.sd[2] - probe.sd[0]) // 2
        fext = max(0, -min(f[2] for f in probe.fingers))
        self._arr_py = probe.wf + STRAP_GAP + STRAP_H + ROW_PITCH_MARGIN + fext
        # rows between tap rails: every row within LU_REACH of a rail (LU.a/LU.b: 20 um)
        a.rail_every = max(1, min(RAIL_EVERY, int(2 * LU_REACH // self._arr_py)))
        shape_rows(a, px, self._arr_py, width)
        a.x0 = X0 + GATE_DX + 400
        full = self._row_item(a, 2 * max(len(r) for r in a.rows))
        a.col_x = [a.x0 + x for x in full.sd]
        rail = self.vss if a.kind == "n" else self.vdd
        nets_at: Dict[int, List[str]] = {}
        for r in range(len(a.rows)):
            for c, net in enumerate(a.col_nets(r)):
                if c % 2 == 0 and net == rail:
                    continue            # source on the rail net: continuous Metal1 strip
                if net not in nets_at.setdefault(c, []):
                    nets_at[c].append(net)
        a.bus_x = {}
        for c, nets in nets_at.items():
            for i, net in enumerate(nets):
                bx = a.col_x[c] + BUS_OFF + i * BUS_PITCH
                if c + 1 < len(a.col_x) and bx + BUS_W // 2 + 210 > a.col_x[c + 1] - 200:
                    raise ValueError(f"{self.name}: {len(nets)} buses do not fit over a "
                                     f"{a.l} um gate ({a.notes})")
                a.bus_x[(c, net)] = bx
        a.right = max([a.x0 + full.width] + [bx + BUS_W for bx in a.bus_x.values()]) + 300

    def _array_draw(self, a: UnitArray, ai: int, ys, trk, right, rails) -> int:
        """Draw the block above its channel (track y `ys`); returns the top y."""
        rail = self.vss if a.kind == "n" else self.vdd
        tapk = "ptap1" if a.kind == "n" else "ntap1"
        well = self.geo.sub_net if a.kind == "n" else f"{self.geo.well_net}_a{ai}"
        a.well = well
        rx0 = a.xg + 300
        rail_len = right - rx0
        y = ys[-1] + 145 + 300 + 300
        yb = y
        rail_ys = []

        def put_rail(y):
            rail_ys.append(self.tap_rail(tapk, rx0, y, rail_len, rail, well))
            return y + TAP_W
        y = put_rail(y)
        rows = []
        for r, row in enumerate(a.rows):
            it = self._row_item(a, 2 * len(row))
            fext = max(0, -min(f[2] for f in it.fingers))
            it.x, it.y = a.x0, y + 400 + fext
            self.place(it.cell, db.Trans(db.Vector(it.x, it.y)))
            self._gate(it, "p")                           # strap above every row
            rows.append(it)
            if a.kind == "p":
                self.box("pSD", it.x - 180, it.y - 300, it.x + it.width + 180, it.y + it.wf + 300)
                for dev in row:
                    self.geo.unit_wells.setdefault(dev.name, []).extend([well, well])
            y = it.y + it.wf + STRAP_GAP + STRAP_H
            last = r == len(a.rows) - 1
            if last or (r + 1) % a.rail_every == 0:
                y = put_rail(y + 400)
            else:
                y = y + ROW_PITCH_MARGIN - 400     # next row adds 400 + fext
        ytop = y
        # jogs and buses
        bus_top: Dict[tuple, int] = {}
        for r, it in enumerate(rows):
            yv = it.y + it.wf // 2
            for c, net in enumerate(a.col_nets(r)):
                if (c, net) not in a.bus_x:
                    continue
                xc, bx = it.x + it.sd[c], a.bus_x[(c, net)]
                self.via1(xc, yv, m1pad=True, m2pad=True)
                self.via("Via2", xc, yv)
                self.box("Metal3", xc - 150, yv - 100, bx + 150, yv + 100)
                self.via("Via2", bx, yv)
                bus_top[(c, net)] = max(bus_top.get((c, net), yv), yv)
        for (c, net), bx in a.bus_x.items():
            yt = ys[trk[net]]
            self.box("Metal2", bx - BUS_W // 2, yb, bx + BUS_W // 2, bus_top[(c, net)] + 150)
            self.via("Via2", bx, yb + 150)
            self.box("Metal3", bx - 100, yt - 150, bx + 100, yb + 300)
            self.via("Via2", bx, yt)
        # source strips on the rail net
        for c, xc in enumerate(a.col_x):
            if c % 2 == 0 and a.source == rail:
                self.box("Metal1", xc - 80, rail_ys[0], xc + 80, rail_ys[-1])
        # gate column: all row contacts down to its channel track
        xg = a.xg
        ytop_c = rows[-1].y + rows[-1].wf + STRAP_GAP + STRAP_H // 2 + 80 + 60
        self.box("Metal1", xg - 80, ys[trk[a.gate]], xg + 80, ytop_c)
        self.via1(xg, ys[trk[a.gate]])
        if a.kind == "p":
            self.box("NWell", xg - 600, yb - 240, right + 240, ytop + 240)
        rails.setdefault(rail, []).extend(rail_ys)
        return ytop + 240

    def _gate(self, it: Item, r: str):
        down = r == "n"
        xg = it.x - GATE_DX
        x1 = xg - CONT // 2 - 70
        x2 = it.x + it.fingers[-1][1]
        if down:
            sy1, sy2 = it.y - STRAP_GAP - STRAP_H, it.y - STRAP_GAP
        else:
            sy1 = it.y + it.wf + STRAP_GAP
            sy2 = sy1 + STRAP_H
        self.box("GatPoly", x1, sy1, x2, sy2)
        for fx1, fx2, fy1, fy2 in it.fingers:      # join each finger end to the strap
            if down:
                self.box("GatPoly", it.x + fx1, sy2 - 10, it.x + fx2, it.y + fy1 + 10)
            else:
                self.box("GatPoly", it.x + fx1, it.y + fy2 - 10, it.x + fx2, sy1 + 10)
        cy = (sy1 + sy2) // 2
        self.box("Cont", xg - CONT // 2, cy - CONT // 2, xg + CONT // 2, cy + CONT // 2)

    def _draw_columns(self, row, ch, ys, trk, rail_y, rail_net, down):
        for it in row:
            for net, xc, k in it.terminals():
                if net == rail_net:
                    end = rail_y
                else:
                    end = ys[trk[net]]
                    self.via1(xc, end)
                if k == "g":
                    start = (it.y - STRAP_GAP - STRAP_H // 2 + 130) if down else \
                        (it.y + it.wf + STRAP_GAP + STRAP_H // 2 - 130)
                elif k == "r":
                    start = it.y - 280
                else:
                    start = it.y + it.m1[0] + 10 if down else it.y + it.m1[1] - 10
                self.box("Metal1", xc - 80, start, xc + 80, end)

    def _caps(self, x, ycap, ktrack, spine_x):
        """Row of cmim; each cap gets a bottom-plate Metal5 stub (left) and a top-plate
        TopMetal1 strip -> TopVia1 -> Metal5 stub (right), both landing with Via4 on the
        net's Metal4 track in the cap channel."""
        kx = {n: [] for n in ktrack}
        for c in self.caps:
            for u in range(c.m):
                w, l = snap(c.w * 1000), snap(c.l * 1000)
                pc = self.pcell("cmim", {"w": fmt_um(c.w), "l": fmt_um(c.l)})
                self.place(pc, db.Trans(db.Vector(x, ycap)))
                tm = pc.bbox_per_layer(self.li["TopMetal1"])
                # bottom plate: Metal5 stub from the plate (Metal5 is MIM + 0.6) down;
                # on small caps (side < 1.5 um) shifted left to keep M5.b from the top-plate island
                xn = min(x - 300, x + tm.right - 820 - 500 - 210 - 200)
                yn = ktrack[c.n]
                self.box("Metal5", xn - 200, yn - 300, xn + 200, ycap - 500)
                self.via("Via4", xn, yn)
                kx[c.n].append(xn)
                # top plate: TopMetal1 strip out of the plate, TopVia1 on a Metal5 island
                xp2 = x + tm.right
                xp1 = xp2 - 1640
                xpc = (xp1 + xp2) // 2
                ytv = ycap - 600 - 400 - 1000          # TopVia1 centre, below the M5 plate
                self.box("TopMetal1", xp1, ytv - 820, xp2, ycap + 1500)
                self.box("TopVia1", xpc - 210, ytv - 210, xpc + 210, ytv + 210)
                yp = ktrack[c.p]
                self.box("Metal5", xpc - 500, min(yp - 300, ytv - 500), xpc + 500, ytv + 500)
                self.via("Via4", xpc, yp)
                kx[c.p].append(xpc)
                x += w + CAP_GAP
        for n, yk in ktrack.items():
            xs = kx[n] + ([spine_x[n]] if n in spine_x else [])
            self.box("Metal4", min(xs) - 400, yk - K_W // 2, max(xs) + 400, yk + K_W // 2)
        self._cap_right = x - CAP_GAP

    def finish(self, right, ybot, spine_x):
        for n in self.ports:
            if n not in spine_x:
                raise ValueError(f"{self.name}: port {n} not connected to any device")
            xs = spine_x[n]
            b = db.Box(xs - SPINE_W // 2, ybot, xs + SPINE_W // 2, ybot + PIN_LEN)
            self.top.shapes(self.li["Metal3.pin"]).insert(b)
            self.top.shapes(self.li["Metal3.text"]).insert(db.Text(n, db.Trans(xs, ybot + 300)))
            self.geo.pins[n] = b
        bb = self.top.bbox()
        bb = db.Box((bb.left // 10) * 10 - 300, ybot, (bb.right // 10) * 10 + 300,
                    (bb.top // 10) * 10 + 300)
        self.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
        self.geo.bbox = bb

