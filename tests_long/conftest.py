"""`make long`: tests that take tens of minutes of transients and are not in `make check`;
their figures stand in the list of unmet figures (view schematic/extracted, kind "not run")
until CI measures them. Same helpers as tests/conftest.py."""
from __future__ import annotations

import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("ocpwgen_test_helpers",
                                               Path(__file__).parents[1] / "tests" / "conftest.py")
_helpers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_helpers)
need = _helpers.need
built = _helpers.built
pytest_terminal_summary = _helpers.pytest_terminal_summary
