"""Two-point calibration: from the pulse widths of the zero- and full-scale references,
solve the ID, dIB and offset codes in closed form (eq. 5/6 of ref. 000: tau = dC dVS / 2 ID,
so S is proportional to 1/ID; the offset in farads does not depend on ID).

`solve_codes` needs no simulator: a user calls it with two widths measured on silicon (at
`measure_codes`). `verify_step` is the one verification step: both references read again at
the solved codes correct the sensitivity pair and the offset code. `calibrate` simulates the
references at one corner, solves, takes the step and re-simulates with the sensor."""
from __future__ import annotations

import math
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from .spec import Interface


@dataclass(frozen=True)
class TrimSolution:
    id_code: int
    dib_code: int
    offset_code: int
    imi_code: int
    sensitivity_before: float      # s/F, measured at the codes the widths were taken with
    offset_before: float           # F (reading at dC = 0)
    sensitivity_predicted: float   # s/F after trim, from the closed form
    offset_predicted: float        # F after trim, relative to the designed zero-scale reading
    clipped: tuple[str, ...] = ()  # words that hit the end of their range
    sensitivity_step: float | None = None   # s/F read at the verification step (verify_step)

    def codes(self) -> dict[str, int]:
        return {"id_code": self.id_code, "dib_code": self.dib_code,
                "offset_code": self.offset_code, "imi_code": self.imi_code}


# The references are measured at offset code 0 (largest reading, about +40 fF above the
# nominal code) so that a part with a low untrimmed offset stays out of the PWM dead zone.
MEASURE_OFFSET_CODE = 0
IMI_SPAN = 2    # IMI codes either side of the present one that the solve may use
# dIB code of the reference measurement; the trimmed dIB never goes below it and rises with ID.
# The low-pass factor a = (dIB - IA + ID) / 2 ID (eq. 21) must stay above 0.5 (eq. 23: pole
# (a - 1) / a inside the unit circle) at every corner. Measured (humidity, schematic, static
# operating point): the dIB DAC gives 1.14-1.84 x 2ID against 2.0 designed (wide devices against
# the 0.5 um unit line in weak inversion), and at ff, 85 C the off calibration-mux switches on IN1
# (2 x 20 um) leak 33 nA out of IN1 against 54 nA of 2dIB at code 1 (0.6 nA at typ). At code 1,
# ff, 85 C: a = 0.55 (widths ring with ratio -0.81 per period, 5.16 / 8.24 / 5.75 us at FS), and
# with dIB lowered along with ID (code 0, ID code 4) a = 0.5: the FS widths alternated 2.66 /
# 12.19 us without decaying. At code 4 the same corner settles (ratio -0.25, a = 0.8, widths
# 6.839 us +/- 1 ns from period 6). The other side of the trade: where the dIB DAC runs high and
# nothing leaks (ss) and the trim lowers ID, a grows and the loop settles slowly: ss, -20 C,
# code 4 at ID code 9 has a pole of about 0.46 (a = 1.85; FS widths crept 7.205 -> 7.241 us
# over the 8 periods after 6 settle periods), and code 4 at ID code 4 crept 70 ns. Larger
# codes slow it further; the leakage forbids smaller ones.
MEASURE_DIB_CODE = 4
# Settling test of a run's per-period widths: spread (max - min) at most this fraction of the
# designed full-scale width (humidity: 64 ns, 2.6 fF). It is there to catch ringing and
# locked-up loops, whose widths spread by 1.2-14 us (above); a loop with a large a settles
# slowly but truly: ss, -20 C, dIB 4, ID 9 (pole about 0.5) crept 7.205 -> 7.241 us at FS over
# the 8 measured periods (spread 36 ns, mean 7 ns = 0.1 % below the last periods).
SETTLE_FS = 0.01


def measure_codes(iface: Interface) -> dict[str, int]:
    """Codes at which the two references are measured (silicon: the widths passed to
    solve_codes must be taken at these codes, with IMI at the interface's code)."""
    return {"id_code": iface.id_code, "dib_code": MEASURE_DIB_CODE,
            "offset_code": MEASURE_OFFSET_CODE}


def dib_code_for(iface: Interface, id_units_new: int, id_units_meas: int,
                 dib_meas: int) -> tuple[int, bool]:
    """dIB code for the trimmed ID: dIB follows ID upwards from the measurement code (a falls
    towards 0.5 as ID grows at fixed dIB) and never goes below it (the leakage and IA terms of
    a do not scale with ID). Returns (code, clipped)."""
    ddac = iface.dib_dac
    want = math.ceil(ddac.units(dib_meas) * id_units_new / id_units_meas - 1e-9) - ddac.base
    code = max(dib_meas, want)
    return min(code, ddac.codes - 1), code > ddac.codes - 1


