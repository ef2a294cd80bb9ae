# LOGIC
LOGIC_BUILD := build/logic
LOGIC_SOURCES := rtl/cosim/loop_logic.sv rtl/tracking_integrator.sv
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: logic logic-tb

logic: $(LOGIC_BUILD)/loop_logic.vvp

# loop_logic.sv comes first so that its timescale covers the integrator.
$(LOGIC_BUILD)/loop_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s loop_logic -o $@ $(LOGIC_SOURCES)

logic-tb: tests/cases/tracking_integrator_tb.sv rtl/tracking_integrator.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(LOGIC_BUILD)/tracking_integrator_tb.vvp $^
	vvp -n $(LOGIC_BUILD)/tracking_integrator_tb.vvp
