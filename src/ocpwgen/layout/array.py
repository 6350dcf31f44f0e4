"""Unit arrays: many unit devices of one kind, W, L, gate and source as rows of multi-finger
PCells with shared diffusion (a compact 2-D block inside a leaf cell).

    top rail (ntap1 for PMOS / ptap1 for NMOS; more rails every RAIL_EVERY rows, LU.a/b)
    row R-1 : one PCell with ng = F fingers; columns S D S D ... S; strap above, gate contact left
    ...
    row 0
    bottom rail
    channel : Metal2 tracks (one per net), below the block

Every drain column holds the two fingers on either side of it, so a device contributes its
units in pairs (an odd unit left over goes to the ordinary rows).  The pair sequence is the
1-D common-centroid interleave of all members, laid into the rows as a snake, which spreads each
member uniformly over the block (centroids near the block centre in x and y).

Source columns on the rail net are continuous Metal1 strips from rail to rail.  Every other
column lands with Via1/Via2 on a short Metal3 jog that runs right, over the gate of the finger
next to it, to a vertical Metal2 bus of its net; the buses of one column position run over
that finger's gate through the whole block and drop (Via2, Metal3) onto the channel tracks.
The gate contacts of all rows share one vertical Metal1 column left of the rows.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from typing import Dict, List, Tuple

from ..circuit import Mos

ARRAY_MIN = 16         # fingers (units) needed to make an array
ROW_PITCH_MARGIN = 420
RAIL_EVERY = 24        # at most this many rows between tap rails (fewer if LU.a/LU.b need it)
BUS_W, BUS_PITCH, BUS_OFF = 200, 500, 700


@dataclass
class UnitArray:
    kind: str
    w: float
    l: float
    gate: str
    source: str
    members: List[Mos]
    pairs: List[Mos] = field(default_factory=list)          # pair sequence (1-D interleave)
    rows: List[List[Mos]] = field(default_factory=list)     # per row: device per drain column
    x0: int = 0                                             # PCell origin x of every row
    cells: Dict[int, object] = field(default_factory=dict)  # fingers -> PCell
    col_x: List[int] = field(default_factory=list)          # column centres (full row), abs x
    bus_x: Dict[Tuple[int, str], int] = field(default_factory=dict)
    right: int = 0
    well: str = ""
    notes: str = ""
    rail_every: int = RAIL_EVERY                            # rows between tap rails

    @property
    def xg(self):
        from .leaf import GATE_DX
        return self.x0 - GATE_DX

    def col_nets(self, r: int) -> List[str]:
        out = []
        for dev in self.rows[r]:
            out += [self.source, dev.d]
        return out + [self.source]


def plan_arrays(mos: List[Mos], rail_of: Dict[str, str]) -> Tuple[List[UnitArray], List[Mos]]:
    """Split `mos` into unit arrays and the rest (odd units left over keep their name)."""
    from .leaf import _is_dummy
    groups: Dict[tuple, List[Mos]] = {}
    for m in mos:
        if (m.ng == 1 and not _is_dummy(m) and m.l >= 4 and m.g != rail_of[m.kind]
                and m.d != rail_of[m.kind]):
            groups.setdefault((m.kind, m.w, m.l, m.g, m.s), []).append(m)
    arrays, used = [], {}
    for (kind, w, l, g, s), mem in groups.items():
        npairs = sum(m.m // 2 for m in mem)
        if 2 * npairs < ARRAY_MIN:
            continue
        a = UnitArray(kind, w, l, g, s, [m for m in mem if m.m >= 2])
        tot = npairs
        seq = []
        for m in a.members:
            c = m.m // 2
            for k in range(c):
                seq.append(((k + 0.5) * tot / c, -c, m.name, m))
        seq.sort(key=lambda t: t[:3])
        a.pairs = [t[3] for t in seq]
        a.notes = ("array " + "/".join(f"{m.name}x{m.m // 2 * 2}" for m in a.members)
                   + f" ({kind}mos {w}/{l}, gate {g})")
        for m in a.members:
            used[m.name] = m.m % 2
        arrays.append(a)
    rest = []
    for m in mos:
        if m.name in used:
            if used[m.name]:
                rest.append(replace(m, m=used[m.name]))
        else:
            rest.append(m)
    return arrays, rest


def shape_rows(a: UnitArray, px: int, py: int, width: int = 0):
    """Rows of about equal width and height (snake order of the pair sequence), or rows
    about `width` (nm) wide when given (the smaller arrays take the width of the largest)."""
    P = len(a.pairs)
    if width:
        ppr = max(1, min(P, int(width // (2 * px))))
    else:
        R = max(1, round(math.sqrt(2 * P * px / py)))
        ppr = math.ceil(P / R)
    R = math.ceil(P / ppr)
    a.rows = []
    for r in range(R):
        row = a.pairs[r * ppr:(r + 1) * ppr]
        a.rows.append(row if r % 2 == 0 else row[::-1])
