# durloom: set up, build every netlist and layout from source, then sign off.
#   make            set-up (venv, packages, xschem's folder), netlists, layouts and the sign-off run
#   make test       the project's own tests (pytest); sets up and builds what they read first
#   make study      the resistor temperature study (minutes; rewrites reports/resistor_study.*,
#                   reports/frontend_budget.* and the schematics xschem/bridge.sch, rdac.sch, rdac.sym)
#   make check-rings   the project's guard-ring rule on every built layout (durloom.rules)
#   make gmid       the operating-point tables of four transistors into build/gmid (minutes);
#                   GMID_JOBS=N sets its ngspice workers, 1 to 3 (default 3)
#   make transfer-report   reports/bridge_rdac.md and .json from the last sign-off run
#   make mimcap-report     reports/mimcap_array.md: the MIM benches at every corner and the
#                          probes of the extraction's double count (a minute)
# One Magic process and one ngspice thread per cell; cells build in parallel with make -j.
# durloom design note, section 9.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# An empty, unset or unwritable HOME: the tools get one of their own inside the build folder.
ifeq ($(shell h="$$HOME"; [ -n "$$h" ] && [ -d "$$h" ] && [ -w "$$h" ] && echo ok),)
export HOME := $(CURDIR)/build/home
endif

# The interpreter that makes the venv: the first python3 on the PATH, or PYTHON=... on the command line.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SETUP   := $(VENV)/.installed
PYTHON_OK := build/python.ok
KIT_OK  := build/kit.ok
XSCHEMRC := xschem/xschemrc

