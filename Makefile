# Yolk: build the library, run the tests and the sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/yolk.toml
# the drawn cells; the others of the locked list are open items
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))

export OMP_NUM_THREADS := 1

.PHONY: all venv layout experiment extract kit-extract compare lib loop test drawn block signoff check clean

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

# every cell of yolk.compare, the kit's too, on the same extraction. Our cells are extracted first,
# because their tt bench picks the nearest kit cells. They are drawn without the Verilog view, which
# needs the cell in the committed tt Liberty, so a cell not yet characterised can still be compared.
kit-extract: venv
	$(PY) -m yolk.build
	$(SIGNOFF) extract $(CONFIG) $(CELLS)
	cells=$$($(PY) -m yolk.compare --cells) && $(SIGNOFF) extract $(CONFIG) $$cells
	$(SIGNOFF) extract $(CONFIG) $$($(PY) -m yolk.compare_divider --cells)

# about 3.5 minutes on 2 cores from a clean build and 70 to 90 s more for the divider, nearly all of it
# ngspice loading the models once per cell and corner and the divider's toggle steps, so it stays out of check
compare: kit-extract
	$(PY) -m yolk.compare
	$(PY) -m yolk.compare_divider

lib: extract
	$(PY) -m yolk.characterise

# sizing loop of one cell, outside check: make loop CELL=yolk_clkinv_4 [LOOP_FLAGS=--commit]
loop: venv
	@test -n "$(CELL)" || { echo "make loop: name the cell, as in make loop CELL=yolk_clkinv_4" >&2; exit 2; }
	$(PY) -m yolk.loop $(CELL) $(LOOP_FLAGS)

# the second checks read the extracted netlists, the kit's too
test: extract kit-extract
	$(PY) -m pytest -q

# licon.9 on the drawn psdm, which neither of the kit's decks checks, and the cuts under every
# connection; both run before either fails, so one report does not hide the other
drawn: layout
	@status=0; \
	$(PY) -m yolk.checks.licon9 build/gds || status=1; \
	$(PY) -m yolk.checks.cuts build/gds || status=1; \
	exit $$status

# routed block: ORFS stage by stage, so that a failure names its stage
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/yolk12t/yolk_clock_block/base
BLOCK_REPORTS := $(BLOCK)/reports/yolk12t/yolk_clock_block/base
BLOCK_LOGS := $(BLOCK)/logs/yolk12t/yolk_clock_block/base
# do- targets run a stage without remaking the ones before it
BLOCK_STAGES := synth do-floorplan do-place do-cts do-route do-finish do-gds
BLOCK_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)

block: layout
	rm -rf $(BLOCK)
	$(PY) -m yolk.block lef $(BLOCK)/yolk12t_merged.lef
	$(PY) -m yolk.block clocks block/yolk_clock_block.v block/yolk_clock_block.sdc
	@start=$$(date +%s); \
	for stage in $(BLOCK_STAGES); do \
		echo "block: $${stage#do-}"; \
		if ! $(BLOCK_FLOW) $$stage > $(BLOCK)/$$stage.log 2>&1; then \
			tail -n 30 $(BLOCK)/$$stage.log >&2; \
			echo "block: the ORFS stage '$${stage#do-}' failed, see $(BLOCK)/$$stage.log" >&2; \
			exit 1; \
		fi; \
	done; \
	echo "block: flow took $$(( $$(date +%s) - start )) s"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/
	$(PY) -m yolk.block antennas $(BLOCK_REPORTS)/drt_antennas.log $(BLOCK_LOGS)/5_2_route.log
	$(PY) -m yolk.block latency $(BLOCK_REPORTS)/4_cts_clocks.rpt $(BLOCK_REPORTS)/4_cts_latency.rpt

signoff: layout lib
	$(SIGNOFF) run $(CONFIG)

check: test drawn block signoff

clean:
	rm -rf build
