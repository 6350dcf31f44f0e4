"""Two-point calibration: from the pulse widths of the zero- and full-scale references,
solve the ID, dIB and offset codes in closed form (eq. 5/6 of ref. 000: tau = dC dVS / 2 ID,
so S is proportional to 1/ID; the offset in farads does not depend on ID).

`solve_codes` needs no simulator: a user calls it with two widths measured on silicon.
`calibrate` simulates the references at one corner, solves, and re-simulates once."""
from __future__ import annotations

from dataclasses import asdict, dataclass
from pathlib import Path

from .spec import Interface


@dataclass(frozen=True)
class TrimSolution:
    id_code: int
    dib_code: int
    offset_code: int
    sensitivity_before: float      # s/F, measured at the codes the widths were taken with
    offset_before: float           # F (reading at dC = 0)
    sensitivity_predicted: float   # s/F after trim, from the closed form
    offset_predicted: float        # F after trim, relative to the designed zero-scale reading
    clipped: tuple[str, ...] = ()  # words that hit the end of their range

    def codes(self) -> dict[str, int]:
        return {"id_code": self.id_code, "dib_code": self.dib_code,
                "offset_code": self.offset_code}


# The references are measured at offset code 0 (largest reading, about +40 fF above the
# nominal code) so that a part with a low untrimmed offset stays out of the PWM dead zone.
MEASURE_OFFSET_CODE = 0


def solve_codes(iface: Interface, tau_zero: float, tau_full: float) -> TrimSolution:
    """Codes that bring the sensitivity to eq. 6 and the reading at dC = 0 to the array's
    designed zero-scale reading (zero_units x unit; the PWM loop has a dead zone at 0).

    tau_zero, tau_full: mean pulse widths (s) with the zero-scale (dC = 0) and full-scale
    (dC = fs) references, taken at the interface's present codes."""
    if not tau_full > tau_zero:
        raise ValueError(f"tau_full = {tau_full:.4g} s must exceed tau_zero = {tau_zero:.4g} s "
                         "(the full-scale reference must give the longer pulse)")
    s_meas = (tau_full - tau_zero) / iface.fs
    off_meas = tau_zero / s_meas                       # F; the array's reading at dC = 0
    clipped = []
    # ID: S ~ 1/ID, so units_new = units_now * S_meas / S_target
    dac = iface.id_dac
    u_now = dac.units(iface.id_code)
    u_want = u_now * s_meas / iface.sensitivity
    id_code = round(u_want) - dac.base
    if not 0 <= id_code < dac.codes:
        clipped.append("id")
        id_code = min(max(id_code, 0), dac.codes - 1)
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
    s_pred = s_meas * u_now / u_new
    off_pred = off_meas + present - arr.correction(offset_code) - arr.zero_reading
    return TrimSolution(id_code, dib_code, offset_code, s_meas, off_meas, s_pred, off_pred,
                        tuple(clipped))


def reference_points(iface: Interface, corner, n_settle: int, n_meas: int,
                     codes: dict | None = None, temp: float | None = None, label: str = "trim"):
    """The two transient points of one calibration measurement (zero and full reference
    through the on-chip mux when the top has it, else the sensor at dC = 0 and fs).
    codes None: the interface's codes with the offset word at MEASURE_OFFSET_CODE."""
    from . import netlist as nl
    from .benches import TransferPoint
    mux = hasattr(nl, "trim_port_levels") and "CAL0" in nl.TOP_PORTS
    if codes is None:
        codes = {"id_code": iface.id_code, "dib_code": iface.dib_code,
                 "offset_code": MEASURE_OFFSET_CODE}
    c = tuple(sorted(codes.items()))
    if mux:
        return [TransferPoint(0.0, corner, n_settle, n_meas, cal=k, codes=c, temp=temp,
                              label=label) for k in ("zero", "full")]
    return [TransferPoint(dc, corner, n_settle, n_meas, codes=c, temp=temp, label=label)
            for dc in (0.0, iface.fs)]


def calibrate(iface: Interface, corner, out: Path, n_settle: int = 12, n_meas: int = 8,
              temp: float | None = None) -> dict:
    """Simulate the references at the corner, solve the codes, re-simulate with them."""
    from .benches import TransferPoint, parse_point, write_point
    from .ngspice import run_many
    pts = reference_points(iface, corner, n_settle, n_meas, None, temp)
    runs = run_many([write_point(iface, p, None, out) for p in pts], label="calibrate: references")
    taus = [parse_point(iface, p, r.values, r.seconds).tau_mean for p, r in zip(pts, runs)]
    if None in taus:
        raise RuntimeError(f"reference run gave no pulse width: see {runs[taus.index(None)].deck}")
    sol = solve_codes(iface.with_codes(offset_code=MEASURE_OFFSET_CODE), *taus)
    # verification with the sensor (dC = 0 and fs), independent of the references
    c2 = tuple(sorted(sol.codes().items()))
    pts2 = [TransferPoint(dc, corner, n_settle, n_meas, codes=c2, temp=temp, label="trimmed")
            for dc in (0.0, iface.fs)]
    runs2 = run_many([write_point(iface, p, None, out) for p in pts2], label="calibrate: verify")
    t2 = [parse_point(iface, p, r.values, r.seconds).tau_mean for p, r in zip(pts2, runs2)]
    res = {"corner": corner.name, "temp": corner.temp if temp is None else temp,
           "tau_before": taus, "solution": asdict(sol), "tau_after": t2}
    if None not in t2:
        s = (t2[1] - t2[0]) / iface.fs
        res.update(sensitivity_after=s, offset_after=t2[0] / s)
    return res
