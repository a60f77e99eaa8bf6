# Logic: lint, synthesis check, reset test and bench

RTL_SOURCES := rtl/lastrack_pkg.sv rtl/reset_synchronizer.sv rtl/sync_bits.sv rtl/sync_bus.sv \
	rtl/prbs_generator.sv rtl/prbs_checker.sv rtl/tx_gearbox.sv rtl/rx_gearbox.sv rtl/rx_fifo.sv \
	rtl/rx_deframer.sv rtl/decision_counter.sv rtl/offset_calibration.sv rtl/timing_loop.sv \
	rtl/level_adapt.sv rtl/pi_decoder.sv rtl/bringup_sequencer.sv rtl/idle_control.sv \
	rtl/register_block.sv rtl/lastrack_logic.sv
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: logic-lint logic-synth logic-reset logic

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module lastrack_logic $(RTL_SOURCES)

logic-synth:
	@mkdir -p $(BUILD)/logic
	TMPDIR=/tmp python3 tests/logic/synth_check.py --out $(BUILD)/logic $(RTL_SOURCES)

$(BUILD)/logic/reset_tb.vvp: tests/logic/reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s reset_tb $(RTL_SOURCES) tests/logic/reset_tb.sv

logic-reset: $(BUILD)/logic/reset_tb.vvp
	$(VVP) -n $<

logic:
	python3 benches/logic.py

# Logic bench cases around the link model; MODEL_INCLUDES and MODEL_LIBRARIES come from mk/model.mk
$(BUILD)/bin/logic_bench: benches/logic/logic_bench.cpp benches/logic/bench.hpp $(BUILD)/lib/liblastrack_link.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Ibenches/logic -o $@ benches/logic/logic_bench.cpp $(MODEL_LIBRARIES)
