# ORFS design configuration of the yolk12t clock block, run by `make block`

BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export YOLK_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = yolk_clock_block
export PLATFORM = yolk12t
export PLATFORM_DIR = $(BLOCK_DIR)/platform/yolk12t

# structural netlist of our cells, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/yolk_clock_block.v
export VERILOG_FILES = $(BLOCK_DIR)/yolk_clock_block.v
export SDC_FILE = $(BLOCK_DIR)/yolk_clock_block.sdc
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/cts.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/cts_report.tcl

# The core starts 10 sites and one row in from the die corner, so the li1 and met1
# tracks, which count from the die origin, fall on the cells' own pin grid. The
# core holds straps of both supplies on met4 and met5 at the kit's pitch.
export DIE_AREA = 0 0 59.80 53.04
export CORE_AREA = 4.60 4.08 55.20 48.96

# These steps buffer or resize for timing, which the block forbids (every hand-written
# instance is dont_touch). The resizer has no buffer it may use either, because yolk_clkbuf_4 and
# yolk_clkbuf_16 are kept out by their names and yolk_dlygate4 is dont-use.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1

export OR_SEED = 42
export NUM_CORES ?= 2
