"""Short forms of the parasitic-sweep and start-up benches (typ corner, humidity)."""
import shutil

import pytest

from ocpwgen import VARIANTS
from ocpwgen.report import sim_rows
from ocpwgen.sim import parasitic_sweep, startup

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def test_parasitic_5pf_either_node(tmp_path):
    v = VARIANTS["humidity"]
    par = parasitic_sweep(v, tmp_path)
    assert set(par["shift_pct"]) == {"in1", "in2"}
    rows = sim_rows(v, {"corners": {}, "parasitic": par})
    assert len(rows) == 2 and all(r["pass"] for r in rows), rows


def test_startup_from_both_signs_of_vc(tmp_path):
    v = VARIANTS["humidity"]
    st = startup(v, tmp_path, n_periods=20)
    assert len(st["cases"]) == 4
    for c in st["cases"]:
        # settles (0.5 % of FS) and the settled width is the transfer curve's, not a lock-up
        assert c["settled_period"] is not None and c["settled_period"] <= 14, c
        assert c["widths"][-1] > 0.5e-6, c
