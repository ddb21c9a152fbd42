# Loop logic: the vvp images that ngspice d_cosim loads, and the Icarus testbenches

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/registers.sv rtl/phase_sampler.sv rtl/frequency_counter.sv rtl/divider.sv \
             rtl/band_search.sv rtl/gain_cal.sv rtl/lms_cal.sv rtl/loop_filter.sv \
             rtl/lock_detect.sv rtl/sequencer.sv rtl/hull_chime_logic.sv
LOGIC_COSIM := benches/cosim/hull_chime_cosim.sv benches/cosim/loop_cosim.sv
LOGIC_PLANT := tests/rtl/dco_plant.sv
IVERILOG_FLAGS := -g2012 -Wall
COSIM_SETTINGS := -DLOGIC_PRESET_BAND=17 -DLOGIC_PRESET_FINE=170

LOGIC_IMAGES := $(LOGIC_BUILD)/loop_cosim.vvp $(LOGIC_BUILD)/hull_chime_cosim.vvp

.PHONY: logic logic-test logic-synth

logic: $(LOGIC_IMAGES)

$(LOGIC_BUILD)/loop_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s loop_cosim -o $@ $(LOGIC_RTL) $(LOGIC_COSIM)

$(LOGIC_BUILD)/hull_chime_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s hull_chime_cosim -o $@ $(LOGIC_RTL) $(LOGIC_COSIM)

# testbenches, each a top of its own
$(LOGIC_BUILD)/%_tb.vvp: tests/rtl/%_tb.sv $(LOGIC_RTL) $(LOGIC_PLANT) $(LOGIC_COSIM)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) $(COSIM_SETTINGS) -s $*_tb -o $@ $(LOGIC_RTL) $(LOGIC_COSIM) \
		$(LOGIC_PLANT) $<

logic-test: $(LOGIC_BUILD)/hull_chime_logic_tb.vvp $(LOGIC_BUILD)/cosim_tb.vvp
	for image in $^; do vvp -n $$image || exit 1; done

# read back through Yosys and generic synthesis, with no latch allowed
logic-synth:
	yosys -q -p "read_slang $(LOGIC_RTL) --top hull_chime_logic; synth -top hull_chime_logic; \
		select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"
