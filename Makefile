# TILVOX build, benches and checks

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
LEAVES   := tilvox_amp1 tilvox_amp2 tilvox_trimdac tilvox_servo tilvox_slicer tilvox_bias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
VVP      := $(BUILD)/tilvox_trim.vvp
# every layout/tilvox_*.tcl draws the cell of its name
LAYOUTS  := $(patsubst layout/%.tcl,%,$(wildcard layout/tilvox_*.tcl))
GDS      := $(LAYOUTS:%=$(BUILD)/layout/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAME    := $(BUILD)/signoff/tilvox.sim.frame/spec/frame/tt

# generated files and the generator of each
GENERATED := cells/tilvox_feedback.spice cells/tilvox_feedback2.spice \
             benches/frame_stimulus.spice benches/servo_stimulus.spice
cells/tilvox_feedback.spice_GEN   := cells/gen_feedback.tcl
cells/tilvox_feedback2.spice_GEN  := cells/gen_feedback.tcl
benches/frame_stimulus.spice_GEN  := scripts/gen_frame_stimulus.tcl
benches/servo_stimulus.spice_GEN  := scripts/gen_servo_stimulus.tcl

.PHONY: all build netlist logic layout pex picture plots generated check-generated unit frame test crossings clean
.DELETE_ON_ERROR:

all: frame

build: netlist logic layout pex check-generated

netlist: $(NETLISTS)

logic: $(VVP)

layout: $(GDS)

# xschem needs its folder under HOME; undo_type memory lets several start at once
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(dir $@)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Each block is drawn by its script from the kit's device generators; the
# lines below the rule name the block scripts that each drawing sources.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 \
	  || { tail -20 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 $(BUILD)/layout/$*.log; exit 1; }

$(BUILD)/layout/tilvox_stage1.gds: layout/amp1.tcl layout/feedback.tcl layout/trimdac.tcl
$(BUILD)/layout/tilvox_stage2.gds: layout/amp1.tcl layout/feedback.tcl

# EXTRACTIONS FOR THE CHAIN BENCHES
# Each drawn block that the chain benches hold is extracted flat by Magic with
# every capacitance, and its parallel transistor fingers are merged (m and
# mult), which makes a chain transient three to four times faster for the
# same circuit; the configurations name these files as the blocks' extractions.
PEX_CELLS := tilvox_stage1 tilvox_stage2 tilvox_servo tilvox_slicer tilvox_bias
PEX       := $(PEX_CELLS:%=$(BUILD)/pex/%.spice)
tilvox_stage1_SCH := cells/tilvox_stage1.spice
tilvox_stage2_SCH := cells/tilvox_stage2.spice
tilvox_servo_SCH  := $(BUILD)/netlist/tilvox_servo.spice
tilvox_slicer_SCH := $(BUILD)/netlist/tilvox_slicer.spice
tilvox_bias_SCH   := $(BUILD)/netlist/tilvox_bias.spice

pex: $(PEX)

.SECONDEXPANSION:
$(BUILD)/pex/%.spice: $(BUILD)/layout/%.gds $$($$*_SCH) layout/extract.tcl scripts/merge_fingers.tcl
	@mkdir -p $(dir $@)
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/pex/$*.log 2>&1 \
	  || { tail -20 $(BUILD)/pex/$*.log; exit 1; }
	@test -s $(BUILD)/pex/$*.flat.spice || { echo "magic wrote no extraction for $*"; tail -20 $(BUILD)/pex/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl $(BUILD)/pex/$*.flat.spice $($*_SCH) $* $@

# The macro reads every block's GDS and writes its LEF beside the build.
$(BUILD)/layout/tilvox_analog.gds: $(filter-out $(BUILD)/layout/tilvox_analog.gds,$(GDS))

# The committed pictures of stage1 and of the macro are made from the built GDS.
picture: doc/stage1_layout.png doc/analog_layout.png

doc/stage1_layout.png: $(BUILD)/layout/tilvox_stage1.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

doc/analog_layout.png: $(BUILD)/layout/tilvox_analog.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@

# The datasheet's plots are drawn from the run folders of the last
# `make test`, and the plot of `make ber` is copied; gnuplot is installed if
# absent.
PLOT_SPEC ?= $(BUILD)/signoff/tilvox/spec
BER_PLOT  ?= $(BUILD)/ber/ber.png

plots:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl $(PLOT_SPEC) $(BER_PLOT) doc

$(VVP): sim/tilvox_trim_cosim.sv rtl/tilvox_trim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Generated sources are committed; make generated writes them anew, and
# check-generated fails where a committed one differs from its generator's.
generated:
	$(foreach file,$(GENERATED),tclsh $($(file)_GEN) $(file) &&) true

check-generated:
	@mkdir -p $(BUILD)/generated
	@status=0; \
	$(foreach file,$(GENERATED),tclsh $($(file)_GEN) $(BUILD)/generated/$(notdir $(file)) || status=1; \
	  cmp -s $(file) $(BUILD)/generated/$(notdir $(file)) || \
	  { echo "$(file) differs from what $($(file)_GEN) writes"; status=1; };) \
	exit $$status

unit:
	tclsh tests/run.tcl

# MAIN JOB
# The frame bench at tt, then the half-bits that the checker decoded.
frame: build
	signoff sim signoff/tilvox.toml frame --corner tt
	@cat $(FRAME)/frame_halfbits.txt

# CI CHECK
# Every configuration in signoff/ is run whole, side by side; SIGNOFF FAIL or
# ERROR fails. Each one's output is printed once all have ended.
test: build unit
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# MODEL
# The Verilog-A chain, loaded by every simulation of signoff/tilvox.toml.
# make ber (outside CI) sweeps frame and bit errors against the EMF with it.
MODEL_OSDI := $(BUILD)/model/tilvox_chain.osdi
.PHONY: model ber
build: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/tilvox_chain.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

ber: build
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/ber.tcl $(BUILD)/ber

# LOGIC BENCHES
# The trim logic's self-checking bench and its reset test, in Icarus.
.PHONY: logic-bench reset-bench

logic-bench:
	tclsh scripts/trim_bench.tcl logic

reset-bench:
	tclsh scripts/trim_bench.tcl reset

# FLOW
# tilvox_trim through the stock OpenROAD flow into build/flow, then its final
# checks; NUM_CORES (default 2) goes to the flow.
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

# CROSSINGS
# Outside CI: each block's short bench and the chain's ac and loop benches at
# the crossings of process, supply, temperature and passives (ss_cold is a
# corner of CI for the chain). signoff sim empties its folder for each run, so
# the chain's runs follow one another.
CROSSINGS      := ss_cold ff_hot_low ss_rclow_cold ss_rclow_hot ff_rchigh_cold ff_rchigh_hot
CROSSING_BLOCK := servo_loop servo_hold slicer_tran trimdac_dc bias_dc
CROSSING_RUNS  := $(foreach bench,$(CROSSING_BLOCK),$(CROSSINGS:%=$(BUILD)/crossings/$(bench)/%/run.log))

crossings: build $(CROSSING_RUNS)
	@for log in $(CROSSING_RUNS); do echo "== $$log"; grep -E '^[a-z_0-9]+ = ' $$log; done
	@for corner in $(filter-out ss_cold,$(CROSSINGS)); do for bench in ac loop; do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner | grep -E "^$$bench |^row"; \
	done; done

$(BUILD)/crossings/%/run.log: netlist
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	sed -e "s|\.\./corners/tt\.spice|$(abspath benches/corners)/$$corner.spice|" \
	    -e "s|\.\./\.\./build/|$(abspath $(BUILD))/|" benches/blocks/$$bench.sp > $(dir $@)$$bench.sp; \
	cp benches/blocks/.spiceinit $(dir $@); \
	cd $(dir $@) && ngspice -b $$bench.sp > run.log 2>&1

clean:
	rm -rf $(BUILD)
