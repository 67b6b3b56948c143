# ORFS design configuration of adx_block: sky130hd platform with the
# adx_ cells added as extra views.  Used through block/Makefile, which sets
# WORK_HOME under build/block/; all paths here are absolute.
ADX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = adx_block
export DESIGN_NICKNAME = adx_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ADX_ROOT)/block/adx_block.v
export SDC_FILE      = $(ADX_ROOT)/block/constraint.sdc

# --- our views -------------------------------------------------------------
# every cell with Liberty (bin/list-cells -timed; the unmet list names the
# cells of the labs that are not in the block)
ADX_ALL   := $(shell $(ADX_ROOT)/bin/list-cells -timed)
ADX_CELLS := $(ADX_ALL)
# Liberty: written by the cell team at build/lib (block/Makefile checks it
# exists).  ADX_LIB may be overridden for development only.
export ADX_LIB ?= $(ADX_ROOT)/build/lib/adx__tt_025C_1v80.lib
# LEF: build/lib/adx.lef if present, else build/cells/CELL.lef (block/Makefile
# passes the choice in ADX_LEF_SRC); Magic's LEF with the cells' cuts as OBS
export ADDITIONAL_LEFS = $(or $(ADX_LEF_SRC),$(or $(wildcard $(ADX_ROOT)/build/lib/adx.lef),$(foreach c,$(ADX_CELLS),$(ADX_ROOT)/build/cells/$(c).lef)))
export ADDITIONAL_LIBS = $(ADX_LIB)
# both corners block/check signs off at, so that the resizer repairs slew,
# capacitance and timing at ss too (our adders' weakest outputs pass the
# kit's 1.5 ns ss slew limit only when it does)
export CORNERS = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(ADX_LIB)
export SS_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib $(ADX_ROOT)/build/lib/adx__ss_100C_1v60.lib
# GDS: always the cells built from source by `make cells`
export ADDITIONAL_GDS  = $(foreach c,$(ADX_CELLS),$(ADX_ROOT)/build/cells/$(c).gds)
# synthesis and the resizer must never pick our cells; we instantiate them
export DONT_USE_CELLS += $(ADX_ALL)
# ... and the resizer must not swap or remove the ones block/adx_block.v instantiates
export PRE_FLOORPLAN_TCL = $(ADX_ROOT)/block/scripts/dont_touch.tcl

# --- floorplan -------------------------------------------------------------
# 20 rows of 118 sites; a die of about 60 um or more avoids PDN-0185
export DIE_AREA  = 0 0 65.32 65.28
export CORE_AREA = 5.52 5.44 59.80 59.84
export PLACE_DENSITY = 0.55
# a ~70-cell block: plain wirelength-driven global placement is enough
# (and the timing-driven mode would need a settled Liberty)
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0
# global placement on at most 4 threads (scripts/gpl_threads.tcl says why)
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(ADX_ROOT)/block/scripts/gpl_threads.tcl
export PRE_GLOBAL_PLACE_TCL         = $(ADX_ROOT)/block/scripts/gpl_threads.tcl

# taps: the platform's own tapcell.tcl, as in a user's block (every cell
# of ours fits its free span between two taps)

export TNS_END_PERCENT = 100

# the flow's only seed (the detailed router's), fixed: runs repeat
export OR_SEED = 42
