# Conversion control: testbenches, d_cosim build, synthesis and cell netlist

LOGIC_RTL := rtl/adc_ctrl.sv
LOGIC_TB := tb/adc_ctrl_tb.sv
LOGIC_WORK := build/logic
LOGIC_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PWL_LEVEL ?= 2630.5

.PHONY: logic-tb logic-tb-icarus logic-tb-verilator logic-lint logic-pwl cosim synth logic-spice logic-test

logic-tb: logic-tb-icarus logic-tb-verilator

# run the testbench in Icarus
logic-tb-icarus: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -o $(LOGIC_WORK)/adc_ctrl_tb.vvp $(LOGIC_RTL) $(LOGIC_TB)
	vvp -n $(LOGIC_WORK)/adc_ctrl_tb.vvp | tee $(LOGIC_WORK)/icarus.log
	@grep -q '^failures = 0$$' $(LOGIC_WORK)/icarus.log && grep -q '^unknown_outputs = 0$$' $(LOGIC_WORK)/icarus.log

# run the testbench in Verilator
logic-tb-verilator: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(LOGIC_WORK)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -j 1 --top-module adc_ctrl_tb \
		-Mdir $(LOGIC_WORK)/verilator $(LOGIC_RTL) $(LOGIC_TB) > $(LOGIC_WORK)/verilator_build.log
	$(LOGIC_WORK)/verilator/Vadc_ctrl_tb | tee $(LOGIC_WORK)/verilator.log
	@grep -q '^failures = 0$$' $(LOGIC_WORK)/verilator.log

logic-lint:
	verilator --lint-only -Wall $(LOGIC_RTL)

# write the decisions of one behavioural conversion
logic-pwl: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(LOGIC_WORK)
	iverilog -g2012 -o $(LOGIC_WORK)/adc_ctrl_tb.vvp $(LOGIC_RTL) $(LOGIC_TB)
	vvp -n $(LOGIC_WORK)/adc_ctrl_tb.vvp +pwl=tests/cases/logic_dec_$(basename $(LOGIC_PWL_LEVEL)).txt \
		+level=$(LOGIC_PWL_LEVEL)

# d_cosim image. The Icarus shim keeps one 32-bit word for each port, so
# adc_ctrl is loaded with its own ports (none wider than 17 bits) and not
# through a wrapper with one wide vector.
build/cosim/adc_ctrl.vvp: $(LOGIC_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

cosim: build/cosim/adc_ctrl.vvp

# synthesis onto sg13g2_stdcell
build/synth/adc_ctrl.v: $(LOGIC_RTL) scripts/logic_synth.tcl
	@mkdir -p build/synth
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) yosys -q -l build/synth/yosys.log -c scripts/logic_synth.tcl

synth: build/synth/adc_ctrl.v

# cell netlist for ngspice
build/synth/adc_ctrl.spice: build/synth/adc_ctrl.v scripts/logic_spice.py
	python3 scripts/logic_spice.py build/synth/adc_ctrl.json $(LOGIC_CELLS) $@

# decision waveform for the power deck
build/logic/logic_dec.inc: tests/cases/logic_dec_2630.txt scripts/logic_pwl.py
	@mkdir -p build/logic
	python3 scripts/logic_pwl.py $< $@

logic-spice: build/synth/adc_ctrl.spice build/logic/logic_dec.inc

logic-test:
	python3 -m pytest -q tests/test_logic_spice.py tests/test_logic_pwl.py tests/test_logic_power.py
