"""Bad input is a gate: every bad command-line value and every bad TOML file ends the
command with ONE line `ocpwgen: error: ...` on stderr naming the value and the rule,
nothing on stdout, exit code 2, and nothing written. Nothing here simulates: the command
bodies are replaced by a guard that fails the test if validation lets a bad value through."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ocpwgen import cli
from ocpwgen.spec import VARIANTS, SpecError, from_toml, to_toml

README = Path(__file__).resolve().parent.parent / "README.md"
BODIES = ("_spec", "_build", "_verify", "_sim", "_check", "_trim", "_signoff")


def _tree(root: Path) -> list[str]:
    return sorted(str(p.relative_to(root)) for p in root.rglob("*"))


@pytest.fixture
def gate(tmp_path, monkeypatch):
    """cwd = tmp_path; every command body replaced by a guard (reaching it = the bad value
    passed validation: the test fails instead of simulating)."""
    monkeypatch.chdir(tmp_path)
    reached = []

    def guard(name):
        def body(args):
            reached.append(name)
            raise AssertionError(f"{name} reached: validation let the input through")
        return body
    for name in BODIES:
        monkeypatch.setattr(cli, name, guard(name))
    return reached


def _run_bad(argv, words, tmp_path, capsys):
    before = _tree(tmp_path)
    code = cli.main(argv)
    out, err = capsys.readouterr()
    assert code == 2, (argv, code, err)
    assert out == ""
    assert err.endswith("\n") and err.count("\n") == 1, err
    assert err.startswith("ocpwgen: error: "), err
    for w in words:
        assert w in err, (w, err)
    assert _tree(tmp_path) == before, "bad input left files behind"


# --------------------------------------------------------------------------------------
# the command line: (argv, words the error line must contain); "FILE" is a regular file
# and "DIR.toml" a directory made in the working directory beforehand

CLI_CASES = [
    (["sim", "humidity", "--points", "1"], ["--points 1", ">= 3", "three points"]),
    (["sim", "humidity", "--points", "2"], ["--points 2", ">= 3", "three points"]),
    (["sim", "humidity", "--points", "-5"], ["--points -5", ">= 3"]),
    (["sim", "humidity", "--points", "abc"], ["--points", "'abc'", "invalid int"]),
    (["sim", "humidity", "--points", "2.5"], ["--points", "'2.5'", "invalid int"]),
    (["sim", "humidity", "--mc", "-3"], ["--mc -3", ">= 0"]),
    (["sim", "humidity", "--seed", "-1"], ["--seed -1", ">= 0"]),
    (["sim", "humidity", "--settle", "-2"], ["--settle -2", ">= 0"]),
    (["sim", "humidity", "--periods", "0"], ["--periods 0", ">= 1"]),
    (["sim", "humidity", "--corners", "tpy"], ["'tpy'", "not one of typ, slow, fast"]),
    (["sim", "humidity", "--corners", ""], ["--corners ''", "names no corner"]),
    (["sim", "humidity", "--corners", ","], ["--corners ','", "names no corner"]),
    (["sim", "humidity", "--corners", "typ,typ"], ["'typ'", "twice"]),
    (["sim", "humidity", "--benches", "parasitic,startup"], ["--benches", "unrecognized"]),
    (["sim"], ["variant", "required"]),
    (["sim", "humidity", "--out", "FILE"], ["'FILE'", "existing file"]),
    (["sim", "humidity"], ["'build/humidity'", "'build' is a file"]),   # default --out
    (["trim", "humidity", "--temp", "400"], ["--temp 400", "-20..85 C"]),
    (["trim", "humidity", "--temp", "-40"], ["--temp -40", "-20..85 C"]),
    (["trim", "humidity", "--temp", "nan"], ["--temp nan", "finite"]),
    (["trim", "humidity", "--temp", "inf"], ["--temp inf", "finite"]),
    (["trim", "humidity", "--temp", "hot"], ["--temp", "'hot'", "invalid float"]),
    (["trim", "humidity", "--corner", "hot"], ["--corner 'hot'", "not one of typ, slow, fast"]),
    (["trim", "humidity", "--settle", "-1"], ["--settle -1", ">= 0"]),
    (["trim", "humidity", "--periods", "0"], ["--periods 0", ">= 1"]),
    (["trim", "humidity", "--source", "chip"], ["--source", "'chip'", "invalid choice"]),
    (["trim", "humidity", "--widths", "8.3e-6", "1.9e-6"],
     ["--widths 8.3e-06 1.9e-06", "TAU_FULL must exceed TAU_ZERO"]),
    (["trim", "humidity", "--widths", "1.9e-6", "1.9e-6"], ["1.9e-06", "must exceed"]),
    (["trim", "humidity", "--widths", "0", "8.3e-6"], ["TAU_ZERO = 0", "positive"]),
    (["trim", "humidity", "--widths", "1.9e-6", "nan"], ["TAU_FULL = nan", "finite"]),
    (["trim", "humidity", "--widths", "1.9e-6"], ["--widths", "expected 2 arguments"]),
    (["trim", "humidity", "--out", "FILE/sub"], ["'FILE'", "is a file, not a directory"]),
    (["check", "humidity", "--form", "medium"], ["--form", "'medium'", "invalid choice"]),
    (["check", "humidity", "--out", ""], ["--out ''", "empty"]),
    (["signoff", "humidity", "--form", "long"], ["--form", "'long'", "invalid choice"]),
    (["signoff", "humidity", "--out", "FILE"], ["'FILE'", "existing file"]),
    (["build", "humidity"], ["--out", "required"]),
    (["build", "humidity", "--out", "FILE"], ["'FILE'", "existing file"]),
    (["build", "humidity", "--out", "FILE/x/y"], ["'FILE'", "is a file, not a directory"]),
    (["verify", "humidity", "--out", "FILE/x"], ["'FILE'", "is a file, not a directory"]),
    (["verify", "humidty"], ["'humidty'", "neither one of humidity, mems, touch"]),
    (["spec", "foo"], ["'foo'", "neither one of humidity, mems, touch"]),
    (["spec", ""], ["''", "neither one of"]),
    (["spec", "missing.toml"], ["'missing.toml'", "does not exist"]),
    (["spec", "DIR.toml"], ["'DIR.toml'", "not a regular file"]),
    (["spec", "humidity", "--form", "short"], ["--form", "unrecognized"]),
    (["frobnicate", "humidity"], ["'frobnicate'", "invalid choice"]),
    ([], ["COMMAND", "required"]),
]


@pytest.mark.parametrize("argv, words", CLI_CASES, ids=[" ".join(a) or "(none)" for a, _ in CLI_CASES])
def test_bad_command_line(argv, words, gate, tmp_path, capsys):
    (tmp_path / "FILE").write_text("not a directory\n")
    (tmp_path / "DIR.toml").mkdir()
    if argv == ["sim", "humidity"]:
        (tmp_path / "build").write_text("a file where build/ should go\n")
    _run_bad(argv, words, tmp_path, capsys)
    assert gate == []


# --------------------------------------------------------------------------------------
# the TOML file: edits of `ocpwgen spec humidity`; each is tried through one command

HUMIDITY = to_toml(VARIANTS["humidity"])


def _cut_row(name):
    def edit(text):
        a = text.index(f'[[spec]]\nname = "{name}"')
        b = text.find("[[spec]]", a + 1)
        return text[:a] + (text[b:] if b >= 0 else "")
    return edit


def _cut_from(marker):
    return lambda text: text[:text.index(marker)]


EXTRA_ROW = ('\n[[spec]]\nname = "extra"\nunit = "uA"\nhi = 1.0\nreason = "added"\n'
             'bench = "transfer"\nat = "all"\n')

TOML_CASES = [
    ("syntax", [("fs = 2.56e-13", "fs = = 2.56e-13")], ["not valid TOML", "'fs = = 2.56e-13'"]),
    ("missing-section", [("[clock]\nfck = 30000.0\n", "")], ["missing table [clock]"]),
    ("missing-key", [("cm = 2e-12\n", "")], ["[ramp]", "missing key 'cm'"]),
    ("missing-spec", _cut_from("[[spec]]"), ["missing [[spec]] rows"]),
    ("missing-variant", [('variant = "humidity"\n', "")], ["missing key 'variant'"]),
    ("string-number", [("fs = 2.56e-13", 'fs = "2.56e-13"')],
     ['fs = "2.56e-13"', "must be a number, not a string"]),
    ("bool-number", [("dvs = 0.5\n", "dvs = true\n")], ["dvs = true", "must be a number"]),
    ("list-number", [("fck = 30000.0", "fck = [30000.0]")], ["fck = [30000.0]", "not an array"]),
    ("nan", [("cx0 = 1e-12", "cx0 = nan")], ["cx0 = nan", "finite"]),
    ("inf", [("c0 = 1e-12", "c0 = inf")], ["c0 = inf", "finite"]),
    ("negative", [("fs = 2.56e-13", "fs = -2.56e-13")], ["fs = -2.56e-13", "positive"]),
    ("zero", [("cm = 2e-12", "cm = 0.0")], ["cm = 0.0", "positive"]),
    ("bits-range", [("bits = 5\nbase = 44", "bits = 9\nbase = 44")],
     ["[trim.id]", "bits = 9", "from 1 to 8"]),
    ("bits-float", [("bits = 4\nbase = 7", "bits = 4.0\nbase = 7")],
     ["[trim.dib]", "bits = 4.0", "must be an integer, not a float"]),
    ("base-string", [("base = 44", 'base = "44"')], ['base = "44"', "must be an integer"]),
    ("code-range", [("nominal_code = 16\ncode = 16\n\n[trim.dib]",
                     "nominal_code = 16\ncode = 40\n\n[trim.dib]")],
     ["[trim.id]", "code = 40", "0..31"]),
    ("offset-code-range", [("zero_units = 16\ncode = 16", "zero_units = 16\ncode = 32")],
     ["[trim.offset]", "code = 32", "0..31"]),
    ("vdd-order", [("vdd_min = 1.08", "vdd_min = 1.25"), ("vdd_max = 1.32", "vdd_max = 1.15")],
     ["1.25..1.15 V", "1.0..1.32 V"]),
    ("vdd-outside", [("vdd_max = 1.32", "vdd_max = 1.5")], ["1.08..1.5 V", "1.0..1.32 V"]),
    ("temp-no-27", [("temp_min = -20.0", "temp_min = 30.0")], ["30.0..85.0 C", "include 27 C"]),
    ("derived-edited", [("im1 = 6e-08", "im1 = 7e-08")], ["derived.im1 = 7e-08", "edit the inputs"]),
    ("derived-nan", [("a_fs = 1.308", "a_fs = nan")], ["a_fs = nan", "finite"]),
    ("unknown-key", [("[sensor]\n", "[sensor]\nfss = 1e-13\n")], ["unknown key 'fss'", "[sensor]"]),
    ("unknown-top", [('variant = "humidity"\n', 'variant = "humidity"\nvarient = "x"\n')],
     ["unknown key 'varient'"]),
    ("unknown-row-key", [("hi = 0.5\n", "hi = 0.5\nhii = 0.4\n")], ["unknown key 'hii'", "'inl'"]),
    ("reasons-type", lambda t: re.sub(r"(?m)^reasons = \[.*$", 'reasons = "x"', t),
     ['reasons = "x"', "array of strings"]),
    ("row-lo-gt-hi", [("lo = -5.0\nhi = 5.0", "lo = 6.0\nhi = 5.0")],
     ["'sensitivity_untrimmed'", "lo = 6.0 exceeds hi = 5.0"]),
    ("row-nan", [("hi = 0.5\n", "hi = nan\n")], ["'inl'", "hi = nan", "finite"]),
    ("row-bench", [('bench = "jitter"', 'bench = "jiter"')], ["bench = \"jiter\"", "not one of"]),
    ("frozen-limit", [("hi = 0.5\n", "hi = 0.6\n")], ["'inl'", "hi = 0.6", "frozen"]),
    ("frozen-unit", [('unit = "%FS"', 'unit = "%"')], ["'inl'", 'unit = "%"', "frozen"]),
    ("frozen-missing", _cut_row("lvs_errors"), ["'lvs_errors'", "missing", "frozen"]),
    ("frozen-added", lambda t: t + EXTRA_ROW, ["'extra'", "not in the frozen table"]),
    ("name-path", [('variant = "humidity"', 'variant = "../x"')], ['variant = "../x"', "letters"]),
    ("empty-file", lambda t: "", ["missing key 'variant'"]),
]
COMMANDS = ("spec", "build", "verify", "sim", "check", "trim", "signoff")


def _edited(edit) -> str:
    if callable(edit):
        return edit(HUMIDITY)
    text = HUMIDITY
    for old, new in edit:
        assert text.count(old) == 1, f"edit target {old!r} must occur once"
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("k", range(len(TOML_CASES)), ids=[c[0] for c in TOML_CASES])
def test_bad_toml(k, gate, tmp_path, capsys):
    _, edit, words = TOML_CASES[k]
    text = _edited(edit)
    assert text != HUMIDITY
    f = tmp_path / "bad.toml"
    f.write_text(text)
    cmd = COMMANDS[k % len(COMMANDS)]
    argv = [cmd, "bad.toml"] + (["--out", "out"] if cmd == "build" else [])
    _run_bad(argv, ["bad.toml: "] + words, tmp_path, capsys)
    with pytest.raises(ValueError) as e:       # SpecError, or DesignError for eq. 1
        from_toml(text, "bad.toml")
    assert "\n" not in str(e.value)
    assert gate == []


def test_not_utf8_toml(gate, tmp_path, capsys):
    (tmp_path / "bin.toml").write_bytes(b"variant = \"\xff\xfe\"\n")
    _run_bad(["build", "bin.toml", "--out", "out"], ["'bin.toml'", "not UTF-8"], tmp_path, capsys)


# --------------------------------------------------------------------------------------
# through the installed entry point: the issue's own three, and an argparse error

@pytest.mark.parametrize("argv, words", [
    (["sim", "humidity", "--points", "1"], ["--points 1", "three points"]),
    (["sim", "humidity", "--mc", "-3"], ["--mc -3", ">= 0"]),
    (["trim", "humidity", "--temp", "400"], ["--temp 400", "-20..85 C"]),
    (["sim", "humidity", "--points", "abc"], ["'abc'", "invalid int"]),
])
def test_bad_input_subprocess(argv, words, tmp_path):
    # no ngspice on PATH and no kit: should validation ever let one through, the command
    # fails at once on the missing tool (and the words below) instead of simulating
    env = dict(os.environ, PATH=str(Path(sys.executable).parent), PDK_ROOT=str(tmp_path / "no"))
    r = subprocess.run([sys.executable, "-m", "ocpwgen.cli", *argv], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 2 and r.stdout == ""
    assert r.stderr.count("\n") == 1 and r.stderr.startswith("ocpwgen: error: "), r.stderr
    assert "Traceback" not in r.stderr
    for w in words:
        assert w in r.stderr
    assert _tree(tmp_path) == []


# --------------------------------------------------------------------------------------
# just inside the rules: validation passes (the validation function only: nothing runs)

def _validated(argv):
    return cli.validate(cli.build_parser().parse_args(argv))


@pytest.mark.parametrize("argv", [
    ["sim", "humidity", "--points", "3", "--mc", "0", "--seed", "0", "--settle", "0",
     "--periods", "1", "--corners", "typ"],
    ["sim", "humidity", "--corners", "typ,slow,fast,"],
    ["trim", "humidity", "--temp", "85"],
    ["trim", "humidity", "--temp", "-20", "--corner", "fast", "--periods", "1"],
    ["trim", "humidity", "--widths", "1.9e-6", "8.3e-6"],
    ["build", "humidity", "--out", "build/humidity"],
    ["verify", "humidity", "--out", "existing_dir"],
    ["check", "tests_case.toml", "--form", "short"],
])
def test_just_inside_passes_validation(argv, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "existing_dir").mkdir()
    (tmp_path / "tests_case.toml").write_text(HUMIDITY)
    before = _tree(tmp_path)
    assert _validated(argv).name == "humidity"
    assert _tree(tmp_path) == before


def test_just_outside_the_same_rules(tmp_path, monkeypatch):
    """The twins one step outside: validate() itself raises, naming the value."""
    monkeypatch.chdir(tmp_path)
    for argv, words in ((["sim", "humidity", "--points", "2"], "--points 2"),
                        (["sim", "humidity", "--mc", "-1"], "--mc -1"),
                        (["sim", "humidity", "--periods", "0"], "--periods 0"),
                        (["trim", "humidity", "--temp", "85.5"], "--temp 85.5"),
                        (["trim", "humidity", "--temp", "-20.5"], "--temp -20.5")):
        with pytest.raises(cli.UsageError, match=re.escape(words)):
            _validated(argv)


def test_valid_call_reaches_the_command(gate, tmp_path, capsys, monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "_sim", lambda args: seen.append(args.points) or 0)
    assert cli.main(["sim", "humidity", "--points", "3"]) == 0
    assert seen == [3] and capsys.readouterr().err == ""


def test_toml_just_inside():
    """A custom variant may set its own limits; a built-in one loads unchanged; lo == hi
    is a valid (if tight) row."""
    assert from_toml(HUMIDITY) == VARIANTS["humidity"]
    custom = HUMIDITY.replace('variant = "humidity"', 'variant = "humidity-b"').replace(
        "hi = 0.5\n", "hi = 0.6\n").replace("lo = -5.0\nhi = 5.0", "lo = 5.0\nhi = 5.0")
    v = from_toml(custom)
    assert v.name == "humidity-b" and v.row("inl").hi == 0.6
    assert v.row("sensitivity_untrimmed").lo == v.row("sensitivity_untrimmed").hi == 5.0
    with pytest.raises(SpecError, match="frozen"):
        from_toml(custom.replace('variant = "humidity-b"', 'variant = "humidity"'))


# --------------------------------------------------------------------------------------
# README: every option shown exists; every tool needed is named

def _subparsers() -> dict[str, argparse.ArgumentParser]:
    p = cli.build_parser()
    sub = next(a for a in p._actions if isinstance(a, argparse._SubParsersAction))
    return dict(sub.choices)


def test_readme_usage_options_exist():
    subs = _subparsers()
    lines = [ln.split("#")[0].strip() for ln in README.read_text().splitlines()]
    lines = [ln for ln in lines if ln.startswith("ocpwgen ")]
    assert len(lines) >= 7, lines
    shown = set()
    for ln in lines:
        words = ln.replace("[", " ").replace("]", " ").replace("|", " ").split()
        cmd = words[1]
        assert cmd in subs, f"README shows `ocpwgen {cmd}`, which is no command"
        shown.add(cmd)
        opts = set(subs[cmd]._option_string_actions)
        for w in words[2:]:
            if w.startswith("--"):
                assert w.split("=")[0] in opts, f"README shows `ocpwgen {cmd} {w}`; {cmd} has no such option"
    assert shown == set(subs), f"README shows no usage line for {set(subs) - shown}"


def test_readme_names_every_tool():
    text = README.read_text()
    for tool in ("Python 3.11", "ngspice", "KLayout", "Magic", "OpenVAF", "ihp-sg13g2", "PDK_ROOT"):
        assert tool in text, f"README does not name {tool}"
