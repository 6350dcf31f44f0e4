"""SPICE writers: one function per cell, each taking its typed cell dataclass and
returning a circuit.Subckt (the same object the layout and CDL writers take).

The humidity variant is the reference sizing; other variants scale device
multiplicities with their currents (see cells.py)."""
from __future__ import annotations

import math

from .cells import (Bias, C0Pair, CalReferences, Cells, Comparator, CurrentAmp, DacLine, Logic,
                    OffsetCaps, RampGen, cells_of)
from .circuit import Cmim, Inst, Mos, Subckt
from .spec import Interface

N, P = "n", "p"
SW = dict(w=0.15, l=0.13)          # minimum-size switch (charge injection, ref. 000 sec. IV)
TSW = dict(w=0.5, l=0.13)          # static trim switch (nA currents: drop << 1 mV)
MUXW = dict(w=5.0, l=0.13, m=4)    # sensor / reference input switch: 20 um, about 0.1 kohm


def cmim_side(c: float) -> float:
    """Side (um) of a square cap_cmim of value c: 1.5 fF/um2 + 40 aF/um perimeter."""
    a, b, cc = 1.5e-15, 0.16e-15, -c
    return round((-b + math.sqrt(b * b - 4 * a * cc)) / (2 * a), 2)


def inv() -> Subckt:
    return Subckt("tl_inv", ("VDD", "VSS", "A", "Y"), (
        Mos("N", "Y", "A", "VSS", "VSS", N, 0.15, 0.13),
        Mos("P", "Y", "A", "VDD", "VDD", P, 0.3, 0.13)), "static CMOS inverter, minimum size")


def nor2() -> Subckt:
    return Subckt("tl_nor2", ("VDD", "VSS", "A", "B", "Y"), (
        Mos("NA", "Y", "A", "VSS", "VSS", N, 0.15, 0.13),
        Mos("NB", "Y", "B", "VSS", "VSS", N, 0.15, 0.13),
        Mos("PA", "m", "A", "VDD", "VDD", P, 0.6, 0.13),
        Mos("PB", "Y", "B", "m", "VDD", P, 0.6, 0.13)), "static CMOS 2-input NOR")


def dac_devices(name: str, out: str, line: DacLine) -> list[Mos]:
    """PMOS unit-line devices of one trim word feeding `out`: the always-on base, and per
    bit a group whose drain reaches `out` through an NMOS switch gated by the port bit
    (static level, VDD = 1). An off group has no current path: its drain rests at VDD."""
    e = [Mos(f"{name}B", out, "vu", "VDD", "VDD", P, line.w, line.l, m=line.base_m)]
    for k, port in enumerate(line.ports):
        e.append(Mos(f"{name}{k}", f"{name.lower()}{k}", "vu", "VDD", "VDD", P, line.w, line.l,
                     m=line.group_m(k)))
        e.append(Mos(f"{name}S{k}", f"{name.lower()}{k}", port, out, "VSS", N, **TSW))
    return e


def _kick(c: Bias) -> Mos:
    """Start-up kick source: drawn with the dIB word's wide devices when it is a whole
    number of them (area), else in units."""
    n = c.kick_units * 0.5 / c.dib_line.w
    if abs(n - round(n)) < 1e-9 and round(n) >= 2:
        return Mos("UK", "IKICK", "vu", "VDD", "VDD", P, c.dib_line.w, 10, m=round(n))
    return Mos("UK", "IKICK", "vu", "VDD", "VDD", P, 0.5, 10, m=c.kick_units)


def bias_ports(c: Bias) -> tuple[str, ...]:
    return ("VDD", "VSS", "IBCA", "IBCMP", "IBRG", "IM1", "IM2", "I2ID", "I2DIB", "IOFF",
            "IKICK") + c.id_line.ports + c.dib_line.ports + c.im1_line.ports


