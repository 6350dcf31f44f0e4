"""The interface parameters, the trim words, the frozen specification tables and the
variants, with their TOML form. The specification table lives here and only here."""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

from . import analysis as an


class SpecError(ValueError):
    """A value breaks a rule of the interface description."""


def _is_int(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def _positive(name: str, value: float) -> None:
    if not (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0):
        raise SpecError(f"{name} = {value!r} must be a positive finite number")


@dataclass(frozen=True)
class UnitDac:
    """Trim word made of unit elements: value = nominal * (base + code) / (base + nominal_code)."""
    bits: int
    base: int
    nominal_code: int

    def __post_init__(self):
        if not (_is_int(self.bits) and 1 <= self.bits <= 8):
            raise SpecError(f"bits = {self.bits!r} must be an integer from 1 to 8")
        if not (_is_int(self.nominal_code) and 0 <= self.nominal_code < 2 ** self.bits):
            raise SpecError(f"nominal_code = {self.nominal_code!r} must be an integer in "
                            f"0..{2 ** self.bits - 1}")
        if not (_is_int(self.base) and self.base >= 1):
            raise SpecError(f"base = {self.base!r} must be an integer of at least 1 unit")

    @property
    def codes(self) -> int:
        return 2 ** self.bits

    def units(self, code: int) -> int:
        if not (isinstance(code, int) and 0 <= code < self.codes):
            raise SpecError(f"code = {code!r} must be an integer in 0..{self.codes - 1} ({self.bits} bits)")
        return self.base + code

    def factor(self, code: int) -> float:
        return self.units(code) / self.units(self.nominal_code)


@dataclass(frozen=True)
class OffsetArray:
    """5-bit cap_cmim offset array: correction dC = (code - nominal_code) * unit.
    zero_units: the designed reading at dC = 0 after trim, in units. The PWM loop has a
    dead zone (measured, humidity typ: below a reading of about 15 fF pulses go missing and
    the loop settles at a wrong point), so trim brings the zero-scale reading to
    zero_units * unit, a known constant the user subtracts, not to zero. humidity: 40 fF
    (16 units; it was 25 fF, but 5 pF on IN1 lowers the reading by about 6 fF and at 17 fF
    the widths alternated +/-5 %, measured typ)."""
    bits: int
    unit: float
    nominal_code: int
    zero_units: int = 10

    def __post_init__(self):
        if not (_is_int(self.bits) and 1 <= self.bits <= 8):
            raise SpecError(f"offset bits = {self.bits!r} must be an integer from 1 to 8")
        _positive("offset unit", self.unit)
        if not (_is_int(self.nominal_code) and 0 <= self.nominal_code < 2 ** self.bits):
            raise SpecError(f"offset nominal_code = {self.nominal_code!r} must be an integer in "
                            f"0..{2 ** self.bits - 1}")
        if not (isinstance(self.zero_units, int) and 0 <= self.zero_units < 2 ** self.bits):
            raise SpecError(f"offset zero_units = {self.zero_units!r} must be an integer in "
                            f"0..{2 ** self.bits - 1}")

    @property
    def zero_reading(self) -> float:
        """Designed reading at dC = 0 after trim, F."""
        return self.zero_units * self.unit

    def correction(self, code: int) -> float:
        if not (isinstance(code, int) and 0 <= code < 2 ** self.bits):
            raise SpecError(f"offset code = {code!r} must be an integer in 0..{2 ** self.bits - 1}")
        return (code - self.nominal_code) * self.unit


@dataclass(frozen=True)
class Interface:
    """One C-to-pulse-width front end. Given quantities are fields; the rest is derived
    by hand analysis (ocpwgen.analysis) and checked against the design conditions."""
    fs: float                      # full-scale dC, F
    cx0: float                     # sensor offset capacitance CX0, F
    fck: float                     # clock frequency, Hz
    dvs: float                     # ramp peak-to-peak, V
    id_code: int = 16              # ID DAC code
    id: float = 10e-9              # ID at the nominal ID code, A
    dib: float = 20e-9             # dIB at the nominal dIB code, A
    dib_code: int = 1
    imi_code: int = 8
    offset_code: int = 16
    cr: float | None = None        # reference capacitor, F (default CX0)
    cm: float = 2e-12              # ramp integrator capacitor, F
    c0: float = 1e-12              # integrating capacitor C0 (two grounded 2*C0), F
    alpha_z: float = 1000.0        # sensor / CA input impedance ratio, eq. 11
    vov: float = 0.08              # CA overdrive (2 n UT in weak inversion), V
    vdd_min: float = 1.08
    vdd_max: float = 1.32
    temp_min: float = -20.0
    temp_max: float = 85.0
    id_dac: UnitDac = UnitDac(5, 44, 16)
    dib_dac: UnitDac = UnitDac(4, 7, 1)
    imi_dac: UnitDac = UnitDac(4, 22, 8)
    offset_array: OffsetArray = OffsetArray(5, 2.5e-15, 16, 16)

    def __post_init__(self):
        for name in ("fs", "cx0", "fck", "dvs", "id", "dib", "cm", "c0", "alpha_z", "vov"):
            _positive(name, getattr(self, name))
        if self.cr is None:
            object.__setattr__(self, "cr", self.cx0)
        _positive("cr", self.cr)
        if not 1.0 <= self.vdd_min <= 1.2 <= self.vdd_max <= 1.32:
            raise SpecError(f"supply {self.vdd_min}..{self.vdd_max} V must include 1.2 V and stay "
                            "within 1.0..1.32 V (sg13_lv devices)")
        if not self.temp_min < 27.0 < self.temp_max:
            raise SpecError(f"temperature {self.temp_min}..{self.temp_max} C must include 27 C")
        if not self.dvs <= 0.6:
            raise SpecError(f"dvs = {self.dvs} V exceeds 0.6 V, the ramp swing the Miller "
                            "integrator holds at VDD = 1.08 V")
        if not self.alpha_z >= 100:
            raise SpecError(f"alpha_z = {self.alpha_z} must be at least 100 (eq. 11, |z_in| << 1/wCXM)")
        for dac, code in ((self.id_dac, self.id_code), (self.dib_dac, self.dib_code),
                          (self.imi_dac, self.imi_code)):
            dac.units(code)
        self.offset_array.correction(self.offset_code)
        # Eq. 1 must hold at the set codes and at the worst trim corner (top ID, lowest dIB).
        an.check_design_conditions(self.fs, self.dvs, self.fck, self.id_eff, self.dib_eff)
        an.check_design_conditions(self.fs, self.dvs * self.imi_dac.factor(self.imi_dac.codes - 1),
                                   self.fck, self.id * self.id_dac.factor(self.id_dac.codes - 1),
                                   self.dib * self.dib_dac.factor(0))
        an.check_design_conditions(self.fs, self.dvs * self.imi_dac.factor(self.imi_dac.codes - 1),
                                   self.fck, self.id * self.id_dac.factor(0),
                                   self.dib * self.dib_dac.factor(0))

    # derived quantities ------------------------------------------------------------
    @property
    def period(self) -> float:
        return 1.0 / self.fck

    @property
    def cxm(self) -> float:
        return self.cx0 + self.fs

    @property
    def id_eff(self) -> float:
        return self.id * self.id_dac.factor(self.id_code)

    @property
    def dib_eff(self) -> float:
        return self.dib * self.dib_dac.factor(self.dib_code)

    @property
    def im1(self) -> float:
        """IM1 that gives dvs at the nominal IMI code, eq. 6."""
        return 2.0 * self.cm * self.dvs * self.fck

    @property
    def im1_eff(self) -> float:
        return self.im1 * self.imi_dac.factor(self.imi_code)

    @property
    def dvs_eff(self) -> float:
        return an.ramp_amplitude(self.im1_eff, self.cm, self.fck)

    @property
    def ibias(self) -> float:
        return an.bias_current(self.alpha_z, self.vov, self.cxm, self.fck)

    @property
    def sensitivity(self) -> float:
        return an.sensitivity(self.im1_eff, self.cm, self.id_eff, self.fck)

    @property
    def tau_fs(self) -> float:
        return an.pulse_width(self.fs, self.dvs_eff, self.id_eff)

    @property
    def ica_max(self) -> float:
        return an.ca_current(self.fs, self.dvs_eff, self.fck)

    @property
    def a_fs(self) -> float:
        return an.filter_coefficient(self.dib_eff, self.ica_max, self.id_eff)

    def derived(self) -> dict[str, float]:
        return {"im1": self.im1, "ibias": self.ibias, "cxm": self.cxm,
                "sensitivity": self.sensitivity, "tau_fs": self.tau_fs,
                "ica_max": self.ica_max, "a_fs": self.a_fs,
                "lowpass_corner": an.lowpass_corner(self.a_fs, self.fck)}

    def with_codes(self, **codes) -> "Interface":
        return replace(self, **codes)

    def netlist(self) -> str:
        """Hierarchical SPICE of the top cell and every cell below it."""
        from .netlist import top_netlist
        return top_netlist(self)


@dataclass(frozen=True)
class SpecRow:
    """A row of the frozen specification table. brief is the brief's words (None where
    the brief is silent); lo/hi are the frozen limits on the measured figure."""
    name: str
    unit: str
    lo: float | None
    hi: float | None
    brief: str | None
    reason: str
    bench: str
    at: str = "all"        # "all" corners, or the one corner the row applies to

    def applies(self, corner: str) -> bool:
        return self.at == "all" or self.at == corner

    def passes(self, measured: float | None) -> bool:
        if measured is None or not math.isfinite(measured):
            return False
        return (self.lo is None or measured >= self.lo) and (self.hi is None or measured <= self.hi)

    def limit_text(self) -> str:
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} .. {self.hi:g} {self.unit}"
        if self.hi is not None:
            return f"<= {self.hi:g} {self.unit}"
        return f">= {self.lo:g} {self.unit}"


