"""The benches' conditions against the specification and the kit.

Each comparison is a function returning a list of problems (empty: it holds); each test
runs it on the project's values and on a just-past case that must be rejected:
  corners      kit sections (mos, cap, res) exist in the kit's corner libraries; typ is
               mos_tt/cap_typ/res_typ at 1.2 V, 27 C; slow ss at vdd_min, temp_max; fast ff
               at vdd_max, temp_min; every supply and temperature within the variant's range
  trim temps   the full form's extra (corner, temperature) trim cases name known corners
               and lie within every variant's temperature range; the forms' corners exist;
               the checker's drift points run at temp_min and temp_max
  limits       every variant's spec rows (lo, hi, unit) equal the frozen limits of
               docs/spec-review.md, and every row is in its section of the doc
  RC corners   typ -> nominal, slow -> hrhc, fast -> lrlc, each a variant of the kit's
               Magic `style ngspice` extraction style; hrhc > nominal > lrlc in extracted C
Also the hygiene of the run: no wall-clock timeout in src/, the simulation cache key
(ngspice.toolchain_key) follows the ngspice version and the kit model files, psutil is a
dependency, .gitignore hides the tools' outputs."""
from __future__ import annotations

import importlib.util
import math
import os
import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import need
from ocpwgen import VARIANTS, checker
from ocpwgen import ngspice as ng
from ocpwgen.ngspice import Corner, corners_of
from ocpwgen.spec import Interface, SpecRow

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
EXTRACT_TECH = KIT / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
LIBS = {"mos": "cornerMOSlv.lib", "cap": "cornerCAP.lib", "res": "cornerRES.lib"}

# what each process corner is (the brief's corners: tt; ss at 1.08 V, 85 C; ff at 1.32 V, -20 C)
EXPECTED = {
    "typ": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "vdd": 1.2, "temp": 27.0},
    "slow": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "vdd": "vdd_min", "temp": "temp_max"},
    "fast": {"mos": "mos_ff", "cap": "cap_bcs", "res": "res_bcs", "vdd": "vdd_max", "temp": "temp_min"},
}
EXPECTED_RC = {"typ": "nominal", "slow": "hrhc", "fast": "lrlc"}
EPS = 1e-9


def _close(a, b) -> bool:
    return a is not None and b is not None and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


# ---------------------------------------------------------------- corners vs kit and spec

def kit_sections(lib: str, models: Path = MODELS) -> set[str]:
    """Every `.LIB name` section of one of the kit's corner libraries."""
    text = (models / lib).read_text()
    return {m.group(1) for m in re.finditer(r"^\s*\.LIB\s+(\S+)\s*$", text, re.M | re.I)}


@pytest.fixture(scope="module")
def sections() -> dict[str, set[str]]:
    need("kit")
    return {k: kit_sections(f) for k, f in LIBS.items()}


def range_problems(c: Corner, i: Interface) -> list[str]:
    """The corner's supply and temperature within the variant's vdd and temp ranges."""
    out = []
    if not i.vdd_min - EPS <= c.vdd <= i.vdd_max + EPS:
        out.append(f"{c.name}: vdd {c.vdd} V outside {i.vdd_min}..{i.vdd_max} V")
    if not i.temp_min - EPS <= c.temp <= i.temp_max + EPS:
        out.append(f"{c.name}: temp {c.temp} C outside {i.temp_min}..{i.temp_max} C")
    return out


def corner_problems(c: Corner, i: Interface, sections: dict[str, set[str]]) -> list[str]:
    """Kit sections exist, the corner is what its name says (EXPECTED), and it is in range."""
    out = []
    for k in ("mos", "cap", "res"):
        if getattr(c, k) not in sections[k]:
            out.append(f"{c.name}: {k} section {getattr(c, k)!r} is not a .LIB of the kit's {LIBS[k]}")
    want = EXPECTED.get(c.name)
    if want is None:
        return out + [f"{c.name}: not a known process corner ({', '.join(EXPECTED)})"]
    for k in ("mos", "cap", "res"):
        if getattr(c, k) != want[k]:
            out.append(f"{c.name}: {k} {getattr(c, k)} is not {want[k]}")
    for k in ("vdd", "temp"):
        w = getattr(i, want[k]) if isinstance(want[k], str) else want[k]
        if not _close(getattr(c, k), w):
            out.append(f"{c.name}: {k} {getattr(c, k)} is not {want[k]} = {w}")
    return out + range_problems(c, i)