def bias(c: Bias) -> Subckt:
    """Weak-inversion beta multiplier (K = 8, rhigh), start-up, NMOS 100 nA line and the
    precision PMOS unit line from which IM1, 2*ID, 2*dIB and IOFF are counted; IM1, 2*ID
    and 2*dIB are binary-switched trim DACs (ports TIM*, TID*, TDB*)."""
    from .circuit import Res
    e = [
        Mos("P1", "vbp", "vbp", "VDD", "VDD", P, 1, 10, m=8),
        Mos("P2", "vn", "vbp", "VDD", "VDD", P, 1, 10, m=8),
        Mos("N1", "vn", "vn", "VSS", "VSS", N, 1, 10, m=8),
        Mos("N2", "vbp", "vn", "vr", "VSS", N, 1, 10, m=64),
        Res("1", "vr", "VSS", "VSS", "rhigh", 1, 245),
        Mos("S1", "sun", "VSS", "VDD", "VDD", P, 0.15, 80),
        Mos("S2", "sun", "vn", "VSS", "VSS", N, 1, 10, m=8),
        Mos("S3", "vbp", "sun", "VSS", "VSS", N, 0.5, 1),
        Mos("O1", "IBCA", "vn", "VSS", "VSS", N, 1, 10, m=4),
        Mos("O2", "IBCMP", "vn", "VSS", "VSS", N, 1, 10, m=4),
        Mos("O3", "IBRG", "vn", "VSS", "VSS", N, 1, 10, m=4),
        Mos("O4", "IM2", "vn", "VSS", "VSS", N, 1, 10, m=c.im2_m),
        Mos("O5", "vu", "vn", "VSS", "VSS", N, 1, c.feed_l, m=c.feed_m),
        Mos("U0", "vu", "vu", "VDD", "VDD", P, 0.5, 10, m=100),
        *dac_devices("UM", "IM1", c.im1_line),
        *dac_devices("UD", "I2ID", c.id_line),
        Mos("UO", "IOFF", "vu", "VDD", "VDD", P, 0.5, 10, m=c.ioff_units),
        *dac_devices("UB", "I2DIB", c.dib_line),
        _kick(c),
    ]
    d = lambda ln: f"{ln.base_m} + {ln.step_m} x code devices of w {ln.w:g} l {ln.l:g}"
    return Subckt("bias", bias_ports(c), tuple(e),
                  f"bias: beta multiplier + start-up; unit line {c.iunit * 1e9:.4g} nA/unit (w 0.5 l 10)\n"
                  f"IM1 {d(c.im1_line)}; 2ID {d(c.id_line)}; 2dIB {d(c.dib_line)}; "
                  f"IOFF {c.ioff_units} u; KICK {c.kick_units} u")


# Delay stage of the loop logic: two inverters of long channel (W 0.15 / 0.3 um, L 4 um),
# each loading the next one's gates: 8.0 ns rise + 4.7 ns fall = 12.7 ns a stage at typ
# (slow 18.3, fast 9.4 ns; measured, FO1 chain), about 500 minimum-gate delays.
DELAY_L = 4.0


def _delay(n: str, a: str, y: str) -> list[Mos]:
    """Non-inverting delay a -> y: two long-channel inverters (flat devices, L DELAY_L)."""
    length = DELAY_L
    m = f"{n.lower()}m"
    return [Mos(f"{n}N1", m, a, "VSS", "VSS", N, 0.15, length),
            Mos(f"{n}P1", m, a, "VDD", "VDD", P, 0.3, length),
            Mos(f"{n}N2", y, m, "VSS", "VSS", N, 0.15, length),
            Mos(f"{n}P2", y, m, "VDD", "VDD", P, 0.3, length)]


def _schmitt(n: str, a: str, y: str) -> list[Mos]:
    """Inverting Schmitt trigger a -> y (six minimum devices: stacked pairs with the output
    feeding back on the stack midpoints). Thresholds measured at typ / slow / fast:
    rising 0.78 / 0.72 / 0.85 V, falling 0.42 / 0.38 / 0.46 V (hysteresis about 0.36 V,
    centred on VDD/2: a slow edge is delayed alike at both edges, the duty cycle kept)."""
    pm, nm = f"{n.lower()}p", f"{n.lower()}n"
    return [Mos(f"{n}P1", pm, a, "VDD", "VDD", P, 0.3, 0.13),
            Mos(f"{n}P2", y, a, pm, "VDD", P, 0.3, 0.13),
            Mos(f"{n}P3", pm, y, "VSS", "VDD", P, 0.3, 0.13),
            Mos(f"{n}N1", nm, a, "VSS", "VSS", N, 0.15, 0.13),
            Mos(f"{n}N2", y, a, nm, "VSS", N, 0.15, 0.13),
            Mos(f"{n}N3", nm, y, "VDD", "VSS", N, 0.15, 0.13)]


CK_DRIVER = dict(wn=0.6, wp=1.2)   # the clock input's last inverter (4x minimum), fan-out 5


LOAD_C = dict(w=2.0, l=2.0)   # MOS load of a state or timing node, each polarity (~60 fF)
KEEP_L = 4.0                  # keeper inverter length, um (about 2 uA against 60 uA writes)


def _load(n: str, node: str) -> list[Mos]:
    """Capacitance on a node: an NMOS gate to VSS and a PMOS gate to VDD (LOAD_C), about
    15 fF at either level."""
    return [Mos(f"{n}CN", "VSS", node, "VSS", "VSS", N, **LOAD_C),
            Mos(f"{n}CP", "VDD", node, "VDD", "VDD", P, **LOAD_C)]


