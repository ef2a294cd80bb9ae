# LOGIC
LOGIC_BUILD := build/logic
LOGIC_SOURCES := rtl/cosim/loop_logic.sv rtl/tracking_integrator.sv
CONTROL_SOURCES := rtl/wenlix_control.sv rtl/startup_sequencer.sv rtl/band_search.sv \
  rtl/tracking_integrator.sv rtl/lock_detector.sv rtl/register_block.sv \
  rtl/gray_counter.sv rtl/gray_synchroniser.sv
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: logic logic-tb logic-lint logic-synth logic-control-tb logic-sweep logic-reset logic-checks

logic: $(LOGIC_BUILD)/loop_logic.vvp

# loop_logic.sv comes first so that its timescale covers the integrator.
$(LOGIC_BUILD)/loop_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -s loop_logic -o $@ $(LOGIC_SOURCES)

logic-tb: tests/cases/tracking_integrator_tb.sv rtl/tracking_integrator.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(LOGIC_BUILD)/tracking_integrator_tb.vvp $^
	vvp -n $(LOGIC_BUILD)/tracking_integrator_tb.vvp

# The only waiver is in the source, beside the reserved register bits.
logic-lint: $(CONTROL_SOURCES)
	verilator --lint-only -Wall --top-module wenlix_control $(CONTROL_SOURCES)

# ABC prints "Warning: The network is combinational" from its scorr step for every design,
# because Yosys hands it the logic between the flops. It is not a Yosys warning, so only
# Yosys's own "Warning:" lines fail the target.
logic-synth: $(CONTROL_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	yosys -l $(LOGIC_BUILD)/yosys.log -q -p "read_slang $(CONTROL_SOURCES); synth -top wenlix_control; stat"
	@grep -q "Build succeeded: 0 errors, 0 warnings" $(LOGIC_BUILD)/yosys.log
	@! grep -E "^Warning" $(LOGIC_BUILD)/yosys.log
	@! grep -F '$$_DLATCH' $(LOGIC_BUILD)/yosys.log

logic-control-tb: tests/cases/wenlix_control_tb.sv $(CONTROL_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(LOGIC_BUILD)/wenlix_control_tb.vvp $^
	vvp -n $(LOGIC_BUILD)/wenlix_control_tb.vvp

# Lock over N and ring speed, and beat searches started far off
logic-sweep: tests/cases/wenlix_control_tb.sv $(CONTROL_SOURCES)
	mkdir -p $(LOGIC_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(LOGIC_BUILD)/wenlix_control_tb.vvp $^
	vvp -n $(LOGIC_BUILD)/wenlix_control_tb.vvp +sweep

logic-reset:
	$(PYTHON) benches/logic_reset.py

logic-checks: logic-lint logic-synth logic-tb logic-control-tb logic-reset
