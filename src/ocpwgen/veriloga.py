"""Verilog-A model of the whole interface (issue 8), its characterisation and its benches.

The model is behavioural but follows the mechanism of reference 000 (Fig. 2, Table II):
it drives VS as a triangle synchronous with CK (RG: IM2 up while CK = 1 until Vstop, IM1 down
while CK = 0), holds IN1/IN2 at a fixed voltage through a small resistance and reads the
sensor currents there (I_CA = (I_X - I_R)/2, eq. 2), integrates I_C of Table II on C0 and
makes P = NOT(CK) AND (VC > 0). The discrete-time law of eq. 20 (a tau(n) - b tau(n-1) =
T I_A / 2 I_D, a of eq. 21) follows from that charge balance, so the intrinsic low pass is
reproduced, not imposed. OpenVAF has no events, idt or persistent variables: every state is an
internal node (VS ramp, VC).

Parameters: design values (ID, dIB, dVS via IM1/CM, C0, fck, trims) from ocpwgen.spec, and per
corner the transistor-level figures (sensitivity and offset of the transfer fit, the VS and IN
levels) from src/ocpwgen/data/<variant>_va.json, written by characterise(). Two correction
terms, kgain (CA gain seen by C0) and qoff (offset charge per period), are then solved from
two cheap model runs so that the model's fit equals the transistor fit (calibrate()); the
effective dIB (factor on the design value, sets a of eq. 21) is fitted to the measured dC
step at typ and used at every corner (calibrate_dib()).
Jitter: parameter `jitter` (s rms) exists but defaults to 0 and is not implemented: no
jitter figure has been measured and OSDI models get no transient noise in ngspice.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches as bn
from .ngspice import Corner, corners_of, run_deck, run_many
from .spec import Variant

DATA_DIR = Path(__file__).parent / "data"
TRIM_PREFIX = ("TID", "TDB", "TIM", "TOS")
KNOWN_PORTS = ("VDD", "VDDCA", "VSS", "CK", "IN1", "IN2", "VS", "P")


def data_path(variant: str) -> Path:
    return DATA_DIR / f"{variant}_va.json"


# --------------------------------------------------------------------------------------
# benches (shared by transistor level and model)

@dataclass(frozen=True)
class StepPoint:
    """dC steps from dc0 to dc1 at t = (n_settle + 2.25) T (mid-ramp of a falling half)."""
    dc0: float
    dc1: float
    corner: Corner
    n_settle: int = bn.N_SETTLE + 1
    n_meas: int = 8

    @property
    def t_step_periods(self) -> float:
        return self.n_settle + 2.25

    def transfer(self) -> bn.TransferPoint:
        return bn.TransferPoint(self.dc0, self.corner, self.n_settle, self.n_meas)

    @property
    def tag(self) -> str:
        return f"{self.corner.name}_step{self.dc0 * 1e15:.1f}to{self.dc1 * 1e15:.1f}fF"


_EXTRA_MEAS = ("vsmax max v(vs)", "vsmin min v(vs)", "vin1 avg v(in1)", "vin2 avg v(in2)")


def _deck(v: Variant, pt: bn.TransferPoint, netlist: str, step: StepPoint | None) -> str:
    """The project's transfer bench plus VS/IN level measures and an optional dC step
    (a current proportional to the CX current, switched on at t_step)."""
    iface = v.interface
    text, _ = bn.transfer_deck(iface, pt, netlist)
    T = iface.period
    t0, t1 = pt.n_settle * T, (pt.n_settle + pt.n_meas) * T
    extra = [f".meas tran {m.split()[0]} {m.split()[1]} {m.split()[2]} from={t0:.6e} to={t1:.6e}"
             for m in _EXTRA_MEAS]
    if step is not None:
        # extra sensor current (dC1 - dC0)/CX * I(CX) from t_step on: a capacitor step
        # without a charge dump (ngspice's ddt() in a B-source is unreliable)
        ts = step.t_step_periods * T
        cx = iface.cx0 + step.dc0
        if "\nCX vs in1 " not in text:
            raise RuntimeError("transfer bench has no 'CX vs in1' line to sense")
        text = text.replace("\nCX vs in1 ", "\nVSENSE cxs in1 0\nCX vs cxs ")
        extra.insert(0, f"BSTEP vs in1 I = {(step.dc1 - step.dc0) / cx:.6e} * u(time - {ts:.6e})"
                        " * i(VSENSE)")
    return text.replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")


def _write(root: Path, tag: str, deck: str) -> Path:
    d = root / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / "bench.cir").write_text(deck)
    return d / "bench.cir"


def _widths(v: Variant, pt: bn.TransferPoint, values: dict) -> list[float]:
    return bn.parse_point(v.interface, pt, values, 0.0).widths


# --------------------------------------------------------------------------------------
# characterisation of the transistor-level circuit

def characterise(v: Variant, out: Path, corners: tuple[str, ...] = ("typ", "slow", "fast"),
                 fractions: tuple[float, ...] = (0.125, 0.5, 1.0), n_settle: int = bn.N_SETTLE + 1,
                 n_meas: int = 4, step_corners: tuple[str, ...] = ("typ",),
                 write: bool = True) -> dict:
    """Run the transistor-level transfer bench (dC = fractions x FS per corner) and a dC step
    (FS/4 -> 3 FS/4, StepPoint) per step corner; store fits, per-point widths, VS/IN levels and
    CPU seconds per period in src/ocpwgen/data/<variant>_va.json (if write).

    A point whose measured widths spread by more than 1 % of tau_FS (missing pulses and
    start-up kicks, seen at dC = 0 where the untrimmed offset is negative) is irregular: it is
    stored under 'irregular' and left out of the fit the model is calibrated on."""
    iface = v.interface
    cdefs = corners_of(iface)
    netlist = iface.netlist()
    root = Path(out) / "va_char"
    jobs: list[tuple[str, str, object, Path]] = []
    for c in corners:
        for fr in fractions:
            pt = bn.TransferPoint(iface.fs * fr, cdefs[c], n_settle, n_meas)
            jobs.append(("tr", c, pt, _write(root, pt.tag, _deck(v, pt, netlist, None))))
    for c in step_corners:
        sp = StepPoint(iface.fs / 4, iface.fs * 3 / 4, cdefs[c])
        jobs.append(("step", c, sp, _write(root, sp.tag, _deck(v, sp.transfer(), netlist, sp))))
    runs = run_many([j[3] for j in jobs], label=f"va characterise {v.name}")
    res: dict = {"variant": v.name, "netlist_sha256": netlist_sha(v),
                 "n_settle": n_settle, "n_meas": n_meas,
                 "corners": {}, "step": {}, "failed": []}
    for (kind, c, pt, _), r in zip(jobs, runs):
        if kind == "tr":
            e = res["corners"].setdefault(c, {"dc": [], "tau": [], "widths": [], "levels": [],
                                              "cpu_s_per_period": [], "vdd": cdefs[c].vdd,
                                              "temp": cdefs[c].temp})
            m = bn.parse_point(iface, pt, r.values, r.seconds)
            if m.tau_mean is None:
                res["failed"].append(str(r.deck))
                continue
            if max(m.widths) - min(m.widths) > 0.01 * iface.tau_fs:
                e.setdefault("irregular", []).append({"dc": pt.dc, "widths": m.widths})
                continue
            e["dc"].append(pt.dc)
            e["tau"].append(m.tau_mean)
            e["widths"].append(m.widths)
            e["levels"].append({k: r.values.get(k) for k in ("vsmax", "vsmin", "vin1", "vin2")})
            e["cpu_s_per_period"].append(r.seconds / (pt.n_settle + pt.n_meas))
        else:
            tp = pt.transfer()
            w = _widths(v, tp, r.values)
            if len(w) != tp.n_meas:
                res["failed"].append(str(r.deck))
                continue
            res["step"][c] = {"dc0": pt.dc0, "dc1": pt.dc1, "n_settle": pt.n_settle,
                              "t_step_periods": pt.t_step_periods, "widths": w}
    for c, e in res["corners"].items():
        if len(e["dc"]) >= 2:
            f = bn.fit_transfer(e["dc"], e["tau"])
            e["fit"] = {"sensitivity": f.sensitivity, "offset_s": f.offset_s,
                        "inl_bestfit_pct": f.inl_bestfit}
            lv = e["levels"]
            e["vstop"] = float(np.mean([x["vsmax"] for x in lv]))
            e["vs_bottom"] = float(np.mean([x["vsmin"] for x in lv]))
            e["vin"] = float(np.mean([x["vin1"] for x in lv] + [x["vin2"] for x in lv]))
    if write:
        DATA_DIR.mkdir(exist_ok=True)
        data_path(v.name).write_text(json.dumps(res, indent=1) + "\n")
    return res


def netlist_sha(v: Variant) -> str:
    """Fingerprint of the transistor-level netlist the characterisation belongs to."""
    import hashlib
    return hashlib.sha256(v.interface.netlist().encode()).hexdigest()


def load_char(variant: str) -> dict | None:
    p = data_path(variant)
    return json.loads(p.read_text()) if p.exists() else None


# --------------------------------------------------------------------------------------
# Verilog-A text

@dataclass(frozen=True)
class ModelParams:
    """Numbers of one .model card (SI units)."""
    id: float              # ID at the nominal ID code
    dib: float             # dIB at the nominal dIB code
    im1: float             # ramp down current (dVS = IM1 T / 2 CM)
    cm: float
    c0: float
    fck: float
    vstop: float           # top of the VS ramp (transistor level)
    vin: float             # IN1/IN2 level (transistor level)
    kgain: float = 1.0     # CA gain correction (transistor sensitivity / model sensitivity)
    qoff: float = 0.0      # offset charge per period, C
    jitter: float = 0.0    # s rms; not implemented (no measured figure), must stay 0

    def card(self, name: str) -> str:
        f = {k: getattr(self, k) for k in self.__dataclass_fields__}
        return f".model {name} {name}_va " + " ".join(f"{k}={val:.9g}" for k, val in f.items())


def _trim_ports(ports: tuple[str, ...]) -> dict[str, list[tuple[str, int]]]:
    """Trim bits by word: TID3 -> ('TID', [(port, 3)]). Unknown other ports are ignored."""
    words: dict[str, list[tuple[str, int]]] = {}
    for p in ports:
        m = re.fullmatch(r"(TID|TDB|TIM|TOS)_?(\d+)", p.upper())
        if m:
            words.setdefault(m.group(1), []).append((p, int(m.group(2))))
    return words


def top_ports(v: Variant) -> tuple[str, ...]:
    """The top cell's ports for this variant (netlist.top_ports if the netlist has per-variant
    trim words, else netlist.TOP_PORTS), read at generation time."""
    from . import netlist as nl
    if hasattr(nl, "top_ports"):
        from .cells import cells_of
        return tuple(nl.top_ports(cells_of(v.interface)))
    return tuple(nl.TOP_PORTS)


def va_text(v: Variant, ports: tuple[str, ...] | None = None) -> str:
    """Verilog-A module <variant>_top_va with the top cell's ports, in the top cell's order."""
    ports = tuple(ports or top_ports(v))
    if len(set(ports)) != len(ports):
        raise ValueError(f"duplicate top ports in {ports}")
    missing = [p for p in KNOWN_PORTS if p not in ports]
    if missing:
        raise ValueError(f"top ports lack {missing}")
    iface = v.interface
    char = load_char(v.name)
    typ = params_for(v, "typ", char)
    words = _trim_ports(ports)
    extra = [p for p in ports if p not in KNOWN_PORTS]
    dacs = {"TID": (iface.id_dac.base, iface.id_code), "TDB": (iface.dib_dac.base, iface.dib_code),
            "TIM": (iface.imi_dac.base, iface.imi_code)}
    L = ["// generated by ocpwgen.veriloga: do not edit",
         f"// {v.name}: behavioural model of the top cell (reference 000, Table II, eq. 20)",
         "`include \"disciplines.vams\"",
         f"module {v.name}_top_va({', '.join(ports)});",
         f"  inout {', '.join(ports)};",
         f"  electrical {', '.join(ports)};",
         "  electrical vsi, vc;"]
    for k in ModelParams.__dataclass_fields__:
        L.append(f"  parameter real {k} = {getattr(typ, k):.9g};")
    L += ["  parameter real rin = 1e3;        // input resistance of the held IN nodes",
          "  parameter real vsm = 0.5e-3;     // comparator smoothing, V",
          "  parameter real cks = 10e-3;      // clock threshold smoothing, V",
          "  parameter real nstep = 400;      // time steps per period at least",
          f"  parameter real osunit = {iface.offset_array.unit:.6g};",
          f"  parameter real osnom = {iface.offset_array.nominal_code};",
          "  real vdd, ckh, cmp, pp, i1, i2, ica, ic, idx, dibx, im1x, up, dn, ginit, q, code;",
          "  real cal0, cal1, dvs, iref, wsens;",
          "  analog begin",
          "    vdd = V(VDD, VSS);",
          "    $bound_step(1.0 / (fck * nstep));"]
    # trim words: each bit a smooth digital input, code -> unit DAC factor
    def code_expr(word: str) -> str:
        return " + ".join(f"{2 ** b} * 0.5 * (1 + tanh((V({p}, VSS) - 0.5 * vdd) / cks))"
                          for p, b in sorted(words[word], key=lambda x: x[1]))
    for w, var, base_p in (("TID", "idx", "id"), ("TDB", "dibx", "dib"), ("TIM", "im1x", "im1")):
        if w in words:
            base, nom = dacs[w]
            L.append(f"    code = {code_expr(w)};")
            L.append(f"    {var} = {base_p} * ({base} + code) / {base + nom};")
        else:
            L.append(f"    {var} = {base_p};")
    if "TOS" in words:
        L.append(f"    code = {code_expr('TOS')};")
        L.append("    q = qoff;  // offset array: correction dC acts as (code - nominal) * unit * dVS")
        L.append("    q = q + kgain * (code - osnom) * osunit * im1x / (2 * cm * fck);")
    else:
        L.append("    q = qoff;")
    cal = [p for p in ("CAL0", "CAL1") if p in ports]
    if len(cal) == 2:
        from .cells import cells_of
        cr = cells_of(iface).calref
        L += [f"    // calibration mux: CAL1 CAL0 = 01 zero-scale ref {cr.c_zero:.4g} F, "
              f"10 full-scale ref {cr.c_full:.4g} F replace the sensor current",
              "    cal0 = 0.5 * (1 + tanh((V(CAL0, VSS) - 0.5 * vdd) / cks));",
              "    cal1 = 0.5 * (1 + tanh((V(CAL1, VSS) - 0.5 * vdd) / cks));",
              "    dvs = ddt(V(vsi));",
              f"    iref = cal0 * (1 - cal1) * {cr.c_zero:.6g} * dvs + cal1 * (1 - cal0) * {cr.c_full:.6g} * dvs;",
              "    wsens = (1 - cal0) * (1 - cal1);"]
    else:
        L += ["    iref = 0;", "    wsens = 1;"]
    L += ["    ckh = 0.5 * (1 + tanh((V(CK, VSS) - 0.5 * vdd) / cks));",
          "    ginit = ($abstime > 0) ? 0 : 1;     // operating point only: VS at the top, VC > 0",
          "    // ramp generator: IM2 = 1.25 IM1 up while CK = 1 until vstop; IM1 down while CK = 0",
          "    up = 0.5 * (1 + tanh((vstop - V(vsi)) / vsm));",
          "    dn = 0.5 * (1 + tanh((V(vsi) - (vstop - 2 * im1x / (2 * cm * fck))) / vsm));",
          "    I(vsi) <+ ddt(cm * V(vsi)) - ckh * 1.25 * im1x * up + (1 - ckh) * im1x * dn",
          "              + ginit * (V(vsi) - vstop);",
          "    V(VS, VSS) <+ V(vsi);",
          "    // sensor nodes held at vin; the currents from the sensor caps flow in here",
          "    I(IN1, VSS) <+ (V(IN1, VSS) - vin) / rin;",
          "    I(IN2, VSS) <+ (V(IN2, VSS) - vin) / rin;",
          "    i1 = wsens * (V(IN1, VSS) - vin) / rin + iref;",
          "    i2 = (V(IN2, VSS) - vin) / rin;",
          "    ica = kgain * 0.5 * (i1 - i2);            // eq. 2",
          "    cmp = 0.5 * (1 + tanh(V(vc) / vsm));",
          "    pp = (1 - ckh) * cmp;                       // p = NOT(ck) AND cmp",
          "    // Table II: A (ck=1) -ID+dIB+ICA; B (p=1) -ID-dIB-ICA; C +ID-dIB-ICA; plus offset",
          "    ic = ckh * (-idx + dibx + ica) + pp * (-idx - dibx - ica)",
          "         + (1 - ckh - pp) * (idx - dibx - ica) + q * fck;",
          "    I(vc) <+ ddt(c0 * V(vc)) - ic + ginit * (V(vc) - 0.25 * (dibx - idx) / (c0 * fck));",
          "    V(P, VSS) <+ vdd * pp;"]
    for p in extra:
        L.append(f"    I({p}, VSS) <+ 1e-12 * V({p}, VSS);   // digital input, ignored or read as trim")
    L.append("    I(VDDCA, VSS) <+ 1e-12 * V(VDDCA, VSS);")
    L += ["  end", "endmodule", ""]
    return "\n".join(L)


def params_for(v: Variant, corner: str, char: dict | None = None) -> ModelParams:
    """Design values plus the corner's characterised levels and corrections (if any)."""
    iface = v.interface
    e = (char or {}).get("corners", {}).get(corner, {})
    cal = e.get("model_cal", {})
    f_dib = (char or {}).get("dib_factor", 1.0)
    return ModelParams(id=iface.id_eff, dib=iface.dib_eff * f_dib, im1=iface.im1_eff, cm=iface.cm,
                       c0=iface.c0, fck=iface.fck,
                       vstop=e.get("vstop", 0.9), vin=e.get("vin", 0.4),
                       kgain=cal.get("kgain", 1.0), qoff=cal.get("qoff", 0.0))


