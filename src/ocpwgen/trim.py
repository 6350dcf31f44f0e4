"""Two-point calibration: from the pulse widths of the zero- and full-scale references,
solve the ID, dIB and offset codes in closed form (eq. 5/6 of ref. 000: tau = dC dVS / 2 ID,
so S is proportional to 1/ID; the offset in farads does not depend on ID).

`solve_codes` needs no simulator: a user calls it with two widths measured on silicon.
`calibrate` simulates the references at one corner, solves, and re-simulates once."""
from __future__ import annotations

import math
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

    def codes(self) -> dict[str, int]:
        return {"id_code": self.id_code, "dib_code": self.dib_code,
                "offset_code": self.offset_code, "imi_code": self.imi_code}


# The references are measured at offset code 0 (largest reading, about +40 fF above the
# nominal code) so that a part with a low untrimmed offset stays out of the PWM dead zone.
MEASURE_OFFSET_CODE = 0
IMI_SPAN = 2    # IMI codes either side of the present one that the solve may use


def solve_codes(iface: Interface, tau_zero: float, tau_full: float,
                dc_zero: float = 0.0) -> TrimSolution:
    """Codes that bring the sensitivity to eq. 6 and the reading at dC = 0 to the array's
    designed zero-scale reading (zero_units x unit; the PWM loop has a dead zone at 0).

    tau_zero, tau_full: mean pulse widths (s) with references at dC = dc_zero and
    dc_zero + fs (0 for external CX0 and CX0 + FS), taken at the interface's present codes."""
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
    # dIB follows ID, keeping the low-pass factor a of eq. 21
    ddac = iface.dib_dac
    du_want = ddac.units(iface.dib_code) * u_new / u_now
    dib_code = round(du_want) - ddac.base
    if not 0 <= dib_code < ddac.codes:
        clipped.append("dib")
        dib_code = min(max(dib_code, 0), ddac.codes - 1)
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
    """The one verification step: tau_zero is the zero reference's width at the solved codes.
    Its reading (tau_zero / predicted S) corrects the offset code; S is left as solved."""
    arr = iface.offset_array
    err = tau_zero / sol.sensitivity_predicted - dc_zero - arr.zero_reading   # F above target
    code = sol.offset_code + round(err / arr.unit)
    clipped = tuple(x for x in sol.clipped if x != "offset")
    if not 0 <= code < 2 ** arr.bits:
        clipped += ("offset",)
        code = min(max(code, 0), 2 ** arr.bits - 1)
    off_pred = err - arr.correction(code) + arr.correction(sol.offset_code)
    return replace(sol, offset_code=code, offset_predicted=off_pred, clipped=clipped)


SOURCES = ("external", "onchip")


def reference_dc(iface: Interface, source: str) -> float:
    """dC (F) that the low reference of `source` reads: 0 external, REF_LIFT FS on chip."""
    if source == "external":
        return 0.0
    from .cells import cells_of
    return cells_of(iface).calref.c_zero - iface.cx0


def reference_points(iface: Interface, corner, n_settle: int, n_meas: int,
                     codes: dict | None = None, temp: float | None = None, label: str = "trim",
                     source: str = "external"):
    """The two transient points of one calibration measurement, zero then full scale.
    source "external": precision capacitors CX0 and CX0 + FS on the sensor pins (production
    calibration; their value does not move with the process). source "onchip": the cmim
    references through the calibration mux; they carry the cmim corner (+/-10 %), and since
    the span they read is CF dVS / 2 ID with dVS ~ 1/CM, they cannot see that corner: a
    sensitivity trimmed on them is off by the cmim factor (see the reference-span row).
    codes None: the interface's codes with the offset word at MEASURE_OFFSET_CODE."""
    from . import netlist as nl
    from .benches import TransferPoint
    if source not in SOURCES:
        raise ValueError(f"reference source {source!r} must be one of {', '.join(SOURCES)}")
    if codes is None:
        codes = {"id_code": iface.id_code, "dib_code": iface.dib_code,
                 "offset_code": MEASURE_OFFSET_CODE}
    c = tuple(sorted(codes.items()))
    if source == "onchip":
        if "CAL0" not in nl.TOP_PORTS:
            raise ValueError("source 'onchip': this top cell has no calibration mux")
        return [TransferPoint(0.0, corner, n_settle, n_meas, cal=k, codes=c, temp=temp,
                              label=label) for k in ("zero", "full")]
    return [TransferPoint(dc, corner, n_settle, n_meas, codes=c, temp=temp, label=label)
            for dc in (0.0, iface.fs)]


def calibrate(iface: Interface, corner, out: Path, n_settle: int = 12, n_meas: int = 8,
              temp: float | None = None, source: str = "external") -> dict:
    """Simulate the references at the corner, solve the codes, re-simulate with them."""
    from .benches import TransferPoint, parse_point, write_point
    from .ngspice import run_many
    pts = reference_points(iface, corner, n_settle, n_meas, None, temp, source=source)
    runs = run_many([write_point(iface, p, None, out) for p in pts], label="calibrate: references")
    taus = [parse_point(iface, p, r.values, r.seconds).tau_mean for p, r in zip(pts, runs)]
    if None in taus:
        raise RuntimeError(f"reference run gave no pulse width: see {runs[taus.index(None)].deck}")
    dcz = reference_dc(iface, source)
    sol = solve_codes(iface.with_codes(offset_code=MEASURE_OFFSET_CODE), *taus, dc_zero=dcz)
    # one verification step: the zero reference at the solved codes corrects the offset code
    pz = reference_points(iface, corner, n_settle, n_meas, sol.codes(), temp, "trimstep",
                          source)[:1]
    rz = run_many([write_point(iface, p, None, out) for p in pz], label="calibrate: step")
    tz = parse_point(iface, pz[0], rz[0].values, rz[0].seconds).tau_mean
    if tz is not None:
        sol = offset_step(iface, sol, tz, dcz)
    # verification with the sensor (dC = 0 and fs), independent of the references
    c2 = tuple(sorted(sol.codes().items()))
    pts2 = [TransferPoint(dc, corner, n_settle, n_meas, codes=c2, temp=temp, label="trimmed")
            for dc in (0.0, iface.fs)]
    runs2 = run_many([write_point(iface, p, None, out) for p in pts2], label="calibrate: verify")
    t2 = [parse_point(iface, p, r.values, r.seconds).tau_mean for p, r in zip(pts2, runs2)]
    res = {"corner": corner.name, "source": source, "temp": corner.temp if temp is None else temp,
           "tau_before": taus, "solution": asdict(sol), "tau_after": t2}
    if None not in t2:
        s = (t2[1] - t2[0]) / iface.fs
        res.update(sensitivity_after=s, offset_after=t2[0] / s)
    return res
