# Loop logic: RTL test and the vvp that ngspice d_cosim loads

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/loop_filter.sv
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: logic logic-test

logic: $(LOGIC_BUILD)/loop_cosim.vvp $(LOGIC_BUILD)/loop_filter_tb.vvp

$(LOGIC_BUILD)/loop_cosim.vvp: benches/cosim/loop_cosim.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s loop_cosim -o $@ $(LOGIC_RTL) benches/cosim/loop_cosim.sv

$(LOGIC_BUILD)/loop_filter_tb.vvp: tests/rtl/loop_filter_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s loop_filter_tb -o $@ $(LOGIC_RTL) tests/rtl/loop_filter_tb.sv

logic-test: $(LOGIC_BUILD)/loop_filter_tb.vvp
	vvp -n $<
