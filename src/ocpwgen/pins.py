"""Direction and use of each cell port, as a designer reads the cells: what the LEF writer
gives every PIN and what the port-order gate (layout.ports) expects to find there.

Digital and bias lines that one cell drives and others read are OUTPUT where driven and
INPUT where read; analog nodes that carry charge both ways (sensor pins, the C0 pair, the
calibration mux's pins) are INOUT, and so are the supplies (USE POWER / GROUND). A port no
rule names is INOUT. `drive_problems` checks the table against the netlist: every net an
INPUT reads is driven by exactly one OUTPUT (or by the enclosing cell's own input port)."""
from __future__ import annotations

import re

from .circuit import Inst, Subckt

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
POWER = ("VDD", "VDDCA")
GROUND = ("VSS",)

_TRIM = r"(TID|TDB|TIM|TOS)\d+|CAL[01]"
# cell -> ((regex over the whole port name, direction), ...); the first match wins
_RULES: dict[str, tuple[tuple[str, str], ...]] = {
    "tl_inv": (("A", "INPUT"), ("Y", "OUTPUT")),
    "tl_nor2": (("A|B", "INPUT"), ("Y", "OUTPUT")),
    "bias": ((r"(TID|TDB|TIM)\d+", "INPUT"),
             ("IBCA|IBCMP|IBRG|IM1|IM2|I2ID|I2DIB|IOFF|IKICK", "OUTPUT")),
    "rampgen": (("CK|CKB|IBRG|IM1|IM2", "INPUT"), ("VS", "OUTPUT")),
    "ca": (("C1|C1B|P|PB|KICK|CH|CHB|IBCA|I2ID|I2DIB|IOFF|IKICK", "INPUT"),
           ("VC1|VC2", "OUTPUT")),
    "cmp": (("INP|INM|IB", "INPUT"), ("OUT", "OUTPUT")),
    "logic": (("CK|CMP", "INPUT"), ("P|PB|C1|C1B|CKR|CKRB|KICK", "OUTPUT")),
    "trimcal": ((_TRIM, "INPUT"), ("VS", "INPUT")),
    "top": ((_TRIM, "INPUT"), ("CK", "INPUT"), ("P|VS", "OUTPUT")),
}


def direction(cell: str, port: str) -> str:
    """LEF DIRECTION of `port` of `cell` (INOUT where no rule names it)."""
    for pattern, d in _RULES.get(cell, ()):
        if re.fullmatch(pattern, port.upper()):
            return d
    return "INOUT"


def use(port: str) -> str:
    """LEF USE of a port: POWER, GROUND or SIGNAL."""
    p = port.upper()
    return "POWER" if p in POWER else "GROUND" if p in GROUND else "SIGNAL"


def drive_problems(cells: list[Subckt]) -> list[str]:
    """One line per net of a cell with instances whose drivers disagree with the table:
    a net read by an instance INPUT with no driver, or any net with two drivers. Drivers
    are instance OUTPUT ports and the enclosing cell's INPUT ports; a net that a device
    (transistor, resistor, capacitor) of the cell touches counts as driven by it."""
    by_name = {c.name: c for c in cells}
    bad = []
    for c in cells:
        insts = c.instances()
        if not insts:
            continue
        device_nets = set()
        for e in c.devices():
            device_nets.update(getattr(e, a) for a in ("d", "g", "s", "a", "b", "p", "n")
                               if isinstance(getattr(e, a, None), str))
        drivers: dict[str, list[str]] = {}
        readers: dict[str, list[str]] = {}
        for p in c.ports:
            d = direction(c.name, p)
            if d == "INPUT":
                drivers.setdefault(p, []).append(f"port {p}")
            elif d == "OUTPUT":
                readers.setdefault(p, []).append(f"port {p}")
        for i in insts:
            sub = by_name.get(i.cell)
            if sub is None:
                bad.append(f"{c.name}: instance {i.name} of unknown cell {i.cell}")
                continue
            for p, n in zip(sub.ports, i.nets):
                d = direction(sub.name, p)
                if d == "OUTPUT":
                    drivers.setdefault(n, []).append(f"{i.name}.{p}")
                elif d == "INPUT":
                    readers.setdefault(n, []).append(f"{i.name}.{p}")
        for n in sorted(set(drivers) | set(readers)):
            dr = drivers.get(n, [])
            if len(dr) > 1:
                bad.append(f"{c.name}: net {n} has {len(dr)} drivers ({', '.join(dr)})")
            elif not dr and n not in device_nets:
                bad.append(f"{c.name}: net {n} read by {', '.join(readers[n])} has no driver")
    return bad