@dataclass(frozen=True)
class Variant:
    name: str
    description: str
    interface: Interface
    spec: tuple[SpecRow, ...]
    reasons: tuple[str, ...] = field(default=())

    def row(self, name: str) -> SpecRow:
        for r in self.spec:
            if r.name == name:
                return r
        raise KeyError(name)


# ----------------------------------------------------------------------------------
# The frozen specification tables (reviewed in docs/spec-review.md).

def _rows(s_nom_us_pf: float, i_tot: float, i_ca: float, offset: float, resolution: float,
          parasitic_pf: float, area: float, brief: dict[str, str]) -> tuple[SpecRow, ...]:
    b = brief.get
    return (
        SpecRow("total_current", "uA", None, i_tot, b("total_current"),
                "supply budget of the whole block at 1.32 V worst corner", "transfer"),
        SpecRow("ca_current", "uA", None, i_ca, b("ca_current"),
                "4 x IBIAS of eq. 13 plus common-mode control", "transfer"),
        SpecRow("sensitivity_untrimmed", "%", -5.0, 5.0, None,
                "untrimmed error against eq. 6 at typical; the +/-10 % cmim corner of CM is "
                "left to trim (range -20..+36 %)", "transfer", at="typ"),
        SpecRow("sensitivity_trimmed", "us/pF", s_nom_us_pf * 0.99, s_nom_us_pf * 1.01,
                b("sensitivity_trimmed"), "within 1 % after trim at every corner", "trim"),
        SpecRow("offset_trimmed", "fF", -offset, offset, b("offset_trimmed"),
                "reading at dC = 0 minus the designed zero-scale reading (zero_units x unit: "
                "the PWM dead zone forbids trimming to 0); array step below twice this limit",
                "trim"),
        SpecRow("reference_span_onchip", "%", -1.0, 1.0, None,
                "on-chip full-scale reference span (CF, cmim) read against the external FS, "
                "divided by the kit's cmim corner factor (1.0/1.1/0.9): the references hold "
                "to 1 % relative to the cmim; their absolute value moves +/-10 % with it, so "
                "the sensitivity is trimmed on external references", "refspan"),
        SpecRow("inl", "%FS", None, 0.5, b("inl"), "end-point INL over 0..FS", "transfer"),
        SpecRow("resolution", "fF", None, resolution, b("resolution"),
                "rms of the 32-period mean pulse width, in fF", "jitter"),
        SpecRow("drift_sensitivity", "ppm/C", -500.0, 500.0, b("drift"),
                "sensitivity change from -20 to 85 C", "drift"),
        SpecRow("drift_offset", "ppm/C", -500.0, 500.0, b("drift"),
                "offset change -20..85 C in ppm of full scale per C", "drift"),
        SpecRow("parasitic_shift", "%", -1.0, 1.0, b("parasitic_shift"),
                f"sensitivity shift with {parasitic_pf:g} pF from either sensor node to ground",
                "parasitic"),
        SpecRow("area", "mm2", None, area, b("area"), "whole central block incl. references",
                "layout"),
        SpecRow("drc_errors", "count", None, 0.0, "0 on the full deck", "no rule waived", "drc"),
        SpecRow("lvs_errors", "count", None, 0.0, "0, pins and sizes", "no black box", "lvs"),
    )


