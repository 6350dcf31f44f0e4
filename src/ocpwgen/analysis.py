"""Hand analysis of the current-mode C-to-pulse-width interface, in SI units.

Equation numbers refer to reference 000 (Nizza, Dei, Butti, Bruschi, "A low-power
interface for capacitive sensors with PWM output and intrinsic low pass
characteristic") unless 001 (the survey of sub-fF interfaces) is named.
"""
from __future__ import annotations

import math

K_BOLTZMANN = 1.380649e-23


class DesignError(ValueError):
    """A design condition of reference 000 is violated."""


def pulse_width(dC: float, dVS: float, ID: float) -> float:
    """Steady-state pulse width tau = dC * dVS / (2 ID), eq. 5."""
    return dC * dVS / (2.0 * ID)


def ramp_amplitude(IM1: float, CM: float, fck: float) -> float:
    """Ramp peak-to-peak amplitude dVS = T * IM1 / (2 CM), eq. 6."""
    return IM1 / (2.0 * CM * fck)


def sensitivity(IM1: float, CM: float, ID: float, fck: float) -> float:
    """tau/dC = IM1 * T / (4 ID CM) in s/F, eq. 6."""
    return IM1 / (4.0 * ID * CM * fck)


def ca_current(dC: float, dVS: float, fck: float) -> float:
    """Mean |ICA| = I_A = dVS * dC / T, eqs. 2 and 15 (also max|ICA| of eq. 1)."""
    return dVS * dC * fck


def filter_coefficient(dIB: float, IA: float, ID: float) -> float:
    """a = (dIB - IA + ID) / (2 ID), eq. 21."""
    return (dIB - IA + ID) / (2.0 * ID)


def lowpass_corner(a: float, fck: float) -> float:
    """-3 dB frequency of H(z) = 1/(a - (a-1) z^-1), eq. 23.

    |H|^2 = 1/(a^2 + b^2 - 2ab cos(wT)) with b = a - 1 and H(1) = 1. When |H| stays
    above -3 dB up to Nyquist (a <= 1.207) the corner is reported as fck/2.
    """
    b = a - 1.0
    if b <= 0.0:
        return fck / 2.0
    c = (a * a + b * b - 2.0) / (2.0 * a * b)
    if c <= -1.0:
        return fck / 2.0
    return math.acos(c) * fck / (2.0 * math.pi)


def noise_bandwidth_integral(a: float, fck: float) -> float:
    """Integral of |H|^2 from 0 to fck/2 = 1 / (2 T (2a - 1)), eq. 35."""
    return fck / (2.0 * (2.0 * a - 1.0))


def bias_current(alpha_z: float, vov: float, cxm: float, fck: float) -> float:
    """CA bias current for |z_in| = 1/(alpha_z w CXM), eq. 13.

    Eq. 13 follows from eq. 12 (gm5/CXM = sqrt(3 alpha_z) w) with gm5 = 2 I/Vov and
    w = 2 pi fck: IBIAS = sqrt(3 alpha_z) Vov CXM pi fck. (The extracted text of eq. 13
    is garbled; this form gives the paper's 0.77 uA against its 0.7 uA, Table IV.)
    """
    return math.sqrt(3.0 * alpha_z) * vov * cxm * math.pi * fck


def relative_jitter(a: float, ibias: float, fck: float, vov: float, dC_fs: float,
                    dVS: float, m_a: int = 8, n_b: float = 0.2,
                    temp: float = 300.15) -> float:
    """sigma_tau / tau_FS of one output pulse, square root of eq. 36."""
    var = (2.0 * m_a * (1.0 + n_b) / (3.0 * (2.0 * a - 1.0))
           * ibias / (fck * vov)
           * K_BOLTZMANN * temp / (dC_fs ** 2 * dVS ** 2))
    return math.sqrt(var)


def averaged_jitter(a: float, n_periods: int) -> float:
    """Factor from single-pulse jitter to the mean of n_periods pulses.

    The white charge noise of eq. 20 reaches one pulse with gain 1/(2a-1) in power
    (eqs. 22, 35) and the mean of n pulses with the DC gain H(1) = 1 over n samples:
    sigma_mean = sigma_tau * sqrt((2a - 1) / n) for n much longer than 1/(a-1) periods.
    """
    return math.sqrt((2.0 * a - 1.0) / n_periods)


def figure_of_merit(power: float, meas_time: float, c_range: float,
                    resolution: float) -> float:
    """FoM = P * t_meas / 2^((SNR_cap - 1.76)/6.02) in J, eqs. 18-19 of reference 001,
    with SNR_cap = 20 log10((range / 2 sqrt 2) / resolution)."""
    snr = 20.0 * math.log10(c_range / (2.0 * math.sqrt(2.0)) / resolution)
    return power * meas_time / 2.0 ** ((snr - 1.76) / 6.02)


def check_design_conditions(dC_fs: float, dVS: float, fck: float, ID: float,
                            dIB: float) -> None:
    """Eq. 1: dIB > ID + max|ICA| and ID > max|ICA| (max|ICA| = dC dVS fck); tau_FS < T/2;
    a > 1 (eq. 21, so H(z) of eq. 23 is stable and low-pass). Raises DesignError."""
    ica = ca_current(dC_fs, dVS, fck)
    if not ID > ica:
        raise DesignError(
            f"ID > max|ICA| violated: ID = {ID:.4g} A, max|ICA| = {ica:.4g} A (eq. 1)")
    if not dIB > ID + ica:
        raise DesignError(
            f"dIB > ID + max|ICA| violated: dIB = {dIB:.4g} A, ID + max|ICA| = "
            f"{ID + ica:.4g} A (eq. 1)")
    tau_fs = pulse_width(dC_fs, dVS, ID)
    if not tau_fs < 0.5 / fck:
        raise DesignError(
            f"tau_FS < T/2 violated: tau_FS = {tau_fs:.4g} s, T/2 = {0.5 / fck:.4g} s (eq. 5)")
    a = filter_coefficient(dIB, ica, ID)
    if not a > 1.0:
        raise DesignError(f"a > 1 violated: a = {a:.4g} (eq. 21)")