def _bit(n: str, node: str, inv_out: str) -> list:
    """Pseudo-static state bit: `node` (loaded, _load) is written only by forced paths
    elsewhere (set and clear never on together) and read by a minimum inverter (inv_out); a
    weak long-channel inverter (KEEP_L, a few uA against the writes' tens of uA) feeds
    inv_out back to hold it. Unlike a latch of two minimum NOR gates, the loop regenerates
    slowly through the weak keeper and the loaded node, and nothing but a write moves it:
    cross-coupled NOR latches flipped within one time step under ngspice's default trap
    settings, this bit did not (benches.logic_deck, every corner and edge).
    (A plain dynamic node does not hold: the kit's minimum devices leak about 0.6 nA when
    off, and a 1 um2 MOS capacitor's gate leaks as much: 0.6 V lost in half a period.)"""
    return [*_load(n, node), Inst(f"{n}R", "tl_inv", ("VDD", "VSS", node, inv_out)),
            Mos(f"{n}KN", node, inv_out, "VSS", "VSS", N, 0.15, KEEP_L),
            Mos(f"{n}KP", node, inv_out, "VDD", "VDD", P, 0.15, KEEP_L)]


def rampgen(c: RampGen) -> Subckt:
    """Miller integrator (cascoded NMOS CS amp, CM), IM2 up until VS > Vstop, IM1 down."""
    s = cmim_side(c.cm)
    e = [
        Mos("PD", "IBRG", "IBRG", "VDD", "VDD", P, 2, 4),
        Mos("PL", "VS", "IBRG", "VDD", "VDD", P, 2, 4, m=5),
        Mos("A", "ac", "N", "VSS", "VSS", N, 4, 2),
        Mos("AC", "VS", "vcas", "ac", "VSS", N, 2, 1),
        Mos("PC", "vcas", "IBRG", "VDD", "VDD", P, 2, 4),
        Mos("CS", "vcas", "vcas", "VSS", "VSS", N, 0.5, 20),
        Cmim("M", "VS", "N", s, s),
        Mos("SW1", "IM1", "CKB", "N", "VSS", N, **SW),
        Mos("SW1D", "IM1", "CK", "dmp", "VSS", N, **SW),
        Mos("DMP", "dmp", "dmp", "VSS", "VSS", N, 0.5, 2),
        Mos("SW2", "N", "en2", "IM2", "VSS", N, **SW),
        Mos("SW2D", "VDD", "en2b", "IM2", "VSS", N, **SW),
        Mos("PS", "vst", "IBRG", "VDD", "VDD", P, 2, 4),
        Mos("ST1", "vst", "vst", "vst2", "VSS", N, 0.4, 20),
        Mos("ST2", "vst2", "vst2", "VSS", "VSS", N, 0.4, 20),
        Mos("PN", "nb", "IBRG", "VDD", "VDD", P, 2, 4),
        Mos("NB", "nb", "nb", "VSS", "VSS", N, 1, 10),
        Mos("QT", "qt", "nb", "VSS", "VSS", N, 1, 10),
        Mos("Q1", "qa", "VS", "qt", "VSS", N, 1, 1),
        Mos("Q2", "qb", "vst", "qt", "VSS", N, 1, 1),
        Mos("QP1", "qa", "qa", "VDD", "VDD", P, 1, 2),
        Mos("QP2", "qb", "qa", "VDD", "VDD", P, 1, 2),
        Inst("I1", "tl_inv", ("VDD", "VSS", "qb", "stopb")),
        # stopped flag on the state bit qls (see _bit): set when
        # VS passes Vstop in the up phase, cleared while CKB is high
        Mos("LS1", "lsm", "stopb", "VDD", "VDD", P, 0.3, 0.13),
        Mos("LS2", "qls", "CKB", "lsm", "VDD", P, 0.3, 0.13),
        Mos("LR", "qls", "CKB", "VSS", "VSS", N, 0.15, 0.13),
        *_bit("L", "qls", "qlb"),
        Inst("I5", "tl_inv", ("VDD", "VSS", "qlb", "ql")),
        Inst("N3", "tl_nor2", ("VDD", "VSS", "CKB", "ql", "en2")),
        Inst("I3", "tl_inv", ("VDD", "VSS", "en2", "en2b")),
    ]
    return Subckt("rampgen", ("VDD", "VSS", "CK", "CKB", "VS", "IBRG", "IM1", "IM2"), tuple(e),
                  f"rampgen: Miller integrator, CM = {Cmim('M', '', '', s, s).value * 1e12:.3f} pF; "
                  "IM2 up (ck=1) until VS > Vstop, IM1 down (ck=0)")