def corner_lib(v: Variant, char: dict | None) -> str:
    """.lib sections typ/slow/fast, each a .model card for the corner."""
    out = [f"* {v.name} Verilog-A model cards per corner (ocpwgen.veriloga)"]
    for c in corners_of(v.interface):
        out += [f".lib {c}", params_for(v, c, char).card(f"{v.name}_top"), f".endl {c}"]
    return "\n".join(out) + "\n"


def openvaf_available() -> bool:
    return shutil.which("openvaf") is not None


def openvaf_path() -> str:
    exe = shutil.which("openvaf")
    if exe is None:
        raise FileNotFoundError("openvaf not on PATH")
    return exe


def write_model(v: Variant, out_dir: Path, compile_: bool = True) -> list[Path]:
    """DIR/veriloga/<variant>_top.va, <variant>_corners.lib and (compiled) .osdi."""
    d = Path(out_dir)
    d.mkdir(parents=True, exist_ok=True)
    va = d / f"{v.name}_top.va"
    va.write_text(va_text(v))
    lib = d / f"{v.name}_corners.lib"
    lib.write_text(corner_lib(v, load_char(v.name)))
    files = [va, lib]
    if compile_:
        osdi = d / f"{v.name}_top.osdi"
        p = subprocess.run([openvaf_path(), va.name, "-o", osdi.name], cwd=d,
                           capture_output=True, text=True)
        if p.returncode != 0 or not osdi.exists():
            raise RuntimeError(f"openvaf failed on {va}:\n{p.stdout}{p.stderr}")
        files.append(osdi)
    return files


