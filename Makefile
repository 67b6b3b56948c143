# Adtrax: `make` builds every cell and view from source into build/;
# `make test` runs every test.  Long steps run their tools side by side.
SHELL    := /bin/bash
CELLS    := $(shell bin/list-cells)
# the cells that get Liberty (rail-to-rail; bin/list-cells says why)
TIMED    := $(shell bin/list-cells -timed)
KITCELLS := buf_1 buf_2 inv_1 inv_2 nand2_1 nor2_1 nand3_1 nor3_1 mux2i_1 xor2_1 xnor2_1 ha_1 fa_1
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# what drawing and extracting a cell reads
TECH     := $(addprefix tech/,template.tcl draw.tcl blocks.tcl sizes.tcl gds.tcl cells.tcl dictfile.tcl jobs.tcl extract_jobs.tcl magic_build.tcl magic_extract.tcl extract.tcl kit_extract.tcl)
CELLSRC  := $(foreach c,$(CELLS),cells/$(c)/$(c).tcl cells/$(c)/$(c).cell cells/$(c)/sizing.txt)

.PHONY: all cells kit-netlists sizing datasheets compare calibration test clean check-env venv char libs lefs views update-views release

all: check-env cells kit-netlists views

check-env:
	@tclsh tech/kit.tcl >/dev/null
	@for t in magic netgen klayout ngspice tclsh; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

# every cell drawn, written as GDS and extracted from it
cells: build/cells/.done
build/cells/.done: $(CELLSRC) $(TECH) bin/build-cells
	bin/build-cells build/cells $(CELLS)
	@touch $@

# kit cells extracted from the kit's layout exactly as ours are (drivers of
# the sizing runs, the bench's counterparts)
kit-netlists: build/kit/.done
build/kit/.done: tech/kit_extract.tcl tech/extract.tcl tech/extract_jobs.tcl tech/template.tcl bin/kit-netlists
	bin/kit-netlists build/kit $(KITCELLS)
	@touch $@

# the Python layer (Liberty writing and reading only), in its own venv
PY       := build/venv/bin/python
venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	@touch $@

# Liberty characterization of every cell at every corner (bin/char shares
# the cores out over the cells' arcs)
LIBNAMES := $(shell bin/char -names)
char: build/lib/char/.done
build/lib/char/.done: build/cells/.done tech/char.tcl tech/spice.tcl bin/char
	bin/char -o build/lib/char $(TIMED)
	@touch $@

# Liberty: one library per corner (build/lib/adx__<corner>.lib) and one
# per cell (build/lib/cells/), which is committed in the cell's folder
libs: build/lib/.libs
build/lib/.libs: build/lib/char/.done tech/liberty_write.py build/venv/.done
	@mkdir -p build/lib/cells
	for L in $(LIBNAMES); do \
	  $(PY) tech/liberty_write.py -o build/lib/adx__$$L.lib $(foreach c,$(TIMED),build/lib/char/$(c).$$L.json) || exit 1; \
	  for c in $(TIMED); do $(PY) tech/liberty_write.py -o build/lib/cells/$${c}__$$L.lib build/lib/char/$$c.$$L.json || exit 1; done; \
	done
	@touch $@

# the library LEF: every cell's macro (Magic's LEF of the built cell)
lefs: build/lib/adx.lef
build/lib/adx.lef: build/cells/.done
	@mkdir -p build/lib
	awk 'FNR == 1 { inm = 0 } /^MACRO / { inm = 1 } NR == FNR && !inm && !/^END LIBRARY/ { print } inm { print } /^END / && inm && $$2 == m { inm = 0 } /^MACRO / { m = $$2 } END { print "END LIBRARY" }' \
	  $(foreach c,$(CELLS),build/cells/$(c).lef) > $@

views: lefs libs

# copy the regenerated LEF and Liberty into the cells' folders (to commit);
# tests/run checks that the committed ones equal the regenerated ones
update-views: views
	for c in $(CELLS); do cp build/cells/$$c.lef cells/$$c/$$c.lef; done
	for c in $(TIMED); do \
	  for L in $(LIBNAMES); do cp build/lib/cells/$${c}__$$L.lib cells/$$c/$${c}__$$L.lib; done; done

# re-run the stepwise sizing method and rewrite cells/*/sizing.txt
sizing: build/kit/.done
	bin/size $(CELLS)

test: all
	tests/run

clean:
	rm -rf build

# a release is tagged only when the unmet list (bin/unmet, from the last
# make test) is empty and that run was a whole one, of HEAD without
# changes, with no failure: make release TAG=vX.Y
release:
	@bin/unmet -release
	@test -n "$(TAG)" || { echo "release: name the tag: make release TAG=vX.Y"; exit 1; }
	git tag -a $(TAG) -m "Adtrax $(TAG)"

# the four adders beside the kit's fa_1 at tt/ss, 1.8/1.2 V, 20/150 fF
# (the paper's conditions and ours): reports/adders.md, committed; run after datasheets for the
# minimum supplies
compare: cells kit-netlists
	bin/compare

# our characterization on the kit's nand2_1 and fa_1 against the kit's own
# Liberty, entry type by entry type: reports/calibration.md, committed
calibration: cells kit-netlists venv
	bin/calibrate

# the measurement bench on every cell and its kit counterpart, then the
# datasheets (cells/*/datasheet.md, committed; plots in build/bench)
datasheets: cells kit-netlists
	bin/bench $(CELLS)
	bin/bench -kit $(CELLS)
	bin/datasheet $(CELLS)
