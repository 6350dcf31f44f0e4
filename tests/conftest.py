"""Shared test helpers. A missing tool or kit is a test failure with one line naming it
(never a skip): `from conftest import need; need("ngspice", "kit")`."""
from __future__ import annotations

import pytest

from ocpwgen.tools import missing


def need(*names: str) -> None:
    """Fail the calling test (or fixture) with one line for the first missing tool."""
    msg = missing(*names)
    if msg:
        pytest.fail(msg, pytrace=False)


def built(tmp_path_factory, name: str = "humidity"):
    """(variant, build folder): `ocpwgen build` of a variant into a fresh tmp folder, for
    the extraction tests (tests/test_extract.py, tests_long/)."""
    need("ngspice", "magic", "klayout", "kit")
    from ocpwgen.build import build
    from ocpwgen.spec import load_variant
    v = load_variant(name)
    d = tmp_path_factory.mktemp("extract") / name
    build(v, d)
    return v, d


# make check runs the files on two pytest-xdist workers (--dist loadfile: a module's tests and
# its fixtures stay on one worker). Each worker sends the figures it re-measured against the
# list of unmet figures (unmet.SEEN) to the controller, which prints the list.
def pytest_sessionfinish(session, exitstatus):
    out = getattr(session.config, "workeroutput", None)
    if out is not None:
        import json
        from ocpwgen import unmet
        out["unmet_seen"] = json.dumps([[list(k), list(v)] for k, v in unmet.SEEN.items()])


@pytest.hookimpl(optionalhook=True)
def pytest_testnodedown(node, error):
    import json
    from ocpwgen import unmet
    data = getattr(node, "workeroutput", {}).get("unmet_seen")
    for k, v in json.loads(data) if data else []:
        unmet.SEEN[tuple(k)] = tuple(v)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """The list of unmet figures, whole, at the end of every run (pass or fail), before
    pytest's closing line. Entries this run re-measured carry their figure."""
    from ocpwgen import unmet
    tr = terminalreporter
    try:
        lines = unmet.summary()
    except Exception as e:          # a broken list file is itself reported, and test_unmet fails
        tr.write_sep("=", "unmet figures: list unreadable", red=True)
        tr.write_line(f"{type(e).__name__}: {e}")
        return
    tr.write_sep("=", f"unmet figures ({len(lines) - 1} entries, {unmet.LIST_FILE.name})")
    for ln in lines:
        tr.write_line(ln)
