"""Typed, frozen descriptions of every cell of the front end, derived from an Interface.

Each cell holds the electrical quantities its SPICE and GDS writers need; the
transistor sizes live with the cell (see netlist.py) so that schematic and layout
take the same object."""
from __future__ import annotations

import math
from dataclasses import dataclass

from .spec import Interface, SpecError, UnitDac, OffsetArray


def _pos(cell: str, **vals: float) -> None:
    for k, v in vals.items():
        if not v > 0:
            raise SpecError(f"{cell}.{k} = {v!r} must be positive")


# Reference figures of the humidity sizing (measured at tt): NMOS line unit current
# (w=1 l=10) and the CA port bias with 5 PMOS units.
NMOS_UNIT_CURRENT = 32e-9
# Start-up (measured, humidity typ, dC = 0): from the power-up operating point VS sits at 0
# and VC1 - VC2 at -0.36 V. With IM2 = 1.6 IM1 the ramp climbed 0.15 V a period (window
# reached in period 6); with IM2 >= 3.5 IM1 it is in its window after one period. A kick of
# 1 x 2ID recovered VC1 - VC2 by 0.045 V a period (first pulse in period 9).
IM2_RATIO = 3.5
# On-chip references read CX0 + REF_LIFT FS and CX0 + (1 + REF_LIFT) FS: their cmim is
# +/-10 % over corners, i.e. +/-100 fF on 1 pF, more than the offset array's pedestal; a
# reference drawn at CX0 read below zero at cap_bcs (no pulses; measured, humidity fast).
# With 0.3 FS they stay above 20 fF at cap_bcs and below 0.9 T/2 at cap_wcs.
REF_LIFT = 0.3
KICK_GAIN = 3
CA_PORT_BIAS_5 = 0.5187e-6


@dataclass(frozen=True)
class DacLine:
    """One trim word as PMOS devices of the unit line: base_m devices always on plus
    binary groups of step_m * 2**bit devices, each group switched by one port bit.
    Devices of width w (um, length 10 um): w = 0.5 is one unit; wider devices count
    w / 0.5 units each (used where the word is coarse and its area would be large)."""
    prefix: str           # port name prefix, bit k is port f"{prefix}{k}"
    bits: int
    base_m: int
    step_m: int
    w: float
    l: float = 10.0       # um; a longer l stands for a fractional unit (w / 0.5 * 10 / l units)

    def __post_init__(self):
        if not (self.base_m >= 1 and self.step_m >= 1 and 1 <= self.bits <= 8):
            raise SpecError(f"{self.prefix} DAC: base {self.base_m}, step {self.step_m}, "
                            f"bits {self.bits} must be positive (bits 1..8)")
        if not 0.15 <= self.w <= 100:
            raise SpecError(f"{self.prefix} DAC: device width {self.w} um outside 0.15..100 um")

    def devices(self, code: int) -> int:
        return self.base_m + self.step_m * code

    def units(self, code: int) -> float:
        """Current of the word at `code` in line units (one unit = w 0.5 um)."""
        return self.devices(code) * self.w / 0.5 * 10.0 / self.l

    def group_m(self, bit: int) -> int:
        return self.step_m * 2 ** bit

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(f"{self.prefix}{k}" for k in range(self.bits))


def dac_line(prefix: str, dac: UnitDac, units_per_code: float, w_unit: float = 0.5,
             wide: bool = False) -> DacLine:
    """DacLine whose current at every code equals units_per_code * (base + code) units of
    width w_unit: integer steps keep unit devices; a non-integer step (or wide=True) uses
    one device of width w_unit * step per code."""
    k = round(units_per_code)
    if not wide and k >= 1 and abs(units_per_code - k) < 1e-6:
        return DacLine(prefix, dac.bits, dac.base * k, k, w_unit)
    if wide:   # an even number of devices (<= 4 um wide: latch-up rule LU.a) per code step
        n = 2 * math.ceil(units_per_code * w_unit / 8)
        return DacLine(prefix, dac.bits, n * dac.base, n, round(w_unit * units_per_code / n, 3))
    if units_per_code < 1:   # fractional unit: one device per code, unit width, longer l
        return DacLine(prefix, dac.bits, dac.base, 1, w_unit, round(10.0 / units_per_code, 2))
    return DacLine(prefix, dac.bits, dac.base, 1, round(w_unit * units_per_code, 3))