def test_kit_sections_parsed(sections):
    # the parser reads the kit: the sections named in the kit notes are all there
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "mos_tt_mismatch"} <= sections["mos"]
    assert {"cap_typ", "cap_wcs", "cap_bcs"} <= sections["cap"]
    assert {"res_typ", "res_wcs", "res_bcs"} <= sections["res"]
    assert "mos_nokit" not in sections["mos"]


@pytest.mark.parametrize("name", list(VARIANTS))
def test_corners_match_kit_and_spec(name, sections):
    i = VARIANTS[name].interface
    cs = corners_of(i)
    assert set(cs) == set(EXPECTED), set(cs)
    for key, c in cs.items():
        assert c.name == key
        assert corner_problems(c, i, sections) == [], (name, c)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_corner_checks_reject_just_past(name, sections):
    i = VARIANTS[name].interface
    cs = corners_of(i)
    # the range check: the ends pass, 0.01 V and 1 C beyond them fail
    edge = replace(cs["typ"], vdd=i.vdd_max, temp=i.temp_min)
    assert range_problems(edge, i) == []
    assert range_problems(replace(edge, vdd=i.vdd_min), i) == []
    assert range_problems(replace(edge, temp=i.temp_max), i) == []
    for bad in (replace(edge, vdd=i.vdd_max + 0.01), replace(edge, vdd=i.vdd_min - 0.01),
                replace(edge, temp=i.temp_max + 1.0), replace(edge, temp=i.temp_min - 1.0)):
        assert len(range_problems(bad, i)) == 1, bad
    # the full corner check
    assert corner_problems(replace(cs["fast"], vdd=i.vdd_max + 0.01), i, sections)
    assert corner_problems(replace(cs["slow"], vdd=i.vdd_min - 0.01), i, sections)
    assert corner_problems(replace(cs["slow"], temp=i.temp_max + 1.0), i, sections)
    assert corner_problems(replace(cs["fast"], temp=i.temp_min - 1.0), i, sections)
    assert corner_problems(replace(cs["slow"], vdd=i.vdd_min + 0.01), i, sections)   # in range, not vdd_min
    assert corner_problems(replace(cs["typ"], temp=28.0), i, sections)
    for k in ("mos", "cap", "res"):
        p = corner_problems(replace(cs["typ"], **{k: f"{k}_nokit"}), i, sections)
        assert any(f"{k}_nokit" in x and "kit's" in x for x in p), p
    assert corner_problems(replace(cs["slow"], mos="mos_tt"), i, sections)    # exists, wrong corner
    assert corner_problems(replace(cs["fast"], cap="cap_wcs"), i, sections)
    assert corner_problems(replace(cs["typ"], name="nokit"), i, sections)


# ---------------------------------------------------------------- trim and drift temperatures

def form_problems(form: checker.Form, corner_names) -> list[str]:
    """Every corner a form names (corners, drift, parasitic, trim cases) is a known corner."""
    names = set(corner_names)
    used = [*form.corners, *form.drift_corners, *form.parasitic_corners,
            *(c for c, _ in form.trim_temps)]
    return [f"{form.name}: corner {c!r} is not one of {sorted(names)}" for c in used if c not in names]


def trim_temp_problems(form: checker.Form, variants) -> list[str]:
    """Each (corner, temperature) trim case lies within every variant's temperature range."""
    out = []
    for c, t in form.trim_temps:
        for v in variants:
            i = v.interface
            if not i.temp_min - EPS <= t <= i.temp_max + EPS:
                out.append(f"{form.name}: trim case {c}@{t} C outside {v.name}'s "
                           f"{i.temp_min}..{i.temp_max} C")
    return out


class _Registered(Exception):
    pass


def registered_points(v, form: checker.Form, bench: str, monkeypatch, tmp_path) -> dict:
    """The transient points run_checks registers for one bench, captured at the first
    Campaign.run (nothing is simulated)."""
    got = {}

    def fake_run(self, label):
        got.update(self.points)
        raise _Registered

    monkeypatch.setattr(checker.Campaign, "run", fake_run)
    with pytest.raises(_Registered):
        checker.run_checks(v, tmp_path, replace(form, benches=frozenset({bench})))
    return got


def point_temp(p) -> float:
    return p.corner.temp if p.temp is None else p.temp


