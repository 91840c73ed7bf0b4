# Yolk: build the library, run the tests and the sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/yolk.toml

export OMP_NUM_THREADS := 1

.PHONY: all venv layout views experiment extract test drawn signoff check clean

all: venv
	$(PY) -m yolk.build --commit

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# layouts and views into build/ only, so that signoff's rebuilt check can compare
layout: venv
	$(PY) -m yolk.build

experiment: venv
	$(PY) -m yolk.experiment

extract: layout
	$(SIGNOFF) extract $(CONFIG)

test: venv
	$(PY) -m pytest -q

# licon.9 on the drawn psdm, which neither of the kit's decks checks
drawn: layout
	$(PY) -m yolk.checks.licon9 build/gds

signoff: layout
	$(SIGNOFF) run $(CONFIG)

check: test drawn signoff

clean:
	rm -rf build
