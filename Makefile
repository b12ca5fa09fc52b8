PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = ms_psbuf_2
SLICES = ms_psbuf_2_s4
ARRAYS = ms_psbuf_2_s4_2x2
CELL_ms_psbuf_2_s4 = ms_psbuf_2
CELL_ms_psbuf_2_s4_2x2 = ms_psbuf_2

PACKAGE = $(wildcard matchslice/*.py)
SPEC = specs/slice.toml

all: tools
.PHONY: tools all sources extract layout views check-tracks test unit signoff clean
.DELETE_ON_ERROR:
.SECONDARY:

all: sources layout extract

tools: | $(PYTHON)
	$(PYTHON) -m matchslice tools

$(PYTHON): pyproject.toml
	$$(scripts/find-python.sh) -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# the README's test command
test: | $(PYTHON)
	scripts/timed.sh unit $(MAKE) unit
	scripts/timed.sh build $(MAKE) all
	scripts/timed.sh check-tracks $(MAKE) check-tracks
	scripts/timed.sh signoff $(MAKE) signoff

unit: | $(PYTHON)
	$(PYTHON) -m pytest -q -m "not built"

signoff: all
	signoff run signoff/central.toml

sources: $(foreach c,$(CELLS),build/source/$(c).json build/extracted/$(c)_src.spice)
layout: $(foreach s,$(SLICES),build/gds/$(s).gds build/lef/$(s).lef) $(foreach a,$(ARRAYS),build/gds/$(a).gds)
extract: $(foreach s,$(SLICES) $(ARRAYS),build/extracted/$(s).spice)

# source build, then the source layout against PDKMaster's own netlist
build/source/%.json build/source/%.gds build/source/%.spice &: cells/%/source.py matchslice/source.py | $(PYTHON)
	$(PYTHON) -m matchslice source $*

build/extracted/%_src.spice: build/source/%.gds build/source/%.spice signoff/sources.toml
	signoff extract signoff/sources.toml $*_src
	test -s $@

# retarget: leaf, tap and slice cells
.SECONDEXPANSION:
build/mag/%.mag: build/source/$$(CELL_$$*).json cells/$$(CELL_$$*)/$$(CELL_$$*).cdl cells/$$(CELL_$$*)/cell.toml $(SPEC) $(PACKAGE) | $(PYTHON)
	$(PYTHON) -m matchslice retarget $(CELL_$*)
	test -s $@

build/gds/%.gds: build/mag/%.mag scripts/mag2gds.tcl
	@mkdir -p $(@D) build/logs
	CELL=$* OUT=$@ MAG=$< $(MAGIC) scripts/mag2gds.tcl </dev/null >build/logs/$*.gds.log 2>&1
	test -s $@

build/lef/%.lef: build/mag/%.mag scripts/lef.tcl
	@mkdir -p $(@D) build/logs
	CELL=$* OUT=$@ MAG=$< $(MAGIC) scripts/lef.tcl </dev/null >build/logs/$*.lef.log 2>&1
	test -s $@

build/extracted/%.spice: build/gds/%.gds cells/$$(CELL_$$*)/$$*.cdl signoff/central.toml
	signoff extract signoff/central.toml $*
	test -s $@

check-tracks: $(foreach s,$(SLICES),build/lef/$(s).lef)
	$(foreach s,$(SLICES),$(PYTHON) -m matchslice.checks.tracks build/lef/$(s).lef cells/$(CELL_$(s))/cell.toml &&) true

# committed views are refreshed only here, never by the build or CI
views: layout
	cp $(foreach s,$(SLICES),build/lef/$(s).lef) lef/

clean:
	rm -rf build
