# durloom: build every netlist and layout from source, then sign off.
#   make            netlists, layouts and the sign-off run
#   make test       the project's own tests (pytest)
# One Magic process and one ngspice thread per cell; cells build in parallel with make -j.

PY      ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := xschem/xschemrc

PRIM_CELLS  := prim_res_array_2x4 prim_res_array_2x8
BLOCK_CELLS := bridge
CELLS       := $(PRIM_CELLS) $(BLOCK_CELLS)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard durloom/*.py durloom/layout/*.py durloom/layout/templates/*.j2 durloom/blocks/*.py)

.PHONY: all netlists layout signoff test study clean
all: netlists layout signoff

netlists: $(NETLISTS)

# xschem writes the top as a subcircuit (top_is_subckt) so that LVS and benches can instantiate it.
# $HOME/.xschem must exist first, and runs started together keep their undo buffer in memory.
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(LAYOUTS)

# The layout generator reads every device size from the schematic's netlist (architecture, section 5).
build/gds/%.gds: build/netlist/%.spice $(LAYOUT_SOURCES)
	$(PY) -m durloom.layout.build $* --netlist $< --build build

signoff: netlists layout
	signoff run signoff/frontend.toml

test: netlists
	$(PY) -m pytest -q tests

study:
	$(PY) -m durloom.study.tempco --build build/study --report reports

clean:
	rm -rf build
