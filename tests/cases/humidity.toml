variant = "humidity"
description = "relative-humidity sensor, 0-256 fF on CX0 = CR = 1 pF, 30 kHz"
reasons = ["fck, dVS, ID, CX0 and range are the brief's", "CM = 2 pF gives IM1 = 2 CM dVS fck = 60 nA (eq. 6), a current the mirrors hold well", "dIB = 20 nA: a = 1.31 at full scale (eq. 21), lowpass corner 8.7 kHz", "C0 = 1 pF: VC swing (dIB - ID + IA) T/2 / C0 = 0.23 V in interval A", "alpha_z = 1000, Vov = 80 mV (weak inversion) give IBIAS = 0.52 uA (eq. 13)"]

[sensor]
fs = 2.56e-13
cx0 = 1e-12
cr = 1e-12

[clock]
fck = 30000.0

[ramp]
dvs = 0.5
cm = 2e-12

[ca]
id = 1e-08
dib = 2e-08
c0 = 1e-12
alpha_z = 1000.0
vov = 0.08

[supply]
vdd_min = 1.08
vdd_max = 1.32

[temperature]
temp_min = -20.0
temp_max = 85.0

[derived]  # computed by ocpwgen.analysis; checked on load, edit the inputs instead
im1 = 6e-08
ibias = 5.186941873336165e-07
cxm = 1.2559999999999999e-12
sensitivity = 25000000.0
tau_fs = 6.4000000000000006e-06
ica_max = 3.84e-09
a_fs = 1.308
lowpass_corner = 8662.68973401842

[trim.id]  # 0.7333 .. 1.2500 x nominal
bits = 5
base = 44
nominal_code = 16
code = 16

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
unit = 2.5e-15
nominal_code = 16
zero_units = 16
code = 16

[[spec]]
name = "total_current"
unit = "uA"
hi = 15.0
brief = "at most 15 uA"
reason = "supply budget of the whole block at 1.32 V worst corner"
bench = "transfer"
at = "all"

[[spec]]
name = "ca_current"
unit = "uA"
hi = 3.0
brief = "current amplifier at most 3 uA"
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
lo = 24.75
hi = 25.25
brief = "25 us/pF within 1 % after trim at every corner"
reason = "within 1 % after trim at every corner"
bench = "trim"
at = "all"

[[spec]]
name = "offset_trimmed"
unit = "fF"
lo = -2.0
hi = 2.0
brief = "at most 2 fF equivalent after trim"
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
brief = "at most 0.5 % of full scale"
reason = "end-point INL over 0..FS"
bench = "transfer"
at = "all"

[[spec]]
name = "resolution"
unit = "fF"
hi = 1.6
brief = "at most 1.6 fF rms over 32 clock periods"
reason = "rms of the 32-period mean pulse width, in fF"
bench = "jitter"
at = "all"

[[spec]]
name = "drift_sensitivity"
unit = "ppm/C"
lo = -500.0
hi = 500.0
brief = "at most 500 ppm/C from -20 to 85 C"
reason = "sensitivity change from -20 to 85 C"
bench = "drift"
at = "all"

[[spec]]
name = "drift_offset"
unit = "ppm/C"
lo = -500.0
hi = 500.0
brief = "at most 500 ppm/C from -20 to 85 C"
reason = "offset change -20..85 C in ppm of full scale per C"
bench = "drift"
at = "all"

[[spec]]
name = "parasitic_shift"
unit = "%"
lo = -1.0
hi = 1.0
brief = "at most 1 % with 5 pF from either sensor node to ground"
reason = "sensitivity shift with 5 pF from either sensor node to ground"
bench = "parasitic"
at = "all"

[[spec]]
name = "area"
unit = "mm2"
hi = 0.08
brief = "at most 0.08 mm2"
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
