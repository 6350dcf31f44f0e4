"""Hand analysis against figures worked out here from reference 000's own numbers."""
import math

import pytest

from ocpwgen import analysis as an


def test_pulse_width_humidity():
    # 256 fF * 0.5 V / (2 * 10 nA) = 6.4 us  (brief: 25 us/pF)
    assert an.pulse_width(256e-15, 0.5, 10e-9) == pytest.approx(6.4e-6, rel=1e-12)


def test_ramp_and_sensitivity_match_prototype():
    # Prototype: IM1 = 200 nA, CM = 3 pF, ID = 20 nA, 30 kHz -> dVS = 1.11 V, S = 27.7 us/pF
    assert an.ramp_amplitude(200e-9, 3e-12, 30e3) == pytest.approx(1.111, rel=1e-3)
    assert an.sensitivity(200e-9, 3e-12, 20e-9, 30e3) == pytest.approx(27.78e6, rel=1e-3)


def test_ca_current_prototype():
    # I_A = dVS dC / T: 1.1 V * 160 fF * 30 kHz = 5.28 nA (paper: 5.3 nA)
    assert an.ca_current(160e-15, 1.1, 30e3) == pytest.approx(5.28e-9, rel=1e-6)


def test_filter_coefficient_table_v():
    # dIB = 40 nA, ID = 20 nA, IA at 256 fF = 8.45 nA -> a = 1.29 (Table V: 1.3)
    assert an.filter_coefficient(40e-9, 8.448e-9, 20e-9) == pytest.approx(1.2888, abs=1e-3)


def test_lowpass_corner_table_v():
    # a = 2.5: cos(wT) = (6.25 + 2.25 - 2) / 7.5 -> 2.496 kHz at 30 kHz (Table V: 2.6 kHz)
    assert an.lowpass_corner(2.5, 30e3) == pytest.approx(2496, rel=2e-3)
    assert an.lowpass_corner(1.0, 30e3) == 15e3      # flat H: reported at Nyquist


def test_noise_bandwidth_integral_numerically():
    a, fck = 1.7, 30e3
    b, n = a - 1, 200000
    df = fck / 2 / n
    s = sum(1 / (a * a + b * b - 2 * a * b * math.cos(2 * math.pi * (k + .5) * df / fck))
            for k in range(n)) * df
    assert an.noise_bandwidth_integral(a, fck) == pytest.approx(s, rel=1e-6)


def test_bias_current_prototype():
    # alpha_z = 1e3, Vov = 0.2 V, CXM = 0.75 pF, 30 kHz: sqrt(3000)*0.2*0.75p*pi*30k = 0.774 uA
    assert an.bias_current(1e3, 0.2, 0.75e-12, 30e3) == pytest.approx(0.7743e-6, rel=1e-3)


def test_relative_jitter_table_v():
    # Table V predictions: 0.48 % (a = 1.3) and 0.31 % (a = 2.5), IBIAS 700 nA, dVS 1.1 V
    assert an.relative_jitter(1.3, 700e-9, 30e3, 0.2, 256e-15, 1.1) == pytest.approx(0.0048, rel=0.05)
    assert an.relative_jitter(2.5, 700e-9, 30e3, 0.2, 256e-15, 1.1) == pytest.approx(0.0031, rel=0.05)


def test_figure_of_merit():
    # Range 256 fF, resolution 1 fF: SNR = 20 log10(90.51) = 39.134 dB, 2^6.208 = 73.9
    fom = an.figure_of_merit(10e-6, 1e-3, 256e-15, 1e-15)
    assert fom == pytest.approx(10e-6 * 1e-3 / 73.94, rel=2e-3)


@pytest.mark.parametrize("kw, words", [
    (dict(dC_fs=256e-15, dVS=0.5, fck=30e3, ID=3e-9, dIB=20e-9), "ID > max|ICA|"),
    (dict(dC_fs=256e-15, dVS=0.5, fck=30e3, ID=10e-9, dIB=12e-9), "dIB > ID + max|ICA|"),
])
def test_design_conditions_raise(kw, words):
    with pytest.raises(an.DesignError, match=words.replace("|", r"\|").replace("+", r"\+")):
        an.check_design_conditions(**kw)


def test_design_conditions_pass_humidity():
    an.check_design_conditions(256e-15, 0.5, 30e3, 10e-9, 20e-9)
