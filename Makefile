# ocpwgen: set-up, demo and test suite. Everything installs into .venv.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
OCPW   := $(VENV)/bin/ocpwgen
VARIANT ?= humidity

.PHONY: venv demo check bench long clean

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "Python 3.11+ needed"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.stamp

demo: venv
	$(OCPW) signoff $(VARIANT) --out build/$(VARIANT) --form short

# two pytest-xdist workers, each module on one (its fixtures are built once); every
# simulation group inside a module runs on all cores (ngspice.run_many)
check: venv
	$(PY) -m pytest -q -n 2 --dist loadfile

# the short form under the benches' settings and under the reference settings, side by side:
# CPU per bench and every figure against a tenth of its margin (docs/speed.md)
bench: venv
	$(PY) -m ocpwgen.speed $(VARIANT) --out build/bench

# tests of tens of minutes not in `make check` (their figures stand in the unmet list)
long: venv
	$(PY) -m pytest -q tests_long

clean:
	rm -rf build
