variant = "mems"
description = "MEMS differential sensor, 0-64 fF on CX0 = CR = 0.5 pF, 30 kHz, finer ID steps"
reasons = ["ID = 2.5 nA keeps tau_FS = 6.4 us, 38 % of T/2 as in humidity: S = 100 us/pF", "6-bit ID DAC, 88 + code units, nominal 32: 0.73..1.26 x ID, step <= 1.14 %", "dIB = 5 nA (0.625 nA units, base 7): eq. 1 holds at top ID code, a = 1.31", "C0 = 0.25 pF keeps the VC swing at 0.23 V", "alpha_z = 1200 (IBIAS = 0.26 uA) so that 5 pF parasitic shifts S by < 0.75 %", "CM = 1 pF: IM1 = 30 nA, IM1 units four unit-widths wide", "offset unit 1.25 fF (two minimum cmim in series) for a 1 fF offset limit", "resolution 0.8 fF: eq. 36 predicts 0.57 fF for the 32-period mean"]

[sensor]
fs = 6.4e-14
cx0 = 5e-13
cr = 5e-13

[clock]
fck = 30000.0

[ramp]
dvs = 0.5
cm = 1e-12

[ca]
id = 2.5e-09
dib = 5e-09
c0 = 2.5e-13
alpha_z = 1200.0
vov = 0.08

[supply]
vdd_min = 1.08
vdd_max = 1.32

[temperature]
temp_min = -20.0
temp_max = 85.0

[derived]  # computed by ocpwgen.analysis; checked on load, edit the inputs instead
im1 = 3e-08
ibias = 2.551475889539486e-07
cxm = 5.64e-13
sensitivity = 100000000.0
tau_fs = 6.4000000000000006e-06
ica_max = 9.6e-10
a_fs = 1.308
lowpass_corner = 8662.68973401842

[trim.id]  # 0.7333 .. 1.2583 x nominal
bits = 6
base = 88
nominal_code = 32
code = 32

[trim.dib]  # 0.8750 .. 2.7500 x nominal
bits = 4
base = 7
nominal_code = 1
code = 1

[trim.imi]  # 0.7333 .. 1.2333 x nominal
bits = 4
base = 22
nominal_code = 8
code = 8

[trim.offset]  # dC correction = (code - nominal_code) * unit; trimmed reading at dC = 0 is zero_units * unit
bits = 5
unit = 1.25e-15
nominal_code = 16
zero_units = 10
code = 16

[[spec]]
name = "total_current"
unit = "uA"
hi = 12.0
reason = "supply budget of the whole block at 1.32 V worst corner"
bench = "transfer"
at = "all"

[[spec]]
name = "ca_current"
unit = "uA"
hi = 2.0
reason = "4 x IBIAS of eq. 13 plus common-mode control"
bench = "transfer"
at = "all"

[[spec]]
name = "sensitivity_untrimmed"
unit = "%"
lo = -5.0
hi = 5.0
reason = "untrimmed error against eq. 6 at typical; the +/-10 % cmim corner of CM is left to trim (range -20..+36 %)"
bench = "transfer"
at = "typ"

[[spec]]
name = "sensitivity_trimmed"
unit = "us/pF"
lo = 99.0
hi = 101.0
reason = "within 1 % after trim at every corner"
bench = "trim"
at = "all"

[[spec]]
name = "offset_trimmed"
unit = "fF"
lo = -1.0
hi = 1.0
reason = "reading at dC = 0 minus the designed zero-scale reading (zero_units x unit: the PWM dead zone forbids trimming to 0); array step below twice this limit"
bench = "trim"
at = "all"

[[spec]]
name = "reference_span_onchip"
unit = "%"
lo = -1.0
hi = 1.0
reason = "on-chip full-scale reference span (CF, cmim) read against the external FS, divided by the kit's cmim corner factor (1.0/1.1/0.9): the references hold to 1 % relative to the cmim; their absolute value moves +/-10 % with it, so the sensitivity is trimmed on external references"
bench = "refspan"
at = "all"

[[spec]]
name = "inl"
unit = "%FS"
hi = 0.5
reason = "end-point INL over 0..FS"
bench = "transfer"
at = "all"

[[spec]]
name = "resolution"
unit = "fF"
hi = 0.8
reason = "rms of the 32-period mean pulse width, in fF"
bench = "jitter"
at = "all"

[[spec]]
name = "drift_sensitivity"
unit = "ppm/C"
lo = -500.0
hi = 500.0
reason = "sensitivity change from -20 to 85 C"
bench = "drift"
at = "all"

[[spec]]
name = "drift_offset"
unit = "ppm/C"
lo = -500.0
hi = 500.0
reason = "offset change -20..85 C in ppm of full scale per C"
bench = "drift"
at = "all"

[[spec]]
name = "parasitic_shift"
unit = "%"
lo = -1.0
hi = 1.0
reason = "sensitivity shift with 5 pF from either sensor node to ground"
bench = "parasitic"
at = "all"

[[spec]]
name = "area"
unit = "mm2"
hi = 0.08
reason = "whole central block incl. references"
bench = "layout"
at = "all"

[[spec]]
name = "drc_errors"
unit = "count"
hi = 0.0
brief = "0 on the full deck"
reason = "no rule waived"
bench = "drc"
at = "all"

[[spec]]
name = "lvs_errors"
unit = "count"
hi = 0.0
brief = "0, pins and sizes"
reason = "no black box"
bench = "lvs"
at = "all"