# --------------------------------------------------------------------------------------
# model benches

def _model_deck(v: Variant, pt: bn.TransferPoint, osdi: Path, params: ModelParams,
                step: StepPoint | None) -> str:
    """The same bench as the transistor level, the top cell replaced by the model."""
    ports = " ".join(top_ports(v))
    name = f"{v.name}_top"
    wrapper = "\n".join([params.card(name),
                         f".subckt top {ports}",
                         f"NVA {ports} {name}",
                         ".ends top"])
    text = _deck(v, pt, wrapper, step)
    text = "\n".join(l for l in text.splitlines() if not l.startswith(".lib ")) + "\n"
    ctl = f".control\npre_osdi {osdi}\nrun\nquit\n.endc\n"
    return text.replace("\n.end\n", "\n" + ctl + ".end\n")


def run_model(v: Variant, osdi: Path, root: Path, points: list[bn.TransferPoint],
              params: ModelParams, step: StepPoint | None = None) -> list[tuple]:
    """Run model decks one by one (cheap); returns (Measured, widths, cpu seconds, values)."""
    out = []
    for k, pt in enumerate(points):
        tag = f"m{k}_" + (step.tag if step else pt.tag)
        deck = _write(Path(root), tag, _model_deck(v, pt, Path(osdi).resolve(), params, step))
        r = run_deck(deck)
        m = bn.parse_point(v.interface, pt, r.values, r.seconds)
        out.append((m, m.widths, r.seconds, r.values))
    return out


