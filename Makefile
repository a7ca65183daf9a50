# -----------------------------------------------------------------------------
# Makefile : build, simulate and test the potlowrail converter
# -----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := opamp cmamp gnd1_buffer mdac comparator stage_logic flash clockgen bias
NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
TCLSH    ?= tclsh
CONFIG   := signoff/adc.toml

.PHONY: all netlist sim test test-measure test-rtl signoff cmsweep settling dynamic dynamic-fast dynamic-slow oppoint mismatch crossings linearity clean

all: netlist layout

# --------------------------------------------------------------- netlists ---

netlist: $(NETLISTS)

# One cell at a time with undo in memory: parallel xschem starts can drop netlists.
$(BUILD)/cells/%.spice: cells/%.sch | $(BUILD)/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(abspath $(BUILD)/cells) $< >$(BUILD)/cells/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/cells/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

$(BUILD)/cells:
	mkdir -p $@

# ------------------------------------------------------------- simulation ---

# Short sine at typical for a first look: 16 conversions, codes against the
# input held on stage one's Cs
sim: netlist layout
	SINE_CONVERSIONS=16 signoff sim $(CONFIG) sine --corner tt
	cat $(BUILD)/signoff/adc.sim.sine/spec/sine/tt/codes.txt

# ----------------------------------------------------------- design review ---

# Common-mode loop sign over the output range at the two cold crossings
cmsweep: netlist layout
	signoff sim $(CONFIG) cmsweep --corner ss_cold
	signoff sim $(CONFIG) cmsweep --corner ff_cold

# Residue at the mode's clock and at a four times slower clock, full bias;
# the change is the settling error.  make -j3 settling runs the corners side by side
SETTLING_CORNERS := ss_hot ss_cold ff_cold

settling: $(SETTLING_CORNERS:%=settling-%)
	$(TCLSH) measure/settling.tcl $(BUILD)/settling $(SETTLING_CORNERS)

# A missed residue row still leaves its figures, so only a void run stops the table
settling-%: netlist layout
	-signoff sim $(CONFIG) residue --corner $* --out $(BUILD)/settling/fast.$*
	-signoff sim $(CONFIG) residue --corner $* --at clock_period=500n --out $(BUILD)/settling/slow.$*

# Memory and compression of stages one and two from the model's stage-one
# transient at 8 MS/s and with a 500 ns clock, full bias; the change is the
# dynamic error.  make -j2 dynamic runs both clocks side by side
DYNAMIC_CORNER ?= ss_hot
DYNAMIC_OUT    := $(BUILD)/dynamic/$(DYNAMIC_CORNER)

dynamic: dynamic-fast dynamic-slow
	$(TCLSH) measure/dynamic.tcl $(DYNAMIC_OUT)

dynamic-fast: netlist layout
	signoff sim $(CONFIG) dynamic --corner $(DYNAMIC_CORNER) --out $(DYNAMIC_OUT)/fast

dynamic-slow: netlist layout
	signoff sim $(CONFIG) dynamic --corner $(DYNAMIC_CORNER) --at clock_period=500n --out $(DYNAMIC_OUT)/slow

# Opamp and cmamp tail headroom at ss, 1.4 V, 0 C in both speeds
oppoint: netlist layout
	signoff sim $(CONFIG) loop --corner ss_cold

# Residue and decision thresholds on eight fixed mismatch seeds at typical
mismatch: netlist layout
	signoff sim $(CONFIG) residue --corner tt --samples 8 --at narrow=0 --out $(BUILD)/mismatch/residue
	signoff sim $(CONFIG) threshold --corner tt --samples 8 --out $(BUILD)/mismatch/threshold

# Shortest bench of every block at the crossings of the specification's
# ranges, which the sign-off corners do not reach
CROSSINGS        := x_ss_cold x_ff_hot_low x_ss_rc_low x_ff_rc_high
CROSSING_BENCHES := residue loop noise threshold cmsweep startup

crossings: $(CROSSINGS:%=crossing-%)

# One corner's benches in turn; make -j4 crossings runs the corners side by side.
# A missed row fails the corner only after its other benches have run.
crossing-%: netlist layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/adc.toml $$bench --corner $* \
	        --out $(BUILD)/crossings/$$bench.$* || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- linearity ---

# Histogram DNL and INL of the model, 65536 conversions of a ramp, on the
# parameters of a model bench run at typical; the per-code table goes to
# build/linearity/linearity.txt
linearity: netlist layout
	signoff sim -j 2 $(CONFIG) model --corner tt --samples 0 --out $(BUILD)/linearity
	$(TCLSH) model/linearity.tcl $(BUILD)/linearity

# ------------------------------------------------------------------ plots ---

# Datasheet plots, drawn by gnuplot from recorded runs, and the datasheet's
# table of every row at every corner: RUN is a run of signoff/adc.toml, and
# the model spectra come from mismatch sample 2 of a model bench run at
# typical, which holds both speeds.  Sample 1 is a draw on which a stage
# fails in narrow mode (doc/failures.rst, item 28): its missed rows do not
# stop the plots, and a void run leaves no spectrum for gnuplot to read.
RUN        ?= $(BUILD)/signoff/adc
RUN_COMMIT ?= $(shell git -C $(RUN)/../../.. rev-parse --short HEAD)
MODEL_RUN  := $(BUILD)/plots/model

