"""SPICE writers: one function per cell, each taking its typed cell dataclass and
returning a circuit.Subckt (the same object the layout and CDL writers take).

The humidity variant is the reference sizing; other variants scale device
multiplicities with their currents (see cells.py)."""
from __future__ import annotations

import math

from .cells import (Bias, C0Pair, Cells, Comparator, CurrentAmp, Logic, RampGen, cells_of)
from .circuit import Cmim, Inst, Mos, Subckt
from .spec import Interface

N, P = "n", "p"
SW = dict(w=0.15, l=0.13)          # minimum-size switch (charge injection, ref. 000 sec. IV)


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


def bias(c: Bias) -> Subckt:
    """Weak-inversion beta multiplier (K = 8, rhigh), start-up, NMOS 100 nA line and the
    precision PMOS unit line from which IM1, 2*ID, 2*dIB and IOFF are counted."""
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
        Mos("O4", "IM2", "vn", "VSS", "VSS", N, 1, 10, m=3),
        Mos("O5", "vu", "vn", "VSS", "VSS", N, 1, c.feed_l, m=c.feed_m),
        Mos("U0", "vu", "vu", "VDD", "VDD", P, 0.5, 10, m=100),
        Mos("UM", "IM1", "vu", "VDD", "VDD", P, 0.5 * c.im1_w_mult, 10, m=c.im1_units),
        Mos("UD", "I2ID", "vu", "VDD", "VDD", P, 0.5, 10, m=c.id_units),
        Mos("UO", "IOFF", "vu", "VDD", "VDD", P, 0.5, 10, m=c.ioff_units),
        Mos("UB", "I2DIB", "vu", "VDD", "VDD", P, 0.5, 10, m=c.dib_units),
        Mos("UK", "IKICK", "vu", "VDD", "VDD", P, 0.5, 10, m=c.id_units),
    ]
    return Subckt("bias", ("VDD", "VSS", "IBCA", "IBCMP", "IBRG", "IM1", "IM2", "I2ID", "I2DIB",
                           "IOFF", "IKICK"), tuple(e),
                  f"bias: beta multiplier + start-up; unit line {c.iunit * 1e9:.4g} nA/unit\n"
                  f"IM1 {c.im1_units} x {c.im1_w_mult} u, 2ID {c.id_units} u, 2dIB {c.dib_units} u, IOFF {c.ioff_units} u")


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
        Inst("I2", "tl_inv", ("VDD", "VSS", "stopb", "stop")),
        Inst("N1", "tl_nor2", ("VDD", "VSS", "CKB", "qlb", "ql")),
        Inst("N2", "tl_nor2", ("VDD", "VSS", "stop", "ql", "qlb")),
        Inst("N3", "tl_nor2", ("VDD", "VSS", "CKB", "ql", "en2")),
        Inst("I3", "tl_inv", ("VDD", "VSS", "en2", "en2b")),
    ]
    return Subckt("rampgen", ("VDD", "VSS", "CK", "CKB", "VS", "IBRG", "IM1", "IM2"), tuple(e),
                  f"rampgen: Miller integrator, CM = {Cmim('M', '', '', s, s).value * 1e12:.3f} pF; "
                  "IM2 up (ck=1) until VS > Vstop, IM1 down (ck=0)")