HUMIDITY_BRIEF = {
    "total_current": "at most 15 uA",
    "ca_current": "current amplifier at most 3 uA",
    "sensitivity_trimmed": "25 us/pF within 1 % after trim at every corner",
    "offset_trimmed": "at most 2 fF equivalent after trim",
    "inl": "at most 0.5 % of full scale",
    "resolution": "at most 1.6 fF rms over 32 clock periods",
    "drift": "at most 500 ppm/C from -20 to 85 C",
    "parasitic_shift": "at most 1 % with 5 pF from either sensor node to ground",
    "area": "at most 0.08 mm2",
}

_HUMIDITY = Interface(fs=256e-15, cx0=1e-12, fck=30e3, dvs=0.5, id=10e-9, dib=20e-9,
                      cm=2e-12, c0=1e-12, alpha_z=1000.0)
_MEMS = Interface(fs=64e-15, cx0=0.5e-12, fck=30e3, dvs=0.5, id=2.5e-9, dib=5e-9,
                  cm=1e-12, c0=0.25e-12, alpha_z=1200.0, id_code=32,
                  id_dac=UnitDac(6, 88, 32), offset_array=OffsetArray(5, 1.25e-15, 16))
_TOUCH = Interface(fs=2e-12, cx0=2e-12, fck=100e3, dvs=0.25, id=125e-9, dib=250e-9,
                   cm=1e-12, c0=3e-12, alpha_z=300.0,
                   offset_array=OffsetArray(5, 10e-15, 16))

