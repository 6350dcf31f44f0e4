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


# Reference figures of the humidity sizing (measured at tt): NMOS line unit current
# (w=1 l=10) and the CA port bias with 5 PMOS units.
NMOS_UNIT_CURRENT = 32e-9
CA_PORT_BIAS_5 = 0.5187e-6


@dataclass(frozen=True)
class Bias:
    """Current reference and the precision PMOS unit line: IM1, 2*ID, 2*dIB and IOFF are
    counted in units of one line (so tau depends on unit ratios only, eq. 6)."""
    iunit: float          # target unit current, A
    feed_m: int           # NMOS feeders (w=1) of the unit-line diode (100 units)
    feed_l: float         # their length, um
    im1_units: int
    im1_w_mult: int       # IM1 unit devices are this many units wide (keeps device counts low)
    id_units: int         # 2*ID
    dib_units: int        # 2*dIB
    ioff_units: int       # ck-steered offset current that removes the dead zone at dC = 0

    def __post_init__(self):
        _pos("bias", iunit=self.iunit, feed_l=self.feed_l)
        for k in ("feed_m", "im1_units", "im1_w_mult", "id_units", "dib_units", "ioff_units"):
            v = getattr(self, k)
            if not (isinstance(v, int) and 1 <= v <= 400):
                raise SpecError(f"bias.{k} = {v!r} must be an integer number of units in 1..400")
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
    id_units_nom = i.id_dac.units(i.id_dac.nominal_code)
    iunit = 2 * i.id / id_units_nom
    r = iunit / (NMOS_UNIT_CURRENT / 100)
    feed_m, feed_l = (round(r), 10.0) if r >= 1 else (1, float(round(10 / r)))
    im1_mult = max(1, round(i.im1 / iunit / 200))
    return Cells(
        bias=Bias(iunit=iunit, feed_m=feed_m, feed_l=feed_l,
                  im1_units=round(i.im1_eff / iunit / im1_mult), im1_w_mult=im1_mult,
                  id_units=i.id_dac.units(i.id_code),
                  dib_units=round(2 * i.dib_eff / iunit),
                  ioff_units=max(1, round(id_units_nom / 15))),
        rampgen=RampGen(cm=i.cm, im1=i.im1, dvs=i.dvs),
        ca=CurrentAmp(ibias=i.ibias, id=i.id_eff, dib=i.dib_eff, cxm=i.cxm,
                      port_m=max(2, round(5 * i.ibias / CA_PORT_BIAS_5)),
                      cc=98.6e-15 * i.cxm / 1.256e-12),
        c0pair=C0Pair(c0=i.c0),
        comparator=Comparator(ibias=i.ibias),
        logic=Logic(fck=i.fck),
        trims=TrimDacs(i.id_dac, i.dib_dac, i.imi_dac),
        offset=OffsetCaps(i.offset_array),
        calref=CalReferences(c_zero=i.cr, c_full=i.cr + i.fs),
    )
