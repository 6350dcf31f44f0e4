"""ocpwgen.layout: DRC/LVS-clean layout of ocpwgen.circuit Subckt objects on IHP SG13G2.

    res = draw(subckt, library)          # GDS + element-letter CDL + LEF under build/layout/
    run_drc(res.gds, res.cell, run_dir)  # kit full deck (extra rules on), --no_density
    run_lvs(res.gds, res.cdl_path, res.cell, run_dir)   # kit LVS, deep mode

The drawing and the CDL are made from the same Subckt objects as the SPICE netlist, so sizes
cannot drift.  See docs/layout.md.
"""
from .draw import LayoutResult, draw, draw_library
from .verify import DrcResult, LvsResult, run_drc, run_lvs
from .verify import CellCheck, run_drc_lvs, verify_all

__all__ = ["draw", "draw_library", "verify_all", "run_drc_lvs", "CellCheck", "LayoutResult", "run_drc", "run_lvs", "DrcResult", "LvsResult"]