UNSETTLED_HINT = ("widths that alternate mean a loop near instability (low-pass factor a of "
                  "eq. 21 near 0.5: more dIB); widths that creep one way, a slow loop (a large: "
                  "more settle periods)")


def settled(iface: Interface, widths: list[float]) -> bool:
    """True when the per-period widths agree within SETTLE_FS of the designed FS width."""
    return len(widths) >= 2 and max(widths) - min(widths) <= SETTLE_FS * iface.tau_fs


def solve_codes(iface: Interface, tau_zero: float, tau_full: float,
                dc_zero: float = 0.0) -> TrimSolution:
    """Codes that bring the sensitivity to eq. 6 and the reading at dC = 0 to the array's
    designed zero-scale reading (zero_units x unit; the PWM loop has a dead zone at 0).

    tau_zero, tau_full: mean pulse widths (s) with references at dC = dc_zero and
    dc_zero + fs (0 for external CX0 and CX0 + FS), taken at the interface's present codes
    (measure_codes: dIB at MEASURE_DIB_CODE; the trimmed dIB comes from dib_code_for)."""
    if not tau_full > tau_zero:
        raise ValueError(f"tau_full = {tau_full:.4g} s must exceed tau_zero = {tau_zero:.4g} s "
                         "(the full-scale reference must give the longer pulse)")
    s_meas = (tau_full - tau_zero) / iface.fs
    off_meas = tau_zero / s_meas - dc_zero             # F; the array's reading at dC = 0
    clipped = []
    # S ~ IM1 / ID (eq. 6): the (ID, IMI) pair closest to the target. IMI is held within
    # IMI_SPAN codes of its present code (dVS, hence the ramp window, moves little); its
    # 3.3 % step between the 1.7 % steps of ID halves the residual of ID alone.
    dac, mdac = iface.id_dac, iface.imi_dac
    u_now, m_now = dac.units(iface.id_code), mdac.units(iface.imi_code)
    imi_codes = [k for k in range(iface.imi_code - IMI_SPAN, iface.imi_code + IMI_SPAN + 1)
                 if 0 <= k < mdac.codes]
    best = None
    for k in imi_codes:
        u_want = u_now * s_meas / iface.sensitivity * mdac.units(k) / m_now
        for c in {math.floor(u_want) - dac.base, math.ceil(u_want) - dac.base}:
            c_in = min(max(c, 0), dac.codes - 1)
            s_new = s_meas * u_now / dac.units(c_in) * mdac.units(k) / m_now
            key = (abs(s_new / iface.sensitivity - 1), abs(k - iface.imi_code))
            if best is None or key < best[0]:
                best = (key, c_in, k, c != c_in, s_new)
    _, id_code, imi_code, id_clipped, s_pred = best
    if id_clipped and best[0][0] > 0.005:
        clipped.append("id")
    u_new = dac.units(id_code)
    # dIB: at least the measurement code, rising with ID (low-pass factor a of eq. 21)
    dib_code, dib_clipped = dib_code_for(iface, u_new, u_now,
                                         max(iface.dib_code, MEASURE_DIB_CODE))
    if dib_clipped:
        clipped.append("dib")
    # offset: the array reads (code - nominal) * unit less, independent of ID
    arr = iface.offset_array
    present = arr.correction(iface.offset_code)
    offset_code = arr.nominal_code + round((off_meas + present - arr.zero_reading) / arr.unit)
    if not 0 <= offset_code < 2 ** arr.bits:
        clipped.append("offset")
        offset_code = min(max(offset_code, 0), 2 ** arr.bits - 1)
    off_pred = off_meas + present - arr.correction(offset_code) - arr.zero_reading
    return TrimSolution(id_code, dib_code, offset_code, imi_code, s_meas, off_meas, s_pred, off_pred,
                        tuple(clipped))


def offset_step(iface: Interface, sol: TrimSolution, tau_zero: float,
                dc_zero: float = 0.0) -> TrimSolution:
    """Verification step on the zero reference alone: tau_zero is its width at the solved codes.
    Its reading (tau_zero / predicted S) corrects the offset code; S is left as solved.
    (verify_step reads both references and corrects S as well.)"""
    arr = iface.offset_array
    err = tau_zero / sol.sensitivity_predicted - dc_zero - arr.zero_reading   # F above target
    code = sol.offset_code + round(err / arr.unit)
    clipped = tuple(x for x in sol.clipped if x != "offset")
    if not 0 <= code < 2 ** arr.bits:
        clipped += ("offset",)
        code = min(max(code, 0), 2 ** arr.bits - 1)
    off_pred = err - arr.correction(code) + arr.correction(sol.offset_code)
    return replace(sol, offset_code=code, offset_predicted=off_pred, clipped=clipped)


