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

.PHONY: all netlist sim test test-measure test-rtl signoff cmsweep oppoint clean

all: netlist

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
sim: netlist
	SINE_CONVERSIONS=16 signoff sim $(CONFIG) sine --corner tt
	cat $(BUILD)/signoff/adc.sim.sine/spec/sine/tt/codes.txt

# ----------------------------------------------------------- design review ---

# Common-mode loop sign over the output range at the two cold crossings
cmsweep: netlist
	signoff sim $(CONFIG) cmsweep --corner ss_cold
	signoff sim $(CONFIG) cmsweep --corner ff_cold

# Opamp and cmamp tail headroom at ss, 1.4 V, 0 C in both speeds
oppoint: netlist
	signoff sim $(CONFIG) loop --corner ss_cold

# ------------------------------------------------------------------ tests ---

test: test-measure test-rtl

test-measure:
	$(TCLSH) tests/run_measure.tcl

test-rtl: | $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/adc_correct_tb rtl/adc_correct.sv tests/rtl/adc_correct_tb.sv
	vvp -n $(BUILD)/rtl/adc_correct_tb

$(BUILD)/rtl:
	mkdir -p $@

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
