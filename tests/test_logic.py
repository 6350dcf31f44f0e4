"""The loop logic alone (benches.logic_deck): a planted fault that brings the races back
(the delay line drawn with minimum-length devices, margins of a few gate delays as in the
logic before issue 15) fails both the margin row and the function row. The logic as drawn
is held at three corners by the checker's short form (tests/test_check.py)."""
from __future__ import annotations

from conftest import need
from ocpwgen import VARIANTS
from ocpwgen import benches as bn
from ocpwgen import checker as ck
from ocpwgen.ngspice import corners_of, run_deck


def _run(tmp_path, delay_l):
    iface = VARIANTS["humidity"].interface
    c = corners_of(iface)["typ"]
    d = tmp_path / f"logic_l{delay_l}"
    d.mkdir()
    (d / "bench.cir").write_text(bn.logic_deck(iface, c, bn.CK_EDGE, "bench", delay_l))
    run_deck(d / "bench.cir")
    return bn.parse_logic(d / "logic.txt", iface, c.vdd, len(bn.LOGIC_PATTERN) + 1)


def test_minimum_length_delay_line_fails(tmp_path):
    need("ngspice", "kit")
    t = _run(tmp_path, 0.13)
    g = ck.logic_margin_gates(t, t.gate_delay)
    errs = ck.logic_errors(t, bn.logic_expected())
    print(f"delay line at L 0.13 um: margins {[f'{m * 1e9:.3f}' for m in t.margins.values()]} ns, "
          f"gate {t.gate_delay * 1e12:.1f} ps, {errs} periods wrong")
    assert g is None or g < ck.LOGIC_MARGIN_GATES, f"planted race not caught: {g} gate delays"
    assert errs > 0, "planted race not caught by the function row"


def test_expected_pattern():
    """The pattern's expectation, by hand: normal, none (KICK), full width (cut at T/2),
    late runt, early runt, re-fire blocked, mid-phase pulse, none, normal."""
    exp = bn.logic_expected()
    want = [(0.10, False), (0.30, False), (0.0, True), (0.50, False), (0.01, False),
            (0.003, False), (0.10, False), (0.05, False), (0.0, True), (0.10, False)]
    assert len(exp) == len(want)
    for (w, k), (ww, kk) in zip(exp, want):
        assert abs(w - ww) < 1e-12 and k == kk
