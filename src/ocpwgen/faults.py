"""Planted netlist faults: text transforms on a generated copy of a SPICE or CDL netlist,
never on the sources. Each names the check that must catch it (tests/test_faults.py).
Layout faults (MIM spacing, mis-sized device, open, short) are in ocpwgen.layout.faults."""
from __future__ import annotations

import re

from .benches import straight_through


def _edit_in_cell(netlist: str, cell: str, device: str, edit) -> str:
    out, inside, hits = [], False, 0
    for ln in netlist.splitlines():
        low = ln.lower()
        if low.startswith(".subckt "):
            inside = low.split()[1] == cell.lower()
        elif low.startswith(".ends"):
            inside = False
        if inside and ln.split() and ln.split()[0].upper() == device.upper():
            ln = edit(ln)
            hits += 1
        out.append(ln)
    if hits == 0:
        raise ValueError(f"no device {device} in cell {cell}")
    return "\n".join(out)


def _scale_param(ln: str, key: str, factor: float) -> str:
    def sub(m):
        return f"{m.group(1)}{float(m.group(2)) * factor:.4g}u"
    new, n = re.subn(rf"(\b{key}=)([0-9.eE+-]+)u", sub, ln, flags=re.I)
    if n != 1:
        raise ValueError(f"no {key}= in '{ln}'")
    return new


def sa1_straight(netlist: str) -> str:
    """SA1/SA1b gates tied to VDD/VSS: the chopper no longer chops."""
    return straight_through(netlist)


def ca_input_shrunk(netlist: str, factor: float = 4.0) -> str:
    """CA input shunt devices M1/M2 (the FVF transistors on IN1/IN2) shrunk fourfold in W."""
    for dev in ("XM1", "XM2"):
        netlist = _edit_in_cell(netlist, "ca", dev, lambda ln: _scale_param(ln, "w", 1 / factor))
    return netlist


def full_reference_halved(netlist: str) -> str:
    """The full-scale reference CF (= fs) of the calibration mux at half its area."""
    return _edit_in_cell(netlist, "trimcal", "XCRF", lambda ln: _scale_param(ln, "l", 0.5))