def drift_temp_problems(points, form: checker.Form, i: Interface) -> list[str]:
    """The drift bench runs each drift corner at exactly temp_min and temp_max."""
    out = []
    for c in form.drift_corners:
        temps = sorted({point_temp(p) for p in points if p.corner.name == c})
        if len(temps) != 2 or not (_close(temps[0], i.temp_min) and _close(temps[1], i.temp_max)):
            out.append(f"drift {c}: temperatures {temps}, want {i.temp_min} and {i.temp_max}")
    return out


def test_forms_name_known_corners():
    names = corners_of(VARIANTS["humidity"].interface)
    assert all(set(corners_of(v.interface)) == set(names) for v in VARIANTS.values())
    for form in checker.FORMS.values():
        assert form_problems(form, names) == [], form.name
    assert form_problems(replace(checker.FULL, trim_temps=(("nokit", 27.0),)), names)
    assert form_problems(replace(checker.SHORT, drift_corners=("typ", "nokit")), names)


def test_full_trim_temperatures_within_spec():
    full = checker.FULL
    assert full.trim_temps, "the full form has no extra trim temperatures"
    assert trim_temp_problems(full, VARIANTS.values()) == []
    # just past either end fails; the ends themselves pass
    lo = max(v.interface.temp_min for v in VARIANTS.values())
    hi = min(v.interface.temp_max for v in VARIANTS.values())
    assert trim_temp_problems(replace(full, trim_temps=(("typ", lo), ("typ", hi))), VARIANTS.values()) == []
    assert trim_temp_problems(replace(full, trim_temps=full.trim_temps + (("typ", hi + 1.0),)),
                              VARIANTS.values())
    assert trim_temp_problems(replace(full, trim_temps=full.trim_temps + (("slow", lo - 1.0),)),
                              VARIANTS.values())


@pytest.mark.parametrize("name", list(VARIANTS))
def test_checker_trim_points_within_spec(name, monkeypatch, tmp_path):
    """The full form's trim points as run_checks builds them: every corner at its own
    temperature plus the trim_temps cases, all within the variant's range."""
    v = VARIANTS[name]
    i = v.interface
    pts = registered_points(v, checker.FULL, "trim", monkeypatch, tmp_path).values()
    cases = {(p.corner.name, point_temp(p)) for p in pts}
    want = {(c, corners_of(i)[c].temp) for c in checker.FULL.corners} | set(checker.FULL.trim_temps)
    assert cases == want, cases ^ want
    assert all(i.temp_min - EPS <= t <= i.temp_max + EPS for _, t in cases), cases


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("name", list(VARIANTS))
def test_checker_drift_at_spec_temperatures(name, form, monkeypatch, tmp_path):
    v, f = VARIANTS[name], checker.FORMS[form]
    i = v.interface
    pts = list(registered_points(v, f, "drift", monkeypatch, tmp_path).values())
    assert {p.corner.name for p in pts} == set(f.drift_corners)
    assert drift_temp_problems(pts, f, i) == []
    # a drift point 1 C past either end, or a missing end, is rejected
    hot = [replace(p, temp=i.temp_max + 1.0) if _close(point_temp(p), i.temp_max) else p for p in pts]
    cold = [replace(p, temp=i.temp_min - 1.0) if _close(point_temp(p), i.temp_min) else p for p in pts]
    one = [p for p in pts if not _close(point_temp(p), i.temp_min)]
    for bad in (hot, cold, one):
        assert drift_temp_problems(bad, f, i), bad


# ---------------------------------------------------------------- limits vs docs/spec-review.md

_NUM = r"[-+]?\d+(?:\.\d+)?"
UNIT_ALIASES = {"ppm FS/C": "ppm/C"}   # drift_offset: spec.py's ppm/C is ppm of full scale per C


def parse_limit(text: str) -> tuple[float | None, float | None, str]:
    """A 'frozen limit' cell as (lo, hi, unit): '<= 15 uA', '24.75-25.25 us/pF', '+/-2 fF',
    '+/-5 % of eq. 6, ...', '+/-1 % with 5 pF', '0' (a count)."""
    t = text.strip()

    def unit(rest: str) -> str:
        u = re.split(r"\s+(?:of|with)\s|,|\s\(", rest.strip())[0].strip()
        if not u:
            raise ValueError(f"no unit in frozen limit {text!r}")
        return UNIT_ALIASES.get(u, u)

    if re.fullmatch(_NUM, t):
        return None, float(t), "count"
    m = re.match(rf"^<=\s*({_NUM})\s*(.*)$", t)
    if m:
        return None, float(m.group(1)), unit(m.group(2))
    m = re.match(rf"^\+/-\s*({_NUM})\s*(.*)$", t)
    if m:
        return -float(m.group(1)), float(m.group(1)), unit(m.group(2))
    m = re.match(rf"^({_NUM})\s*-\s*({_NUM})\s*(.*)$", t)
    if m:
        return float(m.group(1)), float(m.group(2)), unit(m.group(3))
    raise ValueError(f"frozen limit {text!r}: not a known form")