# --------------------------------------------------------------------------------------
# calibration against the characterisation, comparison, speed

def calibrate(v: Variant, osdi: Path, root: Path, char: dict, corner: str,
              n_iter: int = 3) -> dict:
    """Solve kgain and qoff so the model's transfer line (lowest and highest characterised dC,
    same bench length as the
    characterisation) equals the transistor fit of this corner. Secant steps on the linear
    law tau = (kgain dC dVS + qoff) / (2 ID)."""
    iface = v.interface
    e = char["corners"][corner]
    s_t, o_t = e["fit"]["sensitivity"], e["fit"]["offset_s"]
    cdef = corners_of(iface)[corner]
    lo, hi = min(e["dc"]), max(e["dc"])        # ends of the regular range (dC = 0 may have no pulse)
    pts = [bn.TransferPoint(dc, cdef, char["n_settle"], char["n_meas"]) for dc in (lo, hi)]
    p = params_for(v, corner, char)
    p = ModelParams(**{**p.__dict__, "kgain": 1.0, "qoff": 0.0})
    hist = []
    for _ in range(n_iter):
        r = run_model(v, osdi, root / f"cal_{corner}", pts, p)
        t0, t1 = r[0][0].tau_mean, r[1][0].tau_mean
        s_m = (t1 - t0) / (hi - lo)
        o_m = t0 - s_m * lo
        hist.append({"kgain": p.kgain, "qoff": p.qoff, "s": s_m, "o": o_m})
        # d tau / d kgain = s_m / kgain per farad; d tau / d qoff = 1 / (2 ID)
        k = p.kgain * s_t / s_m
        q = p.qoff + (o_t - o_m) * 2 * p.id
        p = ModelParams(**{**p.__dict__, "kgain": k, "qoff": q})
    return {"kgain": p.kgain, "qoff": p.qoff, "history": hist}