def verify_step(iface: Interface, sol: TrimSolution, tau_zero: float, tau_full: float,
                dc_zero: float = 0.0) -> TrimSolution:
    """The one verification step: both references read again at the solved codes.

    iface: the interface at the codes the references were first measured at (as given to
    solve_codes). The step's sensitivity S_step replaces the closed-form prediction, which
    assumes S ~ IM1 / ID (eq. 6). ID holds that (tau ~ 1/ID, the offset in F stays); IM1 need
    not: when the ramp clips (measured ff, 85 C: bias 2.1 x nominal, the ramp would swing
    1.13 V and stops at the rail) the closed form's IMI 6 for 8 did nothing and the step read
    26.53 us/pF against 25.04 predicted; and the offset in F moves with IMI (the IOFF pedestal
    goes as 1/dVS: ss, 85 C, a step that moved IMI 7 -> 6 with ID 6 -> 4 read the offset 2.3 fF
    above its prediction). So only ID moves
    here, from S_step, and only where that predicts a smaller error than S_step shows (an
    error beyond half an ID step); IMI stays where the step measured it. The zero reading at
    the step (tau_zero / S_step) corrects the offset code."""
    if not tau_full > tau_zero:
        raise ValueError(f"step: tau_full = {tau_full:.4g} s must exceed tau_zero = "
                         f"{tau_zero:.4g} s")
    s_step = (tau_full - tau_zero) / iface.fs
    target = iface.sensitivity
    dac = iface.id_dac
    u0, u1 = dac.units(iface.id_code), dac.units(sol.id_code)
    best = (abs(s_step / target - 1), 0), sol.id_code, s_step
    u_want = u1 * s_step / target
    for c in {math.floor(u_want) - dac.base, math.ceil(u_want) - dac.base}:
        c = min(max(c, 0), dac.codes - 1)
        s_new = s_step * u1 / dac.units(c)
        key = (abs(s_new / target - 1), abs(c - sol.id_code))
        if key < best[0]:
            best = key, c, s_new
    (err_s, _), id_code, s_pred = best
    clipped = [x for x in sol.clipped if x not in ("id", "dib", "offset")]
    if err_s > 0.005 and id_code in (0, dac.codes - 1):
        clipped.append("id")
    dib_code, dib_clipped = dib_code_for(iface, dac.units(id_code), u0,
                                         max(iface.dib_code, MEASURE_DIB_CODE))
    if dib_clipped:
        clipped.append("dib")
    # the zero reading at the step, in F with the step's S, sets the offset code
    sol = offset_step(iface, replace(sol, sensitivity_predicted=s_step, clipped=tuple(clipped)),
                      tau_zero, dc_zero)
    return replace(sol, id_code=id_code, dib_code=dib_code, sensitivity_predicted=s_pred,
                   sensitivity_step=s_step)


SOURCES = ("external", "onchip")


def reference_dc(iface: Interface, source: str) -> float:
    """dC (F) that the low reference of `source` reads: 0 external, REF_LIFT FS on chip."""
    if source == "external":
        return 0.0
    from .cells import cells_of
    return cells_of(iface).calref.c_zero - iface.cx0


def reference_points(iface: Interface, corner, n_settle: int, n_meas: int,
                     codes: dict | None = None, temp: float | None = None, label: str = "trim",
                     source: str = "external", steps: str = "bench"):
    """The two transient points of one calibration measurement, zero then full scale.
    source "external": precision capacitors CX0 and CX0 + FS on the sensor pins (production
    calibration; their value does not move with the process). source "onchip": the cmim
    references through the calibration mux; they carry the cmim corner (+/-10 %), and since
    the span they read is CF dVS / 2 ID with dVS ~ 1/CM, they cannot see that corner: a
    sensitivity trimmed on them is off by the cmim factor (see the reference-span row).
    codes None: measure_codes(iface) (offset word at MEASURE_OFFSET_CODE, dIB at
    MEASURE_DIB_CODE). steps: the benches' solver settings (benches.SETTINGS)."""
    from . import netlist as nl
    from .benches import TransferPoint
    if source not in SOURCES:
        raise ValueError(f"reference source {source!r} must be one of {', '.join(SOURCES)}")
    if codes is None:
        codes = measure_codes(iface)
    c = tuple(sorted(codes.items()))
    if source == "onchip":
        if "CAL0" not in nl.TOP_PORTS:
            raise ValueError("source 'onchip': this top cell has no calibration mux")
        return [TransferPoint(0.0, corner, n_settle, n_meas, cal=k, codes=c, temp=temp,
                              label=label, steps=steps) for k in ("zero", "full")]
    return [TransferPoint(dc, corner, n_settle, n_meas, codes=c, temp=temp, label=label,
                          steps=steps) for dc in (0.0, iface.fs)]


