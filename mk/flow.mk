# Logic flow: ORFS run of adc_ctrl and simulation of its routed netlist

FLOW_WORK := build/flow
FLOW_FILES := $(wildcard flow/adc_ctrl/*)
ROUTED_NETLIST := $(FLOW_WORK)/results/ihp-sg13g2/adc_ctrl/base/6_final.v
ROUTED_WORK := build/routed
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: logic-flow logic-routed

# run the flow and print its figures
logic-flow:
	python3 scripts/logic_flow.py

$(ROUTED_NETLIST): $(LOGIC_RTL) $(FLOW_FILES) scripts/logic_flow.py scripts/flow_reports.py
	python3 scripts/logic_flow.py

# Simulate the routed netlist with the kit's cell models. The models carry
# no delays, and Icarus says sorry for their ifnone paths and skips them.
logic-routed: $(ROUTED_NETLIST) $(LOGIC_TB)
	@mkdir -p $(ROUTED_WORK)
	iverilog -g2012 -o $(ROUTED_WORK)/adc_ctrl_tb.vvp $(STDCELL_VERILOG)/sg13g2_udp.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(ROUTED_NETLIST) $(LOGIC_TB) 2> $(ROUTED_WORK)/iverilog.log
	vvp -n $(ROUTED_WORK)/adc_ctrl_tb.vvp | tee $(ROUTED_WORK)/icarus.log
	@if grep -q '^failures = 0$$' $(ROUTED_WORK)/icarus.log && grep -q '^unknown_outputs = 0$$' $(ROUTED_WORK)/icarus.log \
		&& grep -q '^codes_checked = [1-9]' $(ROUTED_WORK)/icarus.log; then \
		echo "logic-routed: the routed netlist passed"; \
	else echo "logic-routed: the routed netlist failed" >&2; exit 1; fi