def compare(v: Variant, osdi: Path, root: Path, char: dict) -> dict:
    """Model vs transistor level at every characterised point and step; errors in % of the
    full-scale tau (transistor fit at dC = FS)."""
    iface = v.interface
    cdefs = corners_of(iface)
    res: dict = {"corners": {}, "step": {}}
    for c, e in char["corners"].items():
        if "fit" not in e:
            continue
        p = params_for(v, c, char)
        tau_fs = e["fit"]["sensitivity"] * iface.fs + e["fit"]["offset_s"]
        pts = [bn.TransferPoint(dc, cdefs[c], char["n_settle"], char["n_meas"]) for dc in e["dc"]]
        r = run_model(v, osdi, root / f"cmp_{c}", pts, p)
        tau_m = [x[0].tau_mean for x in r]
        err = [math.nan if a is None or b is None else abs(a - b) / tau_fs * 100
               for a, b in zip(tau_m, e["tau"])]
        whole = len(err) == len(e["tau"]) and all(math.isfinite(x) for x in err)
        res["corners"][c] = {"dc": e["dc"], "tau_transistor": e["tau"], "tau_model": tau_m,
                             "err_pct_fs": err, "max_err_pct_fs": max(err) if whole else None,
                             "worst_dc": e["dc"][err.index(max(err))] if whole else None,
                             "model_cpu_s_per_period": float(np.mean(
                                 [x[2] for x in r])) / (char["n_settle"] + char["n_meas"]),
                             "transistor_cpu_s_per_period": float(np.mean(e["cpu_s_per_period"]))}
    for c, s in char.get("step", {}).items():
        sp = StepPoint(s["dc0"], s["dc1"], cdefs[c], s["n_settle"], len(s["widths"]))
        p = params_for(v, c, char)
        r = run_model(v, osdi, root / f"step_{c}", [sp.transfer()], p, sp)
        w = r[0][1]
        e = char["corners"].get(c, {})
        tau_fs = e["fit"]["sensitivity"] * iface.fs + e["fit"]["offset_s"]
        err = [abs(a - b) / tau_fs * 100 for a, b in zip(w, s["widths"])]
        whole = err and len(w) == len(s["widths"]) and all(math.isfinite(x) for x in err)
        res["step"][c] = {"widths_transistor": s["widths"], "widths_model": w,
                          "err_pct_fs": err, "max_err_pct_fs": max(err) if whole else None}
    return res


