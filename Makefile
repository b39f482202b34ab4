SIGNOFF ?= signoff
CONFIG := signoff/alnar.toml
BUILD := build
RTL := rtl/alnar_ctrl.sv rtl/alnar_ctrl_cosim.sv

.PHONY: all rtl layout test signoff convert line-benches ed-steps ed-capture logic-delay disturbances overrange lostedge pdmid crossed cpu clean

all: rtl

# LOGIC FOR NGSPICE
rtl: $(BUILD)/rtl/alnar_ctrl.vvp

$(BUILD)/rtl/alnar_ctrl.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s alnar_ctrl_cosim -o $@ $(RTL)

# DRAWN ARRAY, from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/delay_array.gds

$(BUILD)/layout/delay_array.gds: layout/delay_array.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/delay_array.tcl < /dev/null
	test -s $@

# CHECKS
test: rtl
	verilator --lint-only -Wall -Wno-ASCRANGE --top-module alnar_ctrl_cosim $(RTL)
	tclsh tests/all.tcl

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# GENERATED LINE BENCHES (dtc_tdc, array_inl)
line-benches:
	tclsh tools/line_benches.tcl

# GENERATED EXCESS-DELAY STEP BENCH (ed_steps)
ed-steps:
	tclsh tools/ed_steps.tcl

# GENERATED EXCESS-DELAY CAPTURE BENCH (ed_capture)
ed-capture:
	tclsh tools/ed_capture.tcl

# LOGIC DELAYS for the whole-circuit decks' d_cosim model, from the kit's cells
logic-delay:
	tclsh tools/logic_delay.tcl | tee $(BUILD)/logic_delay.txt

# MAIN JOB: the whole circuit waking up and converting at typical
convert: rtl
	$(SIGNOFF) sim $(CONFIG) wakeup --corner typical

# LONG RUNS, recorded in doc/disturbances.md
disturbances: overrange lostedge pdmid

overrange lostedge pdmid: rtl
	$(SIGNOFF) sim benches/disturbances.toml $@ --corner typical,slow_cold,fast_hot -j 3 \
	  --out $(BUILD)/$@ | tee $(BUILD)/$@.txt

# CROSSED CORNERS, recorded in doc/crossed_corners.md
CROSSED_BENCHES := bias_startup vtc_linearity vtc_line pd_window dtc_tdc ed_range ed_steps ed_capture loop_path

crossed: rtl
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) -j 4 --out $(BUILD)/crossed | tee $(BUILD)/crossed.txt

# CPU cost of the whole circuit, from ngspice's own accounting in the wake-up run
cpu: convert
	grep -E 'Transient (analysis time|timepoints|iterations)' \
	  $(BUILD)/signoff/alnar.sim.wakeup/spec/wakeup/typical/run.log | tee $(BUILD)/cpu.txt

clean:
	rm -rf $(BUILD)
