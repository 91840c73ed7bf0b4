# Yolk: build the library, run the tests and the sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/yolk.toml
# the drawn cells; the others of the locked list are open items
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))

export OMP_NUM_THREADS := 1

.PHONY: all venv layout experiment extract lib test drawn signoff check clean

# committed views in dependency order: layout, extraction, Liberty, then Verilog from the Liberty
all: venv
	$(PY) -m yolk.build --commit
	$(SIGNOFF) extract $(CONFIG) $(CELLS)
	$(PY) -m yolk.characterise --commit
	$(PY) -m yolk.build --verilog --commit

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# into build/ only, so that signoff's rebuilt check can compare
layout: venv
	$(PY) -m yolk.build --verilog

experiment: venv
	$(PY) -m yolk.experiment

extract: layout
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

lib: extract
	$(PY) -m yolk.characterise

# the second checks read the extracted netlists
test: extract
	$(PY) -m pytest -q

# licon.9 on the drawn psdm, which neither of the kit's decks checks
drawn: layout
	$(PY) -m yolk.checks.licon9 build/gds

signoff: layout lib
	$(SIGNOFF) run $(CONFIG)

check: test drawn signoff

clean:
	rm -rf build