VARIANTS: dict[str, Variant] = {
    "humidity": Variant(
        "humidity", "relative-humidity sensor, 0-256 fF on CX0 = CR = 1 pF, 30 kHz",
        _HUMIDITY,
        _rows(25.0, 15.0, 3.0, 2.0, 1.6, 5.0, 0.08, HUMIDITY_BRIEF),
        ("fck, dVS, ID, CX0 and range are the brief's",
         "CM = 2 pF gives IM1 = 2 CM dVS fck = 60 nA (eq. 6), a current the mirrors hold well",
         "dIB = 20 nA: a = 1.31 at full scale (eq. 21), lowpass corner 8.7 kHz",
         "C0 = 1 pF: VC swing (dIB - ID + IA) T/2 / C0 = 0.23 V in interval A",
         "alpha_z = 1000, Vov = 80 mV (weak inversion) give IBIAS = 0.52 uA (eq. 13)")),
    "mems": Variant(
        "mems", "MEMS differential sensor, 0-64 fF on CX0 = CR = 0.5 pF, 30 kHz, finer ID steps",
        _MEMS,
        _rows(100.0, 12.0, 2.0, 1.0, 0.8, 5.0, 0.08, {}),
        ("ID = 2.5 nA keeps tau_FS = 6.4 us, 38 % of T/2 as in humidity: S = 100 us/pF",
         "6-bit ID DAC, 88 + code units, nominal 32: 0.73..1.26 x ID, step <= 1.14 %",
         "dIB = 5 nA (0.625 nA units, base 7): eq. 1 holds at top ID code, a = 1.31",
         "C0 = 0.25 pF keeps the VC swing at 0.23 V",
         "alpha_z = 1200 (IBIAS = 0.26 uA) so that 5 pF parasitic shifts S by < 0.75 %",
         "CM = 1 pF: IM1 = 30 nA, IM1 units four unit-widths wide",
         "offset unit 1.25 fF (two minimum cmim in series) for a 1 fF offset limit",
         "resolution 0.8 fF: eq. 36 predicts 0.57 fF for the 32-period mean")),
    "touch": Variant(
        "touch", "touch electrode, 0-2 pF on CX0 = CR = 2 pF, 100 kHz",
        _TOUCH,
        _rows(1.0, 30.0, 15.0, 10.0, 5.0, 5.0, 0.12, {}),
        ("fck = 100 kHz for a 3 kHz scan rate after 32 periods",
         "dVS = 0.25 V halves the 2 pF signal current: max|ICA| = 50 nA",
         "ID = 125 nA: tau_FS = 2 us, 40 % of T/2; S = 1 us/pF",
         "dIB = 250 nA (31.25 nA units, base 7): eq. 1 at top ID code, a = 1.3",
         "C0 = 3 pF keeps the VC swing at 0.29 V; CM = 1 pF, IM1 = 50 nA",
         "alpha_z = 300: IBIAS = 3.0 uA per port, CA 15 uA, total 30 uA",
         "offset unit 10 fF for a 10 fF (0.5 % FS) offset limit")),
}


