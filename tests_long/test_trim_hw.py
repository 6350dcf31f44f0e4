"""Trim hardware at transistor level (humidity, typ, short runs: 12 settle + 4 measured
periods): the ID DAC sets the sensitivity as 1/ID, the offset array moves the reading by
one unit per code, and the calibration mux's on-chip references give the widths of an
external CX0 and CX0 + FS. Eight runs (about 20 min on 2 cores): `make long`;
`make check` covers the same words more briefly through tests/test_check.py (trim and
trim-range benches of the checker)."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import need

from ocpwgen import VARIANTS
from ocpwgen import benches as bn
from ocpwgen.ngspice import corners_of, run_many
from ocpwgen.netlist import TOP_PORTS, trim_port_levels

V = VARIANTS["humidity"]
I = V.interface
N_SETTLE, N_MEAS = 6, 4
CODE_KEYS = {"id": "id_code", "dib": "dib_code", "imi": "imi_code", "offset": "offset_code"}


def widths(root: Path, cases: dict[str, tuple]) -> dict[str, float]:
    """Run every case (name -> (dC, codes, cal)) in parallel; mean pulse width, s."""
    typ = corners_of(I)["typ"]
    pts = []
    for name, args in cases.items():
        dc, codes, cal = (tuple(args) + (None, "sensor"))[:3]
        c = tuple(sorted((CODE_KEYS[k], v) for k, v in (codes or {}).items()))
        pts.append(bn.TransferPoint(dc, typ, N_SETTLE, N_MEAS, codes=c, cal=cal, label=name))
    runs = run_many([bn.write_point(I, p, None, root) for p in pts], label="trim_hw")
    out = {}
    for name, p, r in zip(cases, pts, runs):
        m = bn.parse_point(I, p, r.values, r.seconds)
        assert m.tau_mean is not None, f"{name}: run failed\n{r.log[-2000:]}"
        out[name] = m.tau_mean
    return out


def test_trim_port_levels():
    lv = trim_port_levels(I, {"id": 5, "offset": 31}, "full")
    assert list(lv) == list(TOP_PORTS[8:])
    assert [lv[f"TID{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert all(lv[f"TOS{k}"] for k in range(5)) and (lv["CAL0"], lv["CAL1"]) == (0, 1)
    assert [lv[f"TDB{k}"] for k in range(4)] == [1, 0, 0, 0]      # interface's dib_code 1
    with pytest.raises(ValueError):
        trim_port_levels(I, {"id": 32})
    with pytest.raises(ValueError):
        trim_port_levels(I, cal="both")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Eight short transients (humidity typ): nominal codes at dC = 0 and FS (external
    CX0, CX0 + FS), ID codes 0 and 31 at FS, offset codes 0 and 24 at dC = 0, and the
    calibration mux on its low and high references."""
    fs = I.fs
    cases = {"nom_0": (0.0,), "nom_fs": (fs,),
             "id0_fs": (fs, {"id": 0}), "id31_fs": (fs, {"id": 31}),
             "os0_0": (0.0, {"offset": 0}), "os8_0": (0.0, {"offset": 8}),
             "cal_zero": (0.0, None, "zero"), "cal_full": (0.0, None, "full")}
    need("ngspice", "kit")
    root = tmp_path_factory.mktemp("trim_hw")
    w = widths(root, cases)
    for k, v in w.items():
        print(f"{k:9s} {v * 1e6:9.4f} us")
    return w


