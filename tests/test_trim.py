"""Closed-form calibration (no simulator): widths made from eq. 5/6 with a known gain error
and offset must give back the codes that cancel them."""
import pytest

from ocpwgen import VARIANTS
from ocpwgen.trim import solve_codes


def widths(iface, gain: float, offset: float) -> tuple[float, float]:
    """offset: error of the reading at dC = 0 against the designed zero-scale reading."""
    s = iface.sensitivity * gain
    r = iface.offset_array.zero_reading + offset
    return s * r, s * (iface.fs + r)


@pytest.mark.parametrize("gain,offset", [(1.0, 0.0), (0.871, 20e-15), (1.075, -15e-15),
                                         (0.9, 35e-15)])
def test_solution_cancels_known_errors(gain, offset):
    i = VARIANTS["humidity"].interface
    sol = solve_codes(i, *widths(i, gain, offset))
    assert sol.sensitivity_before == pytest.approx(i.sensitivity * gain)
    assert sol.offset_before == pytest.approx(i.offset_array.zero_reading + offset)
    # S ~ IM1 / ID: the joint (ID, IMI) grid leaves at most half an ID step (IMI only refines)
    step = 1 / i.id_dac.units(sol.id_code)
    assert abs(sol.sensitivity_predicted / i.sensitivity - 1) <= step / 2 + 1e-12
    s_after = (i.sensitivity * gain * i.id_dac.units(i.id_code) / i.id_dac.units(sol.id_code)
               * i.imi_dac.units(sol.imi_code) / i.imi_dac.units(i.imi_code))
    assert s_after == pytest.approx(sol.sensitivity_predicted)
    assert abs(sol.imi_code - i.imi_code) <= 2
    # the reading at dC = 0 goes to the designed zero-scale reading, within half a step
    assert abs(sol.offset_predicted) <= i.offset_array.unit / 2 + 1e-21
    # ID moves against the gain error, dIB follows ID
    if gain < 1:
        assert sol.id_code < i.id_code
    if gain > 1:
        assert sol.id_code > i.id_code


def test_halved_full_scale_reference_misses_the_row():
    """The planted fault of issue 5: a full-scale reference of half its value reads half
    the span; the trimmed S then misses 25 us/pF by far more than 1 %."""
    v = VARIANTS["humidity"]
    i = v.interface
    t0, t1 = widths(i, 1.0, 0.0)
    t1_half = t0 + (t1 - t0) / 2
    sol = solve_codes(i, t0, t1_half)
    true_s_after = (i.sensitivity * i.id_dac.units(i.id_code) / i.id_dac.units(sol.id_code)
                    * i.imi_dac.units(sol.imi_code) / i.imi_dac.units(i.imi_code))
    assert not v.row("sensitivity_trimmed").passes(true_s_after * 1e-6)
    assert "id" in sol.clipped


def test_offset_beyond_the_array_is_reported_clipped():
    i = VARIANTS["humidity"].interface
    arr = i.offset_array
    big = (2 ** arr.bits - 1 - arr.nominal_code + 3) * arr.unit
    sol = solve_codes(i, *widths(i, 1.0, big))
    assert "offset" in sol.clipped and sol.offset_code == 2 ** arr.bits - 1
    assert sol.offset_predicted == pytest.approx(3 * arr.unit, rel=1e-6)


def test_reversed_references_are_refused():
    i = VARIANTS["humidity"].interface
    with pytest.raises(ValueError, match="must exceed"):
        solve_codes(i, 2e-6, 1e-6)


def test_joint_grid_beats_id_alone(monkeypatch):
    """Over a sweep of gain errors (0.8-1.25) the worst residual of the (ID, IMI) solve is
    below that of the ID word alone, and below 0.8 % (limit 1 %)."""
    from ocpwgen import trim
    i = VARIANTS["humidity"].interface

    def worst():
        return max(abs(solve_codes(i, *widths(i, 0.8 + 0.45 * k / 199, 0.0))
                       .sensitivity_predicted / i.sensitivity - 1) for k in range(200))
    joint = worst()
    monkeypatch.setattr(trim, "IMI_SPAN", 0)
    id_alone = worst()
    assert joint < 0.008 and joint < id_alone - 0.001, (joint, id_alone)


