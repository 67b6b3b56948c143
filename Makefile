# Adtrax: `make` builds every cell and view from source into build/;
# `make test` runs every test.  Long steps run their tools side by side.
SHELL    := /bin/bash
CELLS    := $(shell bin/list-cells)
KITCELLS := buf_1 buf_2 inv_1 inv_2 nand2_1 nor2_1 nand3_1 nor3_1 mux2i_1 xor2_1 xnor2_1 ha_1 fa_1
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TECH     := $(wildcard tech/*.tcl tech/*.py)
CELLSRC  := $(foreach c,$(CELLS),cells/$(c)/$(c).tcl cells/$(c)/$(c).cell cells/$(c)/sizing.txt)

.PHONY: all cells kit-netlists sizing datasheets test clean check-env

all: check-env cells kit-netlists

check-env:
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must point at the folder holding sky130A"; exit 1; }
	@for t in magic netgen klayout ngspice tclsh timeout; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

# every cell drawn, written as GDS and extracted from it
cells: build/cells/.done
build/cells/.done: $(CELLSRC) $(TECH) bin/build-cells
	bin/build-cells build/cells $(CELLS)
	@touch $@

# kit cells extracted from the kit's layout exactly as ours are (drivers of
# the sizing runs, the bench's counterparts)
kit-netlists: build/kit/.done
build/kit/.done: tech/kit_extract.tcl tech/extract.tcl tech/template.tcl
	@mkdir -p build/kit
	cd build/kit && ADX_ROOT=$(CURDIR) ADX_OUT=$(CURDIR)/build/kit ADX_KITCELLS="$(KITCELLS)" \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tech/kit_extract.tcl </dev/null > kit_extract.log 2>&1
	@for c in $(KITCELLS); do test -s build/kit/sky130_fd_sc_hd__$$c.pex.spice || { echo "kit extraction of $$c failed: build/kit/kit_extract.log"; exit 1; }; done
	@touch $@

# re-run the stepwise sizing method and rewrite cells/*/sizing.txt
sizing: build/kit/.done
	bin/size $(CELLS)

test: all
	tests/run

clean:
	rm -rf build

# the measurement bench on every cell and its kit counterpart, then the
# datasheets (cells/*/datasheet.md, committed; plots in build/bench)
datasheets: cells kit-netlists
	bin/bench $(CELLS)
	bin/bench -kit $(CELLS)
	bin/datasheet $(CELLS)
