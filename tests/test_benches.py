"""Bench decks as text: the starts of a transfer point (balanced .ic, plain operating point,
supply ramp) and the rules that keep them apart."""
import pytest

from ocpwgen import VARIANTS
from ocpwgen import benches as bn
from ocpwgen.ngspice import corners_of

IFACE = VARIANTS["humidity"].interface
TYP = corners_of(IFACE)["typ"]
NET = ".subckt top\n.ends top\n"     # the deck's text around the top is what is checked


def _deck(**kw):
    return bn.transfer_deck(IFACE, bn.TransferPoint(0.0, TYP, 1, 1, **kw), NET)[0].splitlines()


def test_bench_start_holds_the_integrator():
    d = _deck()
    assert any(ln.startswith(".ic v(xtop.vc1)=") for ln in d)
    assert f"VDD vdd 0 {TYP.vdd}" in d and f"VDDCA vddca 0 {TYP.vdd}" in d


def test_supply_ramp_starts_unpowered():
    d = _deck(supply_ramp=True)
    ramp = f"PWL(0 0 {bn.SUPPLY_RAMP:.6e} {TYP.vdd})"
    assert f"VDD vdd 0 {ramp}" in d and f"VDDCA vddca 0 {ramp}" in d
    assert not any(ln.startswith(".ic") for ln in d)
    assert bn.TransferPoint(0.0, TYP, supply_ramp=True).tag.endswith("_ramp")


def test_powerup_has_no_ic():
    d = _deck(powerup=True)
    assert not any(ln.startswith(".ic") for ln in d)
    assert f"VDD vdd 0 {TYP.vdd}" in d


@pytest.mark.parametrize("kw", [dict(powerup=True), dict(vc_init=(0.5, 0.4)), dict(vdd_step=1.08)])
def test_supply_ramp_excludes_other_starts(kw):
    with pytest.raises(ValueError, match="supply-ramp"):
        bn.TransferPoint(0.0, TYP, supply_ramp=True, **kw)