def ca(c: CurrentAmp) -> Subckt:
    """Gain-1/2 current amplifier: FVF input ports (M5/M6 followers, M1/M2 shunts, Cc),
    M1->M4 and M2->M3 mirrors with gain-boosted cascodes, SA2 steering 2*ID, IOFF, 2*dIB,
    SA1 chopping the NMOS outputs, SA1b chopping M17/M18 (gates CH/CHB), CMFB on (VC1+VC2)/2.
    M1-M4 are 2/16 um (not 2/4): the mirror gain mismatch times the CX0 ramp current is the
    zero-scale offset spread, and the same mismatch times the ~0.7 uA port bias is a chopped
    DC error that adds to dIB (eq. 1); longer L lowers gm/Id and raises the area for both.
    Period-rate DEM of the mirrors was tried and dropped: it turns that DC error into a
    dIB that alternates each period and modulates the pulse by microseconds."""
    k = c.scale
    cc = cmim_side(c.cc)
    lm = 16.0                   # mirror length M1-M4, um
    e = [
        Mos("PD", "IBCA", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("14", "X1", "IBCA", "VDD", "VDD", P, 2, 4, m=c.port_m),
        Mos("16", "X2", "IBCA", "VDD", "VDD", P, 2, 4, m=c.port_m),
        Mos("5", "X1", "vb5", "IN1", "VSS", N, 4, 1, m=k),
        Mos("6", "X2", "vb5", "IN2", "VSS", N, 4, 1, m=k),
        Mos("1", "IN1", "X1", "VSS", "VSS", N, 2, lm, m=4 * k),
        Mos("2", "IN2", "X2", "VSS", "VSS", N, 2, lm, m=4 * k),
        Mos("4", "k4", "X1", "VSS", "VSS", N, 2, lm, m=k),
        Mos("3", "k3", "X2", "VSS", "VSS", N, 2, lm, m=k),
        Cmim("C1", "X1", "VSS", cc, cc),
        Cmim("C2", "X2", "VSS", cc, cc),
        Mos("PR", "vb5", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("5R", "vb5", "vb5", "r2", "VSS", N, 0.8, 1),
        Mos("1R", "r2", "r2", "VSS", "VSS", N, 1, 10, m=4),
        Cmim("R", "vb5", "VSS", 10, 10),
        Mos("S21", "I2ID", "P", "IN1", "VSS", N, **SW),
        Mos("S22", "I2ID", "PB", "IN2", "VSS", N, **SW),
        Mos("SO1", "IOFF", "C1", "IN1", "VSS", N, **SW),
        Mos("SO2", "IOFF", "C1B", "IN2", "VSS", N, **SW),
        Mos("SDB", "I2DIB", "VDD", "IN1", "VSS", N, **SW),
        Mos("SK", "IKICK", "KICK", "IN1", "VSS", N, **SW),
        Mos("K4", "o4", "g4", "k4", "VSS", N, 1, 2, m=k),
        Mos("K3", "o3", "g3", "k3", "VSS", N, 1, 2, m=k),
        Mos("B4", "g4", "k4", "VSS", "VSS", N, 2, 1),
        Mos("B3", "g3", "k3", "VSS", "VSS", N, 2, 1),
        Mos("BL4", "g4", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("BL3", "g3", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("SA1", "o3", "CH", "VC1", "VSS", N, **SW),
        Mos("SA2", "o4", "CH", "VC2", "VSS", N, **SW),
        Mos("SA3", "o3", "CHB", "VC2", "VSS", N, **SW),
        Mos("SA4", "o4", "CHB", "VC1", "VSS", N, **SW),
        Mos("17", "q17", "cm", "VDD", "VDD", P, 1, 24, m=3 * k),   # l 24: chopped DC mismatch
        Mos("18", "q18", "cm", "VDD", "VDD", P, 1, 24, m=3 * k),
        Mos("K17", "o17", "vpc", "q17", "VDD", P, 2, 2, m=k),
        Mos("K18", "o18", "vpc", "q18", "VDD", P, 2, 2, m=k),
        Mos("NPC", "vpc", "nb", "VSS", "VSS", N, 1, 10),
        Mos("PPC", "vpc", "vpc", "VDD", "VDD", P, 0.5, 20),
        Mos("SB1", "o17", "CH", "VC1", "VDD", P, **SW),
        Mos("SB2", "o18", "CH", "VC2", "VDD", P, **SW),
        Mos("SB3", "o17", "CHB", "VC2", "VDD", P, **SW),
        Mos("SB4", "o18", "CHB", "VC1", "VDD", P, **SW),
        Mos("PN", "nb", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("NB", "nb", "nb", "VSS", "VSS", N, 1, 10),
        Mos("T", "tail", "nb", "VSS", "VSS", N, 1, 10),
        Mos("A", "VDD", "VC1", "tail", "VSS", N, 2, 2),
        Mos("B", "VDD", "VC2", "tail", "VSS", N, 2, 2),
        Mos("C", "cm", "vref", "tail", "VSS", N, 2, 2, m=2),
        Mos("PC", "cm", "cm", "VDD", "VDD", P, 1, 24),
        Mos("PV", "vref", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("V", "vref", "vref", "VSS", "VSS", N, 0.3, 40),
    ]
    return Subckt("ca", ("VDD", "VSS", "IN1", "IN2", "VC1", "VC2", "C1", "C1B", "P", "PB", "IBCA",
                         "I2ID", "I2DIB", "IOFF", "KICK", "IKICK", "CH", "CHB"), tuple(e),
                  f"ca: current amplifier, port bias {c.port_m} x IBCA, "
                  f"Cc {cc} um square",
                  # high-impedance nodes, shielded in the layout (extracted, 09be055): 10 fF
                  # of routing from CH to the cascode output o17 stepped VC1 - VC2 by 12 mV at
                  # every chopper edge; 11 fF from CH to the mirror gate X2 saturated the loop
                  sensitive=("o3", "o4", "o17", "o18", "X1", "X2", "g3", "g4", "cm", "vb5"))


def c0pair(c: C0Pair) -> Subckt:
    s = cmim_side(2 * c.c0)
    return Subckt("c0pair", ("VSS", "VC1", "VC2"), (
        Cmim("1", "VC1", "VSS", s, s), Cmim("2", "VC2", "VSS", s, s)),
        f"c0pair: two grounded 2*C0 = {2 * c.c0 * 1e12:.3g} pF cap_cmim")


def comparator(c: Comparator) -> Subckt:
    return Subckt("cmp", ("VDD", "VSS", "INP", "INM", "OUT", "IB"), (
        Mos("PD", "IB", "IB", "VDD", "VDD", P, 2, 4),
        Mos("T", "tl", "IB", "VDD", "VDD", P, 2, 4),
        Mos("I1", "a", "INP", "tl", "VDD", P, 2, 1),
        Mos("I2", "b", "INM", "tl", "VDD", P, 2, 1),
        Mos("N1", "a", "a", "VSS", "VSS", N, 1, 2),
        Mos("N2", "b", "a", "VSS", "VSS", N, 1, 2),
        Mos("N3", "c", "b", "VSS", "VSS", N, 1, 1),
        Mos("P3", "c", "IB", "VDD", "VDD", P, 2, 4, m=2),
        Inst("I1", "tl_inv", ("VDD", "VSS", "c", "cb")),
        Inst("I2", "tl_inv", ("VDD", "VSS", "cb", "OUT2")),
        Inst("I3", "tl_inv", ("VDD", "VSS", "OUT2", "OUT"))),
        "cmp: PMOS-input two-stage comparator; OUT high when INP > INM")


def logic(c: Logic) -> Subckt:
    """Loop logic. P = NOT(ck) AND cmp, the first pulse of each low phase only.
    State is held on three pseudo-static bits (_bit: a loaded node written only by forced
    paths, read by an inverter, held by a weak keeper; no cross-coupled minimum gates):
      fs  pulse seen: set (PMOS) while P is high, cleared (NMOS) by y in the high phase;
      dns pulse over: set when cmp falls after a pulse (f AND NOT cmp) in the low phase,
          cleared while ck is high; blocks P for the rest of the low phase;
      qs  copy of f through a clocked inverter, transparent while cka is low.
    A delay line ck -> cka -> ckb -> ckc (three stages of `_delay`) orders each high phase,
    a whole stage (hundreds of gate delays) between events:
      ck rise   P ends ......................... f is final
      + 1 stage cka rises: qs holds f
      + 2       ckb rises: y = ckb AND NOT ckc clears fs (a one-stage pulse)
      + 3       ckc rises: KICK = ck AND ckc AND NOT q (no pulse in the last low phase)
      ck fall   KICK ends; P may start ......... (qs held, fs already clear)
      + 1 stage cka falls: qs follows f again.
    The chain's order is topological (ckc cannot lead ckb) at every corner, clock edge and
    solver step; the margins are measured by benches.logic_deck (docs/logic.md).
    gb carries a load (_load) so that any solver's step control resolves the comparator
    edge that ends P. CK enters through a Schmitt trigger (_schmitt): a slow clock edge
    (20 ns) crossed the plain input inverter's threshold in the middle of a 4-8 ns solver
    step under ngspice's default settings, and the Newton iterates of that step ran away
    (docs/logic.md, power-up). The delay devices are DELAY_L long (um)."""
    i = lambda n, a, y: Inst(n, "tl_inv", ("VDD", "VSS", a, y))
    nor = lambda n, a, b, y: Inst(n, "tl_nor2", ("VDD", "VSS", a, b, y))
    return Subckt("logic", ("VDD", "VSS", "CK", "CMP", "P", "PB", "C1", "C1B", "CKR", "CKRB",
                            "KICK"), (
        # clock input: Schmitt trigger, inverter, 4x inverter (ckb1 = NOT CK)
        *_schmitt("ST", "CK", "cks"), i("IS1", "cks", "cki"),
        Mos("I1N", "ckb1", "cki", "VSS", "VSS", N, CK_DRIVER["wn"], 0.13),
        Mos("I1P", "ckb1", "cki", "VDD", "VDD", P, CK_DRIVER["wp"], 0.13),
        i("I2", "ckb1", "ck2"), i("I3", "ck2", "C1B"), i("I4", "ckb1", "C1"),
        i("I5", "ck2", "CKRB"), i("I6", "ckb1", "CKR"), i("I7", "CMP", "cmpb"),
        # P = NOT(ck) AND cmp AND NOT(dn). Without dn the comparator re-fired late in the
        # phase at the fast corner (VC1 - VC2 drifting back over the threshold: 86-257 ns
        # extra pulses, INL 2.2 %FS).
        nor("G1", "cmpb", "dn", "g"), i("I15", "g", "gb"), *_load("G", "gb"),
        nor("N1", "ck2", "gb", "pn"),
        i("I8", "pn", "pnb"), i("I9", "pnb", "P"), i("I10", "pn", "PB"),
        # fs: pulse seen
        Mos("FS", "fs", "PB", "VDD", "VDD", P, 0.3, 0.13),
        Mos("FR", "fs", "y", "VSS", "VSS", N, 0.15, 0.13),
        *_bit("F", "fs", "fb"), i("I17", "fb", "f"),
        # dns: pulse over (f AND NOT cmp) until ck rises
        nor("S1", "fb", "CMP", "sd"), i("I18", "sd", "sdb"),
        Mos("DS1", "dsm", "sdb", "VDD", "VDD", P, 0.3, 0.13),
        Mos("DS2", "dns", "ck2", "dsm", "VDD", P, 0.3, 0.13),
        Mos("DR", "dns", "ck2", "VSS", "VSS", N, 0.15, 0.13),
        *_bit("D", "dns", "dnb"), i("I20", "dnb", "dn"),
        # delay line and the clear pulse y
        i("I24", "ckb1", "ckd"), *_delay("DA", "ckd", "cka"), *_delay("DB", "cka", "ckb"),
        *_delay("DC", "ckb", "ckc"),
        i("I11", "ckb", "ckbb"), nor("Y1", "ckbb", "ckc", "y"),
        # qs: clocked inverter fb -> qs, on while cka is low
        i("I21", "cka", "ckab"),
        Mos("QP1", "qpm", "fb", "VDD", "VDD", P, 0.3, 0.13),
        Mos("QP2", "qs", "cka", "qpm", "VDD", P, 0.3, 0.13),
        Mos("QN2", "qs", "ckab", "qnm", "VSS", N, 0.15, 0.13),
        Mos("QN1", "qnm", "fb", "VSS", "VSS", N, 0.15, 0.13),
        *_bit("Q", "qs", "qb"), i("I23", "qb", "q"),
        # KICK window: ck AND ckc
        i("I12", "ckc", "ckcb"), nor("W1", "ckb1", "ckcb", "w"), i("I13", "w", "wb"),
        nor("K1", "wb", "q", "KICK")),
        "logic: p = NOT(ck) AND cmp (first pulse of the phase only); phases C1/C1B (SA1, SA1b) and CKR/CKRB (ramp);\n"
        "KICK = ck AND (no pulse in the previous low phase): start-up aid; state bits fs/dns/qs;\n"
        f"delay line ck -> cka -> ckb -> ckc (L {DELAY_L:g} um) orders them")


def cmim_wl(c: float) -> tuple[float, float]:
    """(w, l) in um of one cap_cmim of value c (kit model: 1.5 fF/um2 + 40 aF/um of
    perimeter): w the square side, l solved for c on the 10 nm grid (error < 0.2 fF/pF)."""
    w = cmim_side(c)
    lv = (c - 80e-18 * w) / (1.5e-15 * w + 80e-18)
    return w, round(lv, 2)


def _inv(n: str, a: str, y: str) -> list[Mos]:
    """Flat minimum inverter (same devices as tl_inv) for leaf cells."""
    return [Mos(f"{n}N", y, a, "VSS", "VSS", N, 0.15, 0.13),
            Mos(f"{n}P", y, a, "VDD", "VDD", P, 0.3, 0.13)]


def _nor2(n: str, a: str, b: str, y: str) -> list[Mos]:
    """Flat 2-input NOR (same devices as tl_nor2) for leaf cells."""
    m = f"{n.lower()}m"
    return [Mos(f"{n}NA", y, a, "VSS", "VSS", N, 0.15, 0.13),
            Mos(f"{n}NB", y, b, "VSS", "VSS", N, 0.15, 0.13),
            Mos(f"{n}PA", m, a, "VDD", "VDD", P, 0.6, 0.13),
            Mos(f"{n}PB", y, b, m, "VDD", P, 0.6, 0.13)]


CMIM_MIN = 2.4e-15    # about the smallest cap_cmim (1.2 um square; MIM.a is 1.14 um)


def trimcap(c: OffsetCaps) -> list:
    """Offset array: bit k = one cap_cmim of 2**k units from VS to node ak (sized with the
    kit model; the mismatch of a 2.5 fF cmim, about 1 %, is 0.03 fF, far below a step),
    ak switched to IN2 by TOSk (NMOS) or grounded by NOT TOSk (an off unit neither floats
    nor loads IN2); fixed cap VS-IN2 (fixed > 0) or VS-IN1I (fixed < 0). Bottom plates on
    VS (driven). Static switches: no charge injection in operation; the off switches add
    about 1 fF of junction to ground on IN2 (a CA input held near constant)."""
    a = c.array
    e: list = []
    for k, port in enumerate(c.ports):
        v = a.unit * 2 ** k
        if v < CMIM_MIN:    # below the smallest drawable cmim (MIM.a): two of 2 v in series,
            # the middle node given a DC level by an off NMOS (leakage; about 0.3 fF to VSS)
            e += [Cmim(f"A{k}", f"a{k}", f"h{k}", *cmim_wl(2 * v)),
                  Cmim(f"B{k}", f"h{k}", "VS", *cmim_wl(2 * v)),
                  Mos(f"TH{k}", f"h{k}", "VSS", "VSS", "VSS", N, 0.15, 0.13)]
        elif 1.3 <= cmim_side(v) < 2.5:   # plate about as wide as the TopMetal1 strip: a
            # 20 nm TM1.a notch was found; two caps of half the value instead
            e.append(Cmim(f"A{k}", f"a{k}", "VS", cmim_side(v / 2), cmim_side(v / 2), m=2))
        else:
            e.append(Cmim(f"A{k}", f"a{k}", "VS", *cmim_wl(v)))
        e += [Mos(f"TS{k}", f"a{k}", port, "IN2", "VSS", N, **TSW),
              Mos(f"TG{k}", f"a{k}", f"{port.lower()}b", "VSS", "VSS", N, **TSW),
              *_inv(f"TI{k}", port, f"{port.lower()}b")]
    if abs(c.fixed) >= 1.5e-15:
        e.append(Cmim("F", "IN2" if c.fixed > 0 else "IN1I", "VS", *cmim_wl(abs(c.fixed))))
    return e


def calmux(c: CalReferences) -> list:
    """Input mux: CAL1 CAL0 = 00 sensor (pad IN1 -> IN1I), 01 low reference CZ (CX0 + 0.3 FS,
    cells.REF_LIFT), 10 high reference CZ + CF (in parallel: CF = FS, saves a second CR), 11 none.
    The references' bottom plates sit on VS in every mode and their other plate goes to
    IN1I through an NMOS like the sensor's, or to VSS when deselected; the deselected
    sensor pad is grounded too. So the ramp sees the same load (CX + CZ + CF + CR) in
    every mode: with the references switched off VS (first version) the calibrated
    widths came out 0.35-0.45 % short, the ramp amplitude's dependence on its load."""
    e: list = [*_inv("I0", "CAL0", "c0b"), *_inv("I1", "CAL1", "c1b"),
               *_nor2("NS", "CAL0", "CAL1", "ss"), *_nor2("NZ", "CAL1", "c0b", "zr"),
               *_nor2("NF", "CAL0", "c1b", "sf"), *_nor2("NR", "zr", "sf", "szb"),
               *_inv("IS", "ss", "ssb"), *_inv("IZ", "szb", "sz"), *_inv("IF", "sf", "sfb"),
               Mos("S", "IN1", "ss", "IN1I", "VSS", N, **MUXW),
               Mos("SG", "IN1", "ssb", "VSS", "VSS", N, **TSW)]
    for r, cap in (("Z", c.c_zero), ("F", c.c_full - c.c_zero)):
        b, s, sb = f"b{r.lower()}", f"s{r.lower()}", f"s{r.lower()}b"
        e += [Cmim(f"R{r}", b, "VS", *cmim_wl(cap)),
              Mos(f"{r}I", b, s, "IN1I", "VSS", N, **MUXW),
              Mos(f"{r}G", b, sb, "VSS", "VSS", N, **TSW)]
    return e


def trimcal(oc: OffsetCaps, cr: CalReferences) -> Subckt:
    """Input-side trim cell (one leaf, gates drawn flat to save area): offset array and
    calibration mux with the on-chip references."""
    return Subckt("trimcal", ("VDD", "VSS", "VS", "IN1", "IN1I", "IN2") + oc.ports + ("CAL0", "CAL1"),
                  tuple(trimcap(oc) + calmux(cr)),
                  f"trimcal: {oc.array.bits}-bit offset array, unit {oc.array.unit * 1e15:g} fF on VS-IN2, "
                  f"fixed {oc.fixed * 1e15:+.2f} fF (+: VS-IN2, -: VS-IN1I);\n"
                  f"offset(code) = pedestal ({oc.pedestal * 1e15:.1f} fF expected) - "
                  f"(code - {oc.array.nominal_code}) x unit;\n"
                  f"calibration mux: sensor / low reference CZ {cr.c_zero * 1e15:.1f} fF / high "
                  f"CZ + CF {cr.c_full * 1e15:.1f} fF on IN1I (CAL1 CAL0 = 00/01/10)")


BASE_PORTS = ("VDD", "VDDCA", "VSS", "CK", "IN1", "IN2", "VS", "P")


def trim_ports(cells: Cells) -> tuple[str, ...]:
    """Static digital ports after the analog ones: ID, dIB, IMI words, offset array, mux."""
    b = cells.bias
    return b.id_line.ports + b.dib_line.ports + b.im1_line.ports + cells.offset.ports + ("CAL0", "CAL1")


def top_ports(cells: Cells) -> tuple[str, ...]:
    return BASE_PORTS + trim_ports(cells)


# Port list of the 5-bit ID DAC variants (humidity, touch); mems (6-bit ID) adds TID5.
TOP_PORTS = BASE_PORTS + tuple(f"TID{k}" for k in range(5)) + tuple(f"TDB{k}" for k in range(4)) \
    + tuple(f"TIM{k}" for k in range(4)) + tuple(f"TOS{k}" for k in range(5)) + ("CAL0", "CAL1")

CAL_MODES = {"sensor": (0, 0), "zero": (1, 0), "full": (0, 1)}   # (CAL0, CAL1)


def trim_port_levels(iface: Interface, codes: dict | None = None,
                     cal: str = "sensor") -> dict[str, int]:
    """0/1 level of every trim and calibration port (in port order) for the given codes
    (keys 'id', 'dib', 'imi', 'offset'; missing keys take the interface's codes) and mux
    mode ('sensor', 'zero', 'full'). Port bit k of a word is bit k of its code."""
    codes = dict(codes or {})
    unknown = set(codes) - {"id", "dib", "imi", "offset"}
    if unknown:
        raise ValueError(f"unknown trim word(s) {sorted(unknown)}: use id, dib, imi, offset")
    if cal not in CAL_MODES:
        raise ValueError(f"cal = {cal!r}: one of {', '.join(CAL_MODES)}")
    words = (("TID", iface.id_dac.bits, codes.get("id", iface.id_code)),
             ("TDB", iface.dib_dac.bits, codes.get("dib", iface.dib_code)),
             ("TIM", iface.imi_dac.bits, codes.get("imi", iface.imi_code)),
             ("TOS", iface.offset_array.bits, codes.get("offset", iface.offset_code)))
    out: dict[str, int] = {}
    for prefix, bits, code in words:
        if not (isinstance(code, int) and 0 <= code < 2 ** bits):
            raise ValueError(f"{prefix} code {code!r} outside 0..{2 ** bits - 1}")
        for k in range(bits):
            out[f"{prefix}{k}"] = (code >> k) & 1
    out["CAL0"], out["CAL1"] = CAL_MODES[cal]
    return out


def top(cells: Cells) -> Subckt:
    b = cells.bias
    return Subckt("top", top_ports(cells), (
        Inst("B", "bias", ("VDD", "VSS", "IBCA", "IBCMP", "IBRG", "IM1", "IM2", "I2ID", "I2DIB",
                           "IOFF", "IKICK") + b.id_line.ports + b.dib_line.ports + b.im1_line.ports),
        Inst("TC", "trimcal", ("VDD", "VSS", "VS", "IN1", "IN1I", "IN2") + cells.offset.ports
             + ("CAL0", "CAL1")),
        Inst("RG", "rampgen", ("VDD", "VSS", "CKR", "CKRB", "VS", "IBRG", "IM1", "IM2")),
        Inst("CA", "ca", ("VDDCA", "VSS", "IN1I", "IN2", "VC1", "VC2", "C1", "C1B", "P", "PB",
                          "IBCA", "I2ID", "I2DIB", "IOFF", "KICK", "IKICK", "C1", "C1B")),
        Inst("C0", "c0pair", ("VSS", "VC1", "VC2")),
        Inst("CP", "cmp", ("VDD", "VSS", "VC1", "VC2", "CMPO", "IBCMP")),
        Inst("LG", "logic", ("VDD", "VSS", "CK", "CMPO", "P", "PB", "C1", "C1B", "CKR", "CKRB",
                             "KICK"))),
        "top: capacitance-to-pulse-width front end; sensor CX between VS and IN1, CR VS-IN2;\n"
        "VDDCA supplies the current amplifier alone; IN1 reaches the CA (IN1I) through the\n"
        "calibration mux; trim words and mux select are static ports (VDD = 1)")


def subckts(cells: Cells) -> list[Subckt]:
    """Every cell, leaves first."""
    return [inv(), nor2(), bias(cells.bias), rampgen(cells.rampgen), ca(cells.ca),
            c0pair(cells.c0pair), comparator(cells.comparator), logic(cells.logic),
            trimcal(cells.offset, cells.calref), top(cells)]


def top_netlist(iface: Interface) -> str:
    return "\n".join(s.spice() for s in subckts(cells_of(iface)))
