"""Nothing in the suite is skipped or xfailed outside the list of unmet figures, no environment
variable gates a test, and every test writes under its own tmp_path (no fixed build/ folder two
runs could share)."""
from __future__ import annotations

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUITES = [ROOT / "tests", ROOT / "tests_long"]
# built from pieces so that this file does not match itself
SKIP = re.compile(r"pytest\.(" + "skip|x" + "fail|importor" + r"skip)|mark\.(" + "skip|skipif|x" + "fail)")
ENV_GATE = re.compile(r"os\.environ(\.get)?\s*[\[(]\s*['\"](OCPW|OCPWGEN)_")
# the repository's build/ folder, reached from a test file or the working directory
FIXED_BUILD = re.compile(r"""parents\[\d\]\s*/\s*["']build["']|Path\(\s*["']build|["']build/test_""")


def _sources():
    return [p for d in SUITES for p in sorted(d.glob("*.py")) if p.name != Path(__file__).name]


def test_patterns_catch_what_they_should():
    assert SKIP.search("pytest." + "xfail('x')") and SKIP.search("@pytest.mark." + "skipif(True)")
    assert ENV_GATE.search('os.environ.get("OCPW' + '_LONG")')
    assert FIXED_BUILD.search('OUT = Path(__file__).parents[1] / "build" / "test_x"')
    assert FIXED_BUILD.search('d = Path("build/humidity")')
    assert not FIXED_BUILD.search('d = tmp_path / "build"')
    assert not SKIP.search("pytest.fail('x')")


def test_no_skip_or_xfail_anywhere():
    bad = [f"{p.name}:{k + 1}" for p in _sources() for k, ln in enumerate(p.read_text().splitlines())
           if SKIP.search(ln)]
    assert not bad, bad


def test_no_environment_gates():
    bad = [f"{p.name}:{k + 1}" for p in _sources() for k, ln in enumerate(p.read_text().splitlines())
           if ENV_GATE.search(ln)]
    assert not bad, bad


def test_tests_write_under_tmp_path():
    bad = [f"{p.name}:{k + 1}" for p in _sources() for k, ln in enumerate(p.read_text().splitlines())
           if FIXED_BUILD.search(ln)]
    assert not bad, bad
