"""Typed, frozen descriptions of every cell of the front end, derived from an Interface.

Each cell holds the electrical quantities its SPICE and GDS writers need; the
transistor sizes live with the cell (see netlist.py) so that schematic and layout
take the same object."""
from __future__ import annotations

from dataclasses import dataclass

from .spec import Interface, SpecError, UnitDac, OffsetArray


def _pos(cell: str, **vals: float) -> None:
    for k, v in vals.items():
        if not v > 0:
            raise SpecError(f"{cell}.{k} = {v!r} must be positive")


@dataclass(frozen=True)
class Bias:
    """Current reference and mirrors: IBIAS, IM1/IM2, ID, dIB from one source."""
    iref: float
    ibias: float
    im1: float
    im2_ratio: float
    id_unit: float
    dib_unit: float

    def __post_init__(self):
        _pos("bias", iref=self.iref, ibias=self.ibias, im1=self.im1, id_unit=self.id_unit,
             dib_unit=self.dib_unit)
        if not 1.05 <= self.im2_ratio <= 2.0:
            raise SpecError(f"bias.im2_ratio = {self.im2_ratio} must lie in 1.05..2 (IM2 > IM1, Fig. 3)")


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

    def __post_init__(self):
        _pos("ca", ibias=self.ibias, id=self.id, dib=self.dib, cxm=self.cxm)
        if not self.ibias > 4 * (self.id + self.dib):
            raise SpecError(f"ca.ibias = {self.ibias:.3g} A must exceed 4 (ID + dIB) = "
                            f"{4 * (self.id + self.dib):.3g} A to carry the steered currents")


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


@dataclass(frozen=True)
class OffsetCaps:
    array: OffsetArray


@dataclass(frozen=True)
class CalReferences:
    """On-chip zero- and full-scale reference capacitors and the input mux."""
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
    id_unit = i.id / i.id_dac.units(i.id_dac.nominal_code)
    dib_unit = i.dib / i.dib_dac.units(i.dib_dac.nominal_code)
    return Cells(
        bias=Bias(iref=max(i.im1, 50e-9), ibias=i.ibias, im1=i.im1, im2_ratio=1.25,
                  id_unit=id_unit, dib_unit=dib_unit),
        rampgen=RampGen(cm=i.cm, im1=i.im1, dvs=i.dvs),
        ca=CurrentAmp(ibias=i.ibias, id=i.id_eff, dib=i.dib_eff, cxm=i.cxm),
        c0pair=C0Pair(c0=i.c0),
        comparator=Comparator(ibias=i.ibias),
        logic=Logic(fck=i.fck),
        trims=TrimDacs(i.id_dac, i.dib_dac, i.imi_dac),
        offset=OffsetCaps(i.offset_array),
        calref=CalReferences(c_zero=i.cr, c_full=i.cr + i.fs),
    )
