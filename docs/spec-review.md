# Milestone 1: specification review (frozen)

Predictions come from `ocpwgen.analysis` (equation numbers of reference 000; FoM from 001) with the
parameters of `ocpwgen spec VARIANT`. Limits live only in `src/ocpwgen/spec.py`; a test holds the
brief's column of the humidity table equal to the brief. After this review the limits are frozen: a
limit changes only with a written engineering reason added here.

Common to all variants: supply 1.08-1.32 V, -20..85 C, corners tt, ss (1.08 V, 85 C), ff (1.32 V, -20 C).
Trim: ID DAC ID = Iu (N0 + code) (humidity/touch 5 bit, N0 = 44, nominal 16: 0.733-1.25 x ID, i.e.
sensitivity +36 %/-20 %; mems 6 bit, N0 = 88, nominal 32: 0.733-1.258 x, step <= 1.14 %); IMI trim
4 bit, IM1 = 6 Iu (22 + code), nominal 8 (0.73-1.23 x dVS); dIB 4 bit, 7 + code units; 5-bit offset
cmim array, correction (code - 16) x unit. Since S = IM1/(4 ID CM fck) (eq. 6), the (IMI, ID) pair is
solved together: the finest gap between reachable ratios in 0.78-1.3 is 1.35 % (humidity, touch)
and 0.86 % (mems), so the residual after trim is at most +/-0.68 % and +/-0.43 %.
The ID-DAC alone has steps up to 2.2 % (a residual of 1.1 %), which is why IMI joins the solve.

## humidity (0-256 fF, CX0 = CR = 1 pF, 30 kHz, dVS 0.5 V, ID 10 nA, dIB 20 nA, CM 2 pF, C0 1 pF)

Derived: IM1 = 60 nA (eq. 6), S = 25.0 us/pF, tau_FS = 6.4 us < T/2 = 16.7 us, max|ICA| = 3.84 nA,
a = 1.31 at FS (eq. 21), low-pass corner 8.7 kHz (eq. 23), IBIAS = 0.52 uA (eq. 13, alpha_z 1000,
Vov 80 mV). Eq. 1 holds at the worst trim corner: top ID 12.5 nA + ICA 4.7 nA (top IMI) < 17.5 nA.

| row | brief | frozen limit | prediction | margin | decision |
|---|---|---|---|---|---|
| total_current | at most 15 uA | <= 15 uA | CA 2.3 + ramp 1.5 + comparator 2 + bias/refs 1.5 = 7.3 uA | 2x | confirm |
| ca_current | CA at most 3 uA | <= 3 uA | 4 IBIAS + CMFB = 2.3 uA | 23 % | confirm |
| sensitivity_untrimmed | (silent) | +/-5 % of eq. 6, at typical only (the +/-10 % cmim corner of CM is trimmed) | ratio errors of mirrors and CM, < 2 % | 2.5x | added: issue 3 target; trim range covers it |
| sensitivity_trimmed | 25 us/pF within 1 % after trim | 24.75-25.25 us/pF | residual <= 0.68 % (trim grid) | 0.32 % | confirm |
| offset_trimmed | at most 2 fF after trim | +/-2 fF | residual <= 1.25 fF (2.5 fF unit) | 0.75 fF | confirm |
| reference_span_onchip | (silent) | +/-1 % of the cmim corner factor | CF/FS = cap_cpara (1.0/1.1/0.9); switch charge < 0.1 % | 10x | added (session 4): the on-chip references are cmim, +/-10 % over corners, and their span reads CF dVS/2ID with dVS ~ 1/CM, so they cannot see that corner; trim uses external CX0, CX0 + FS; this row holds the references to the cmim |
| inl | at most 0.5 % FS | <= 0.5 %FS | eq. 5 is linear; z_in error 1/alpha_z = 0.1 % | 5x | confirm |
| resolution | at most 1.6 fF rms over 32 periods | <= 1.6 fF | eq. 36: 1.24 % of FS single pulse = 3.2 fF; 32-period mean x sqrt((2a-1)/32) = 0.71 fF | 2.2x | confirm (flicker of ID source not in eq. 36) |
| drift_sensitivity | at most 500 ppm/C | +/-500 ppm/C | ratios only (eq. 6); cmim TC1 3.6 ppm/C; mirror ratio drift ~50 ppm/C | 5x | confirm (paper measured 300) |
| drift_offset | (same words) | +/-500 ppm FS/C | comparator delay TC: 20 ns/100 C over 6.4 us = 30 ppm/C | >10x | confirm, applied to offset too |
| parasitic_shift | at most 1 % with 5 pF | +/-1 % | Cp/(CXM alpha_z) = 5/(1.256 x 1000) = 0.4 % | 2.5x | confirm |
| area | at most 0.08 mm2 | <= 0.08 mm2 | caps 9.4 pF = 6300 um2 (x1.5 spacing) + mirrors and resistor 0.04 mm2 | ~1.6x | confirm |
| drc_errors | 0 on the full deck | 0 | - | - | confirm |
| lvs_errors | 0, pins and sizes | 0 | - | - | confirm |

