"""Deliberate test bugs in netlists: text transforms on a generated copy of a SPICE or CDL
netlist (or a bench deck), never on the sources: SA1 wired straight-through, the CA input
devices shrunk fourfold, the full-scale reference halved, the logic's delay line at minimum
length (the races back). tests/test_faults.py and tests/test_logic.py name the check that
must catch each. Layout faults are in tests/faults/layout.py."""
from __future__ import annotations

import re

from ocpwgen.benches import straight_through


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
    """Deliberate test bug: SA1/SA1b gates tied to VDD/VSS, the chopper no longer chops (the
    same transform a bench applies for its unchopped twin, benches.straight_through)."""
    return straight_through(netlist)


def ca_input_shrunk(netlist: str, factor: float = 4.0) -> str:
    """Deliberate test bug: CA input shunt devices M1/M2 (the FVF transistors on IN1/IN2) shrunk
    fourfold in W."""
    for dev in ("XM1", "XM2"):
        netlist = _edit_in_cell(netlist, "ca", dev, lambda ln: _scale_param(ln, "w", 1 / factor))
    return netlist


def full_reference_halved(netlist: str) -> str:
    """Deliberate test bug: the full-scale reference CF (= fs) of the calibration mux at half
    its area."""
    return _edit_in_cell(netlist, "trimcal", "XCRF", lambda ln: _scale_param(ln, "l", 0.5))


DELAY_DEVICES = tuple(f"XMD{s}{k}{n}" for s in "ABC" for k in "NP" for n in "12")


def delay_line_minimum_length(deck: str) -> str:
    """Deliberate test bug: the twelve devices of the logic's delay line (three stages of two
    inverters) at the kit's minimum length 0.13 um: the delay between the high phase's events
    shrinks to a few gate delays, as in the logic before the delay line (docs/logic.md)."""
    for dev in DELAY_DEVICES:
        deck = _edit_in_cell(deck, "logic", dev,
                             lambda ln: re.sub(r"\bl=[0-9.eE+-]+u", "l=0.13u", ln, count=1, flags=re.I))
    return deck


def scale_device(netlist: str, cell: str, device: str, w: float = 1.0, l: float = 1.0) -> str:
    """Deliberate test bug: one device of `cell` (a MOS or a cmim, its SPICE name, e.g. XMO4)
    with its W scaled by `w` and its L by `l`; a leaf cell's device changes in every
    instance of the cell."""
    def edit(ln):
        if w != 1.0:
            ln = _scale_param(ln, "w", w)
        if l != 1.0:
            ln = _scale_param(ln, "l", l)
        return ln
    return _edit_in_cell(netlist, cell, device, edit)


def swap_ports(cdl: str, cell: str, a: str, b: str) -> str:
    """Deliberate test bug: ports a and b of `.SUBCKT cell` trade places in its line (LVS
    pairs pins by name; the port-order check or the top's LVS must catch it)."""
    out, hits = [], 0
    for ln in cdl.splitlines():
        w = ln.split()
        if len(w) > 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            i, j = w.index(a), w.index(b)
            w[i], w[j] = w[j], w[i]
            ln, hits = " ".join(w), hits + 1
        out.append(ln)
    if hits != 1:
        raise ValueError(f"{hits} .SUBCKT {cell} lines, not one")
    return "\n".join(out) + "\n"