@dataclass(frozen=True)
class Bias:
    """Current reference and the precision PMOS unit line: IM1, 2*ID, 2*dIB and IOFF are
    counted in units of one line (so tau depends on unit ratios only, eq. 6). IM1, 2*ID
    and 2*dIB are trim DACs (DacLine) switched by static port bits; the *_units fields
    give the unit counts at the interface's codes (as in the static design)."""
    iunit: float          # target unit current, A
    feed_m: int           # NMOS feeders (w=1) of the unit-line diode (100 units)
    feed_l: float         # their length, um
    im1_units: int
    im1_w_mult: int       # IM1 unit devices are this many units wide (keeps device counts low)
    id_units: int         # 2*ID
    dib_units: int        # 2*dIB
    ioff_units: int       # ck-steered offset current that removes the dead zone at dC = 0
    id_line: DacLine | None = None
    dib_line: DacLine | None = None
    im1_line: DacLine | None = None
    kick_units: int = 0   # start-up kick current (KICK_GAIN x 2*ID at the nominal code)
    im2_m: int = 3        # NMOS devices (NMOS_UNIT_CURRENT each) of the ramp's up current IM2

    def __post_init__(self):
        _pos("bias", iunit=self.iunit, feed_l=self.feed_l)
        for k in ("feed_m", "im1_units", "im1_w_mult", "id_units", "dib_units", "ioff_units",
                  "im2_m"):
            v = getattr(self, k)
            if not (isinstance(v, int) and 1 <= v <= 1000):
                raise SpecError(f"bias.{k} = {v!r} must be an integer number of units in 1..1000")
        if not self.dib_units > self.id_units:
            raise SpecError(f"bias.dib_units = {self.dib_units} must exceed id_units = "
                            f"{self.id_units} (eq. 1: dIB > ID + max|ICA|)")


@dataclass(frozen=True)
class RampGen:
    """Miller integrator with CM, IM1/IM2 switched by ck, Vstop comparator."""
    cm: float
    im1: float
    dvs: float

    def __post_init__(self):
        _pos("rampgen", cm=self.cm, im1=self.im1, dvs=self.dvs)


@dataclass(frozen=True)
class CurrentAmp:
    """Gain-1/2 CA with low-impedance ports, SA1, SA1b, SA2, ID and dIB sources, CMFB."""
    ibias: float
    id: float
    dib: float
    cxm: float
    port_m: int           # PMOS units biasing each input port (5 = humidity)
    cc: float             # loop compensation Cc, F (scaled with CXM, eq. 12: w2 = 3 w0)

    def __post_init__(self):
        _pos("ca", ibias=self.ibias, id=self.id, dib=self.dib, cxm=self.cxm, cc=self.cc)
        if not self.ibias > 4 * (self.id + self.dib):
            raise SpecError(f"ca.ibias = {self.ibias:.3g} A must exceed 4 (ID + dIB) = "
                            f"{4 * (self.id + self.dib):.3g} A to carry the steered currents")
        if not (isinstance(self.port_m, int) and self.port_m >= 2):
            raise SpecError(f"ca.port_m = {self.port_m!r} must be an integer >= 2")

    @property
    def scale(self) -> int:
        """Multiplicity of the port devices relative to the humidity sizing."""
        return max(1, round(self.port_m / 5))


@dataclass(frozen=True)
class C0Pair:
    """C0 as two grounded 2*C0 cap_cmim."""
    c0: float

    def __post_init__(self):
        _pos("c0pair", c0=self.c0)


@dataclass(frozen=True)
class Comparator:
    """Low-hysteresis comparator of VC1 - VC2."""
    ibias: float

    def __post_init__(self):
        _pos("comparator", ibias=self.ibias)


@dataclass(frozen=True)
class Logic:
    """AND gate p = NOT(ck) AND cmp and the clock phases for SA1/SA1b and SA2."""
    fck: float

    def __post_init__(self):
        _pos("logic", fck=self.fck)


@dataclass(frozen=True)
class TrimDacs:
    id_dac: UnitDac
    dib_dac: UnitDac
    imi_dac: UnitDac


# Untrimmed offset pedestal made by IOFF, measured on the humidity design (typ, 48.1 fF
# with IOFF = 1.33 nA, fck 30 kHz, dVS 0.5 V): pedestal = K * IOFF / (fck dVS).
PEDESTAL_K = 0.545


