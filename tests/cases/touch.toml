variant = "touch"
description = "touch electrode, 0-2 pF on CX0 = CR = 2 pF, 100 kHz"
reasons = ["fck = 100 kHz for a 3 kHz scan rate after 32 periods", "dVS = 0.25 V halves the 2 pF signal current: max|ICA| = 50 nA", "ID = 125 nA: tau_FS = 2 us, 40 % of T/2; S = 1 us/pF", "dIB = 250 nA (31.25 nA units, base 7): eq. 1 at top ID code, a = 1.3", "C0 = 3 pF keeps the VC swing at 0.29 V; CM = 1 pF, IM1 = 50 nA", "alpha_z = 300: IBIAS = 3.0 uA per port, CA 15 uA, total 30 uA", "offset unit 10 fF for a 10 fF (0.5 % FS) offset limit"]

[sensor]
fs = 2e-12
cx0 = 2e-12
cr = 2e-12

[clock]
fck = 100000.0

[ramp]
dvs = 0.25
cm = 1e-12

[ca]
id = 1.25e-07
dib = 2.5e-07
c0 = 3e-12
alpha_z = 300.0
vov = 0.08

[supply]
vdd_min = 1.08
vdd_max = 1.32

[temperature]
temp_min = -20.0
temp_max = 85.0

[derived]  # computed by ocpwgen.analysis; checked on load, edit the inputs instead
im1 = 5e-08
ibias = 3.015928947446201e-06
cxm = 4e-12
sensitivity = 1000000.0
tau_fs = 2e-06
ica_max = 5e-08
a_fs = 1.2999999999999998
lowpass_corner = 29550.741626139134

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
unit = 1e-14
nominal_code = 16
zero_units = 10
code = 16

[[spec]]
name = "total_current"
unit = "uA"
hi = 30.0
reason = "supply budget of the whole block at 1.32 V worst corner"
bench = "transfer"
at = "all"

[[spec]]
name = "ca_current"
unit = "uA"
hi = 15.0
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
lo = 0.99
hi = 1.01
reason = "within 1 % after trim at every corner"
bench = "trim"
at = "all"

[[spec]]
name = "offset_trimmed"
unit = "fF"
lo = -10.0
hi = 10.0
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
hi = 5.0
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
hi = 0.12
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
