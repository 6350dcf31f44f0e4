"""Net classes for coupling-aware routing, from the top cell's net names down the hierarchy.

    's' sensitive  : high-impedance analog nodes (integrator, current-amplifier inputs, ramp)
    'q' quiet      : supplies, bias lines, trim bits, any other named top net: static, a fine
                     neighbour (shield) for a sensitive net
    'b' bias       : bias and current lines between cells (top level only; quiet inside the
                     cells): Metal4 climbs keep clear of switching ones
    'w' switching  : clocks, pulses, comparator output, and every net local to a cell below the
                     top that no top net reaches (gate internals, switch nodes): aggressors

A local net takes the class of the parent net it connects to (sensitive wins over switching,
switching over quiet); rails are quiet. An analog cell names its high-impedance local nets
(`Subckt.sensitive`): those are sensitive and its other local nets (bias, cascode sources)
quiet, so that they can shield them.  Routing keeps sensitive wires next to quiet ones or
alone, never next to switching ones (`hier.py`, `leaf.py`).
"""
from __future__ import annotations

from typing import Dict

SENSITIVE = ("IN1", "IN2", "IN1I", "VC1", "VC2", "VS")
# bias and current lines between cells: quiet, but a clock edge on one shifts a mirror gate
# (P ran 0.3 um beside IBRG over 400 um of Metal4 climbs, 33 fF; in the bisection that group
# was not the cause of the post-layout offset, docs/extraction.md); at the top their Metal4
# climbs keep SH_BIAS from switching ones
BIAS = ("IBCA", "IBCMP", "IBRG", "IM1", "IM2", "I2ID", "I2DIB", "IOFF", "IKICK")
SWITCHING = ("CK", "CKB", "CKR", "CKRB", "C1", "C1B", "CH", "CHB", "P", "PB", "CMPO", "KICK")
_RANK = {"s": 3, "w": 2, "b": 1, "q": 0}


def _local_nets(sc):
    from ..circuit import Cmim, Inst, Mos
    out = []
    for e in sc.elements:
        if isinstance(e, Inst):
            ns = list(e.nets)
        elif isinstance(e, Mos):
            ns = [e.d, e.g, e.s, e.b]
        elif isinstance(e, Cmim):
            ns = [e.p, e.n]
        else:
            ns = [e.a, e.b]
        out += [n for n in ns if n not in out]
    return out


def net_classes(lib: Dict[str, object], rails=("VDD", "VSS")) -> Dict[str, Dict[str, str]]:
    """{cell: {local net: 's' | 'q' | 'w'}} for every cell of `lib` (name -> Subckt)."""
    used = {i.cell for s in lib.values() for i in s.instances()}
    cls: Dict[str, Dict[str, str]] = {}

    def merge(cell, net, c):
        d = cls.setdefault(cell, {})
        if net not in d or _RANK[c] > _RANK[d[net]]:
            d[net] = c
            return True
        return False

    todo = []
    for name, s in lib.items():
        if name in used:
            continue
        for n in list(s.ports) + _local_nets(s):
            merge(name, n, "s" if n in SENSITIVE else "w" if n in SWITCHING
                  else "b" if n in BIAS else "q")
        todo.append(name)
    for name, s in lib.items():     # a cell's own high-impedance nets (Subckt.sensitive)
        for n in s.sensitive:
            merge(name, n, "s")
    while todo:                     # parents before children; re-visit a child when it changes
        name = todo.pop(0)
        s = lib[name]
        mine = cls.setdefault(name, {})
        analog = bool(s.sensitive)
        for n in _local_nets(s):
            if n not in mine:
                mine[n] = "q" if n in rails or analog else "w"
        for i in s.instances():
            ch = lib[i.cell]
            changed = False
            for p, n in zip(ch.ports, i.nets):
                c = "q" if p in rails else mine.get(n, "w")
                changed |= merge(i.cell, p, "q" if c == "b" else c)   # 'b': top routing only
            if changed or i.cell not in todo:
                todo.append(i.cell)
    for name in lib:
        cls.setdefault(name, {})
    return cls
