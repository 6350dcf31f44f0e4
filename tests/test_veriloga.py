"""Verilog-A model of the interface (issue 8): generation, OpenVAF compile, eq. 20 behaviour,
and the comparison with the transistor level at typ, slow and fast.

The transistor figures come from src/ocpwgen/data/<variant>_va.json, written by
ocpwgen.veriloga.characterise (full flow: `python -m ocpwgen.veriloga VARIANT --out DIR
--transistor`). The test checks that file belongs to the current netlist (hash) and reruns one
short transistor point (humidity, typ, FS; 2-4 min of CPU) to confirm its figures; the model
runs are cheap. The model-against-transistor figures are rows (view model) held against the
list of unmet figures; the speed ratio is printed, not asserted."""
from __future__ import annotations

import copy

import pytest

from conftest import need
from ocpwgen import VARIANTS, unmet
from ocpwgen import benches as bn
from ocpwgen import veriloga as va
from ocpwgen.ngspice import corners_of, run_deck

LIMIT_PCT_FS = 1.0


def _buildable(name):
    try:
        VARIANTS[name].interface.netlist()
        return True
    except Exception:          # a variant whose transistor netlist does not build yet
        return False


CHARACTERISED = [n for n in VARIANTS if va.load_char(n) is not None and _buildable(n)]


def model_rows(name: str, res: dict) -> list[dict]:
    """Rows (view model) of a comparison: the worst transfer and step error per corner, %FS."""
    rows = []
    for kind, per in (("va_transfer_error", res.get("corners", {})), ("va_step_error", res.get("step", {}))):
        for c, e in per.items():
            m = e.get("max_err_pct_fs")
            rows.append({"name": kind, "corner": c, "view": "model", "measured": m,
                         "limit": f"< {LIMIT_PCT_FS:g} %FS",
                         "pass": m is not None and 0 <= m < LIMIT_PCT_FS})
    return rows


def test_model_rows_gate():
    ok = model_rows("x", {"corners": {"typ": {"max_err_pct_fs": LIMIT_PCT_FS * 0.999}}})
    bad = model_rows("x", {"step": {"typ": {"max_err_pct_fs": LIMIT_PCT_FS}}})
    none = model_rows("x", {"step": {"typ": {"max_err_pct_fs": None}}})
    assert ok[0]["pass"] is True and bad[0]["pass"] is False and none[0]["pass"] is False


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    need("ngspice", "openvaf", "kit")
    root = tmp_path_factory.mktemp("va")
    return root, {n: va.write_model(VARIANTS[n], root / n / "veriloga")[-1]
                  for n in VARIANTS if _buildable(n)}


def test_module_ports_are_the_top_cell_ports(models):
    root, osdi = models
    for name in osdi:
        v = VARIANTS[name]
        text = (osdi[name].parent / f"{name}_top.va").read_text()
        head = text.split(f"module {name}_top_va(")[1].split(");")[0]
        assert tuple(p.strip() for p in head.split(",")) == va.top_ports(v)
        assert osdi[name].stat().st_size > 0


