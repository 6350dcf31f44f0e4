"""Net classes for coupling-aware routing, from the top cell's net names down the hierarchy.

    's' sensitive  : high-impedance analog nodes (integrator, current-amplifier inputs, ramp)
    'q' quiet      : supplies, bias lines, trim bits, any other named top net: static, a fine
                     neighbour (shield) for a sensitive net
    'w' switching  : clocks, pulses, comparator output, and every net local to a cell below the
                     top that no top net reaches (gate internals, switch nodes): aggressors

A local net takes the class of the parent net it connects to (sensitive wins over switching,
switching over quiet); rails are quiet.  Routing keeps sensitive wires next to quiet ones or
alone, never next to switching ones (`hier.py`, `leaf.py`).
"""
from __future__ import annotations

from typing import Dict

SENSITIVE = ("IN1", "IN2", "IN1I", "VC1", "VC2", "VS")
SWITCHING = ("CK", "CKB", "CKR", "CKRB", "C1", "C1B", "CH", "CHB", "P", "PB", "CMPO", "KICK")
_RANK = {"s": 2, "w": 1, "q": 0}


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
            merge(name, n, "s" if n in SENSITIVE else "w" if n in SWITCHING else "q")
        todo.append(name)
    while todo:                     # parents before children; re-visit a child when it changes
        name = todo.pop(0)
        s = lib[name]
        mine = cls.setdefault(name, {})
        for n in _local_nets(s):
            if n not in mine:
                mine[n] = "q" if n in rails else "w"
        for i in s.instances():
            ch = lib[i.cell]
            changed = False
            for p, n in zip(ch.ports, i.nets):
                changed |= merge(i.cell, p, "q" if p in rails else mine.get(n, "w"))
            if changed or i.cell not in todo:
                todo.append(i.cell)
    for name in lib:
        cls.setdefault(name, {})
    return cls