# ----------------------------------------------------------------------------------
# TOML form

def _toml_value(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        return repr(v)
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise TypeError(v)


_SCALARS = ("fs", "cx0", "cr", "fck", "dvs", "id", "dib", "cm", "c0", "alpha_z", "vov",
            "vdd_min", "vdd_max", "temp_min", "temp_max")
_SECTIONS = {"sensor": ("fs", "cx0", "cr"), "clock": ("fck",), "ramp": ("dvs", "cm"),
             "ca": ("id", "dib", "c0", "alpha_z", "vov"),
             "supply": ("vdd_min", "vdd_max"), "temperature": ("temp_min", "temp_max")}


def to_toml(v: Variant) -> str:
    i = v.interface
    out = [f"variant = {_toml_value(v.name)}", f"description = {_toml_value(v.description)}",
           "reasons = [" + ", ".join(_toml_value(r) for r in v.reasons) + "]", ""]
    for sec, keys in _SECTIONS.items():
        out.append(f"[{sec}]")
        out += [f"{k} = {_toml_value(float(getattr(i, k)))}" for k in keys]
        out.append("")
    out.append("[derived]  # computed by ocpwgen.analysis; checked on load, edit the inputs instead")
    out += [f"{k} = {_toml_value(float(val))}" for k, val in i.derived().items()]
    out.append("")
    for name, dac, code in (("id", i.id_dac, i.id_code), ("dib", i.dib_dac, i.dib_code),
                            ("imi", i.imi_dac, i.imi_code)):
        lo, hi = dac.factor(0), dac.factor(dac.codes - 1)
        out += [f"[trim.{name}]  # {lo:.4f} .. {hi:.4f} x nominal",
                f"bits = {dac.bits}", f"base = {dac.base}",
                f"nominal_code = {dac.nominal_code}", f"code = {code}", ""]
    oa = i.offset_array
    out += ["[trim.offset]  # dC correction = (code - nominal_code) * unit; trimmed reading at "
            "dC = 0 is zero_units * unit",
            f"bits = {oa.bits}", f"unit = {_toml_value(oa.unit)}",
            f"nominal_code = {oa.nominal_code}", f"zero_units = {oa.zero_units}",
            f"code = {i.offset_code}", ""]
    for r in v.spec:
        out.append("[[spec]]")
        for f in fields(SpecRow):
            val = getattr(r, f.name)
            if val is not None:
                out.append(f"{f.name} = {_toml_value(float(val) if f.name in ('lo', 'hi') else val)}")
        out.append("")
    return "\n".join(out)


_TOP = ("variant", "description", "reasons", *_SECTIONS, "derived", "trim", "spec")
_DAC_KEYS = ("bits", "base", "nominal_code", "code")
_OFFSET_KEYS = ("bits", "unit", "nominal_code", "zero_units", "code")
_ROW_KEYS = tuple(f.name for f in fields(SpecRow))
_ROW_OPTIONAL = ("lo", "hi", "brief", "at")
_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_-]*")


