"""The loop logic alone (benches.logic_deck): a deliberate test bug that brings the races back
(tests/faults/netlist.py: the delay line with minimum-length devices in a copy of the bench,
margins of a few gate delays as in the logic before the delay line) fails both the margin
row and the function row. The logic as drawn is held at three corners by the checker's
short form (tests/test_check.py)."""
from __future__ import annotations

from conftest import need
from faults.netlist import delay_line_minimum_length
from ocpwgen import VARIANTS
from ocpwgen import benches as bn
from ocpwgen import checker as ck
from ocpwgen.ngspice import corners_of, run_deck


def _run(tmp_path, fault):
    iface = VARIANTS["humidity"].interface
    c = corners_of(iface)["typ"]
    d = tmp_path / f"logic_{fault.__name__}"
    d.mkdir()
    (d / "bench.cir").write_text(fault(bn.logic_deck(iface, c, bn.CK_EDGE, "bench")))
    (d / "gate.cir").write_text(bn.gate_deck(iface, c, bn.CK_EDGE))
    run_deck(d / "bench.cir")
    run_deck(d / "gate.cir")
    return (bn.parse_logic(d / "logic.txt", iface, c.vdd, len(bn.LOGIC_PATTERN) + 1),
            bn.parse_gate(d / "gate.txt", c.vdd))


def test_minimum_length_delay_line_fails(tmp_path):
    need("ngspice", "kit")
    t, gate = _run(tmp_path, delay_line_minimum_length)
    g = ck.logic_margin_gates(t, gate)
    errs = ck.logic_errors(t, bn.logic_expected())
    print(f"delay line at L 0.13 um: margins {[f'{m * 1e9:.3f}' for m in t.margins.values()]} ns, "
          f"gate {gate * 1e12:.1f} ps, {errs} periods wrong")
    assert g is None or g < ck.LOGIC_MARGIN_GATES, f"race fault not caught: {g} gate delays"
    assert errs > 0, "race fault not caught by the function row"


def test_expected_pattern():
    """The pattern's expectation, by hand: normal, none (KICK), full width (cut at T/2),
    late runt, early runt, re-fire blocked, mid-phase pulse, none, normal."""
    exp = bn.logic_expected()
    want = [(0.10, False), (0.30, False), (0.0, True), (0.50, False), (0.01, False),
            (0.003, False), (0.10, False), (0.05, False), (0.0, True), (0.10, False)]
    assert len(exp) == len(want)
    for (w, k), (ww, kk) in zip(exp, want):
        assert abs(w - ww) < 1e-12 and k == kk


def _schmitt_thresholds(tmp_path, corner, feedback=True):
    """Input levels (V) at which the clock input's Schmitt trigger (netlist._schmitt) flips,
    rising and falling, on a slow triangle (1 us a side); feedback=False drops the two
    feedback devices (a plain two-high stack: an inverter)."""
    from ocpwgen.netlist import _schmitt
    devs = [m for m in _schmitt("ST", "a", "y") if feedback or m.name not in ("STP3", "STN3")]
    d = tmp_path / f"schmitt_{corner.name}_{int(feedback)}"
    d.mkdir()
    v = corner.vdd
    (d / "bench.cir").write_text("\n".join([
        "* clock input Schmitt trigger: thresholds", corner.lib_lines().rstrip(),
        f".temp {corner.temp}", f"VDD VDD 0 {v}", "VSS VSS 0 0", f"VA a 0 PWL(0 0 1u {v} 2u 0)",
        *[m.spice() for m in devs],
        ".options method=gear reltol=1e-4", ".tran 0.1n 2u 0 1n",
        f".meas tran vup find v(a) when v(y)={v / 2} fall=1",
        f".meas tran vdn find v(a) when v(y)={v / 2} rise=1", ".end", ""]))
    r = run_deck(d / "bench.cir")
    return r.values["vup"], r.values["vdn"]


def test_clock_input_hysteresis(tmp_path):
    """CK enters through a Schmitt trigger: at every corner the rising threshold lies at
    least 0.25 V above the falling one and the two straddle VDD/2 within 0.1 V (a slow
    clock edge is delayed alike at both edges). Without its feedback devices the same
    stack has no hysteresis and fails the first test (negative control)."""
    need("ngspice", "kit")
    for c in corners_of(VARIANTS["humidity"].interface).values():
        up, dn = _schmitt_thresholds(tmp_path, c)
        print(f"{c.name}: rising {up:.3f} V, falling {dn:.3f} V")
        assert up - dn >= 0.25, (c.name, up, dn)
        assert abs((up + dn) / 2 - c.vdd / 2) <= 0.1, (c.name, up, dn)
    up, dn = _schmitt_thresholds(tmp_path, corners_of(VARIANTS["humidity"].interface)["typ"], False)
    print(f"no feedback: rising {up:.3f} V, falling {dn:.3f} V")
    assert up - dn < 0.05
