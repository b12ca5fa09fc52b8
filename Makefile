PYTHON ?= .venv/bin/python
VENV = .venv/installed
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = ms_psbuf_2 ms_psmux2_1
SLICES = ms_psbuf_2_s4 ms_psmux2_1_s4
ARRAYS = ms_psbuf_2_s4_2x2 ms_psmux2_1_s4_2x2
CELL_ms_psbuf_2_s4 = ms_psbuf_2
CELL_ms_psbuf_2_s4_2x2 = ms_psbuf_2
CELL_ms_psmux2_1_s4 = ms_psmux2_1
CELL_ms_psmux2_1_s4_2x2 = ms_psmux2_1
KIT_CELLS = sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__mux2_1

# c4m-flexcell's own cells, retargeted to test the retargeter; not library cells
STOCK_FOLDER = tests/cases/stock
STOCK = inv_x1 nand2_x1 mux2_x1 xor2_x0 and21nor_x0 dff_x1
STOCK_SLICES = $(addsuffix _s4,$(STOCK))
$(foreach c,$(STOCK),$(eval CELL_$(c)_s4 = $(c)))

# folder of each cell's record
$(foreach c,$(CELLS),$(eval FOLDER_$(c) = cells))
$(foreach c,$(STOCK),$(eval FOLDER_$(c) = $(STOCK_FOLDER)))

