# Platform yolk12t: our own cells on the kit's sky130hd technology.
# The kit's technology LEF, RC and KLayout files are read in place from the ORFS install.

export PROCESS = 130

KIT_PLATFORM_DIR = $(FLOW_HOME)/platforms/sky130hd
YOLK_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)

# technology and cells
export TECH_LEF = $(KIT_PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
# written by yolk.block with SITE yolk12t ahead of the macros, because the site must be known before any cell
export SC_LEF = $(YOLK_ROOT)/build/block/yolk12t_merged.lef
export LIB_FILES = $(YOLK_ROOT)/lib/yolk_tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(YOLK_ROOT)/build/gds/*.gds)) $(ADDITIONAL_GDS)

# yolk_dlygate4 is dont-use, because the resizer would take it as its data and hold buffer.
export DONT_USE_CELLS = yolk_tap_1 yolk_fill_1 yolk_dlygate4

# tap, tie and fill cells
export TAP_CELL_NAME = yolk_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= yolk_fill_1

export TIEHI_CELL_AND_PORT = yolk_conb_1 HI
export TIELO_CELL_AND_PORT = yolk_conb_1 LO
# The block's one tie instance is dont_touch and drives one output per pin, so
# repair_tie_fanout, which would replace it by one tie per load, is skipped.
export SKIP_REPAIR_TIE_FANOUT = 1

# floorplan
export PLACE_SITE = yolk12t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MACRO_PLACE_HALO ?= 40 40

# place
export PLACE_DENSITY ?= 0.60

# route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(KIT_PLATFORM_DIR)/fastroute.tcl

# There is no antenna diode cell yet, so the flow repairs nothing and the block's
# own script reads the antenna report instead.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# finishing
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM_DIR)/sky130hd.lyt
export FILL_CONFIG = $(KIT_PLATFORM_DIR)/fill.json
export RCX_RULES = $(KIT_PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
