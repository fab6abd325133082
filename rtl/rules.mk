# casweep_ctrl build rules

RTL_DIR       := rtl
RTL_BUILD     := build/rtl
RTL_SOURCES   := $(addprefix $(RTL_DIR)/,casweep_ctrl.sv casweep_reset_sync.sv casweep_sync.sv \
                   casweep_cal.sv casweep_position.sv casweep_search.sv \
                   casweep_late_select.sv casweep_capture.sv)
STEPS_SOURCES := $(addprefix $(RTL_DIR)/,casweep_position.sv)
IVERILOG      ?= iverilog

.PHONY: rtl reset-test

# Build the d_cosim images that benches/ctrl.inc and benches/steps_driver.inc load
rtl: $(RTL_BUILD)/casweep_cosim.vvp $(RTL_BUILD)/casweep_steps_cosim.vvp

$(RTL_BUILD)/casweep_cosim.vvp: $(RTL_DIR)/casweep_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s casweep_cosim -o $@ $^

$(RTL_BUILD)/casweep_steps_cosim.vvp: $(RTL_DIR)/casweep_steps_cosim.sv $(STEPS_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s casweep_steps_cosim -o $@ $^

# Run the reset test and the sequence check
reset-test:
	bash tb/reset_test.sh

# Build the calibration bench's variant, which only forces the switch-node path during reset
rtl: $(RTL_BUILD)/casweep_cal_cosim.vvp

$(RTL_BUILD)/casweep_cal_cosim.vvp: benches/cal_cosim.sv $(RTL_DIR)/casweep_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s casweep_cal_cosim -o $@ $^

# Synthesise the logic onto the kit's cells for the power bench's estimate
SYNTH_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
YOSYS         ?= yosys

rtl: $(RTL_BUILD)/casweep_ctrl_gates.v

$(RTL_BUILD)/casweep_ctrl_gates.v: $(RTL_DIR)/synth.tcl $(RTL_SOURCES)
	@mkdir -p $(@D)
	SYNTH_LIBERTY=$(SYNTH_LIBERTY) SYNTH_SOURCES="$(RTL_SOURCES)" SYNTH_NETLIST=$@ \
	  $(YOSYS) -q -l $(RTL_BUILD)/synth.log -c $(RTL_DIR)/synth.tcl