PACKAGE = $(wildcard matchslice/*.py)
SPEC = specs/slice.toml
CHARACTERIZER = $(wildcard matchslice/characterize/*.py) matchslice/cells.py matchslice/function.py specs/characterize.toml signoff/central.limits.toml
LIBS = build/lib/matchslice__tt_025C_1v80.lib build/lib/matchslice__ss_100C_1v60.lib

all: tools
.PHONY: venv tools all sources extract layout models views check-tracks check-cover test unit built signoff stock stock-signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: sources layout extract models

tools: | $(VENV)
	$(PYTHON) -m matchslice tools

# .venv/bin/python links to the system interpreter, so the install is dated by a file of its own
venv: $(VENV)
$(VENV): pyproject.toml
	$$(scripts/find-python.sh) -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# the README's test command
test: | $(VENV)
	scripts/timed.sh unit $(MAKE) unit
	scripts/timed.sh build $(MAKE) sources layout extract
	scripts/timed.sh characterize $(MAKE) models
	scripts/timed.sh check-tracks $(MAKE) check-tracks
	scripts/timed.sh check-cover $(MAKE) check-cover
	scripts/timed.sh signoff $(MAKE) signoff
	scripts/timed.sh stock $(MAKE) stock-signoff
	scripts/timed.sh built $(MAKE) built

unit: | $(VENV)
	$(PYTHON) -m pytest -q -m "not built"

# comparisons with a second method, on what make and signoff run wrote
built: | $(VENV)
	$(PYTHON) -m pytest -q -m built

signoff: all
	signoff run signoff/central.toml

stock: $(foreach s,$(STOCK_SLICES),build/gds/$(s).gds build/lef/$(s).lef)

stock-signoff: stock
	signoff run signoff/stock.toml --only drc,lvs,lef,original

sources: $(foreach c,$(CELLS),build/source/$(c).json build/extracted/$(c)_src.spice)
layout: $(foreach s,$(SLICES),build/gds/$(s).gds build/lef/$(s).lef) $(foreach a,$(ARRAYS),build/gds/$(a).gds)
extract: $(foreach s,$(SLICES) $(ARRAYS),build/extracted/$(s).spice) $(foreach k,$(KIT_CELLS),build/extracted/$(k).spice)

# every source in one run, which imports the kit once; then the source layout against PDKMaster's own netlist
SOURCE_FILES = $(foreach c,$(CELLS) $(STOCK),build/source/$(c).json build/source/$(c).gds build/source/$(c).spice)
$(SOURCE_FILES) &: $(foreach c,$(CELLS),cells/$(c)/source.py) $(foreach c,$(STOCK),$(STOCK_FOLDER)/$(c)/source.py) matchslice/source.py | $(VENV)
	$(PYTHON) -m matchslice source --folder cells --folder $(STOCK_FOLDER)

build/extracted/%_src.spice: build/source/%.gds build/source/%.spice signoff/sources.toml
	signoff extract signoff/sources.toml $*_src
	test -s $@

# retarget: one run a cell writes its leaf, the tap, its slices and their arrays
MEMBERS = $(foreach s,$(SLICES) $(ARRAYS) $(STOCK_SLICES),$(if $(filter $(1),$(CELL_$(s))),$(s)))
define RETARGET
$(foreach m,$(1) $(call MEMBERS,$(1)),build/mag/$(m).mag) &: build/source/$(1).json $(2)/$(1)/$(1).cdl $(2)/$(1)/cell.toml $(SPEC) $(PACKAGE) | $(VENV)
	$(PYTHON) -m matchslice retarget --folder $(2) $(1)
	$(foreach m,$(1) $(call MEMBERS,$(1)),test -s build/mag/$(m).mag &&) true
endef
$(foreach c,$(CELLS) $(STOCK),$(eval $(call RETARGET,$(c),$(FOLDER_$(c)))))

.SECONDEXPANSION:
build/gds/%.gds: build/mag/%.mag scripts/mag2gds.tcl
	@mkdir -p $(@D) build/logs
	CELL=$* OUT=$@ MAG=$< $(MAGIC) scripts/mag2gds.tcl </dev/null >build/logs/$*.gds.log 2>&1
	test -s $@

build/lef/%.lef: build/mag/%.mag scripts/lef.tcl
	@mkdir -p $(@D) build/logs
	CELL=$* OUT=$@ MAG=$< $(MAGIC) scripts/lef.tcl </dev/null >build/logs/$*.lef.log 2>&1
	test -s $@

# the kit's cells, extracted as the slices are, for the comparisons
$(foreach k,$(KIT_CELLS),build/extracted/$(k).spice): build/extracted/%.spice: signoff/kit.toml
	signoff extract signoff/kit.toml $*
	test -s $@

build/extracted/%.spice: build/gds/%.gds cells/$$(CELL_$$*)/$$*.cdl signoff/central.toml
	signoff extract signoff/central.toml $*
	test -s $@

# characterisation of every slice at both corners, then Verilog from the typical library
models: $(LIBS) $(foreach s,$(SLICES),build/verilog/$(s).v)

$(LIBS) &: $(foreach s,$(SLICES),build/extracted/$(s).spice build/lef/$(s).lef cells/$(CELL_$(s))/cell.toml) $(CHARACTERIZER) | $(VENV)
	$(PYTHON) -m matchslice characterize $(SLICES)

build/verilog/%.v: build/lib/matchslice__tt_025C_1v80.lib cells/$$(CELL_$$*)/cell.toml matchslice/verilog.py | $(VENV)
	$(PYTHON) -m matchslice verilog $*
	test -s $@

check-tracks: $(foreach s,$(SLICES) $(STOCK_SLICES),build/lef/$(s).lef)
	$(foreach s,$(SLICES) $(STOCK_SLICES),$(PYTHON) -m matchslice.checks.tracks build/lef/$(s).lef $(FOLDER_$(CELL_$(s)))/$(CELL_$(s))/cell.toml &&) true

# signoff's lef cover item passes metal that a PIN or OBS covers only in part, so this stands in
check-cover: $(foreach s,$(SLICES) $(STOCK_SLICES),build/gds/$(s).gds build/lef/$(s).lef)
	$(foreach s,$(SLICES) $(STOCK_SLICES),$(PYTHON) -m matchslice.checks.cover build/gds/$(s).gds build/lef/$(s).lef &&) true

# committed views are refreshed only here, never by the build or CI
views: layout models
	cp $(foreach s,$(SLICES),build/lef/$(s).lef) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(foreach s,$(SLICES),build/verilog/$(s).v) verilog/

clean:
	rm -rf build
