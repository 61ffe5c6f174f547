PYTHON ?= python3.11
VENV := .venv
STAMP := $(VENV)/.installed
CONSTRAINTS := constraints.txt

.PHONY: run test clean

# The build runs without isolation, so that setuptools and wheel come pinned from the venv.
$(STAMP): pyproject.toml $(CONSTRAINTS)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --constraint $(CONSTRAINTS) pip setuptools wheel
	$(VENV)/bin/pip install --quiet --constraint $(CONSTRAINTS) --no-build-isolation -e '.[test]'
	touch $@

run: $(STAMP)
	$(VENV)/bin/caswing run

# Two workers, each taking whole modules, so that a module's fixtures are made once.
test: $(STAMP)
	$(VENV)/bin/pytest -q -n 2 --dist loadscope

clean:
	rm -rf build
