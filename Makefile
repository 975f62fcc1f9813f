PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCRIPTS := $(filter-out xschem/sch.tcl,$(wildcard xschem/*.tcl))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics symbols sim check test signoff datasheet clean flow
all: netlist rtl gds extracted

include mk/rtl.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/model.mk
include mk/flow.mk

netlist: $(NETLISTS)

# xschem comments out the top .subckt line, so restore it for plain ngspice use
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/xschem" -o build/netlist -N $*.raw.spice $< >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# the regular cells are typed out by their scripts; the others are drawn by hand. The
# schematics are committed sources, so only this target writes them
schematics:
	for script in $(SCRIPTS); do tclsh $$script; done

# symbols come from xschem's make_symbol, except for the cells whose Tcl scripts write their own,
# because make_symbol reorders the pins and the .subckt line follows the symbol
DRAWN := $(filter-out $(notdir $(basename $(SCRIPTS))),$(CELLS))
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(DRAWN); do \
	  xschem -q -x --rcfile $(XSCHEMRC) --command "make_symbol xschem/$$cell.sch; exit" xschem/$$cell.sch >/dev/null; \
	done

# the tone run prints the gain at each code and the clocks to ready; the calibration run prints the
# offset before and after trim at every code, here without mismatch
sim: all
	signoff sim signoff/gulsa.toml system --corner $(CORNER) --out build/sim/system
	signoff sim signoff/gulsa.toml cal --corner $(CORNER) --samples 0 --out build/sim/cal

test:
	tclsh tests/all.tcl

# the revision is kept beside the reports, for the datasheet
signoff: all
	@mkdir -p build/signoff
	@git describe --always --dirty > build/signoff/revision
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: all test signoff

# from the last sign-off run, which it starts if there is none; .ci/run puts matplotlib in
# build/venv where the system's python has none
DATASHEET_PYTHON ?= $(if $(wildcard build/venv/bin/python3),build/venv/bin/python3,python3)
datasheet:
	@test -f build/signoff/gulsa/spec/values.csv || $(MAKE) signoff
	$(DATASHEET_PYTHON) datasheet/datasheet.py build/signoff/gulsa/spec

clean:
	rm -rf build spec
