"""`ocpwgen sim` (transfer curve and Monte Carlo driver) in its smallest form: typ, two dC
points, one seed. The spec rows themselves are held by tests/test_check.py."""
from conftest import need
from ocpwgen import VARIANTS
from ocpwgen.report import sim_rows
from ocpwgen.sim import simulate


def test_sim_typ_two_points_and_one_mc_seed(tmp_path):
    need("ngspice", "kit")
    v = VARIANTS["humidity"]
    res = simulate(v, tmp_path, ["typ"], n_points=2, mc=1, seed=7, n_settle=5, n_meas=2)
    assert res["failed_runs"] == []
    e = res["corners"]["typ"]
    assert e["tau"][1] > e["tau"][0] > 0
    assert res["mc"]["n_ok"] == 1
    rows = sim_rows(v, res)
    assert [r["name"] for r in rows if r["corner"] == "mc1"] == ["mc_offset_sigma",
                                                                 "mc_sensitivity_sigma"]
    # eq. 6 beside the measurement: 25 us/pF within the untrimmed 5 %
    s = (e["tau"][1] - e["tau"][0]) / v.interface.fs
    # (5 settle periods from the bench start, benches.VC_START, VC_SPLIT)
    assert abs(s / v.interface.sensitivity - 1) <= 0.05, f"S = {s * 1e-6:.3f} us/pF"