def _shown(value) -> str:
    """A TOML value as it would be written in the file (for error messages)."""
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "[" + ", ".join(_shown(x) for x in value) + "]"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    try:
        return _toml_value(value)
    except TypeError:
        return repr(value)


def _kind(value) -> str:
    for t, words in ((bool, "a boolean"), (int, "an integer"), (float, "a float"),
                     (str, "a string"), (list, "an array"), (dict, "a table")):
        if isinstance(value, t):
            return words
    return type(value).__name__


def _at(where: str, key: str) -> str:
    return f"{where} {key}" if where else key


class _Reader:
    """Typed access to the parsed TOML; every error is one line naming the file, the key,
    the value and the rule."""

    def __init__(self, source: str):
        self.source = source

    def error(self, text: str) -> SpecError:
        return SpecError(f"{self.source}: {text}")

    def table(self, d: dict, key: str, where: str) -> dict:
        if key not in d:
            raise self.error(f"missing table [{where}]")
        if not isinstance(d[key], dict):
            raise self.error(f"[{where}] must be a table, not {_kind(d[key])} ({key} = "
                             f"{_shown(d[key])})")
        return d[key]

    def keys(self, d: dict, known: tuple[str, ...], where: str,
             optional: tuple[str, ...] = ()) -> None:
        for k in d:
            if k not in known:
                raise self.error(f"unknown key {k!r} in {where} (known keys: {', '.join(known)}); "
                                 "a misspelt key is not ignored")
        for k in known:
            if k not in d and k not in optional:
                raise self.error(f"{where} is missing key {k!r}")

    def number(self, d: dict, key: str, where: str) -> float:
        val = d[key]
        if isinstance(val, bool) or not isinstance(val, (int, float)):
            raise self.error(f"{_at(where, key)} = {_shown(val)} must be a number, not "
                             f"{_kind(val)}")
        if not math.isfinite(val):
            raise self.error(f"{_at(where, key)} = {_shown(val)} must be a finite number")
        return val

    def integer(self, d: dict, key: str, where: str) -> int:
        val = d[key]
        if not _is_int(val):
            raise self.error(f"{_at(where, key)} = {_shown(val)} must be an integer, not "
                             f"{_kind(val)}")
        return val

    def string(self, d: dict, key: str, where: str) -> str:
        val = d[key]
        if not isinstance(val, str):
            raise self.error(f"{_at(where, key)} = {_shown(val)} must be a string, not "
                             f"{_kind(val)}")
        return val

    def wrap(self, make, where: str = ""):
        """Call make() (a constructor that validates itself); prefix its one-line error."""
        try:
            return make()
        except SpecError as e:
            raise self.error(f"{where}{e}") from None
        except an.DesignError as e:
            raise an.DesignError(f"{self.source}: {where}{e}") from None


