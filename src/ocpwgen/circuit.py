"""Device-level description shared by the SPICE, CDL and layout writers."""
from __future__ import annotations

from dataclasses import dataclass

from .spec import SpecError

KIT_MOS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
KIT_RES = ("rhigh", "rppd", "rsil")


def _um(x: float) -> str:
    return f"{x:.4g}u"


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    kind: str          # "n" or "p"
    w: float           # um, per finger
    l: float           # um
    ng: int = 1
    m: int = 1

    def __post_init__(self):
        if self.kind not in KIT_MOS:
            raise SpecError(f"{self.name}: kind = {self.kind!r} must be 'n' or 'p'")
        if not 0.15 <= self.w <= 100 or not 0.13 <= self.l <= 100:
            raise SpecError(f"{self.name}: w = {self.w} um, l = {self.l} um outside sg13_lv "
                            "limits (w >= 0.15 um, l >= 0.13 um)")
        if self.ng < 1 or self.m < 1:
            raise SpecError(f"{self.name}: ng = {self.ng}, m = {self.m} must be >= 1")

    @property
    def model(self) -> str:
        return KIT_MOS[self.kind]

    def spice(self) -> str:
        return (f"XM{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={_um(self.w * self.ng)} l={_um(self.l)} ng={self.ng} m={self.m}")

    def cdl(self) -> str:
        return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"W={_um(self.w * self.ng)} L={_um(self.l)} ng={self.ng} m={self.m}")


@dataclass(frozen=True)
class Cmim:
    name: str
    p: str
    n: str
    w: float   # um
    l: float   # um
    m: int = 1

    def __post_init__(self):
        if not (1.14 <= self.w and 1.14 <= self.l and self.w * self.l <= 5625):
            raise SpecError(f"{self.name}: cmim {self.w} x {self.l} um breaks MIM.a (>= 1.14 um) "
                            "or MIM.g (<= 5625 um2)")

    @property
    def value(self) -> float:
        """Capacitance from the kit model (1.5 fF/um2 + 40 aF/um perimeter), F."""
        return self.m * (1.5e-15 * self.w * self.l + 40e-18 * 2 * (self.w + self.l))

    def spice(self) -> str:
        return f"XC{self.name} {self.p} {self.n} cap_cmim w={_um(self.w)} l={_um(self.l)} m={self.m}"

    def cdl(self) -> str:
        return f"C{self.name} {self.p} {self.n} cap_cmim w={_um(self.w)} l={_um(self.l)} m={self.m}"


@dataclass(frozen=True)
class Res:
    name: str
    a: str
    b: str
    bulk: str
    model: str
    w: float
    l: float

    def __post_init__(self):
        if self.model not in KIT_RES:
            raise SpecError(f"{self.name}: resistor model {self.model!r} not one of {KIT_RES}")

    def spice(self) -> str:
        return f"XR{self.name} {self.a} {self.b} {self.bulk} {self.model} w={_um(self.w)} l={_um(self.l)}"

    def cdl(self) -> str:
        return f"R{self.name} {self.a} {self.b} {self.model} w={_um(self.w)} l={_um(self.l)}"


@dataclass(frozen=True)
class Inst:
    name: str
    cell: str
    nets: tuple[str, ...]

    def spice(self) -> str:
        return f"X{self.name} {' '.join(self.nets)} {self.cell}"

    cdl = spice


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    elements: tuple
    doc: str = ""
    sensitive: tuple[str, ...] = ()   # high-impedance local nets the layout shields (netclass.py)

    def devices(self):
        return [e for e in self.elements if not isinstance(e, Inst)]

    def instances(self):
        return [e for e in self.elements if isinstance(e, Inst)]

    def _text(self, fmt: str) -> str:
        head = [f"* {line}" for line in self.doc.strip().splitlines()] if self.doc else []
        body = [getattr(e, fmt)() for e in self.elements]
        return "\n".join(head + [f".subckt {self.name} {' '.join(self.ports)}"] + body
                         + [f".ends {self.name}", ""])

    def spice(self) -> str:
        return self._text("spice")

    def cdl(self) -> str:
        return self._text("cdl")