def test_verification_step_moves_the_offset_code():
    """Zero reference read 3.4 units above target at the solved codes: the code moves by 3
    and the predicted residual is the remaining 0.4 unit."""
    from ocpwgen.trim import offset_step
    i = VARIANTS["humidity"].interface
    sol = solve_codes(i, *widths(i, 1.0, 0.0))
    arr = i.offset_array
    tz = sol.sensitivity_predicted * (arr.zero_reading + 3.4 * arr.unit)
    new = offset_step(i, sol, tz)
    assert new.offset_code == sol.offset_code + 3
    assert new.offset_predicted == pytest.approx(0.4 * arr.unit)
    assert (new.id_code, new.imi_code) == (sol.id_code, sol.imi_code)


# ---- dIB choice, settling, verification step, calibrate's run logic (issue 5, ff 85 C / ss -20 C)

# Measured at ff, 1.32 V, 85 C (humidity schematic, static operating point, build/trimx): 2dIB at
# dIB code 1 and 2ID at ID code 16 as delivered into the CA ports, the leakage of the off
# calibration-mux switches out of IN1 (minus the offset array's on IN2), and the FS signal
# current 2IA = FS x dVS/dt on the down ramp; all in nA, at the CA inputs.
FF85 = {"dib2_code1": 54.4, "id2_code16": 41.1, "leak": 32.0, "ia2_fs": 17.4}


def a_ff85(i, sol) -> float:
    """Low-pass factor a = (dIB - IA + ID) / 2 ID (eq. 21) at ff, 85 C for the solved codes."""
    dib2 = FF85["dib2_code1"] * i.dib_dac.units(sol.dib_code) / i.dib_dac.units(1) - FF85["leak"]
    id2 = FF85["id2_code16"] * i.id_dac.units(sol.id_code) / i.id_dac.units(16)
    return (dib2 - FF85["ia2_fs"] + id2) / (2 * id2)


def test_dib_keeps_the_loop_stable_at_ff_85C():
    """The model reproduces what was simulated at ff, 85 C: a = 0.55 at the old measurement
    codes (dIB 1, ID 16: widths rang with ratio -0.81) and about 0.5 at the codes the old solve
    gave there (ID 4, dIB 0: widths alternated 2.66 / 12.19 us). From the S read there (20.12
    us/pF, ramp clipped) the solve must keep a well above 0.5, and the measurement code too."""
    from ocpwgen.trim import MEASURE_DIB_CODE, measure_codes
    i = VARIANTS["humidity"].interface
    old = solve_codes(i, 20.12e-6 / 1e-12 * 83e-15, 20.12e-6 / 1e-12 * (83e-15 + i.fs))
    assert a_ff85(i, old.__class__(16, 1, 0, 8, 0, 0, 0, 0)) == pytest.approx(0.55, abs=0.02)
    assert a_ff85(i, old.__class__(4, 0, 0, 8, 0, 0, 0, 0)) < 0.5     # the old solve's codes
    m = i.with_codes(**measure_codes(i))
    assert m.dib_code == MEASURE_DIB_CODE
    assert a_ff85(i, old.__class__(16, MEASURE_DIB_CODE, 0, 8, 0, 0, 0, 0)) > 0.75
    sol = solve_codes(m, 20.12e-6 / 1e-12 * 83e-15, 20.12e-6 / 1e-12 * (83e-15 + i.fs))
    assert sol.id_code < 16 and sol.dib_code >= MEASURE_DIB_CODE
    assert a_ff85(i, sol) > 0.75


@pytest.mark.parametrize("gain", [0.8, 0.9, 1.0, 1.1, 1.2])
def test_dib_never_below_the_measurement_code_and_rises_with_id(gain):
    from ocpwgen.trim import MEASURE_DIB_CODE, measure_codes
    i = VARIANTS["humidity"].interface
    m = i.with_codes(**measure_codes(i))
    sol = solve_codes(m, *widths(m, gain, 0.0))
    assert sol.dib_code >= MEASURE_DIB_CODE
    ratio_meas = i.dib_dac.units(MEASURE_DIB_CODE) / i.id_dac.units(m.id_code)
    assert i.dib_dac.units(sol.dib_code) / i.id_dac.units(sol.id_code) >= ratio_meas - 1e-12 \
        or sol.id_code < m.id_code