## mems (0-64 fF, CX0 = CR = 0.5 pF, 30 kHz, dVS 0.5 V, ID 2.5 nA, dIB 5 nA, CM 1 pF, C0 0.25 pF)

Choices: tau_FS = 6.4 us keeps the same 38 % duty use of T/2 as humidity, so S = 100 us/pF. 2.5 nA
is 30x above the worst-case leakage of a long sg13_lv device at 85 C. a = 1.31; C0 = 0.25 pF keeps
the VC swing at 0.23 V. alpha_z = 2000 because CXM is half of humidity's and the same 5 pF parasitic
must shift S by under 1 %: alpha_z = 1200 gives IBIAS = 0.26 uA and a predicted 0.74 % shift
(revised from 2000 during issue 3: at 2000 the CA drew 2.01 uA, over its 2 uA row). CM = 1 pF
(IM1 = 30 nA, drawn as IM1 units four unit-widths wide). Offset unit 1.25 fF (two minimum cmim in series).

| row | brief | frozen limit | prediction | margin | decision |
|---|---|---|---|---|---|
| total_current | - | <= 12 uA | 1.5 + 1.5 + 2 + 1.5 = 6.5 uA | 1.8x | derived |
| ca_current | - | <= 2 uA | 4 x 0.26 + 0.6 fixed = 1.6 uA | 20 % | derived |
| sensitivity_untrimmed | - | +/-5 % | < 2 % | 2.5x | derived |
| sensitivity_trimmed | - | 99-101 us/pF | residual <= 0.43 % | 0.57 % | derived |
| offset_trimmed | - | +/-1 fF | <= 0.63 fF | 0.37 fF | derived |
| reference_span_onchip | - | +/-1 % of the cmim corner factor | CF/FS = cap_cpara (1.0/1.1/0.9); switch charge < 0.1 % | 10x | derived: the same row as humidity (session 4), written here in issue 14 (the limit was in the table since then, this review lacked the line) |
| inl | - | <= 0.5 %FS | 0.1 % | 5x | derived |
| resolution | - | <= 0.8 fF | eq. 36: 3.9 % single = 2.5 fF; mean of 32: 0.57 fF | 1.4x | derived |
| drift_sensitivity / drift_offset | - | +/-500 ppm/C | < 100 ppm/C | 5x | derived |
| parasitic_shift | - | +/-1 % with 5 pF | 5/(0.564 x 1200) = 0.74 % | 1.35x | derived |
| area | - | <= 0.08 mm2 | smaller caps than humidity | >1.6x | derived |
| drc_errors / lvs_errors | - | 0 | - | - | derived |

## touch (0-2 pF, CX0 = CR = 2 pF, 100 kHz, dVS 0.25 V, ID 125 nA, dIB 250 nA, CM 1 pF, C0 3 pF)

Choices: 100 kHz gives a 3 kHz update after 32 periods; dVS = 0.25 V halves the signal current
(max|ICA| = 50 nA) so ID = 125 nA gives tau_FS = 2 us (40 % of T/2), S = 1 us/pF. CM = 1 pF
(IM1 = 50 nA). C0 = 3 pF keeps the VC swing at 0.29 V. alpha_z = 300: IBIAS = 3.0 uA per port;
a larger alpha_z would cost current linearly with sqrt(alpha_z) for no brief need.