def _rows_of(r: _Reader, d: dict) -> tuple[SpecRow, ...]:
    from .ngspice import corners_of
    if "spec" not in d:
        raise r.error("missing [[spec]] rows (the specification table)")
    spec = d["spec"]
    if not (isinstance(spec, list) and spec and all(isinstance(x, dict) for x in spec)):
        raise r.error(f"spec = {_shown(spec)} must be one or more [[spec]] tables")
    ats = ("all", *corners_of(VARIANTS["humidity"].interface))
    benches = tuple(dict.fromkeys(x.bench for v in VARIANTS.values() for x in v.spec))
    rows, seen = [], set()
    for n, row in enumerate(spec, 1):
        where = f"[[spec]] row {n}" + (f" ({row['name']!r})" if isinstance(row.get("name"), str)
                                       else "")
        r.keys(row, _ROW_KEYS, where, _ROW_OPTIONAL)
        name = r.string(row, "name", where)
        if not name.strip():
            raise r.error(f"{where} name = {_shown(name)} must not be empty")
        if name in seen:
            raise r.error(f"{where} name = {_shown(name)} appears twice; each row once")
        seen.add(name)
        unit, reason, bench = (r.string(row, k, where) for k in ("unit", "reason", "bench"))
        brief = r.string(row, "brief", where) if "brief" in row else None
        at = r.string(row, "at", where) if "at" in row else "all"
        lo = r.number(row, "lo", where) if "lo" in row else None
        hi = r.number(row, "hi", where) if "hi" in row else None
        if lo is None and hi is None:
            raise r.error(f"{where} has neither lo nor hi; a row needs at least one limit")
        if lo is not None and hi is not None and lo > hi:
            raise r.error(f"{where} lo = {_shown(lo)} exceeds hi = {_shown(hi)}; lo must not "
                          "exceed hi")
        if bench not in benches:
            raise r.error(f"{where} bench = {_shown(bench)} is not one of {', '.join(benches)}")
        if at not in ats:
            raise r.error(f"{where} at = {_shown(at)} is not one of {', '.join(ats)}")
        rows.append(SpecRow(name, unit, lo, hi, brief, reason, bench, at))
    return tuple(rows)


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
    return a == b


def _frozen(r: _Reader, name: str, rows: tuple[SpecRow, ...]) -> tuple[SpecRow, ...]:
    """A file naming a built-in variant carries that variant's frozen table, unchanged."""
    table = VARIANTS[name].spec
    frozen = {x.name: x for x in table}
    given = {x.name: x for x in rows}
    tail = f"the limits of the built-in variant {name!r} are frozen (spec.VARIANTS)"
    for x in rows:
        if x.name not in frozen:
            raise r.error(f"[[spec]] row {x.name!r} is not in the frozen table: {tail}")
        for f in fields(SpecRow):
            a, b = getattr(x, f.name), getattr(frozen[x.name], f.name)
            if not _same(a, b):
                raise r.error(f"[[spec]] row {x.name!r} {f.name} = "
                              f"{'(absent)' if a is None else _shown(a)} differs from the frozen "
                              f"{'(absent)' if b is None else _shown(b)}: {tail}")
    for x in table:
        if x.name not in given:
            raise r.error(f"[[spec]] row {x.name!r} of the frozen table is missing: {tail}")
    return table


