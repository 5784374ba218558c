# ----------------------------------------------------------------------------
# Makefile   netlists, typical run and checks of derivedladder
# ----------------------------------------------------------------------------

CELLS   := gm_cell bias_gen
NETLIST := build/netlist
CONFIG  := signoff/derivedladder.toml
DRAWN   := signoff/gm_cell.toml
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

.PHONY: all netlists typical check test ladder-check signoff clean

all: typical

# xschem netlists, plain for LVS and with estimated wire loads for simulation,
# and the hand-written ladder with its own wire-load estimate
netlists: $(CELLS:%=$(NETLIST)/%.wl.spice) $(NETLIST)/derivedladder.wl.spice

$(CELLS:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

$(CELLS:%=$(NETLIST)/%.wl.spice): $(NETLIST)/%.wl.spice: $(NETLIST)/%.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

$(NETLIST)/derivedladder.spice: spice/derivedladder.spice
	mkdir -p $(NETLIST)
	cp $< $@

$(NETLIST)/derivedladder.wl.spice: $(NETLIST)/derivedladder.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

# whole filter at typical, one bench after another
typical: netlists layout
	tclsh scripts/typical.tcl

check: test ladder-check signoff

test: $(NETLIST)/gm_cell.spice
	tclsh tests/all.tcl

ladder-check:
	tclsh ladder/check.tcl

# The drawn cell and the filter are signed off apart; both always run, and
# either failing fails the target.
signoff: netlists layout
	status=0; \
	signoff run $(DRAWN) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Layout of gm_cell, drawn by Magic into build/layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

# Magic stays at its prompt after a script error, so it reads from /dev/null
# and the GDS is checked afterwards
layout:
	rm -f build/layout/gm_cell.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl < /dev/null
	test -s build/layout/gm_cell.gds

# picture of the layout for the documents
.PHONY: layout-png
layout-png: layout
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/gm_cell.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    -rd png=doc/gm_cell_layout.png