| row | brief | frozen limit | prediction | margin | decision |
|---|---|---|---|---|---|
| total_current | - | <= 30 uA | CA 12.5 + 6 = 19 uA | 1.6x | derived |
| ca_current | - | <= 15 uA | 4 x 3.0 + 0.5 = 12.5 uA | 17 % | derived |
| sensitivity_untrimmed | - | +/-5 % | < 2 % | 2.5x | derived |
| sensitivity_trimmed | - | 0.99-1.01 us/pF | residual <= 0.68 % | 0.32 % | derived |
| offset_trimmed | - | +/-10 fF | <= 5 fF (10 fF unit) | 5 fF | derived |
| reference_span_onchip | - | +/-1 % of the cmim corner factor | CF/FS = cap_cpara (1.0/1.1/0.9); switch charge < 0.1 % | 10x | derived: the same row as humidity (session 4), written here in issue 14 (the limit was in the table since then, this review lacked the line) |
| inl | - | <= 0.5 %FS | 0.1 % | 5x | derived |
| resolution | - | <= 5 fF | eq. 36: 0.5 % single = 10 fF; mean of 32: 2.2 fF | 2.2x | derived |
| drift_sensitivity / drift_offset | - | +/-500 ppm/C | < 100 ppm/C | 5x | derived |
| parasitic_shift | - | +/-1 % with 5 pF | 5/(4 x 300) = 0.42 % | 2.4x | derived |
| area | - | <= 0.12 mm2 | caps 19.6 pF = 0.02 mm2 + larger CA devices | ~1.5x | derived |
| drc_errors / lvs_errors | - | 0 | - | - | derived |

## Revision (issue 5): what "offset after trim" is measured against

The offset rows keep their limits (humidity +/-2 fF, mems +/-1 fF, touch +/-10 fF). What changed is
the point they are measured from. The PWM loop has a dead zone near tau = 0: with the humidity
pedestal trimmed away (offset code 31, reading about 9 fF expected), the loop settled at a wrong
point at dC = 0 (2.7 us instead of about 0.2 us; transfer still linear down to dC = 16 fF). A
two-point calibration cannot use a zero point inside the dead zone. Trim therefore brings the
reading at dC = 0 to a designed zero-scale reading, `zero_units x unit` of the offset array (10
units: humidity 25 fF, mems 12.5 fF, touch 100 fF; the humidity dead zone was measured to start
near 15 fF, and the references are measured at offset code 0, 40 fF above nominal, so that a part
with a low untrimmed offset stays clear of it), a constant of the design that the user's
microcontroller subtracts. The offset row measures the trimmed reading minus that constant. The
fixed cap of the array (cells.OffsetCaps.fixed) moves the expected untrimmed reading to the same
constant, so the array's +/-16 codes are centred on it.

## Revision (session 3): the "dead zone" was start-up, and a re-firing comparator

Measured period by period (humidity typ, dC = 0, VS min/max and pulse width per period): from
power-up the ramp generator's VS sits at the rail and climbs about 0.15 V per period, reaching its
window (0.32-0.80 V) in period 6; the first pulses follow (4.07, 1.33, 0.71, 0.58, 0.566 us in
periods 9-13) and the width is constant from period 13. The short form's 8 settle periods measured
dC = 0 during this start-up, which is what had been read as a dead zone. With 13 settle periods the
untrimmed reading at dC = 0 is regular (typ 24.1 fF, fast 20.9 fF) and the transfer is linear
(INL typ 0.007 %FS). An `.ic` on VS alone does not shorten the start-up: the integrator runs VS into
the rail in the first half period. The designed zero-scale reading (zero_units) is kept: the PWM
needs a positive width at dC = 0.

At the fast corner (ff, 1.32 V, -20 C) VC1 - VC2 drifted back over the comparator threshold late in
the phase after the pulse, and the comparator fired again (86-257 ns extra pulses, INL 2.22 %FS).
The logic now passes only the first pulse of each low phase (latch set when cmp falls after a
pulse, cleared while ck is high): fast INL 0.046 %FS. No limit changed.