def frozen_limits(doc: Path = ROOT / "docs" / "spec-review.md") -> dict[str, dict[str, tuple]]:
    """{variant: {row: (lo, hi, unit)}} from the tables of each `## <variant> (...)` section,
    column 'frozen limit'; a row cell 'a / b' gives both rows the limit."""
    out: dict[str, dict[str, tuple]] = {}
    sec, col = None, None
    for ln in doc.read_text().splitlines():
        m = re.match(r"^##\s+(\w+)\b", ln)
        if m:
            sec, col = (m.group(1) if m.group(1) in VARIANTS else None), None
            continue
        if sec is None or not ln.startswith("|"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if "frozen limit" in cells:
            col = cells.index("frozen limit")
            continue
        if col is None or set("".join(cells)) <= set("-: "):
            continue
        for row in (r.strip() for r in cells[0].split("/")):
            if row in out.get(sec, {}):
                raise ValueError(f"{doc}: {sec} row {row} twice")
            out.setdefault(sec, {})[row] = parse_limit(cells[col])
    return out


def limit_problems(row: SpecRow, frozen: tuple) -> list[str]:
    lo, hi, unit = frozen
    out = []
    for side, a, b in (("lo", row.lo, lo), ("hi", row.hi, hi)):
        if (a is None) != (b is None) or (a is not None and not _close(a, b)):
            out.append(f"{row.name}: {side} {a} is not the frozen {b}")
    if row.unit != unit:
        out.append(f"{row.name}: unit {row.unit!r} is not the frozen {unit!r}")
    return out


def test_parse_limit_forms():
    assert parse_limit("<= 15 uA") == (None, 15.0, "uA")
    assert parse_limit("<= 0.5 %FS") == (None, 0.5, "%FS")
    assert parse_limit("24.75-25.25 us/pF") == (24.75, 25.25, "us/pF")
    assert parse_limit("+/-2 fF") == (-2.0, 2.0, "fF")
    assert parse_limit("+/-5 % of eq. 6, at typical only (the +/-10 % cmim corner of CM is trimmed)") \
        == (-5.0, 5.0, "%")
    assert parse_limit("+/-1 % of the cmim corner factor") == (-1.0, 1.0, "%")
    assert parse_limit("+/-1 % with 5 pF") == (-1.0, 1.0, "%")
    assert parse_limit("+/-500 ppm FS/C") == (-500.0, 500.0, "ppm/C")
    assert parse_limit("0") == (None, 0.0, "count")
    for bad in ("about 15 uA", "<= 15", ""):
        with pytest.raises(ValueError):
            parse_limit(bad)


def test_doc_has_every_variant_and_combined_rows():
    doc = frozen_limits()
    assert set(doc) == set(VARIANTS), set(doc)
    assert doc["mems"]["drift_sensitivity"] == doc["mems"]["drift_offset"] == (-500.0, 500.0, "ppm/C")
    assert doc["touch"]["drc_errors"] == doc["touch"]["lvs_errors"] == (None, 0.0, "count")
    assert doc["humidity"]["sensitivity_trimmed"] == (24.75, 25.25, "us/pF")


@pytest.mark.parametrize("name", list(VARIANTS))
def test_spec_limits_equal_frozen_doc(name):
    doc = frozen_limits()[name]
    rows = {r.name: r for r in VARIANTS[name].spec}
    assert not set(rows) - set(doc), f"{name}: spec rows missing from docs/spec-review.md: {set(rows) - set(doc)}"
    assert not set(doc) - set(rows), f"{name}: doc rows not in the spec: {set(doc) - set(rows)}"
    for n, r in rows.items():
        assert limit_problems(r, doc[n]) == [], (name, r)


@pytest.mark.parametrize("name", list(VARIANTS))
def test_limit_check_rejects_just_past(name):
    doc = frozen_limits()[name]
    rows = [r for r in VARIANTS[name].spec if r.name in doc]   # a missing row fails the test above
    assert len(rows) >= 10, [r.name for r in rows]
    for r in rows:
        f = doc[r.name]
        for side in ("lo", "hi"):
            x = getattr(r, side)
            if x is None:     # a limit where the frozen table has none
                assert limit_problems(replace(r, **{side: 0.0 if side == "lo" else 1e9}), f), (r, side)
                continue
            d = 1e-6 * max(1.0, abs(x))
            for y in (x - d, x + d):
                assert limit_problems(replace(r, **{side: y}), f), (r, side, y)
        assert limit_problems(replace(r, unit="nokit"), f), r


# ---------------------------------------------------------------- extraction (RC) corners

def kit_rc_variants(tech: Path = EXTRACT_TECH) -> list[str]:
    """The variants of the kit's `style ngspice variants (),(lvs),...` line: ['', 'lvs', ...]."""
    m = re.search(r"^\s*style\s+ngspice\s+variants\s+(\S+)\s*$", tech.read_text(), re.M)
    assert m, f"{tech}: no `style ngspice variants` line"
    return [x[1:-1] for x in m.group(1).split(",")]


def rc_problems(cs: dict[str, Corner], variants: list[str]) -> list[str]:
    out = []
    for key, c in cs.items():
        if c.rc != EXPECTED_RC.get(key):
            out.append(f"{key}: RC corner {c.rc!r}, want {EXPECTED_RC.get(key)!r}")
        var = "" if c.rc == "nominal" else c.rc
        if var not in variants or var == "lvs":
            out.append(f"{key}: RC corner {c.rc!r} is not a variant of the kit's ngspice style")
    return out


def test_rc_corner_pairing():
    need("kit")
    variants = kit_rc_variants()
    assert {"", "hrhc", "lrlc"} <= set(variants), variants
    for v in VARIANTS.values():
        cs = corners_of(v.interface)
        assert rc_problems(cs, variants) == [], v.name
    cs = corners_of(VARIANTS["humidity"].interface)
    assert rc_problems({**cs, "slow": replace(cs["slow"], rc="lrlc")}, variants)
    assert rc_problems({**cs, "fast": replace(cs["fast"], rc="hrhc")}, variants)
    assert rc_problems({**cs, "typ": replace(cs["typ"], rc="hrhc")}, variants)
    p = rc_problems({**cs, "slow": replace(cs["slow"], rc="nokit")}, variants)
    assert len(p) == 2, p          # wrong pairing and not in the kit
    # a Corner built without an rc is nominal (existing constructions keep working)
    assert Corner("x", "mos_tt", "cap_typ", "res_typ", 1.2, 27.0).rc == "nominal"


def test_magic_style_names():
    need("kit")
    from ocpwgen.extract import extract_style_variants, magic_style
    assert list(extract_style_variants()) == kit_rc_variants()
    assert magic_style() == magic_style("nominal") == "ngspice()"
    assert magic_style("hrhc") == "ngspice(hrhc)" and magic_style("lrlc") == "ngspice(lrlc)"
    for bad in ("nokit", "lvs"):
        with pytest.raises(ValueError):
            magic_style(bad)


def _total_c(spice: str) -> float:
    from ocpwgen.extract import cap_line, join_continuations
    return sum(c[2] for c in map(cap_line, join_continuations(spice).splitlines()) if c)


@pytest.fixture(scope="module")
def humidity_build(tmp_path_factory):
    need("magic", "klayout", "kit")
    from ocpwgen.build import build
    d = tmp_path_factory.mktemp("rc") / "humidity"
    build(VARIANTS["humidity"], d)
    return d


def test_rc_corners_order_extracted_c(humidity_build, tmp_path):
    """The comparator leaf extracted at each RC corner: total parasitic C hrhc > nominal >
    lrlc (measured 88.8 / 80.9 / 72.6 fF), each within 20 % of nominal."""
    from ocpwgen.extract import run_magic
    gds = humidity_build / "gds" / "cmp.gds"
    c = {rc: _total_c(run_magic(gds, "cmp", tmp_path / rc, 0.01, rc).spice)
         for rc in ("nominal", "hrhc", "lrlc")}
    assert c["hrhc"] > c["nominal"] > c["lrlc"] > 0, c
    assert 1.0 < c["hrhc"] / c["nominal"] < 1.2 and 0.8 < c["lrlc"] / c["nominal"] < 1.0, c
    with pytest.raises(ValueError):
        run_magic(gds, "cmp", tmp_path / "nokit", 0.01, "nokit")


def test_extracted_netlists_one_run_per_rc_corner(humidity_build):
    from ocpwgen.extract import extracted_netlists
    cs = corners_of(VARIANTS["humidity"].interface)
    twin = replace(cs["typ"], name="typ2", temp=40.0)     # same RC corner as typ
    nl = extracted_netlists(VARIANTS["humidity"], humidity_build, [cs["typ"], twin, cs["slow"]])
    assert set(nl) == {"typ", "typ2", "slow"}
    assert nl["typ"] == nl["typ2"]
    assert sorted(p.name for p in humidity_build.glob("extract_*")) == ["extract_hrhc", "extract_nominal"]
    assert "RC corner hrhc" in nl["slow"].splitlines()[0] and "RC corner" not in nl["typ"].splitlines()[0]
    assert _total_c(nl["slow"]) > _total_c(nl["typ"]), (_total_c(nl["slow"]), _total_c(nl["typ"]))


# ---------------------------------------------------------------- hygiene

def timeout_uses(text: str) -> list[str]:
    """Lines that bound a run by wall seconds (a timeout argument or TimeoutExpired)."""
    return [ln.strip() for ln in text.splitlines()
            if re.search(r"\btimeout\s*=|TimeoutExpired|\btimeout\s*:", ln) and not ln.strip().startswith("#")]


def test_no_wall_clock_timeouts():
    src = sorted((ROOT / "src" / "ocpwgen").rglob("*.py"))
    assert src
    found = {str(f.relative_to(ROOT)): timeout_uses(f.read_text()) for f in src}
    assert {k: v for k, v in found.items() if v} == {}
    assert timeout_uses("p = subprocess.run(cmd, timeout=600)")
    assert timeout_uses("def run_deck(deck, timeout: float = 3600.0):")
    import inspect
    assert "timeout" not in inspect.signature(ng.run_deck).parameters


def _kit_copy(tmp_path: Path) -> Path:
    root = tmp_path / "pdk"
    shutil.copytree(KIT / "libs.tech" / "ngspice", root / "ihp-sg13g2" / "libs.tech" / "ngspice")
    return root


def test_toolchain_key_follows_models_and_version(tmp_path, monkeypatch):
    need("ngspice", "kit")
    ng.toolchain_key.cache_clear()
    real = ng.toolchain_key()
    assert real.startswith("ngspice-") and real == ng.toolchain_key()
    ng.toolchain_key.cache_clear()
    assert ng.toolchain_key() == real                       # stable across computations
    calls = []
    version = ng.ngspice_version
    monkeypatch.setattr(ng, "ngspice_version", lambda: calls.append(1) or version())
    monkeypatch.setenv("PDK_ROOT", str(_kit_copy(tmp_path)))
    ng.toolchain_key.cache_clear()
    copy = ng.toolchain_key()
    assert copy == real                                     # same content, other place
    assert ng.toolchain_key() == copy and len(calls) == 1   # cached per process
    files = ng.model_files()
    assert {f.name for f in files} >= {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "psp103.osdi", "r3_cmc.osdi"}
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib", "psp103.osdi"):
        f = next(x for x in files if x.name == name)
        orig = f.read_bytes()
        f.write_bytes(orig + (b"\n* one more line\n" if f.suffix == ".lib" else b"\0"))
        ng.toolchain_key.cache_clear()
        assert ng.toolchain_key() != real, name
        f.write_bytes(orig)
        ng.toolchain_key.cache_clear()
        assert ng.toolchain_key() == real, name
    monkeypatch.setattr(ng, "ngspice_version", lambda: "ngspice-0 : nokit build")
    ng.toolchain_key.cache_clear()
    assert ng.toolchain_key() != real
    ng.toolchain_key.cache_clear()


def test_psutil_is_a_dependency():
    deps = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    assert any(re.match(r"psutil\b", d) for d in deps), deps
    assert importlib.util.find_spec("psutil") is not None, "psutil not installed: pip install -e ."


GITIGNORE = ("*.spef", "*.def", "*.log", "*.vcd", "*.ext", "*.raw", "*.gds", "*.osdi", "build/")


def ignore_problems(text: str) -> list[str]:
    lines = {ln.strip() for ln in text.splitlines()}
    return [f"{p} not in .gitignore" for p in GITIGNORE if p not in lines]


def test_gitignore_hides_tool_outputs():
    assert ignore_problems((ROOT / ".gitignore").read_text()) == []
    assert ignore_problems("\n".join(p for p in GITIGNORE if p != "*.vcd")) == ["*.vcd not in .gitignore"]
