"""`ocpwgen build`: write every view of every cell of a variant under one directory.

    DIR/spice/<cell>.spice, DIR/spice/<variant>_top.spice, DIR/<variant>.toml
    DIR/gds/<cell>.gds  (the cell and all cells below it; IHP SG13G2, ocpwgen.layout)
    DIR/cdl/<cell>.cdl  (element-letter LVS netlist of the same Subckt, ptap1/ntap1 ties)
    DIR/lef/<cell>.lef  (abstract: size, Metal3 pins on the bottom edge, obstructions)
    DIR/veriloga/<variant>_top.va, _corners.lib, .osdi (OpenVAF; ocpwgen.veriloga)

Writes into a temporary sibling directory and renames it into place, so a failure
never leaves a half-written build directory behind."""
from __future__ import annotations

import shutil
import tempfile
from pathlib import Path

from .cells import cells_of
from .netlist import subckts
from .spec import Variant, to_toml


def build(v: Variant, out: Path, layout: bool = True) -> list[Path]:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        files = []
        (tmp / "spice").mkdir()
        cells = subckts(cells_of(v.interface))
        for s in cells:
            f = tmp / "spice" / f"{s.name}.spice"
            f.write_text(s.spice())
            files.append(f)
        f = tmp / "spice" / f"{v.name}_top.spice"
        f.write_text(f"* {v.name}: top cell and every cell below it\n"
                     + "\n".join(s.spice() for s in cells))
        files.append(f)
        (tmp / f"{v.name}.toml").write_text(to_toml(v))
        files.append(tmp / f"{v.name}.toml")
        from .veriloga import openvaf_available, write_model   # issue 8: Verilog-A model
        files += write_model(v, tmp / "veriloga", compile_=openvaf_available())
        if layout:
            from .layout import draw_library
            res = draw_library(cells, str(tmp))
            for r in res.values():
                files += [Path(r.gds), Path(r.cdl_path), Path(r.lef_path)]
        if out.exists():
            for sub in ("spice", "gds", "cdl", "lef", "veriloga"):
                shutil.rmtree(out / sub, ignore_errors=True)
            for f in tmp.rglob("*"):
                if f.is_file():
                    dest = out / f.relative_to(tmp)
                    dest.parent.mkdir(parents=True, exist_ok=True)
                    f.replace(dest)
            shutil.rmtree(tmp)
        else:
            tmp.rename(out)
        return [out / f.relative_to(tmp) for f in files]
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
