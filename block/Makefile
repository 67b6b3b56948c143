# adx_block: a routed block that uses every adx_ cell, placed and
# routed by OpenROAD-flow-scripts (sky130hd platform, our views added), then
# checked: DRC (Magic + KLayout), LVS (netgen), timing (OpenSTA).
#
#   make -C block            P&R if needed, then every check (block/check)
#   make -C block pnr        P&R only: build/block/orfs/results/.../6_final.gds
#   make -C block check      the checks (after pnr); or drc, lvs, sta, gds alone
#   make -C block clean      remove build/block
#
# Needs build/cells (`make cells` at the top) and our Liberty at
# build/lib/adx__tt_025C_1v80.lib.  NUM_CORES defaults to nproc.
# Everything generated goes to build/block/; nothing of the tools or the kit
# is copied (the ORFS platform is used where it lies).
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c
ADX_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BLOCK       := $(ADX_ROOT)/block
BUILD       := $(ADX_ROOT)/build/block
RESULTS     := $(BUILD)/orfs/results/sky130hd/adx_block/base
NUM_CORES   ?= $(shell nproc)
export NUM_CORES

CELLS       := $(shell $(ADX_ROOT)/bin/list-cells -timed)
ADX_LIB     ?= $(ADX_ROOT)/build/lib/adx__tt_025C_1v80.lib
export ADX_LIB
# a merged LEF from the cell team if there is one, else one LEF per cell;
# either way Magic's LEF with each cell's cuts as OBS (tech/magic_build.tcl)
CELL_LEF    := $(foreach c,$(CELLS),$(ADX_ROOT)/build/cells/$(c).lef)
ADX_LEF_SRC := $(or $(wildcard $(ADX_ROOT)/build/lib/adx.lef),$(CELL_LEF))
export ADX_LEF_SRC
CELL_GDS    := $(foreach c,$(CELLS),$(ADX_ROOT)/build/cells/$(c).gds)
SOURCES     := $(BLOCK)/config.mk $(BLOCK)/adx_block.v $(BLOCK)/constraint.sdc \
               $(BLOCK)/scripts/dont_touch.tcl \
               $(BLOCK)/scripts/gpl_threads.tcl

# a Python with KLayout's module, as tech/drc.tcl finds one
PYTHON_KLAYOUT := $(firstword $(foreach p,python3 /usr/bin/python3 /opt/eda/bin/python,\
                    $(shell $(p) -c 'import klayout.db' >/dev/null 2>&1 && echo $(p))))

ORFS = cd $(BUILD)/orfs && env TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
         DESIGN_CONFIG=$(BLOCK)/config.mk WORK_HOME=$(BUILD)/orfs NUM_CORES=$(NUM_CORES) ADX_LIB=$(ADX_LIB)

.PHONY: all pnr check gds drc lvs sta check-env clean

all: check

check-env:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"; exit 1; }
	@tclsh $(ADX_ROOT)/tech/kit.tcl >/dev/null
	@for t in openroad yosys sta magic netgen klayout tclsh; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	@test -n "$(PYTHON_KLAYOUT)" || { echo "no python with the klayout module"; exit 1; }
	@test -f $(ADX_ROOT)/build/cells/.done || { echo "build/cells missing: run 'make cells' at the top first"; exit 1; }
	@test -f "$(ADX_LIB)" || { echo "our Liberty is missing: $(ADX_LIB)"; exit 1; }
	@$(if $(wildcard $(ADX_ROOT)/build/lib/adx.lef),for l in $(CELL_LEF); do test ! $$l -nt $(ADX_ROOT)/build/lib/adx.lef || { echo "build/lib/adx.lef is older than $$l: run 'make lefs' at the top"; exit 1; }; done,true)

# the whole ORFS flow from scratch whenever an input changed
pnr: $(RESULTS)/6_final.gds
$(RESULTS)/6_final.gds: $(SOURCES) $(ADX_LEF_SRC) $(CELL_GDS) $(wildcard $(ADX_LIB)) $(ADX_ROOT)/bin/list-cells | check-env
	rm -rf $(BUILD)/orfs
	mkdir -p $(BUILD)/orfs
	@echo "==> P&R: ORFS sky130hd, NUM_CORES=$(NUM_CORES), log $(BUILD)/orfs/flow.log"
	@start=$$(date +%s); \
	( $(ORFS) ) 2>&1 | tee $(BUILD)/orfs/flow.log \
	  | grep --line-buffered -E '^Running |^adx_block:|ERROR|^Error' ; \
	rc=$$?; end=$$(date +%s); \
	echo "==> P&R: exit $$rc, $$((end - start)) s wall"; \
	test $$rc -eq 0 -a -s $@

check: pnr
	$(BLOCK)/check

gds drc lvs sta: pnr
	$(BLOCK)/check $@

clean:
	rm -rf $(BUILD)
