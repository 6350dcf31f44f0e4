"""Short form of the closed-loop transfer bench with ngspice: typ and the two extreme
corners, three dC points. Fails if any measured figure breaks its frozen limit."""
import shutil

import numpy as np
import pytest

from ocpwgen import VARIANTS
from ocpwgen.report import sim_rows
from ocpwgen.sim import simulate

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@pytest.fixture(scope="module")
def humidity_sim(tmp_path_factory):
    v = VARIANTS["humidity"]
    out = tmp_path_factory.mktemp("sim") / "humidity"
    res = simulate(v, out, ["typ", "slow", "fast"], n_points=3, n_settle=12, n_meas=4)
    return v, res


def test_every_run_measured(humidity_sim):
    _, res = humidity_sim
    assert res["failed_runs"] == []


def test_transfer_rows_meet_frozen_limits(humidity_sim):
    v, res = humidity_sim
    rows = sim_rows(v, res)
    names = {r["name"] for r in rows if r["pass"] is not None}
    assert {"inl", "total_current", "ca_current", "sensitivity_untrimmed"} <= names
    bad = [r for r in rows if r["pass"] is False]
    assert not bad, bad


def test_transfer_is_monotonic_and_near_eq6(humidity_sim):
    v, res = humidity_sim
    for c, e in res["corners"].items():
        tau = np.asarray(e["tau"])
        assert np.all(np.diff(tau) > 0), c
        # corners move S by the cmim corner of CM (+/-10 %) plus circuit errors
        assert abs(e["sensitivity_error_pct"]) < 20, c
    # hand prediction beside the measurement: eq. 6 gives 25 us/pF at typical
    assert res["corners"]["typ"]["sensitivity_us_pf"] == pytest.approx(
        v.interface.sensitivity * 1e-6, rel=0.05)
