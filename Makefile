# ocpwgen: set-up, demo and test suite. Everything installs into .venv.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
OCPW   := $(VENV)/bin/ocpwgen
VARIANT ?= humidity

.PHONY: venv demo check long clean

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "Python 3.11+ needed"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.stamp

demo: venv
	$(OCPW) signoff $(VARIANT) --out build/$(VARIANT) --form short

check: venv
	$(PY) -m pytest -q

# tests of tens of minutes not in `make check` (their figures stand in the unmet list)
long: venv
	$(PY) -m pytest -q tests_long

clean:
	rm -rf build
