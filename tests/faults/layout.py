"""Deliberate test bugs in layouts, for the DRC and LVS gates to catch: a Metal1 gap and a MIM
gap below the kit's spacing rule (DRC), one device's W or L changed (LVS), a net opened, two
nets shorted and two pin labels swapped (LVS). Each works on a copy and returns its path (or,
for missize, a changed Subckt to draw and compare against the original CDL); none touches
the product or its sources, and nothing under src/ can apply one.

Gap sizes are on the kit's manufacturing grid (kit_grid_um); the rule values a test sets
them around come from the kit's DRC deck (kit_rule_um), not from numbers typed here."""
from __future__ import annotations

import dataclasses
import os

import klayout.db as db

from ocpwgen.circuit import Mos, Cmim, Subckt
from ocpwgen.layout.kit import L, kit_grid_um, kit_rule_um

def _gap_dbu(ly: db.Layout, gap_um: float) -> int:
    """gap_um in database units; it must be a whole number of kit grid steps."""
    g, step = gap_um / ly.dbu, kit_grid_um() / ly.dbu
    n = round(g / step)
    if n < 1 or abs(g - n * step) > 1e-6:
        raise ValueError(f"gap {gap_um} um is not a positive whole number of kit grid steps "
                         f"({kit_grid_um()} um)")
    return int(round(n * step))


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


# the Metal1 piece m1_gap adds: 0.40 x 0.30 um (M1.a width 0.16, M1.d area 0.09 met); it faces
# the cell over 0.30 um only, below the 1.0 um parallel run of M1.e/M1.f (wide-line spacing),
# so at the M1.b value the whole deck stays clean
_M1_PIECE_W, _M1_PIECE_H = 400, 300


