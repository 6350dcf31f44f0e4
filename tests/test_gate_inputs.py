"""The DRC, LVS and port-order gates decide on positive evidence (issue 29): each is fed a
missing, empty, truncated or garbled input, or a non-zero exit of the kit's script, and must
fail with its reason; the well-formed input beside it must pass. The kit scripts are
replaced by stand-ins that write the files a run would leave (no tool runs here); the
lvsdb of tests/cases/gmirror.lvsdb was written by the kit's LVS (deep) on the project's
gmirror cell, a match."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from ocpwgen.layout import ports as lp
from ocpwgen.layout import verify as vf
from ocpwgen import pins
from ocpwgen.cells import cells_of
from ocpwgen.netlist import subckts
from ocpwgen.spec import load_variant

CASES = Path(__file__).parent / "cases"
KIT_GEN = "drc: script='/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc'"


def lyrdb(cell="gm", gen=KIT_GEN, cats=vf.REQUIRED_DRC_RULES + ("M1.a",), items=(), with_items=True):
    c = "".join(f"  <category>\n   <name>{n}</name>\n   <description>{n}</description>\n"
                f"   <categories>\n   </categories>\n  </category>\n" for n in cats)
    it = "".join(f"  <item>\n   <category>'{n}'</category>\n   <cell>{cell}</cell>\n  </item>\n"
                 for n in items)
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>Main DRC"
            f"</description>\n <generator>{gen}</generator>\n <top-cell>{cell}</top-cell>\n"
            f" <categories>\n{c} </categories>\n <cells>\n </cells>\n"
            + (f" <items>\n{it} </items>\n" if with_items else "") + "</report-database>\n")


def fake_kit(monkeypatch, rc: int, files: dict[str, str], log: str = "done"):
    """subprocess.run of the kit script: writes `files` into --run_dir, exits rc."""
    def run(cmd, **kw):
        rd = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        for name, text in files.items():
            if text is None:
                continue
            src = CASES / text[5:] if text.startswith("case:") else None
            if src is not None:
                shutil.copy(src, rd / name)
            else:
                (rd / name).write_text(text)
        return subprocess.CompletedProcess(cmd, rc, log, "")
    monkeypatch.setattr(vf.subprocess, "run", run)


# ---- DRC ---------------------------------------------------------------------------------

def drc(monkeypatch, tmp_path, rc=0, report=lyrdb(), name="gm_gm_full.lyrdb"):
    fake_kit(monkeypatch, rc, {name: report})
    return vf.run_drc(str(tmp_path / "gm.gds"), "gm", str(tmp_path / "drc"), verbose=False)


def test_drc_clean_report_passes(monkeypatch, tmp_path):
    r = drc(monkeypatch, tmp_path)
    assert r.clean and r.reason == "" and r.counts == {}


def test_drc_items_fail_with_counts(monkeypatch, tmp_path):
    r = drc(monkeypatch, tmp_path, report=lyrdb(items=("M1.b", "M1.b", "MIM.b")))
    assert not r.clean and r.reason == "" and r.counts == {"M1.b": 2, "MIM.b": 1}


@pytest.mark.parametrize("kind", ["missing", "empty", "truncated", "exit", "other cell",
                                  "other deck", "no category", "no items", "not merged"])
def test_drc_garbled_input_fails(monkeypatch, tmp_path, kind):
    good = lyrdb()
    report, rc, name = {
        "missing": (None, 0, "gm_gm_full.lyrdb"),
        "empty": ("", 0, "gm_gm_full.lyrdb"),
        "truncated": (good[: len(good) // 2], 0, "gm_gm_full.lyrdb"),
        "exit": (good, 1, "gm_gm_full.lyrdb"),
        "other cell": (lyrdb(cell="other"), 0, "gm_gm_full.lyrdb"),
        "other deck": (lyrdb(gen="drc: script='mine.drc'"), 0, "gm_gm_full.lyrdb"),
        "no category": (lyrdb(cats=vf.REQUIRED_DRC_RULES[1:]), 0, "gm_gm_full.lyrdb"),
        "no items": (lyrdb(with_items=False), 0, "gm_gm_full.lyrdb"),
        "not merged": (good, 0, "gm_gm_main.lyrdb"),
    }[kind]
    r = drc(monkeypatch, tmp_path, rc, report, name)
    assert not r.clean and r.reason, r
    assert "FAIL" in str(r) and r.reason in str(r)


def test_parse_lyrdb_missing_file_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        vf.parse_lyrdb(str(tmp_path / "none.lyrdb"))


# ---- LVS ---------------------------------------------------------------------------------

MATCH_LOG = "INFO : Congratulations! Netlists match.\n| Outcome | Comparison mode: PASS (netlists match). |"


def lvs(monkeypatch, tmp_path, rc=0, log=MATCH_LOG, db="case:gmirror.lvsdb"):
    fake_kit(monkeypatch, rc, {"gmirror.lvsdb": db}, log)
    return vf.run_lvs(str(tmp_path / "g.gds"), str(tmp_path / "g.cdl"), "gmirror",
                      str(tmp_path / "lvs"), verbose=False)


def test_lvs_match_passes(monkeypatch, tmp_path):
    r = lvs(monkeypatch, tmp_path)
    assert r.match and r.reasons == [] and r.problems == [], r


@pytest.mark.parametrize("kind", ["exit", "no lvsdb", "garbled lvsdb", "garbled log", "empty log"])
def test_lvs_garbled_input_fails(monkeypatch, tmp_path, kind):
    rc, log, db = {"exit": (1, MATCH_LOG, "case:gmirror.lvsdb"),
                   "no lvsdb": (0, MATCH_LOG, None),
                   "garbled lvsdb": (0, MATCH_LOG, "#%lvsdb-klayout\nJ(\n W(gmirror\n"),
                   "garbled log": (0, "Comparison mode: P@SS", "case:gmirror.lvsdb"),
                   "empty log": (0, "", "case:gmirror.lvsdb")}[kind]
    r = lvs(monkeypatch, tmp_path, rc, log, db)
    assert not r.match and r.reasons, r
    assert "FAIL" in str(r)


# ---- port order --------------------------------------------------------------------------

PORTS = ["VSS", "IREF", "IOUT"]
SPICE = "* m\n.subckt gm VSS IREF\n+ IOUT w=1\nM1 IREF IREF VSS VSS n\n.ends gm\n"
LEF = ("MACRO gm\n  CLASS BLOCK ;\n" + "".join(
    f"  PIN {p}\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n  END {p}\n" for p in PORTS) + "END gm\n")
VA = "module gm_va(VSS, IREF, IOUT);\n  inout VSS;\nendmodule\n"


def views(tmp_path, spice=SPICE, cdl=SPICE.upper().replace("W=1", ""), lef=LEF, va=VA):
    for sub, ext, text in (("spice", "spice", spice), ("cdl", "cdl", cdl), ("lef", "lef", lef),
                           ("veriloga", "va", va)):
        (tmp_path / sub).mkdir(exist_ok=True)
        if text is not None:
            (tmp_path / sub / f"gm.{ext}").write_text(text)
    return lp.port_problems(tmp_path, "gm", PORTS, ("gm.va", "gm_va"))


def test_ports_agree(tmp_path):
    assert views(tmp_path) == []


@pytest.mark.parametrize("view", ["spice", "cdl", "lef", "va"])
def test_two_ports_swapped_in_one_view_fail(tmp_path, view):
    kw = {"spice": dict(spice=SPICE.replace("VSS IREF", "IREF VSS")),
          "cdl": dict(cdl=SPICE.upper().replace("VSS IREF\n+ IOUT", "VSS IOUT\n+ IREF")),
          "lef": dict(lef=LEF.replace("PIN IREF", "PIN TMP").replace("END IREF", "END TMP")
                      .replace("PIN IOUT", "PIN IREF").replace("END IOUT", "END IREF")
                      .replace("PIN TMP", "PIN IOUT").replace("END TMP", "END IOUT")),
          "va": dict(va=VA.replace("IREF, IOUT", "IOUT, IREF"))}[view]
    bad = views(tmp_path, **kw)
    assert len(bad) == 1 and ("veriloga" if view == "va" else view) in bad[0], bad


@pytest.mark.parametrize("view", ["spice", "cdl", "lef", "va"])
def test_missing_view_fails(tmp_path, view):
    bad = views(tmp_path, **{view: None})
    assert len(bad) == 1, bad


def test_lef_pin_without_direction_fails(tmp_path):
    bad = views(tmp_path, lef=LEF.replace("    DIRECTION INOUT ;\n", "", 1))
    assert bad and "direction" in bad[0]


CMP_PORTS = ["VDD", "VSS", "INP", "INM", "OUT", "IB"]


def cmp_lef(dirs):
    return ("MACRO cmp\n  CLASS BLOCK ;\n" + "".join(
        f"  PIN {p}\n    DIRECTION {d} ;\n    USE SIGNAL ;\n  END {p}\n" for p, d in zip(CMP_PORTS, dirs))
        + "END cmp\n")


@pytest.mark.parametrize("pin", range(len(CMP_PORTS)))
def test_lef_pin_direction_against_the_port_table(tmp_path, pin):
    """The comparator's LEF with the table's directions passes; one pin given another
    direction (each pin in turn, the others right) fails, naming that pin."""
    right = [pins.direction("cmp", p) for p in CMP_PORTS]
    assert right == ["INOUT", "INOUT", "INPUT", "INPUT", "OUTPUT", "INPUT"]
    spice = ".subckt cmp " + " ".join(CMP_PORTS) + "\n.ends cmp\n"
    for sub, ext, text in (("spice", "spice", spice), ("cdl", "cdl", spice), ("lef", "lef", cmp_lef(right))):
        (tmp_path / sub).mkdir(exist_ok=True)
        (tmp_path / sub / f"cmp.{ext}").write_text(text)
    assert lp.port_problems(tmp_path, "cmp", CMP_PORTS) == []
    wrong = list(right)
    wrong[pin] = "OUTPUT" if right[pin] != "OUTPUT" else "INPUT"
    (tmp_path / "lef" / "cmp.lef").write_text(cmp_lef(wrong))
    bad = lp.port_problems(tmp_path, "cmp", CMP_PORTS)
    assert len(bad) == 1 and f"pin {CMP_PORTS[pin]} has direction {wrong[pin]}" in bad[0], bad


@pytest.mark.parametrize("name", ["humidity", "mems", "touch"])
def test_port_table_agrees_with_the_netlist(name):
    """Every net an INPUT reads has one driver (an OUTPUT or the cell's own input port)."""
    assert pins.drive_problems(subckts(cells_of(load_variant(name).interface))) == []


@pytest.mark.parametrize("cell,rule,expect", [
    # deliberate test bugs on a copy of the table: P of logic as an input leaves the top's
    # net P with no driver (and P inside logic with two); IM1 of rampgen as an output gives
    # the top's IM1 two drivers
    ("logic", (("CK|CMP|P", "INPUT"), ("PB|C1|C1B|CKR|CKRB|KICK", "OUTPUT")), "net P read by"),
    ("rampgen", (("CK|CKB|IBRG|IM2", "INPUT"), ("VS|IM1", "OUTPUT")), "net IM1 has 2 drivers"),
])
def test_port_table_fault_fails_the_drive_check(monkeypatch, cell, rule, expect):
    monkeypatch.setitem(pins._RULES, cell, rule)
    bad = pins.drive_problems(subckts(cells_of(load_variant("humidity").interface)))
    assert any(expect in b for b in bad), bad


def test_subckt_ports_reader():
    assert lp.subckt_ports(SPICE, "GM") == PORTS
    assert lp.subckt_ports(SPICE, "other") is None
    assert lp.va_ports(VA, "gm_va") == PORTS and lp.va_ports(VA, "x") is None
    assert [n for n, _ in lp.lef_pins(LEF, "gm")] == PORTS and lp.lef_pins(LEF, "x") is None


def test_verify_all_without_gds_or_description_fails(tmp_path):
    """A build folder with no cells and no variant description gives no passing check, and
    a listed cell with no gds or cdl fails with the reason (no tool runs)."""
    (tmp_path / "gds").mkdir()
    assert vf.verify_all(tmp_path, verbose=False) == {}
    res = vf.verify_all(tmp_path, cells=["top"], verbose=False)
    assert not res["top"].ok and "missing" in res["top"].drc.reason
    assert "missing" in res["top"].lvs.reasons[0]


def test_layout_rows_of_an_empty_build_fail(tmp_path):
    """`ocpwgen verify` / signoff on a build folder with no cell: a FAIL row (with its reason)
    and the area row FAIL, not an empty table that passes."""
    from ocpwgen import VARIANTS
    from ocpwgen.checker import all_pass
    from ocpwgen.signoff import layout_rows
    (tmp_path / "gds").mkdir()
    rows = layout_rows(VARIANTS["humidity"], tmp_path)
    assert [r["pass"] for r in rows] == [False, False] and rows[0]["note"]
    assert not all_pass(rows) and not all_pass([])


# ---- extraction (Magic) ---------------------------------------------------------------------

def fake_magic(monkeypatch, rc: int, netlist: str | None, style_line: bool = True):
    from ocpwgen import extract as ex
    monkeypatch.setattr(ex, "magic_path", lambda: "magic")

    def run(cmd, cwd=None, **kw):
        if netlist is not None:
            (Path(cwd) / "top_flat.spice").write_text(netlist)
        log = f'Extraction style is now "{ex.magic_style(ex.RC_NOMINAL)}"\n' if style_line else ""
        return subprocess.CompletedProcess(cmd, rc, log, "")
    monkeypatch.setattr(ex.subprocess, "run", run)
    return ex


GOOD_NET = "* top\n.subckt top_flat VDD VSS\nX0 A B VSS VSS sg13_lv_nmos w=1u l=1u\nC0 A VSS 1e-15\n.ends\n"


def test_magic_run_reads_its_own_netlist(monkeypatch, tmp_path):
    ex = fake_magic(monkeypatch, 0, GOOD_NET)
    assert ex.run_magic(tmp_path / "t.gds", "top", tmp_path / "w").spice == GOOD_NET


@pytest.mark.parametrize("kind", ["no output", "stale output", "exit", "no devices", "style"])
def test_magic_garbled_run_fails(monkeypatch, tmp_path, kind):
    work = tmp_path / "w"
    work.mkdir()
    if kind == "stale output":      # an earlier run's netlist, then a run that writes none
        (work / "top_flat.spice").write_text(GOOD_NET)
    net = {"no output": None, "stale output": None, "exit": GOOD_NET,
           "no devices": "* top\n.subckt top_flat VDD VSS\n.ends\n", "style": GOOD_NET}[kind]
    ex = fake_magic(monkeypatch, 1 if kind == "exit" else 0, net, style_line=kind != "style")
    with pytest.raises(RuntimeError):
        ex.run_magic(tmp_path / "t.gds", "top", work)


# ---- benches: a short or failed run leaves no figure -----------------------------------------

def fake_benches(monkeypatch, widths_of):
    """ngspice stand-in for run_checks: every .meas a deck asks for gets a value; widths_of
    (tag -> None for a run that gives nothing, or a width fraction per period) decides."""
    import re
    from ocpwgen import checker as ck
    from ocpwgen.ngspice import RunResult

    def run_many(decks, label="", jobs=None):
        out = []
        for d in decks:
            cir = d.parent / "bench.cir"
            text = cir.read_text()
            if "noise v(" in text:          # the static .ac/.noise deck
                vals = {"zin1": 1e6, "zin2": 1e6, "inoise_total": 1e-12}
            else:
                frac = widths_of(d.parent.name)
                names = re.findall(r"^\.meas tran (\w+)", text, re.M)
                vals = {} if frac is None else {
                    n: (-1e-6 if n in ("itot", "ica") else
                        1.2 * (frac(int(n[2:])) if n.startswith("pw") and callable(frac) else
                               frac if not callable(frac) else 0.05)) for n in names}
            out.append(RunResult(d, vals, 1.0, "" if vals else "no output", bool(vals), 1.0))
        return out
    monkeypatch.setattr(ck, "run_many", run_many)
    return ck


def test_a_jitter_seed_without_a_pulse_leaves_no_figure(monkeypatch, tmp_path):
    """Deliberate test input: the typ noise run has one period without a pulse. The typ
    resolution rows FAIL with that said; slow and fast (whole seeds) have their figure."""
    from dataclasses import replace
    from ocpwgen import VARIANTS
    ck = fake_benches(monkeypatch, lambda tag: (lambda k: 0.0 if k == 8 else 0.05 + 1e-4 * (k % 3))
                      if tag.startswith("typ") and "_n1" in tag else
                      (lambda k: 0.05 + 1e-4 * (k % 3)) if "_n1" in tag else 0.05)
    form = replace(ck.SHORT, benches=frozenset({"jitter"}))
    rows = {(r["name"], r["corner"]): r for r in
            ck.run_checks(VARIANTS["humidity"], tmp_path, form)["rows"]}
    assert rows[("resolution", "typ")]["measured"] is None
    assert rows[("resolution", "typ")]["pass"] is False
    assert "without a pulse" in rows[("resolution", "typ")]["note"]
    assert rows[("resolution", "slow")]["measured"] is not None


def test_a_missing_trim_verification_run_leaves_no_trimmed_figure(monkeypatch, tmp_path):
    """Deliberate test input: the verification step at slow gives no output. Slow's trimmed
    rows FAIL and say so (no trimmed run on unverified codes); typ is trimmed."""
    from dataclasses import replace
    from ocpwgen import VARIANTS

    def widths(tag):
        if tag.startswith("trimstep_slow"):
            return None
        return 0.02 + 0.06 * ("dc0256" in tag)
    ck = fake_benches(monkeypatch, widths)
    form = replace(ck.SHORT, benches=frozenset({"trim"}))
    res = ck.run_checks(VARIANTS["humidity"], tmp_path, form)
    rows = {(r["name"], r["corner"]): r for r in res["rows"]}
    assert res["info"]["trim_unverified"] == ["slow"]
    assert rows[("sensitivity_trimmed", "slow")]["measured"] is None
    assert "not verified" in rows[("sensitivity_trimmed", "slow")]["note"]
    assert not list(tmp_path.glob("check/trimmed_slow*"))
    assert list(tmp_path.glob("check/trimmed_typ*"))


# ---- ngspice: a run counts only with exit 0 and every measurement it asks for ----------------

def fake_ngspice(monkeypatch, tmp_path, rc: int, printed: str):
    from ocpwgen import ngspice as ng
    exe = tmp_path / "fake_ngspice"
    exe.write_text(f"#!/bin/sh\ncat <<'EOF'\n{printed}\nEOF\nexit {rc}\n")
    exe.chmod(0o755)
    monkeypatch.setattr(ng, "ngspice_path", lambda: str(exe))
    monkeypatch.setattr(ng, "write_spiceinit", lambda d: None)
    return ng


DECK = "* t\n.tran 1n 1u\n.meas tran pmean avg v(p) from=0 to=1u\n.meas tran pw5 avg v(p) from=0 to=1u\n.end\n"


@pytest.mark.parametrize("kind", ["complete", "exit", "missing", "unparsed", "driver missing"])
def test_run_deck_counts_only_complete_runs(monkeypatch, tmp_path, kind):
    d = tmp_path / "run"
    d.mkdir()
    (d / "bench.cir").write_text(DECK)
    deck = d / "bench.cir"
    if kind == "driver missing":       # a control driver: the bench beside it asks
        (d / "mc.sp").write_text("* driver\n.control\nsource bench.cir\nrun\nquit\n.endc\n.end\n")
        deck = d / "mc.sp"
    rc, printed = {"complete": (0, "pmean = 0.5\npw5 = 0.5"), "exit": (1, "pmean = 0.5\npw5 = 0.5"),
                   "missing": (0, "pmean = 0.5"), "unparsed": (0, "pmean = 0.5\npw5 = failed"),
                   "driver missing": (0, "pmean = 0.5")}[kind]
    ng = fake_ngspice(monkeypatch, tmp_path, rc, printed)
    r = ng.run_deck(deck)
    if kind == "complete":
        assert r.ok and r.values == {"pmean": 0.5, "pw5": 0.5} and r.reason == ""
    else:
        assert not r.ok and r.values == {} and r.reason, r
        assert ("exit 1" in r.reason) if kind == "exit" else ("pw5" in r.reason)


def test_a_retried_run_is_a_printed_row(monkeypatch, tmp_path):
    """Deliberate test input: the typ dC = 0 transfer run gives nothing at its first attempt
    and runs through with rshunt. The run's table says so in an info row."""
    from dataclasses import replace
    from ocpwgen import VARIANTS
    ck = fake_benches(monkeypatch, lambda tag: None if tag == "typ_dc0000.00fF"
                      else 0.03 + 0.05 * ("0256" in tag))
    form = replace(ck.SHORT, benches=frozenset({"transfer"}))
    rows = {r["name"]: r for r in ck.run_checks(VARIANTS["humidity"], tmp_path, form)["rows"]}
    r = rows["retried_runs"]
    assert r["measured"] == 1.0 and r["pass"] is None and "typ_dc0000.00fF: rshunt 1e+15" in r["note"]
