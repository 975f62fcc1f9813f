MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: gds layout layout-png extracted
gds: build/layout/gulsa_core.gds

# Magic reads commands from its input once a script stops, so it gets none, and a script that
# fails before writing the GDS leaves no file behind
build/layout/gulsa_core.gds: layout/gulsa_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gulsa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS written, see build/layout/magic.log"; exit 1; }

layout: gds netlist
	signoff run signoff/core.toml
	signoff sim signoff/gulsa.toml ac --corner tt --out build/layout/ac

layout-png: doc/gulsa_core.png

doc/gulsa_core.png: build/layout/gulsa_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@
	@test $$(stat -c %s $@) -lt 200000 || { echo "$@ is 200 kB or more"; exit 1; }

# Magic's extraction and the same netlist with the fingers of each device merged, which the
# whole-circuit benches simulate
extracted: build/extracted/gulsa_core.merged.spice

build/extracted/gulsa_core.spice: build/layout/gulsa_core.gds build/netlist/gulsa_core.spice
	signoff extract signoff/core.toml gulsa_core

build/extracted/gulsa_core.merged.spice: build/extracted/gulsa_core.spice build/netlist/gulsa_core.spice layout/merge_fingers.tcl
	tclsh layout/merge_fingers.tcl $< build/netlist/gulsa_core.spice $@