def test_settled_tells_ringing_from_settled_widths():
    """Per-period widths (us) simulated in this issue: ringing and the latch artefact fail."""
    from ocpwgen.trim import settled
    i = VARIANTS["humidity"].interface
    us = lambda ws: [w * 1e-6 for w in ws]
    assert not settled(i, us([5.158, 8.240, 5.745, 7.765, 6.131, 7.453, 6.389, 7.249]))  # ff 85 C, dIB 1
    assert not settled(i, us([2.664, 12.19, 2.921, 11.96, 3.125, 11.78, 3.296, 11.62]))   # trimmed, dIB 0
    assert not settled(i, us([5.392, 2.725, 16.666, 12.848, 16.666, 15.431, 16.675, 16.108]))  # ss -20 trtol 3
    assert settled(i, us([6.839, 6.840, 6.839, 6.841, 6.839, 6.839, 6.841, 6.839]))      # ff 85 C, dIB 4
    assert settled(i, us([1.860, 1.859, 1.859, 1.860, 1.859, 1.859, 1.861, 1.859]))      # ss -20 trtol 1
    assert not settled(i, us([6.839]))


def _clipped_ramp_case(i):
    """Widths of a part whose ramp clips (ff, 85 C): S = 20.12 us/pF at the measurement codes,
    S ~ 1 / ID exactly but independent of IM1. Returns (interface at measurement codes, true S)."""
    from ocpwgen.trim import measure_codes
    m = i.with_codes(**measure_codes(i))
    s0, u0 = 20.12e-6 / 1e-12, i.id_dac.units(m.id_code)
    return m, lambda id_code, imi_code: s0 * u0 / i.id_dac.units(id_code)


def test_verification_step_corrects_s_when_imi_does_not_act():
    """ff, 85 C: the closed form moved IMI (8 -> 6), which did nothing on the clipped ramp;
    the step reads S there and moves ID alone, to within half an ID step, IMI as measured."""
    from ocpwgen.trim import verify_step
    i = VARIANTS["humidity"].interface
    m, s_true = _clipped_ramp_case(i)
    off = m.offset_array.zero_reading + 40e-15        # reading at offset code 0
    s0 = s_true(m.id_code, m.imi_code)
    sol0 = solve_codes(m, s0 * off, s0 * (off + i.fs))
    # the closed form moves IMI, which does nothing here: its S misses the row
    assert sol0.imi_code != m.imi_code
    assert abs(s_true(sol0.id_code, sol0.imi_code) / i.sensitivity - 1) > 0.01
    s1 = s_true(sol0.id_code, sol0.imi_code)
    off1 = off - m.offset_array.correction(sol0.offset_code) + m.offset_array.correction(0)
    sol = verify_step(m, sol0, s1 * off1, s1 * (off1 + i.fs))
    assert sol.sensitivity_step == pytest.approx(s1)
    assert sol.imi_code == sol0.imi_code and sol.id_code > sol0.id_code
    err = abs(s_true(sol.id_code, sol.imi_code) / i.sensitivity - 1)
    assert err <= 0.5 / i.id_dac.units(sol.id_code) + 1e-12 and err < 0.01
    assert sol.sensitivity_predicted == pytest.approx(s_true(sol.id_code, sol.imi_code))
    assert abs(sol.offset_predicted) <= m.offset_array.unit / 2 + 1e-21


def test_verification_step_keeps_a_good_solution():
    """Eq. 6 holds (S ~ IM1 / ID): the step reads what the closed form predicted and keeps it;
    an offset read 3.4 units high moves the offset code by 3."""
    from ocpwgen.trim import measure_codes, verify_step
    i = VARIANTS["humidity"].interface
    m = i.with_codes(**measure_codes(i))
    sol0 = solve_codes(m, *widths(m, 0.93, 0.0))
    arr = m.offset_array
    s1 = sol0.sensitivity_predicted
    r1 = arr.zero_reading + 3.4 * arr.unit
    sol = verify_step(m, sol0, s1 * r1, s1 * (r1 + i.fs))
    assert (sol.id_code, sol.imi_code, sol.dib_code) == (sol0.id_code, sol0.imi_code, sol0.dib_code)
    assert sol.offset_code == sol0.offset_code + 3
    assert sol.offset_predicted == pytest.approx(0.4 * arr.unit)


