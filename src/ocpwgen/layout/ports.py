"""Port order of a cell across its delivered views. LVS pairs pins by name, so two ports
swapped in a .subckt line pass it (the kit's LVS on the humidity top and on gmirror: match);
a user who instantiates the SPICE view by position, or a tool that reads the LEF or the
Verilog-A module, would then connect the wrong nets; a LEF pin with the wrong
direction would mislead a placer or a reader of the LEF. port_problems compares, in order, the
ports of the .subckt line of the CDL (what LVS reads), of the SPICE view, the LEF pins and,
for the top, the Verilog-A module, against the ports the generator gave the cell."""
from __future__ import annotations

import re
from pathlib import Path

from ..pins import direction


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Ports of `.subckt cell` in a SPICE or CDL text ('+' continuation lines joined, upper
    case, parameters name=value dropped); None if the text defines no such subckt."""
    from ..extract import join_continuations
    for ln in join_continuations(text).splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x.upper() for x in w[2:] if "=" not in x]
    return None


def lef_pins(text: str, macro: str) -> list[tuple[str, str | None]] | None:
    """(name, DIRECTION or None) of every PIN of MACRO `macro` in a LEF text, in order; None
    if there is no such macro."""
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\b",
                  text, re.M | re.S)
    if m is None:
        return None
    out = []
    for p in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", m.group(1), re.M | re.S):
        d = re.search(r"\bDIRECTION\s+(\w+)\s*;", p.group(2))
        out.append((p.group(1).upper(), d.group(1).upper() if d else None))
    return out


def va_ports(text: str, module: str) -> list[str] | None:
    """Ports of `module NAME(a, b, ...);` in a Verilog-A text, upper case; None if absent."""
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*\(([^)]*)\)\s*;", text)
    if m is None:
        return None
    return [x.strip().upper() for x in m.group(1).split(",") if x.strip()]


def port_problems(build_dir: str | Path, cell: str, expected: list[str] | tuple[str, ...],
                  va: tuple[str, str] | None = None) -> list[str]:
    """One line per view of `cell` under build_dir whose port list differs from `expected`
    (the generator's order) or is missing: cdl/<cell>.cdl and spice/<cell>.spice (.subckt
    line), lef/<cell>.lef (PIN order, each PIN's DIRECTION that of ocpwgen.pins) and, with
    va = (file name under veriloga/, module), the Verilog-A module. [] when all agree."""
    bd = Path(build_dir)
    want = [p.upper() for p in expected]
    views: dict[str, list[str] | None] = {}
    bad: list[str] = []
    for view, path in (("cdl", bd / "cdl" / f"{cell}.cdl"), ("spice", bd / "spice" / f"{cell}.spice"),
                       ("lef", bd / "lef" / f"{cell}.lef")):
        if not path.is_file():
            bad.append(f"{cell}: {view} view {path.name} missing")
            continue
        text = path.read_text(errors="replace")
        if view == "lef":
            pins = lef_pins(text, cell)
            views[view] = None if pins is None else [n for n, _ in pins]
            for n, d in pins or []:
                if d != direction(cell, n):
                    bad.append(f"{cell}: LEF pin {n} has direction {d}, the port table's is "
                               f"{direction(cell, n)}")
        else:
            views[view] = subckt_ports(text, cell)
    if va is not None:
        path = bd / "veriloga" / va[0]
        views["veriloga"] = va_ports(path.read_text(errors="replace"), va[1]) if path.is_file() else None
    for view, got in views.items():
        if got is None:
            bad.append(f"{cell}: no ports of {cell} in the {view} view")
        elif got != want:
            k = next((i for i, (a, b) in enumerate(zip(got, want)) if a != b), min(len(got), len(want)))
            a = got[k] if k < len(got) else "-"
            b = want[k] if k < len(want) else "-"
            bad.append(f"{cell}: {view} port {k + 1} is {a}, the generator's is {b} "
                       f"({len(got)} ports against {len(want)})")
    return bad
