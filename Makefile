# ----------------------------------------------------------------------------
# Makefile   netlists, typical run and checks of derivedladder
# ----------------------------------------------------------------------------

CELLS   := gm_cell bias_gen ladder_rc
NETLIST := build/netlist
CONFIG  := signoff/derivedladder.toml
DRAWN   := signoff/gm_cell.toml signoff/bias_gen.toml signoff/ladder_rc.toml
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

.PHONY: all netlists typical check test ladder-check signoff clean

all: typical

# xschem netlists, plain for LVS and with estimated wire loads for simulation,
# and the hand-written ladder with its own wire-load estimate
netlists: $(CELLS:%=$(NETLIST)/%.wl.spice) $(NETLIST)/derivedladder.wl.spice \
          $(NETLIST)/derivedladder_tuned.wl.spice

$(CELLS:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

$(CELLS:%=$(NETLIST)/%.wl.spice): $(NETLIST)/%.wl.spice: $(NETLIST)/%.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

$(NETLIST)/derivedladder.spice: spice/derivedladder.spice
	mkdir -p $(NETLIST)
	cp $< $@

$(NETLIST)/derivedladder.wl.spice: $(NETLIST)/derivedladder.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

$(NETLIST)/derivedladder_tuned.spice: spice/derivedladder_tuned.spice
	mkdir -p $(NETLIST)
	cp $< $@

$(NETLIST)/derivedladder_tuned.wl.spice: $(NETLIST)/derivedladder_tuned.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

# whole filter at typical, one bench after another
typical: netlists layout
	tclsh scripts/typical.tcl

# The model testbench takes its characterisation and cut-offs from the model
# bench of the signoff run just made, so the bench runs once.
check: test ladder-check model-lint signoff
	$(MAKE) model-check MODEL_RUN=$(SIGNED_MODEL_RUN)

test: $(NETLIST)/gm_cell.spice
	tclsh tests/all.tcl

ladder-check:
	tclsh ladder/check.tcl

# The drawn cell and the filter are signed off apart; both always run, and
# either failing fails the target.
signoff: netlists layout
	status=0; \
	for config in $(DRAWN); do signoff run $$config || status=1; done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Layouts of the leaf blocks, drawn by Magic into build/layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-gm_cell

# Magic stays at its prompt after a script error, so it reads from /dev/null
# and the GDS is checked afterwards
layout: layout-gm_cell layout-bias_gen layout-ladder_rc

layout-gm_cell:
	rm -f build/layout/gm_cell.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_cell.tcl < /dev/null
	test -s build/layout/gm_cell.gds

# picture of the layout for the documents
.PHONY: layout-png
layout-png: layout
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/gm_cell.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    -rd png=doc/gm_cell_layout.png

# ----------------------------------------------------------------------------
# Layouts of bias_gen and ladder_rc, drawn by Magic into build/layout
# ----------------------------------------------------------------------------

.PHONY: layout-bias_gen layout-ladder_rc layout-png-bias_gen layout-png-ladder_rc

layout-bias_gen:
	rm -f build/layout/bias_gen.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_gen.tcl < /dev/null
	test -s build/layout/bias_gen.gds

layout-ladder_rc:
	rm -f build/layout/ladder_rc.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ladder_rc.tcl < /dev/null
	test -s build/layout/ladder_rc.gds

layout-png-bias_gen: layout-bias_gen
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/bias_gen.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    -rd png=doc/bias_gen_layout.png

layout-png-ladder_rc: layout-ladder_rc
	klayout -b -r scripts/layout_png.py -rd gds=build/layout/ladder_rc.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    -rd png=doc/ladder_rc_layout.png -rd width=700 -rd height=420

# ----------------------------------------------------------------------------
# Real-number model, its testbench and the records made with it
# ----------------------------------------------------------------------------

MODEL_RUN        := build/model/bench/spec/model/tt
SIGNED_MODEL_RUN := build/signoff/derivedladder/spec/model/tt
MODEL_TABLE       = $(MODEL_RUN)/derivedladder.char

.PHONY: model model-check model-lint model-im3

# block runs, model and transistor ladder at typical
model: netlists layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model/bench

# testbench at the four settings against the model bench's own cut-offs,
# after make model
model-check:
	tclsh scripts/model_check.tcl $(MODEL_RUN)/command.log $(MODEL_TABLE)

model-lint:
	verilator --lint-only -Wall rtl/derivedladder.sv
	verilator --lint-only -Wall --timing --top-module derivedladder_tb rtl/derivedladder.sv tb/derivedladder_tb.sv
	verilator --lint-only -Wall --timing --top-module model_step rtl/derivedladder.sv benches/model_step.sv
	verilator --lint-only -Wall --timing --top-module model_im3 rtl/derivedladder.sv benches/model_im3.sv

# IM3 over the tuning span and a long two-tone spectrum, from the model
model-im3: model
	tclsh meas/model_im3.tcl $(MODEL_TABLE) build/model/im3

# ----------------------------------------------------------------------------
# Datasheet plots in doc, from signoff sim runs in build/datasheet
# ----------------------------------------------------------------------------

DATASHEET_PLOTS := response tuning noise im3

.PHONY: datasheet datasheet-plots

# runs the ac, noise and tuning benches and the model records, then draws
datasheet: netlists layout model-im3
	tclsh scripts/datasheet.tcl -runs $(DATASHEET_PLOTS)

# draws the plots from the runs already in build/datasheet and build/model
datasheet-plots:
	tclsh scripts/datasheet.tcl $(DATASHEET_PLOTS)

# ----------------------------------------------------------------------------
# Records outside CI: corner crossings and bad inputs
# ----------------------------------------------------------------------------

.PHONY: crossings badinputs

# every bench with a row at the four crossings of the corner list
crossings: netlists layout
	tclsh scripts/crossings.tcl

# bad inputs for 6 us and the recovery after them, at tt, ss_cold and ff_hot
badinputs: netlists layout
	signoff sim $(CONFIG) badinput --corner tt,ss_cold,ff_hot -j 3 --out build/badinputs

# ----------------------------------------------------------------------------
# Tuning logic: testbenches in Icarus, lint, synthesis check and laws
# ----------------------------------------------------------------------------

LOGIC_RTL     := rtl/tune_sync.sv rtl/tune_mclk.sv rtl/tune_ctrl.sv
LOGIC_BENCHES := sweep_tt sweep_ss_hot cases reset

.PHONY: logic logic-lint logic-synth logic-laws

# every part of both testbenches, into build/logic
logic:
	for bench in $(LOGIC_BENCHES); do tclsh meas/logic.tcl $$bench || exit 1; done

logic-lint:
	verilator --lint-only -Wall --top-module tune_ctrl $(LOGIC_RTL)
	verilator --lint-only --timing -Wno-ZERODLY --top-module tune_ctrl_tb $(LOGIC_RTL) tb/tune_ctrl_tb.sv
	verilator --lint-only --timing -Wno-ZERODLY --top-module tune_ctrl_reset_tb $(LOGIC_RTL) tb/tune_ctrl_reset_tb.sv

# generic synthesis, failing on a latch or an undriven net
logic-synth:
	mkdir -p build/logic
	yosys -q -p "read_verilog -sv $(LOGIC_RTL); synth -top tune_ctrl; check -assert; \
	    select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/logic/synth.txt stat"

# master laws for the testbench from the loop bench's master runs
logic-laws: netlists layout
	signoff sim $(CONFIG) loop --corner tt,ss_hot --out build/laws
	tclsh scripts/tune_laws.tcl tt build/laws/spec/loop/tt/command.log \
	    ss_hot build/laws/spec/loop/ss_hot/command.log

# k = fc / f_osc of the loop bench's targets, from its run at tt
.PHONY: loop-k
loop-k: netlists layout
	signoff sim $(CONFIG) loop --corner tt --out build/loop_k
	tclsh scripts/loop_k.tcl build/loop_k/spec/loop/tt/command.log > build/loop_k/loop_k.tab
	mv build/loop_k/loop_k.tab benches/loop_k.tab

# ----------------------------------------------------------------------------
# Netlists of the tuner's analog leaf blocks
# ----------------------------------------------------------------------------

TUNER_CELLS := tune_dac tune_cmp

netlists: $(TUNER_CELLS:%=$(NETLIST)/%.wl.spice)

$(TUNER_CELLS:%=$(NETLIST)/%.spice): $(NETLIST)/%.spice: $(SCHEMATICS) scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

$(TUNER_CELLS:%=$(NETLIST)/%.wl.spice): $(NETLIST)/%.wl.spice: $(NETLIST)/%.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<

# ----------------------------------------------------------------------------
# Master oscillator of the tuning loop, simulated from its schematic
# ----------------------------------------------------------------------------

# gm_cell and its children come from the leaf block's own netlist or
# extraction, so the copies that xschem writes under tune_osc are dropped.
OSC_LEAVES := gm_cell gm_ota cmfb_dda gm_ctrl

netlists: $(NETLIST)/tune_osc.wl.spice

$(NETLIST)/tune_osc.spice: $(SCHEMATICS) scripts/netlist.tcl scripts/leafcut.tcl
	tclsh scripts/netlist.tcl tune_osc
	tclsh scripts/leafcut.tcl $@ $(OSC_LEAVES)

$(NETLIST)/tune_osc.wl.spice: $(NETLIST)/tune_osc.spice scripts/wireload.tcl
	tclsh scripts/wireload.tcl $<