def test_id_dac_sets_sensitivity_as_one_over_id(runs):
    """tau = S (dC + offset) with S proportional to 1/ID (eq. 6) and, the pedestal charge
    being fixed, the whole width scales with 1/ID: tau(code) / tau(16) = 60 / (44 + code)."""
    s16 = (runs["nom_fs"] - runs["nom_0"]) / I.fs
    assert abs(s16 / 25e-6 * 1e-12 - 1) < 0.06, f"S at code 16 = {s16 * 1e-6:.3f} us/pF"
    for code in (0, 31):
        ratio = runs[f"id{code}_fs"] / runs["nom_fs"]
        want = 60 / (44 + code)
        print(f"ID code {code}: tau ratio {ratio:.4f}, 60/(44+code) = {want:.4f}")
        assert abs(ratio / want - 1) < 0.01
    assert runs["id0_fs"] > runs["nom_fs"] > runs["id31_fs"]        # monotonic


def test_offset_array_moves_offset_one_unit_per_code(runs):
    s16 = (runs["nom_fs"] - runs["nom_0"]) / I.fs
    off = {c: runs[k] / s16 for c, k in ((0, "os0_0"), (8, "os8_0"), (16, "nom_0"))}
    unit = I.offset_array.unit
    for c in (0, 8):
        step = (off[16] - off[c]) / (c - 16)
        print(f"offset code {c}: {off[c] * 1e15:.2f} fF, step {step * 1e15:.3f} fF/code")
        assert abs(step / unit - 1) < 0.1, f"step {step * 1e15:.3f} fF against {unit * 1e15} fF"
    print(f"offset code 16: {off[16] * 1e15:.2f} fF")
    assert off[0] > off[8] > off[16] > 0      # monotonic, above the dead zone
    # the nominal code reads near the designed zero-scale reading (20 fF)
    assert abs(off[16] - I.offset_array.zero_reading) < 6e-15
    assert off[0] - off[16] >= 38e-15


def test_cal_references_match_external_capacitors(runs):
    """At typ (cmim factor 1) the low reference reads CX0 + REF_LIFT FS and the high one
    CX0 + (1 + REF_LIFT) FS: readings within 0.5 % of FS of the external-capacitor line."""
    from ocpwgen.cells import REF_LIFT
    s = (runs["nom_fs"] - runs["nom_0"]) / I.fs
    for cal, dc in (("cal_zero", REF_LIFT * I.fs), ("cal_full", (1 + REF_LIFT) * I.fs)):
        want = runs["nom_0"] + s * dc
        d = (runs[cal] - want) / s
        print(f"{cal}: {runs[cal] * 1e6:.4f} us, line {want * 1e6:.4f} us ({d * 1e15:+.2f} fF)")
        assert abs(d) <= 0.005 * I.fs


def test_references_settle_at_the_temperature_extremes(tmp_path):
    """Issue 5's two failing cases, at the measurement codes (trim.measure_codes): ss, 1.08 V,
    -20 C (the logic latches flipped in one time step at trtol 3 and a false KICK locked the
    loop; the first solver set finds no operating point there) and ff, 1.32 V, 85 C (at dIB
    code 1 the mux-switch leakage left a = 0.55 and the FS widths rang 5.16 / 8.24 us). Four
    runs of 6 + 8 periods (about 15 min on 3 cores). Measured: ss -20 C 1.877 / 7.337 us,
    ff 85 C 1.688 / 6.839 us, each within 13 ns over the 8 periods."""
    need("ngspice", "kit")
    from dataclasses import replace
    from ocpwgen.trim import measure, reference_points, settled
    cd = corners_of(I)
    for corner, temp in (("slow", -20.0), ("fast", 85.0)):
        pts = reference_points(I, replace(cd[corner], temp=temp), 6, 8, temp=temp)
        pts, ms = measure(I, pts, tmp_path, f"references {corner} {temp:g} C")
        for p, m in zip(pts, ms):
            print(p.tag, " ".join(f"{w * 1e6:.4f}" for w in m.widths))
            assert m.tau_mean is not None and settled(I, m.widths), p.tag
            assert max(m.widths) - min(m.widths) < 20e-9, p.tag
        s = (ms[1].tau_mean - ms[0].tau_mean) / I.fs
        assert 0.75 * I.sensitivity < s < 0.95 * I.sensitivity      # inside the ID trim range
