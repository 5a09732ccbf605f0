IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl
RTL_FLAGS := -g2012 -Wall
RTL_SOURCES := rtl/bramp_ctrl.sv
BENCH_MODES := function calibration ramp power comp gain fine comp_row

.PHONY: rtl rtl-test

rtl: $(BENCH_MODES:%=$(RTL_BUILD)/%.vvp) $(RTL_BUILD)/tb_bramp_ctrl.vvp

# ngspice lowercases d_cosim's sim_args, so the images keep lowercase names
$(RTL_BUILD)/%.vvp: $(RTL_SOURCES) benches/sequencer.sv | $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -DBENCH_$(shell echo $* | tr a-z A-Z) -s bramp_bench_top -o $@ $^

$(RTL_BUILD)/tb_bramp_ctrl.vvp: $(RTL_SOURCES) rtl/tb_bramp_ctrl.sv | $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s tb_bramp_ctrl -o $@ $^

rtl-test: $(RTL_BUILD)/tb_bramp_ctrl.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/tb_bramp_ctrl.log
	grep -qx 'failures = 0' $(RTL_BUILD)/tb_bramp_ctrl.log
	grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/tb_bramp_ctrl.log

$(RTL_BUILD):
	mkdir -p $@
