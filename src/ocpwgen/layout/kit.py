"""Kit access: paths, layer numbers (from the kit's sg13g2.map / sg13g2.lyp), the DRC rule
values and grid and the LVS tolerances read from the kit's decks, PCell loading."""
from __future__ import annotations

import functools
import glob
import json
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
RUN_DRC = os.path.join(KLAYOUT_TECH, "tech", "drc", "run_drc.py")
RUN_LVS = os.path.join(KLAYOUT_TECH, "tech", "lvs", "run_lvs.py")
LYP = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
# the kit's run_drc.py / run_lvs.py need a Python with the klayout package: this one
KLAYOUT_PYTHON = os.environ.get("OCPWGEN_KLAYOUT_PYTHON", sys.executable)

# (layer, datatype), checked against sg13g2.map
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "MIM": (36, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "prBoundary": (189, 0),
}
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

LVS_RULE_DECKS = os.path.join(KLAYOUT_TECH, "tech", "lvs", "rule_decks")


def lvs_tolerances(deck_dir: str = LVS_RULE_DECKS) -> dict:
    """The parameter tolerances the kit's LVS setup declares, read from its rule decks:
    {Ruby device class: {parameter: (absolute, relative)}} from every
    `RBA::EqualDeviceParameters::new(parameter_id('p'), abs, rel)` inside a `class X < ...`.
    A class (or a built-in one such as the MOS4 of `mos4(...)`) that is not listed compares
    its primary parameters exactly (KLayout's default): one grid step is past it."""
    import re
    out: dict = {}
    for f in sorted(os.listdir(deck_dir)):
        if not f.endswith(".lvs"):
            continue
        cls = None
        for ln in open(os.path.join(deck_dir, f), errors="replace"):
            m = re.match(r"\s*class\s+(\w+)\s*<", ln)
            if m:
                cls = m.group(1)
            m = re.search(r"EqualDeviceParameters::new\(\s*parameter_id\('(\w+)'\)\s*,\s*"
                          r"([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)", ln)
            if m and cls:
                out.setdefault(cls, {})[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return out


DRC_DECKS = os.path.join(KLAYOUT_TECH, "tech", "drc", "rule_decks")
_RULES_JSON = os.path.join(DRC_DECKS, "sg13g2_tech_default.json")
_MAXIMAL = os.path.join(DRC_DECKS, "sg13g2_maximal.drc")
_OFFGRID = os.path.join(DRC_DECKS, "geometry", "3_1_offgrid.drc")


@functools.lru_cache(maxsize=None)
def _json_rules() -> dict:
    with open(_RULES_JSON) as f:
        return json.load(f)["drc_rules"]


@functools.lru_cache(maxsize=None)
def kit_grid_um() -> float:
    """The manufacturing grid (um): "grid" of the kit's DRC rule values
    (rule_decks/sg13g2_tech_default.json), which must agree with GRID of the kit's offgrid
    deck (rule_decks/geometry/3_1_offgrid.drc)."""
    g = float(_json_rules()["grid"])
    with open(_OFFGRID) as f:
        m = re.search(r"GRID\s*=\s*([\d.]+)\.nm", f.read())
    if m is None or abs(float(m.group(1)) * 1e-3 - g) > 1e-12:
        raise RuntimeError(f"kit grid: {_RULES_JSON} says {g} um, {_OFFGRID} says "
                           f"{m.group(1) + ' nm' if m else 'nothing'}")
    return g


@functools.lru_cache(maxsize=None)
def kit_rule_sources(rule: str) -> dict:
    """{source: value in um} of rule `rule` (e.g. "M1.b", "MIM.b") in the kit's DRC decks:
    each deck of rule_decks/**.drc whose output('<rule>') reads drc_rules['KEY'] (the value
    of KEY in sg13g2_tech_default.json), the sg13g2_maximal.drc block that outputs "<rule>"
    with one literal N.um (or whose layer X.dup is defined with one; the extra rules, run
    unless --disable_extra_rules), and the json
    key <rule> with "." as "_" (a value, not a check)."""
    rules = _json_rules()
    found = {}
    pat = re.compile(r"\.output\(\s*['\"]" + re.escape(rule) + r"['\"]")
    for path in sorted(glob.glob(os.path.join(DRC_DECKS, "**", "*.drc"), recursive=True)):
        with open(path, encoding="utf-8") as f:
            text = f.read()
        for m in pat.finditer(text):
            block = text[max(0, text.rfind(".output(", 0, m.start())):m.start()]
            if path == _MAXIMAL:
                block = block[block.rfind("->"):] if "->" in block else ""
                nums = re.findall(r"([\d.]+)\.um\b", block)
                d = re.fullmatch(r"->\s*do\s+(\w+)\.dup\s+end\.\(\)", block.strip())
                if not nums and d:               # a derived layer: its definition's value
                    dm = re.search(rf"^{d.group(1)}\s*=\s*(.*)$", text, re.M)
                    nums = re.findall(r"([\d.]+)\.um\b", dm.group(1)) if dm else []
                if len(nums) == 1:
                    found[path] = float(nums[0])
            else:
                keys = re.findall(r"drc_rules\['(\w+)'\]", block)
                if keys:
                    found[f"{path} (drc_rules['{keys[0]}'])"] = float(rules[keys[0]])
    key = {k.lower(): k for k in rules}.get(rule.replace(".", "_").lower())
    if key is not None:
        found[f"{_RULES_JSON} ({key})"] = float(rules[key])
    return found


def kit_rule_um(rule: str) -> float:
    """The value (um) the kit's full DRC deck checks rule `rule` with (kit_rule_sources: at
    least one deck must check it, and every source must agree)."""
    found = kit_rule_sources(rule)
    if not any(k.split(" ")[0].endswith(".drc") for k in found):
        raise KeyError(f"rule {rule} is checked by no deck under {DRC_DECKS} (found: {found})")
    if len({round(v, 9) for v in found.values()}) > 1:
        raise RuntimeError(f"rule {rule}: the kit's decks disagree: {found}")
    return next(iter(found.values()))


_loaded = False


def load_pcells():
    """Register the kit's SG13_dev PCell library in this process (idempotent).
    PCell generation is not thread-safe: call draw() from one thread only. The kit's loader
    writes each preprocessed PCell module to <temp dir>/<module>_pre.py, imports it and
    deletes it; two processes loading at once (pytest workers, parallel builds) removed each
    other's files (FileNotFoundError on /tmp/via_stack_code_pre.py, four pytest workers on
    one test file). The loader runs here with a temp dir of this process's own."""
    global _loaded
    if _loaded:
        return
    for p in (os.path.join(KLAYOUT_TECH, "python"),
              os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.insert(0, p)
    import io
    import contextlib
    import shutil
    import tempfile
    own, before = tempfile.mkdtemp(prefix="ocpwgen_pcells_"), tempfile.tempdir
    tempfile.tempdir = own
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            import sg13g2_pycell_lib  # noqa: F401  (registers library SG13_dev)
    finally:
        tempfile.tempdir = before
        shutil.rmtree(own, ignore_errors=True)
    _loaded = True


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = PDK_ROOT
    env["KLAYOUT_PATH"] = KLAYOUT_TECH
    return env