@dataclass(frozen=True)
class OffsetCaps:
    """Binary cap_cmim offset array on the CR side (VS - IN2), bit k = 2**k unit caps
    switched to IN2 by port TOSk (else grounded), plus a fixed cap of nominal_code units
    on the CX side (VS - IN1): at the nominal code the correction is zero and the
    designed IOFF pedestal stays; offset(code) = pedestal - (code - nominal) * unit.
    The pedestal is kept on purpose: with it cancelled (measured, humidity typ) the
    transfer stays linear down to dC = 16 fF but at dC = 0 the loop settles at a wrong
    point (2.7 us instead of about 0), so the trim must not drive the offset to zero."""
    array: OffsetArray
    pedestal: float = 0.0     # expected untrimmed offset (at the nominal code), F

    @property
    def fixed(self) -> float:
        """Signed fixed cap: > 0 on the CR side, < 0 on the CX side, F. Chosen so that the
        expected reading at the nominal code is the designed zero-scale reading."""
        return -self.array.nominal_code * self.array.unit + (self.pedestal - self.array.zero_reading)

    def offset(self, code: int) -> float:
        """Expected reading at dC = 0 at `code`, F."""
        return self.array.zero_reading - self.array.correction(code)

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(f"TOS{k}" for k in range(self.array.bits))


@dataclass(frozen=True)
class CalReferences:
    """On-chip zero- and full-scale reference capacitors (VS side through transmission
    gates, IN1 side through an NMOS switch like the sensor's) and the input mux."""
    c_zero: float
    c_full: float

    def __post_init__(self):
        _pos("calref", c_zero=self.c_zero, c_full=self.c_full)
        if not self.c_full > self.c_zero:
            raise SpecError(f"calref.c_full = {self.c_full} must exceed c_zero = {self.c_zero}")


@dataclass(frozen=True)
class Cells:
    bias: Bias
    rampgen: RampGen
    ca: CurrentAmp
    c0pair: C0Pair
    comparator: Comparator
    logic: Logic
    trims: TrimDacs
    offset: OffsetCaps
    calref: CalReferences


def cells_of(i: Interface) -> Cells:
    id_units_nom = i.id_dac.units(i.id_dac.nominal_code)
    iunit = 2 * i.id / id_units_nom
    r = iunit / (NMOS_UNIT_CURRENT / 100)
    feed_m, feed_l = (round(r), 10.0) if r >= 1 else (1, float(round(10 / r)))
    im1_mult = max(1, round(i.im1 / iunit / 200))
    dib_n, imi_n = (d.units(d.nominal_code) for d in (i.dib_dac, i.imi_dac))
    ioff_units = max(1, round(id_units_nom / 15))
    return Cells(
        bias=Bias(iunit=iunit, feed_m=feed_m, feed_l=feed_l,
                  im1_units=round(i.im1_eff / iunit / im1_mult), im1_w_mult=im1_mult,
                  id_units=i.id_dac.units(i.id_code),
                  dib_units=round(2 * i.dib_eff / iunit),
                  ioff_units=ioff_units,
                  id_line=dac_line("TID", i.id_dac, 1.0),
                  dib_line=dac_line("TDB", i.dib_dac, 2 * i.dib / iunit / dib_n, wide=True),
                  im1_line=dac_line("TIM", i.imi_dac, i.im1 / iunit / im1_mult / imi_n,
                                    0.5 * im1_mult),
                  kick_units=KICK_GAIN * id_units_nom,
                  im2_m=math.ceil(IM2_RATIO * i.im1 / NMOS_UNIT_CURRENT)),
        rampgen=RampGen(cm=i.cm, im1=i.im1, dvs=i.dvs),
        ca=CurrentAmp(ibias=i.ibias, id=i.id_eff, dib=i.dib_eff, cxm=i.cxm,
                      port_m=max(2, round(5 * i.ibias / CA_PORT_BIAS_5)),
                      cc=98.6e-15 * i.cxm / 1.256e-12),
        c0pair=C0Pair(c0=i.c0),
        comparator=Comparator(ibias=i.ibias),
        logic=Logic(fck=i.fck),
        trims=TrimDacs(i.id_dac, i.dib_dac, i.imi_dac),
        offset=OffsetCaps(i.offset_array,
                          pedestal=PEDESTAL_K * ioff_units * iunit / (i.fck * i.dvs)),
        calref=CalReferences(c_zero=i.cx0 + REF_LIFT * i.fs, c_full=i.cx0 + (1 + REF_LIFT) * i.fs),
    )
