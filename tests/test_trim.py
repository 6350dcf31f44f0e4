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