def measure(iface: Interface, pts: list, out: Path, label: str) -> tuple[list, list]:
    """Run the points (schematic, at benches.TRTOL_FINE); a point whose run gives no width is
    run again as the checker does (benches.retry_point: the second solver option set where no
    operating point was found, seen at ss, -20 C; where the transient stopped, rshunt at the
    same settings, then the reference settings). Returns (the points as run, benches.Measured
    each)."""
    from .benches import TRTOL_FINE, parse_point, run_points
    pts = [replace(p, trtol=TRTOL_FINE) for p in pts]    # latch artefact at 3 (benches.py)
    pts, runs = run_points(iface, pts, None, out, label)
    return pts, [parse_point(iface, p, r.values, r.seconds) for p, r in zip(pts, runs)]


def _check(iface: Interface, pts: list, ms: list, what: str) -> None:
    """Raise when a run gave no width or its widths did not settle (the solve needs both)."""
    for p, m in zip(pts, ms):
        if m.tau_mean is None:
            raise RuntimeError(f"{what}: run {p.tag} gave no pulse width")
        if not settled(iface, m.widths):
            raise RuntimeError(
                f"{what}: widths of {p.tag} did not settle (per period, us: "
                + " ".join(f"{w * 1e6:.3f}" for w in m.widths) + "); " + UNSETTLED_HINT)


def calibrate(iface: Interface, corner, out: Path, n_settle: int = 12, n_meas: int = 8,
              temp: float | None = None, source: str = "external") -> dict:
    """Simulate the references at the corner (at measure_codes), solve the codes, take the
    verification step (both references at the solved codes: S and offset corrected), then
    re-simulate with the sensor at dC = 0 and FS. The result holds the widths of every period;
    sensitivity_after / offset_after are given only when the re-simulated widths settled."""
    from .benches import TransferPoint
    pts = reference_points(iface, corner, n_settle, n_meas, None, temp, source=source)
    pts, ms = measure(iface, pts, out, "calibrate: references")
    _check(iface, pts, ms, "references")
    dcz = reference_dc(iface, source)
    base = iface.with_codes(**measure_codes(iface))
    sol0 = solve_codes(base, *(m.tau_mean for m in ms), dc_zero=dcz)
    # the one verification step: both references at the solved codes
    pst = reference_points(iface, corner, n_settle, n_meas, sol0.codes(), temp, "trimstep",
                           source)
    pst, mst = measure(iface, pst, out, "calibrate: step")
    _check(iface, pst, mst, "verification step")
    sol = verify_step(base, sol0, *(m.tau_mean for m in mst), dc_zero=dcz)
    # verification with the sensor (dC = 0 and fs), independent of the references
    c2 = tuple(sorted(sol.codes().items()))
    pts2 = [TransferPoint(dc, corner, n_settle, n_meas, codes=c2, temp=temp, label="trimmed")
            for dc in (0.0, iface.fs)]
    pts2, ms2 = measure(iface, pts2, out, "calibrate: verify")
    t2 = [m.tau_mean for m in ms2]
    res = {"corner": corner.name, "source": source, "temp": corner.temp if temp is None else temp,
           "tau_before": [m.tau_mean for m in ms], "solution_closed_form": asdict(sol0),
           "tau_step": [m.tau_mean for m in mst], "solution": asdict(sol), "tau_after": t2,
           "widths": {p.tag: m.widths for p, m in zip(pts + pst + pts2, ms + mst + ms2)}}
    unsettled = [p.tag for p, m in zip(pts2, ms2) if m.tau_mean is not None
                 and not settled(iface, m.widths)]
    if unsettled:
        res["unsettled"] = unsettled
        print(f"calibrate: re-simulated widths did not settle ({', '.join(unsettled)}; "
              f"spread above {SETTLE_FS:.1%} of the FS width): no trimmed S reported; "
              + UNSETTLED_HINT, file=sys.stderr)
    elif None not in t2:
        s = (t2[1] - t2[0]) / iface.fs
        res.update(sensitivity_after=s, offset_after=t2[0] / s)
    return res