def _fake_simulator(monkeypatch, i, fail_first_solver=(), ring=()):
    """Replace deck writing and ngspice by eq. 5/6 with a 3 % gain error: tau = S (dC +
    reading(offset code)). Points whose label is in fail_first_solver give no width with the
    first option set; labels in `ring` give alternating widths."""
    from ocpwgen import benches, ngspice
    from ocpwgen.ngspice import RunResult
    decks = {}

    def write_point(iface, pt, netlist, root):
        d = root / pt.tag / "bench.cir"
        decks[d] = pt
        return d

    def run_many(paths, label="", jobs=None):
        out = []
        for d in paths:
            pt = decks[d]
            c = dict(pt.codes)
            if pt.label in fail_first_solver and pt.solver == 0:
                out.append(RunResult(d, {}, 1.0, "no operating point", False))
                continue
            s = (i.sensitivity * 0.97 * i.id_dac.units(16) / i.id_dac.units(c["id_code"])
                 * i.imi_dac.units(c.get("imi_code", 8)) / i.imi_dac.units(8))
            r = i.offset_array.zero_reading + 12e-15 - i.offset_array.correction(c["offset_code"])
            tau = s * (pt.dc + r)
            T, vdd = 1 / i.fck, pt.corner.vdd
            ws = [tau * (1 + (0.3 if k % 2 else -0.3) * (pt.label in ring))
                  for k in range(pt.n_meas)]
            vals = {"pmean": sum(ws) / len(ws) / T * vdd}
            vals.update({f"pw{pt.n_settle + k}": w / T * vdd for k, w in enumerate(ws)})
            out.append(RunResult(d, vals, 1.0, "", True))
        return out

    monkeypatch.setattr(benches, "write_point", write_point)
    monkeypatch.setattr(ngspice, "run_many", run_many)


def test_calibrate_retries_with_the_second_solver_set(monkeypatch, tmp_path):
    """ss, -20 C: the first option set found no operating point and calibrate stopped."""
    from ocpwgen.ngspice import corners_of
    from ocpwgen.trim import calibrate
    i = VARIANTS["humidity"].interface
    _fake_simulator(monkeypatch, i, fail_first_solver=("trim", "trimstep", "trimmed"))
    r = calibrate(i, corners_of(i)["slow"], tmp_path, n_settle=2, n_meas=4, temp=-20.0)
    assert all(t.endswith("_s1") for t in r["widths"])
    assert all("_tt1_" in t for t in r["widths"])     # trim runs at benches.TRTOL_FINE
    assert abs(r["sensitivity_after"] / i.sensitivity - 1) < 0.01
    assert abs(r["offset_after"] - i.offset_array.zero_reading) < 2e-15


def test_calibrate_reports_no_sensitivity_when_the_trimmed_loop_rings(monkeypatch, tmp_path):
    """ff, 85 C before this change: trimmed FS widths alternated 2.66 / 12.19 us and their
    mean read 25.21 us/pF, a PASS."""
    from ocpwgen.ngspice import corners_of
    from ocpwgen.trim import calibrate
    i = VARIANTS["humidity"].interface
    _fake_simulator(monkeypatch, i, ring=("trimmed",))
    r = calibrate(i, corners_of(i)["fast"], tmp_path, n_settle=2, n_meas=4, temp=85.0)
    assert "sensitivity_after" not in r and len(r["unsettled"]) == 2


def test_calibrate_refuses_ringing_references(monkeypatch, tmp_path):
    from ocpwgen.ngspice import corners_of
    from ocpwgen.trim import calibrate
    i = VARIANTS["humidity"].interface
    _fake_simulator(monkeypatch, i, ring=("trim",))
    with pytest.raises(RuntimeError, match="did not settle"):
        calibrate(i, corners_of(i)["fast"], tmp_path, n_settle=2, n_meas=4, temp=85.0)


def test_verification_step_does_not_churn_within_half_an_id_step():
    """ss, 85 C: the step read 24.9574 us/pF (-0.17 %); the earlier step moved ID 6 -> 4 and
    IMI 7 -> 6 for a predicted 0.02 % and the offset came out 2.3 fF off. Now nothing moves."""
    from ocpwgen.trim import measure_codes, verify_step
    i = VARIANTS["humidity"].interface
    m = i.with_codes(**measure_codes(i))
    sol0 = solve_codes(m, *widths(m, 21.5677 / 25.0, 0.0))
    s1 = 24.9574e-6 / 1e-12
    r1 = m.offset_array.zero_reading
    sol = verify_step(m, sol0, s1 * r1, s1 * (r1 + i.fs))
    assert (sol.id_code, sol.imi_code, sol.dib_code, sol.offset_code) == \
        (sol0.id_code, sol0.imi_code, sol0.dib_code, sol0.offset_code)
    assert sol.sensitivity_predicted == pytest.approx(s1)