def speed(v: Variant, osdi: Path, root: Path, char: dict, n_points: int = 3,
          n_settle: int = bn.N_SETTLE + 1, n_meas: int = 32) -> dict:
    """Model CPU time for the 32-period transfer curve (n_points, typ) against the
    transistor level's measured seconds per period times the same periods."""
    iface = v.interface
    cdef = corners_of(iface)["typ"]
    pts = [bn.TransferPoint(iface.fs * k / (n_points - 1), cdef, n_settle, n_meas)
           for k in range(n_points)]
    t = time.process_time()
    r = run_model(v, osdi, root / "speed", pts, params_for(v, "typ", char))
    model_s = sum(x[2] for x in r)
    periods = n_points * (n_settle + n_meas)
    tr_s = float(np.mean(char["corners"]["typ"]["cpu_s_per_period"])) * periods
    return {"periods": periods, "model_s": model_s, "transistor_s_est": tr_s,
            "ratio": tr_s / model_s, "note": "transistor time = measured s/period x periods"}


def calibrate_dib(v: Variant, osdi: Path, root: Path, char: dict, corner: str = "typ",
                  lo: float = 0.6, hi: float = 1.6, n_iter: int = 14) -> float:
    """Effective dIB of the transistor level, as a factor on the design dIB: golden-section
    least squares of the model's step widths against the measured step (the pole b/a of
    eq. 23 with a of eq. 21 depends on dIB; the steady state does not, eq. 5)."""
    from dataclasses import replace
    s = char["step"][corner]
    sp = StepPoint(s["dc0"], s["dc1"], corners_of(v.interface)[corner], s["n_settle"],
                   len(s["widths"]))
    p0 = params_for(v, corner, {**char, "dib_factor": 1.0})

    def cost(f: float) -> float:
        w = run_model(v, osdi, Path(root) / "dib", [sp.transfer()], replace(p0, dib=p0.dib * f),
                      sp)[0][1]
        if len(w) != len(s["widths"]):
            return float("inf")
        return float(sum((a - b) ** 2 for a, b in zip(w, s["widths"])))

    g = (5 ** 0.5 - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(n_iter):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = cost(d)
    return (a + b) / 2


def calibrate_all(v: Variant, root: Path, char: dict) -> dict:
    """Effective dIB from the step (typ; the same factor is used at every corner), then
    kgain and qoff per characterised corner; stored in char."""
    osdi = write_model(v, Path(root) / "cal_model")[-1]
    if "typ" in char.get("step", {}):
        char["dib_factor"] = calibrate_dib(v, osdi, Path(root), char)
    for c, e in char["corners"].items():
        if "fit" in e:
            cal = calibrate(v, osdi, Path(root), char, c)
            e["model_cal"] = {"kgain": cal["kgain"], "qoff": cal["qoff"]}
    return char


def full_bench(v: Variant, out: Path, run_transistor: bool = False, **char_kw) -> dict:
    """The whole flow: (optionally) characterise the transistor level, calibrate the model,
    write the data file, build + compile the model, compare at every corner, time it."""
    out = Path(out)
    char = characterise(v, out, **char_kw) if run_transistor else load_char(v.name)
    if char is None:
        raise FileNotFoundError(f"{data_path(v.name)} missing: run with run_transistor=True")
    char = calibrate_all(v, out / "va_cal", char)
    data_path(v.name).write_text(json.dumps(char, indent=1) + "\n")
    osdi = write_model(v, out / "veriloga")[-1]
    res = compare(v, osdi, out / "va_cmp", char)
    res["speed"] = speed(v, osdi, out / "va_speed", char)
    (out / "results").mkdir(parents=True, exist_ok=True)
    (out / "results" / "veriloga.json").write_text(json.dumps(res, indent=1))
    return res


def summary(res: dict) -> str:
    lines = []
    for c, e in res["corners"].items():
        m = e["max_err_pct_fs"]
        lines.append(f"{c:5s} transfer max |model - transistor| = "
                     f"{'missing' if m is None else f'{m:.3f}'} % FS "
                     + ("" if e.get("worst_dc") is None else f"at dC = {e['worst_dc'] * 1e15:.0f} fF ")
                     + f"(of {', '.join(f'{d * 1e15:.0f}' for d in e['dc'])} fF)")
    for c, e in res["step"].items():
        m = e["max_err_pct_fs"]
        lines.append(f"{c:5s} step     max |model - transistor| = "
                     f"{'missing' if m is None else f'{m:.3f}'} % FS "
                     f"over {len(e['err_pct_fs'])} periods")
    if "speed" in res:
        s = res["speed"]
        lines.append(f"speed: {s['periods']} periods, transistor {s['transistor_s_est']:.0f} s "
                     f"(measured s/period x periods), model {s['model_s']:.2f} s, "
                     f"ratio {s['ratio']:.0f}")
    return "\n".join(lines)


if __name__ == "__main__":
    import argparse
    from .spec import load_variant
    ap = argparse.ArgumentParser(description="Verilog-A model: characterise, calibrate, compare")
    ap.add_argument("variant")
    ap.add_argument("--out", required=True)
    ap.add_argument("--transistor", action="store_true", help="rerun the transistor level")
    a = ap.parse_args()
    print(summary(full_bench(load_variant(a.variant), Path(a.out), run_transistor=a.transistor)))