def test_extra_ports_compile(tmp_path):
    """Unknown extra ports are accepted as ignored digital inputs, T* words as trims."""
    need("openvaf")
    v = VARIANTS["humidity"]
    ports = va.KNOWN_PORTS + ("TID0", "TID1", "TOS0", "SPARE")
    (tmp_path / "x.va").write_text(va.va_text(v, ports).replace("humidity_top_va", "x_va"))
    import subprocess
    p = subprocess.run(["openvaf", "x.va", "-o", "x.osdi"], cwd=tmp_path, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "tanh((V(TID1, VSS)" in (tmp_path / "x.va").read_text()


def test_uncalibrated_model_follows_eq5_and_eq20(models):
    """Design parameters only: tau = dC dVS / 2 ID (eq. 5) within 0.5 % FS, and after a dC
    step the error shrinks by b/a per period (eq. 20/23, a of eq. 21) within 0.03."""
    root, osdi = models
    v = VARIANTS["humidity"]
    i = v.interface
    p = va.params_for(v, "typ", None)
    typ = corners_of(i)["typ"]
    pts = [bn.TransferPoint(dc, typ, 12, 4) for dc in (0.0, i.fs / 2, i.fs)]
    r = va.run_model(v, osdi["humidity"], root / "eq", pts, p)
    for pt, (m, *_rest) in zip(pts, r):
        assert abs(m.tau_mean - i.sensitivity * pt.dc) < 0.005 * i.tau_fs
    sp = va.StepPoint(i.fs / 4, 3 * i.fs / 4, typ)
    w = va.run_model(v, osdi["humidity"], root / "eq", [sp.transfer()], p, sp)[0][1]
    tau1 = i.sensitivity * sp.dc1
    e = [tau1 - x for x in w[3:7]]
    ia = sp.dc1 * i.dvs_eff * i.fck
    a = (i.dib_eff - ia + i.id_eff) / (2 * i.id_eff)
    ratios = [e[k + 1] / e[k] for k in range(2)]
    assert all(abs(q - (a - 1) / a) < 0.03 for q in ratios), (ratios, (a - 1) / a)


@pytest.mark.parametrize("name", CHARACTERISED)
def test_characterisation_belongs_to_this_netlist(name):
    char = va.load_char(name)
    assert char["netlist_sha256"] == va.netlist_sha(VARIANTS[name]), \
        "transistor netlist changed: rerun veriloga.full_bench(..., run_transistor=True)"
    assert {"typ", "slow", "fast"} <= {c for c, e in char["corners"].items() if "fit" in e}


@pytest.mark.parametrize("name", CHARACTERISED)
def test_model_matches_transistor_level(name, models, capsys):
    """Every characterised point at typ, slow, fast within 1 % of full-scale tau, and the
    step response of the low pass period by period, or the miss stands in the list of unmet
    figures (view model); speed ratio printed."""
    root, osdi = models
    v = VARIANTS[name]
    char = va.load_char(name)
    res = va.compare(v, osdi[name], root / name / "cmp", char)
    res["speed"] = va.speed(v, osdi[name], root / name / "speed", char)
    with capsys.disabled():
        print(f"\n{name}:\n" + va.summary(res))
    assert {"typ", "slow", "fast"} <= set(res["corners"]), res["corners"].keys()
    assert res["step"], "no step response characterised"
    for c, e in res["step"].items():
        assert len(e["widths_model"]) == len(e["widths_transistor"])
    new, stale = unmet.reconcile(name, model_rows(name, res))
    assert not new and not stale, unmet.explain(new, stale)


DIB_TOL = 0.01


def test_calibration_rows_gate():
    assert calibration_rows(0.5, 0.5 + DIB_TOL)[0]["pass"] is True
    assert calibration_rows(0.5, 0.5 + DIB_TOL * 1.001)[0]["pass"] is False


def calibration_rows(stored: float, fresh: float) -> list[dict]:
    d = abs(fresh - stored)
    return [{"name": "va_dib_factor_regenerated", "corner": "typ", "view": "model",
             "measured": d, "limit": f"|fresh - stored| <= {DIB_TOL:g}", "pass": d <= DIB_TOL * (1 + 1e-12)}]


@pytest.mark.parametrize("name", CHARACTERISED)
def test_stored_calibration_is_regenerated(name, tmp_path):
    """dib_factor (from the step), kgain and qoff (from the fits) in the data file are what
    veriloga.calibrate_all gives from the stored transistor figures; a dib_factor that does
    not regenerate stands in the list of unmet figures."""
    need("ngspice", "openvaf", "kit")
    v = VARIANTS[name]
    char = va.load_char(name)
    fresh = va.calibrate_all(v, tmp_path, copy.deepcopy(char))
    print(f"dib_factor stored {char['dib_factor']:.4f}, regenerated {fresh['dib_factor']:.4f}")
    for c, e in char["corners"].items():
        old, new = e["model_cal"], fresh["corners"][c]["model_cal"]
        assert abs(new["kgain"] / old["kgain"] - 1) < 1e-3
        # qoff in units of full-scale charge dC_FS * dVS
        assert abs(new["qoff"] - old["qoff"]) < 1e-3 * v.interface.fs * v.interface.dvs_eff
    new, stale = unmet.reconcile(name, calibration_rows(char["dib_factor"], fresh["dib_factor"]))
    assert not new and not stale, unmet.explain(new, stale)


def test_transistor_point_reproduces_characterisation(tmp_path):
    """One short transistor run (humidity, typ, FS) against the stored figure."""
    need("ngspice", "kit")
    assert "humidity" in CHARACTERISED, "humidity has no Verilog-A characterisation"
    v = VARIANTS["humidity"]
    char = va.load_char("humidity")
    e = char["corners"]["typ"]
    k = max(range(len(e["dc"])), key=lambda j: e["dc"][j])
    pt = bn.TransferPoint(e["dc"][k], corners_of(v.interface)["typ"], char["n_settle"],
                          char["n_meas"])
    write = lambda p: va._write(tmp_path, p.tag, va._deck(v, p, v.interface.netlist(), None))
    # a stopped run is run again as the campaign does (benches.run_retried, retry_point)
    pts, _, runs, _ = bn.run_retried([pt], [write(pt)], write, "transistor point",
                                     runner=lambda decks, label: [run_deck(d) for d in decks])
    pt, r = pts[0], runs[0]
    m = bn.parse_point(v.interface, pt, r.values, r.seconds)
    assert m.tau_mean is not None
    tau_fs = e["fit"]["sensitivity"] * v.interface.fs + e["fit"]["offset_s"]
    assert abs(m.tau_mean - e["tau"][k]) < 0.001 * tau_fs