PRIM_CELLS  := prim_res_array_2x4 prim_res_array_2x8 prim_res_array_rdac_4x4 prim_fet_n_w4_l0p5_nf2 prim_fet_p_lvt_w16_l1_nf4 prim_guard_ring_p_5x5 prim_guard_ring_n_12x8 prim_diffpair_cc_n_w8_l1 prim_diffpair_cc_p_lvt_2d_w8_l0p5 prim_mirror_cascode_n_1x1 prim_mirror_cascode_n_1x4 prim_mimcap_array_2x2 prim_mimcap_array_4x4 prim_mimcap_unit_10x10 prim_chopper4_n_w1_l0p15 prim_chopper4_n_lvt_w4_l0p15
BLOCK_CELLS := bridge bridge_rdac
CELLS       := $(PRIM_CELLS) $(BLOCK_CELLS)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard durloom/*.py durloom/layout/*.py durloom/layout/templates/*.j2 durloom/blocks/*.py)

# A recipe that fails leaves no target behind for the next run to reuse.
.DELETE_ON_ERROR:
.PHONY: all setup kit netlists layout signoff test study gmid transfer-report mimcap-report clean FORCE check-rings

all: netlists layout signoff

setup: $(SETUP) $(HOME)/.xschem

# The venv with the package and its test extra at the versions of constraints.txt; remade when
# pyproject.toml, the pins or the interpreter change. The kit is checked first, so that a wrong
# PDK_ROOT stops every target before anything is installed. A venv made by another interpreter is
# cleared first, because venv cannot switch an existing one to another Python.
$(SETUP): pyproject.toml constraints.txt $(PYTHON_OK) | $(HOME)/.xschem $(KIT_OK)
	cmp -s $(PYTHON_OK) $(VENV)/python.ok || $(PYTHON) -m venv --clear $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -c constraints.txt -e '.[test]'
	cp $(PYTHON_OK) $(VENV)/python.ok
	touch $@

# The interpreter, checked on every run: build/python.ok names it and its version and changes only
# when they do, which remakes the venv.
$(PYTHON_OK): FORCE
	@found=$$($(PYTHON) -c 'import os, sys; sys.version_info >= (3, 11) or sys.exit(1); \
	  print(os.path.realpath(sys.executable), sys.version.split()[0])') \
	  || { echo "make: PYTHON=$(PYTHON) is not Python 3.11 or later"; exit 1; }; \
	mkdir -p $(@D) && { [ "$$(cat $@ 2>/dev/null)" = "$$found" ] || echo "$$found" > $@; }

# xschem in batch exits 1 with no netlist where $HOME/.xschem does not exist.
$(HOME)/.xschem:
	mkdir -p $@

# The kit, checked before anything reads it, on every run: a wrong PDK_ROOT stops here with one
# line. build/kit.ok names the kit and changes only when PDK_ROOT does, which remakes the netlists.
kit: $(KIT_OK)
$(KIT_OK): FORCE
	@for f in libs.tech/combined/sky130.lib.spice libs.tech/xschem/xschemrc \
	          libs.tech/magic/sky130A.magicrc libs.tech/combined/continuous/models_diodes.spice; do \
	  [ -f "$(PDK_ROOT)/sky130A/$$f" ] || { echo "make: the sky130A kit is not under PDK_ROOT=$(PDK_ROOT) (no $$f)"; exit 1; }; \
	done
	@mkdir -p $(@D) && { [ "$$(cat $@ 2>/dev/null)" = "$(PDK_ROOT)" ] || echo "$(PDK_ROOT)" > $@; }

netlists: $(NETLISTS)

# xschem writes the top as a subcircuit (top_is_subckt) so that LVS and benches can instantiate it.
# Runs started together keep their undo buffer in memory. xschem exits 0 when a symbol is missing
# and writes "IS MISSING" in the netlist: that is an error here.
build/netlist/%.spice: xschem/%.sch $(XSCHEMRC) $(KIT_OK) | $(HOME)/.xschem
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "xschem: $< names a symbol it could not find (above)"; exit 1; }

# xschem reads the subcircuits' schematics and symbols when it netlists bridge_rdac.
build/netlist/bridge_rdac.spice: xschem/bridge.sch xschem/rdac.sch xschem/bridge.sym xschem/rdac.sym

layout: $(LAYOUTS)

# The layout generator reads every device size from the schematic's netlist (durloom design note,
# section 5).
build/gds/%.gds: build/netlist/%.spice $(LAYOUT_SOURCES) $(SETUP)
	$(PY) -m durloom.layout.build $* --netlist $< --build build

# Every device of a differential pair inside a closed tap ring of its kind, on every built
# layout (durloom.rules.guard_ring; durloom design note, section 6).
check-rings: layout $(SETUP)
	$(PY) -m durloom.rules.guard_ring $(LAYOUTS)

signoff: netlists layout $(SETUP)
	signoff run signoff/frontend.toml

test: $(SETUP) netlists layout
	$(PY) -m pytest -q tests

study: $(KIT_OK) $(SETUP)
	$(PY) -m durloom.study.tempco --build build/study --report reports
	$(PY) -m durloom.blocks.bridge_schematic --study reports/resistor_study.json --out xschem/bridge.sch
	$(PY) -m durloom.blocks.rdac_schematic --study reports/resistor_study.json --out xschem

GMID_JOBS ?= 3

gmid: $(SETUP) $(KIT_OK)
	$(PY) -m durloom.study.gmid --build build/gmid --jobs $(GMID_JOBS)

# The bridge and RDAC benches' figures from the last sign-off run (durloom design note, section 7).
transfer-report: $(SETUP)
	$(PY) -m durloom.bench.transfer_report --runs build/signoff/frontend/spec --out reports/bridge_rdac.md

# The MIM array and its bare unit against the card, and the probes of the extraction's double
# count (durloom design note, sections 4 and 6). `signoff run` measures no bench without a row.
MIMCAP_CELLS := prim_mimcap_array_4x4 prim_mimcap_unit_10x10
mimcap-report: $(SETUP) $(MIMCAP_CELLS:%=build/gds/%.gds)
	signoff sim signoff/frontend.toml mimcap mimcap_unit -j 2 --out build/signoff/mimcap
	$(PY) -m durloom.bench.mimcap_probe --netlist build/netlist/prim_mimcap_unit_10x10.spice \
	  --build build/signoff/mimcap/probe
	$(PY) -m durloom.bench.mimcap_report --runs build/signoff/mimcap/spec \
	  --probe build/signoff/mimcap/probe/probe.log --out reports/mimcap_array.md

clean:
	rm -rf build