def m1_gap(gds: str, out: str, cell: str, gap_um: float = 0.10) -> str:
    """Deliberate test bug (breaks DRC M1.b): add a Metal1 piece exactly gap_um right of the
    right-most Metal1 shape, level with the middle of its longest right edge (below M1.b:
    expect M1.b). gap_um: whole grid steps."""
    ly, top = _load(gds, cell)
    g = _gap_dbu(ly, gap_um)
    m1 = ly.layer(*L["Metal1"])
    reg = db.Region(top.begin_shapes_rec(m1)).merged()
    poly = max(reg.each(), key=lambda p: p.bbox().right)
    b = poly.bbox()
    e = max((e for e in poly.each_edge() if e.p1.x == e.p2.x == b.right), key=lambda e: abs(e.dy()))
    cy = ((e.p1.y + e.p2.y) // 20) * 10
    h = _M1_PIECE_H // 2
    top.shapes(m1).insert(db.Box(b.right + g, cy - h, b.right + g + _M1_PIECE_W, cy + h))
    ly.write(out)
    return out


def _slot_x(plate: db.Box, vias: db.Region, g: int, min_w: int, grid: int) -> int:
    """Left x of a g-wide slot across `plate`: in the gap between two via columns nearest the
    plate's middle that holds it (so each side keeps whole vias, MIM.h), each side at least
    min_w wide (MIM.a); if no gap holds it, at 3/4 of the plate (through vias)."""
    cols = []                                   # x-projection of the vias, merged
    for lo, hi in sorted((v.bbox().left, v.bbox().right) for v in vias.each()):
        if cols and lo <= cols[-1][1]:
            cols[-1][1] = max(cols[-1][1], hi)
        else:
            cols.append([lo, hi])
    mid = (plate.left + plate.right) // 2
    best = None
    for (_, r), (l, _) in zip(cols, cols[1:]):
        x = (r + l - g) // 2
        x -= x % grid
        if x < r:
            x += grid
        if x + g > l or x < plate.left + min_w or x + g > plate.right - min_w:
            continue
        d = abs((r + l) // 2 - mid)             # by the column gap, not the slot: the
        if best is None or d < best[0]:         # same gap for every slot width it holds
            best = (d, x)
    if best is not None:
        return best[1]
    x = plate.left + 3 * plate.width() // 4
    return x - x % grid


def mim_cut(gds: str, out: str, cell: str, gap_um: float = 0.40) -> str:
    """Deliberate test bug (breaks DRC MIM.b): cut a gap_um slot across the left-most MIM plate,
    leaving two MIM pieces exactly gap_um apart (below MIM.b: expect MIM.b). The slot runs
    between two columns of the plate's vias (Vmim/TopVia1) where it fits, so each piece keeps
    whole vias (MIM.h) and the TopMetal1 plate is left as it is. gap_um: whole grid steps.
    The copy is written without PCell context (the cmim cells are plain cells in it)."""
    ly, top = _load(gds, cell)
    g = _gap_dbu(ly, gap_um)
    mim = ly.layer(*L["MIM"])
    reg = db.Region(top.begin_shapes_rec(mim)).merged()
    if reg.is_empty():
        raise ValueError(f"{cell} has no MIM")
    b = min(reg.each(), key=lambda p: p.bbox().left).bbox()
    vias = db.Region()
    for ld in (L["TopVia1"], _LAYERS["Vmim"]):
        li = ly.find_layer(*ld)
        if li is not None:
            vias += db.Region(top.begin_shapes_rec(li))
    vias = vias.merged() & db.Region(b)
    grid = int(round(kit_grid_um() / ly.dbu))
    x = _slot_x(b, vias, g, int(round(kit_rule_um("MIM.a") / ly.dbu)), grid)
    slot = db.Region(db.Box(x, b.bottom - 10, x + g, b.top + 10))
    new = reg - slot
    # replace the MIM of the whole hierarchy by the cut, flat, in the top cell
    for ci in top.called_cells():
        ly.cell(ci).shapes(mim).clear()
    top.shapes(mim).clear()
    top.shapes(mim).insert(new)
    # no PCell context: a reader with the kit's SG13_dev library loaded would otherwise rebuild
    # the cmim cells, plate included, and undo the cut
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(out, opt)
    return out


def missize(sc: Subckt, device: str, factor: float = 1.5, dw_um: float | None = None,
            dl_um: float | None = None) -> Subckt:
    """Deliberate test bug (breaks LVS): a copy of `sc` with one MOS W (or cmim w) changed:
    scaled by `factor`, or, with dw_um, moved by dw_um (um, per finger of a MOS: the drawn W
    changes by ng x dw_um); or, with dl_um, one MOS L moved by dl_um. A move must be a whole
    number of kit grid steps. Draw it and compare with the original CDL."""
    for name, d in (("dw_um", dw_um), ("dl_um", dl_um)):
        if d is not None:
            n = round(d / kit_grid_um())
            if n == 0 or abs(d - n * kit_grid_um()) > 1e-9:
                raise ValueError(f"{name} {d} is not a non-zero whole number of kit grid steps "
                                 f"({kit_grid_um()} um)")
    els = []
    hit = False
    for e in sc.elements:
        if getattr(e, "name", None) == device and isinstance(e, (Mos, Cmim)):
            if dl_um is not None:
                if not isinstance(e, Mos):
                    raise ValueError(f"dl_um: {device} is not a MOS")
                e = dataclasses.replace(e, l=round(e.l + dl_um, 6))
            else:
                w = round(e.w + dw_um, 6) if dw_um is not None else round(e.w * factor, 3)
                e = dataclasses.replace(e, w=w)
            hit = True
        els.append(e)
    if not hit:
        raise KeyError(device)
    return dataclasses.replace(sc, elements=tuple(els))


# --- open net -----------------------------------------------------------------------------
# A connectivity walk over the copy (flat, from the named cell), then one group of vias (or
# contacts) removed whose loss splits the net into two pieces that each reach a device terminal.
# Layers beyond kit.L, from the kit's lvs/rule_decks (layers_definitions.lvs, sg13g2.lyp names);
# general_derivations.lvs: poly_con = GatPoly not (PolyRes or RES), so a resistor body joins
# nothing; cap_derivations.lvs: mim_via = (Vmim or TopVia1) and MIM joins the cmim top plate.
_LAYERS = {"PolyRes": (128, 0), "RES": (24, 0), "Vmim": (129, 0)}
# cut layer, lower conductors (first hit wins), upper conductor (general_connections.lvs,
# cap_connections.lvs)
_CUTS = (("Cont", ("sd", "poly"), "Metal1"), ("Via1", ("Metal1",), "Metal2"),
         ("Via2", ("Metal2",), "Metal3"), ("Via3", ("Metal3",), "Metal4"),
         ("Via4", ("Metal4",), "Metal5"), ("TopVia1", ("MIM", "Metal5"), "TopMetal1"),
         ("Vmim", ("MIM",), "TopMetal1"))
_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def _ld(name):
    return L.get(name) or _LAYERS[name]


class _Nodes:
    """Merged polygons of one conductor (flat, in the top cell), found by point."""

    def __init__(self, reg: db.Region, grid: int = 5000):
        self.polys = list(reg.merged().each())
        self.grid, self.bins = grid, {}
        for i, p in enumerate(self.polys):
            b = p.bbox()
            for gx in range(b.left // grid, b.right // grid + 1):
                for gy in range(b.bottom // grid, b.top // grid + 1):
                    self.bins.setdefault((gx, gy), []).append(i)

    def at(self, pt: db.Point):
        for i in self.bins.get((pt.x // self.grid, pt.y // self.grid), ()):
            if self.polys[i].inside(pt):
                return i
        return None


def _net_graph(ly, top):
    """(nodes, edges, terminals). A node is (conductor, polygon index); an edge (lower node,
    upper node) holds its cuts as (layer, cells on the path from top, box in top). Terminals:
    diffusion pieces (S/D, taps), gate/resistor-head poly, cmim plates."""
    def rec(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*_ld(name))))
    regs = {m: rec(m) for m in _METALS + ("MIM",)}
    regs["sd"] = rec("Activ") - rec("GatPoly")
    regs["poly"] = rec("GatPoly") - rec("PolyRes") - rec("RES")
    nodes = {k: _Nodes(r) for k, r in regs.items()}
    edges = {}
    for cut, lows, up in _CUTS:
        it = top.begin_shapes_rec(ly.layer(*_ld(cut)))
        while not it.at_end():
            sh = it.shape()
            flat = sh.bbox().transformed(it.trans())
            c = flat.center()
            lo = next(((n, i) for n in lows if (i := nodes[n].at(c)) is not None), None)
            hi = nodes[up].at(c)
            if lo is not None and hi is not None:
                path = tuple(e.inst().cell_index for e in it.path())
                edges.setdefault((lo, (up, hi)), []).append((cut, path, flat))
            it.next()
    term = {(n, i) for n in ("sd", "poly", "MIM") for i in range(len(nodes[n].polys))}
    term |= {("Metal5", i) for i, p in enumerate(nodes["Metal5"].polys)   # cmim bottom plates
             if not regs["MIM"].interacting(db.Region(p)).is_empty()}
    return nodes, edges, term


def _bridges(adj, root, term):
    """Edges whose removal splits the component of `root`, as (edge, terminals on the far
    side, terminals on the root side): iterative Tarjan with terminal counts per subtree."""
    disc, low, sub, out = {root: 0}, {root: 0}, {root: int(root in term)}, []
    stack = [(root, None, iter(sorted(adj[root])))]
    while stack:
        u, via, it = stack[-1]
        for v, key in it:
            if key == via:
                continue
            if v in disc:
                low[u] = min(low[u], disc[v])
                continue
            disc[v] = low[v] = len(disc)
            sub[v] = int(v in term)
            stack.append((v, key, iter(sorted(adj[v]))))
            break
        else:
            stack.pop()
            if stack:
                p = stack[-1][0]
                low[p] = min(low[p], low[u])
                sub[p] += sub[u]
                if low[u] > disc[p]:
                    out.append((via, sub[u]))
    return [(k, s, sub[root] - s) for k, s in out], sub[root]


def _plan_open(ly, top, net):
    """The cut group to remove: it must leave device terminals on both sides; then vias before
    contacts, the shallowest cell, the most even split, the lowest-left position.
    Returns (cuts, (terminals on one side, on the other))."""
    nodes, edges, term = _net_graph(ly, top)
    starts = set()
    for m in _METALS:
        for s in top.shapes(ly.layer(*L[f"{m}.text"])).each():
            if s.is_text() and s.text.string == net:
                i = nodes[m].at(s.text.trans.disp)
                if i is not None:
                    starts.add((m, i))
    if not starts:
        raise ValueError(f"no pin label {net} on a conductor in {top.name}")
    adj = {}
    for a, b in edges:
        adj.setdefault(a, []).append((b, (a, b)))
        adj.setdefault(b, []).append((a, (a, b)))
    root = min(starts)
    adj.setdefault(root, [])
    bridges, n_term = _bridges(adj, root, term)
    cands = [(edges[k], s, t) for k, s, t in bridges if s and t]
    if not cands:
        raise ValueError(f"{net} of {top.name} reaches {n_term} device terminal(s) and no via or "
                         "contact group lies between two of them: an open could only float the pin")

    def rank(c):
        cuts, s, t = c
        return (any(x[0] == "Cont" for x in cuts), max(len(x[1]) for x in cuts), -min(s, t),
                min((x[2].left, x[2].bottom) for x in cuts))
    cuts, s, t = min(cands, key=rank)
    return cuts, (s, t)


def _flatten_cells(ly, top, cells):
    """Replace every placement of `cells` under `top` by its contents (one level, in path
    order), dropping the metal pin labels they bring along (child pin names are not nets of
    `top`; device texts such as the PCells' 63/0 markers stay)."""
    pins = [ly.layer(*L[f"{m}.text"]) for m in _METALS]
    tops = {c.cell_index() for c in ly.top_cells()}
    for ci in cells:
        for pi in sorted(set(top.called_cells()) | {top.cell_index()}):
            parent = ly.cell(pi)
            insts = [i for i in parent.each_inst() if i.cell_index == ci]
            if not insts:
                continue
            texts = {li: {s.text.to_s() for s in parent.shapes(li).each(db.Shapes.STexts)}
                     for li in pins}
            for i in insts:
                i.flatten(1)
            for li, keep in texts.items():
                sh = parent.shapes(li)
                for s in [s for s in sh.each(db.Shapes.STexts) if s.text.to_s() not in keep]:
                    sh.erase(s)
    for c in ly.top_cells():   # flattened cells left unplaced: drop them (and what only they use)
        if c.cell_index() not in tops:
            ly.prune_cell(c.cell_index(), -1)


def open_net(gds: str, out: str, cell: str, net: str) -> str:
    """Deliberate test bug (breaks LVS): open port `net` of `cell` between devices: walk its
    connectivity (diffusion, poly, Metal1..TopMetal1 and cmim plates joined by Cont,
    Via1..Via4, TopVia1, Vmim) from its pin label and remove one group of vias/contacts
    joining two conductors whose loss leaves device terminals on both sides, so the devices
    of the net end up on two nets (a lone floating pin is accepted by the LVS and is not an
    open). A cut inside a child cell is made after flattening every placement of the cells on
    its path into the copy (the LVS then flattens that schematic cell alike), so only `net`
    opens and the rest of the hierarchy stays. Raises ValueError if no such cut exists (a net
    with one device terminal)."""
    if os.path.abspath(out) == os.path.abspath(gds):
        raise ValueError("open_net writes a copy: out must differ from gds")
    ly, top = _load(gds, cell)
    cuts, _ = _plan_open(ly, top, net)
    levels = sorted({(k, ci) for x in cuts for k, ci in enumerate(x[1])})
    _flatten_cells(ly, top, list(dict.fromkeys(ci for _, ci in levels)))
    for layer, _, flat in cuts:
        sh = top.shapes(ly.layer(*_ld(layer)))
        sh.erase(next(s for s in sh.each_overlapping(flat) if s.bbox() == flat))
    ly.write(out)
    return out


def short_nets(gds: str, out: str, cell: str, net_a: str, net_b: str) -> str:
    """Deliberate test bug (breaks LVS): a Metal3 bar joining the pin stubs of two ports on the
    bottom edge."""
    ly, top = _load(gds, cell)
    a, b = _pin(ly, top, net_a), _pin(ly, top, net_b)
    top.shapes(ly.layer(*L["Metal3"])).insert(
        db.Box(min(a.x, b.x) - 100, a.y - 150, max(a.x, b.x) + 100, a.y + 150))
    ly.write(out)
    return out


def swap_labels(gds: str, out: str, cell: str, net_a: str, net_b: str) -> str:
    """Deliberate test bug (breaks LVS): exchange two pin labels (topology unchanged: only the
    pin-name check catches it)."""
    ly, top = _load(gds, cell)
    for s in top.shapes(ly.layer(*L["Metal3.text"])).each():
        t = s.text
        if t.string in (net_a, net_b):
            t.string = net_b if t.string == net_a else net_a
            s.text = t
    ly.write(out)
    return out