.PHONY: plots

plots: linearity layout-png
	@mkdir -p $(BUILD)/plots
	gnuplot -e "typical='$(RUN)/spec/sine/tt/codes.txt'; slow='$(RUN)/spec/sine/ss_hot/codes.txt'; output='doc/sine_codes.png'" doc/plot/sine_codes.gp
	$(TCLSH) doc/plot/noise_data.tcl $(RUN)/spec/noise/tt_narrow_0_temp_85/noise_ranking.txt $(LAYOUT)/stage_core.spice 12 >$(BUILD)/plots/noise.dat
	gnuplot -e "data='$(BUILD)/plots/noise.dat'; output='doc/noise.png'" doc/plot/noise.gp
	-signoff sim -j 1 $(CONFIG) model --corner tt --samples 2 --out $(MODEL_RUN)
	gnuplot -e "fast='$(MODEL_RUN)/spec/model/tt_sample_2/spectrum_fast.txt'; narrow='$(MODEL_RUN)/spec/model/tt_sample_2/spectrum_narrow.txt'; output='doc/model_spectrum.png'" doc/plot/spectrum.gp
	gnuplot -e "data='$(BUILD)/linearity/linearity.txt'; output='doc/linearity.png'" doc/plot/linearity.gp
	$(TCLSH) doc/plot/characteristics.tcl $(RUN) $(RUN_COMMIT) doc/characteristics.rst

# ----------------------------------------------------------------- layout ---

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := $(BUILD)/layout
LEAVES     := mdac opamp cmamp gnd1_buffer
PYTHON_EXE ?= python3

.PHONY: layout layout-png layout-check layout-ratio

layout: $(LAYOUT)/stage_core.gds $(LAYOUT)/stage_core.spice

# Magic in batch; the script reads the leaf sizes from build/cells and writes
# stage_core.gds and stage_core.mag into build/layout
$(LAYOUT)/stage_core.gds: layout/stage_core.tcl $(LEAVES:%=$(BUILD)/cells/%.spice) | $(LAYOUT)
	rm -f $@
	STAGE_CORE_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage_core.tcl \
	    >$(LAYOUT)/stage_core.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(LAYOUT)/stage_core.log; echo "magic wrote no $@"; exit 1; }
	@grep 'stage_core bbox' $(LAYOUT)/stage_core.log

# Capacitance extraction, then each row of parallel fingers as one device
# with mult = m = N: the benches run the converter about a third faster
# than on one instance per finger, with the same nets and junctions.
$(LAYOUT)/stage_core.spice: $(LAYOUT)/stage_core.gds layout/extract.tcl layout/merge.tcl
	rm -f $@ $(LAYOUT)/stage_core_flat.spice
	STAGE_CORE_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl \
	    >$(LAYOUT)/extract.log 2>&1 </dev/null
	@grep -q 'extract: done' $(LAYOUT)/extract.log || { tail -20 $(LAYOUT)/extract.log; echo "magic extracted no stage_core"; exit 1; }
	$(TCLSH) layout/merge.tcl $(LAYOUT)/stage_core_flat.spice $@

layout-check: layout
	signoff run signoff/stage_core.toml --only drc,lvs

# Cs/Cf and (C - 3/4 C)/Cs per side from the extracted netlist
layout-ratio: layout
	signoff extract signoff/stage_core.toml stage_core
	$(TCLSH) measure/ratio_post.tcl build/extracted/stage_core.spice

layout-png: doc/stage_core.png

doc/stage_core.png: $(LAYOUT)/stage_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 900

$(LAYOUT):
	mkdir -p $@

# ------------------------------------------------------------------- power ---

.PHONY: power-blocks

# Supply power of each block at typical in both speeds
power-blocks: netlist layout
	signoff sim $(CONFIG) power_blocks --corner tt --at narrow=0,1 --out $(BUILD)/power_blocks

# ------------------------------------------------------------------ logic ---

.PHONY: logic

# Logic bench, reset test and OpenROAD flow of adc_correct, one run each
logic:
	signoff sim $(CONFIG) logic --corner tt --out $(BUILD)/logic/bench
	signoff sim $(CONFIG) reset --corner tt --out $(BUILD)/logic/reset
	signoff sim $(CONFIG) flow --corner tt --out $(BUILD)/logic/flow

# ------------------------------------------------------------------ tests ---

test: test-measure test-rtl

test-measure:
	$(TCLSH) tests/run_measure.tcl

test-rtl: | $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/adc_correct_tb rtl/adc_correct.sv tests/rtl/adc_correct_tb.sv
	vvp -n $(BUILD)/rtl/adc_correct_tb

$(BUILD)/rtl:
	mkdir -p $@

signoff: netlist layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