def ca(c: CurrentAmp) -> Subckt:
    """Gain-1/2 current amplifier: FVF input ports (M5/M6 followers, M1/M2 shunts, Cc),
    M1->M4 and M2->M3 mirrors with gain-boosted cascodes, SA2 steering 2*ID, IOFF, 2*dIB,
    SA1 chopping the NMOS outputs, SA1b chopping M17/M18, CMFB on (VC1+VC2)/2."""
    k = c.scale
    cc = cmim_side(c.cc)
    e = [
        Mos("PD", "IBCA", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("14", "X1", "IBCA", "VDD", "VDD", P, 2, 4, m=c.port_m),
        Mos("16", "X2", "IBCA", "VDD", "VDD", P, 2, 4, m=c.port_m),
        Mos("5", "X1", "vb5", "IN1", "VSS", N, 4, 1, m=k),
        Mos("6", "X2", "vb5", "IN2", "VSS", N, 4, 1, m=k),
        Mos("1", "IN1", "X1", "VSS", "VSS", N, 2, 4, m=4 * k),
        Mos("2", "IN2", "X2", "VSS", "VSS", N, 2, 4, m=4 * k),
        Mos("4", "k4", "X1", "VSS", "VSS", N, 2, 4, m=k),
        Mos("3", "k3", "X2", "VSS", "VSS", N, 2, 4, m=k),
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
        Mos("SA1", "o3", "C1", "VC1", "VSS", N, **SW),
        Mos("SA2", "o4", "C1", "VC2", "VSS", N, **SW),
        Mos("SA3", "o3", "C1B", "VC2", "VSS", N, **SW),
        Mos("SA4", "o4", "C1B", "VC1", "VSS", N, **SW),
        Mos("17", "q17", "cm", "VDD", "VDD", P, 1, 8, m=3 * k),
        Mos("18", "q18", "cm", "VDD", "VDD", P, 1, 8, m=3 * k),
        Mos("K17", "o17", "vpc", "q17", "VDD", P, 2, 2, m=k),
        Mos("K18", "o18", "vpc", "q18", "VDD", P, 2, 2, m=k),
        Mos("NPC", "vpc", "nb", "VSS", "VSS", N, 1, 10),
        Mos("PPC", "vpc", "vpc", "VDD", "VDD", P, 0.5, 20),
        Mos("SB1", "o17", "C1", "VC1", "VDD", P, **SW),
        Mos("SB2", "o18", "C1", "VC2", "VDD", P, **SW),
        Mos("SB3", "o17", "C1B", "VC2", "VDD", P, **SW),
        Mos("SB4", "o18", "C1B", "VC1", "VDD", P, **SW),
        Mos("PN", "nb", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("NB", "nb", "nb", "VSS", "VSS", N, 1, 10),
        Mos("T", "tail", "nb", "VSS", "VSS", N, 1, 10),
        Mos("A", "VDD", "VC1", "tail", "VSS", N, 2, 2),
        Mos("B", "VDD", "VC2", "tail", "VSS", N, 2, 2),
        Mos("C", "cm", "vref", "tail", "VSS", N, 2, 2, m=2),
        Mos("PC", "cm", "cm", "VDD", "VDD", P, 1, 8),
        Mos("PV", "vref", "IBCA", "VDD", "VDD", P, 2, 4),
        Mos("V", "vref", "vref", "VSS", "VSS", N, 0.3, 40),
    ]
    return Subckt("ca", ("VDD", "VSS", "IN1", "IN2", "VC1", "VC2", "C1", "C1B", "P", "PB", "IBCA",
                         "I2ID", "I2DIB", "IOFF", "KICK", "IKICK"), tuple(e),
                  f"ca: current amplifier, port bias {c.port_m} x IBCA, Cc {cc} um square")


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
    """p = NOT(ck) AND cmp; clock phases; missing-pulse watchdog: flag f is set by p and
    cleared by y = ck AND ck5 (late rise, early fall); latch q samples f, closed while ck4
    is high; KICK = y AND NOT q. Ordering (inverter delays): on ck rise the latch closes
    (5) before f clears (7) and KICK opens (8); on ck fall KICK closes (4) before the
    latch opens (5-6). In steady state a pulse occurs every period and KICK stays low."""
    i = lambda n, a, y: Inst(n, "tl_inv", ("VDD", "VSS", a, y))
    nor = lambda n, a, b, y: Inst(n, "tl_nor2", ("VDD", "VSS", a, b, y))
    return Subckt("logic", ("VDD", "VSS", "CK", "CMP", "P", "PB", "C1", "C1B", "CKR", "CKRB",
                            "KICK"), (
        i("I1", "CK", "ckb1"), i("I2", "ckb1", "ck2"), i("I3", "ck2", "C1B"), i("I4", "ckb1", "C1"),
        i("I5", "ck2", "CKRB"), i("I6", "ckb1", "CKR"), i("I7", "CMP", "cmpb"),
        nor("N1", "ck2", "cmpb", "pn"),
        i("I8", "pn", "pnb"), i("I9", "pnb", "P"), i("I10", "pn", "PB"),
        i("I11", "ck2", "ck3b"), i("I12", "ck3b", "ck4"), i("I13", "ck4", "ck5b"),
        nor("Y1", "ckb1", "ck5b", "y"), i("I14", "y", "yb"),
        nor("F1", "y", "fb", "f"), nor("F2", "P", "f", "fb"),
        nor("D1", "fb", "ck4", "ds"), nor("D2", "f", "ck4", "dr"),
        nor("D3", "dr", "qb", "q"), nor("D4", "ds", "q", "qb"),
        nor("K1", "yb", "q", "KICK")),
        "logic: p = NOT(ck) AND cmp; phases C1/C1B (SA1, SA1b) and CKR/CKRB (ramp);\n"
        "KICK = ck AND (no pulse in the previous low phase): start-up aid")


TOP_PORTS = ("VDD", "VDDCA", "VSS", "CK", "IN1", "IN2", "VS", "P")


def top() -> Subckt:
    return Subckt("top", TOP_PORTS, (
        Inst("B", "bias", ("VDD", "VSS", "IBCA", "IBCMP", "IBRG", "IM1", "IM2", "I2ID", "I2DIB",
                           "IOFF", "IKICK")),
        Inst("RG", "rampgen", ("VDD", "VSS", "CKR", "CKRB", "VS", "IBRG", "IM1", "IM2")),
        Inst("CA", "ca", ("VDDCA", "VSS", "IN1", "IN2", "VC1", "VC2", "C1", "C1B", "P", "PB",
                          "IBCA", "I2ID", "I2DIB", "IOFF", "KICK", "IKICK")),
        Inst("C0", "c0pair", ("VSS", "VC1", "VC2")),
        Inst("CP", "cmp", ("VDD", "VSS", "VC1", "VC2", "CMPO", "IBCMP")),
        Inst("LG", "logic", ("VDD", "VSS", "CK", "CMPO", "P", "PB", "C1", "C1B", "CKR", "CKRB",
                             "KICK"))),
        "top: capacitance-to-pulse-width front end; sensor CX between VS and IN1, CR VS-IN2;\n"
        "VDDCA supplies the current amplifier alone")


def subckts(cells: Cells) -> list[Subckt]:
    """Every cell, leaves first."""
    return [inv(), nor2(), bias(cells.bias), rampgen(cells.rampgen), ca(cells.ca),
            c0pair(cells.c0pair), comparator(cells.comparator), logic(cells.logic), top()]


def top_netlist(iface: Interface) -> str:
    return "\n".join(s.spice() for s in subckts(cells_of(iface)))