def from_toml(text: str, source: str = "<toml>") -> Variant:
    r = _Reader(source)
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"at line (\d+)", str(e))
        lines = text.splitlines()
        at = (f": {lines[int(m.group(1)) - 1].strip()!r}"
              if m and 0 < int(m.group(1)) <= len(lines) else "")
        raise r.error(f"not valid TOML ({' '.join(str(e).split())}){at}") from None
    r.keys(d, _TOP, "the top level", optional=_TOP[2:])   # a missing table: named below
    name = r.string(d, "variant", "")
    if not _NAME.fullmatch(name):
        raise r.error(f"variant = {_shown(name)} must be a name of letters, digits, '_' and '-' "
                      "starting with a letter (it names files and directories)")
    desc = r.string(d, "description", "")
    reasons = d.get("reasons", [])
    if not (isinstance(reasons, list) and all(isinstance(x, str) for x in reasons)):
        raise r.error(f"reasons = {_shown(reasons)} must be an array of strings")
    kw: dict = {}
    for sec, keys in _SECTIONS.items():
        t = r.table(d, sec, sec)
        r.keys(t, keys, f"[{sec}]")
        kw.update({k: r.number(t, k, f"[{sec}]") for k in keys})
    trim = r.table(d, "trim", "trim")
    r.keys(trim, ("id", "dib", "imi", "offset"), "[trim]")
    for name_ in ("id", "dib", "imi"):
        where = f"[trim.{name_}]"
        t = r.table(trim, name_, f"trim.{name_}")
        r.keys(t, _DAC_KEYS, where)
        bits, base, nominal, code = (r.integer(t, k, where) for k in _DAC_KEYS)
        dac = r.wrap(lambda: UnitDac(bits, base, nominal), f"{where} ")
        r.wrap(lambda: dac.units(code), f"{where} ")
        kw[f"{name_}_dac"], kw[f"{name_}_code"] = dac, code
    where = "[trim.offset]"
    t = r.table(trim, "offset", "trim.offset")
    r.keys(t, _OFFSET_KEYS, where)
    bits, nominal, zero_units, code = (r.integer(t, k, where)
                                       for k in ("bits", "nominal_code", "zero_units", "code"))
    unit = r.number(t, "unit", where)
    oa = r.wrap(lambda: OffsetArray(bits, unit, nominal, zero_units), f"{where} ")
    r.wrap(lambda: oa.correction(code), f"{where} ")
    kw.update(offset_array=oa, offset_code=code)
    iface = r.wrap(lambda: Interface(**kw))
    derived = iface.derived()
    derived_in = r.table(d, "derived", "derived")
    r.keys(derived_in, tuple(derived), "[derived]")
    for k, val in derived.items():
        given = r.number(derived_in, k, "[derived]")
        if not math.isclose(given, val, rel_tol=1e-9):
            raise r.error(f"derived.{k} = {given!r} does not match the value "
                          f"{val:.6g} computed from the inputs; edit the inputs instead")
    rows = _rows_of(r, d)
    if name in VARIANTS:
        rows = _frozen(r, name, rows)
    return Variant(name, desc, iface, rows, tuple(reasons))


def load_variant(arg: str) -> Variant:
    """A variant name or the path of a TOML file written by `ocpwgen spec`."""
    if arg in VARIANTS:
        return VARIANTS[arg]
    p = Path(arg)
    if arg.strip() and (p.suffix == ".toml" or p.exists()):
        if not p.exists():
            raise SpecError(f"variant file {arg!r} does not exist")
        if not p.is_file():
            raise SpecError(f"variant file {arg!r} is not a regular file")
        try:
            text = p.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise SpecError(f"variant file {arg!r} is not UTF-8 text (a TOML file written by "
                            "`ocpwgen spec`)") from None
        except OSError as e:
            raise SpecError(f"variant file {arg!r} cannot be read ({e.strerror})") from None
        return from_toml(text, str(p))
    raise SpecError(f"variant {arg!r} is neither one of {', '.join(VARIANTS)} nor a .toml file")
