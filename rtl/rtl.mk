# surf_ctrl tests in Icarus, lint in Verilator and synthesis in Yosys

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/surf_ctrl.sv
IVERILOG_FLAGS := -g2012 -Wall

.PHONY: rtl-test rtl-reset rtl-bench rtl-lint rtl-synth

rtl-test: rtl-reset rtl-bench rtl-lint rtl-synth $(RTL_BUILD)/cosim.vvp

$(RTL_BUILD):
	mkdir -p $@

# Reset test
$(RTL_BUILD)/reset.vvp: $(RTL_SOURCES) tests/rtl/surf_ctrl_reset_tb.sv | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $@ $^

rtl-reset: $(RTL_BUILD)/reset.vvp
	vvp -n $<

# Behavioural detector bench for the line's 24-unit cells, and for 16-unit cells to check the equal-load hops
$(RTL_BUILD)/bench16.vvp: $(RTL_SOURCES) tests/rtl/surf_ctrl_tb.sv | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -Psurf_ctrl_tb.CELL_UNITS=16 -o $@ $^

$(RTL_BUILD)/bench24.vvp: $(RTL_SOURCES) tests/rtl/surf_ctrl_tb.sv | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -Psurf_ctrl_tb.CELL_UNITS=24 -o $@ $^

rtl-bench: $(RTL_BUILD)/bench16.vvp $(RTL_BUILD)/bench24.vvp
	vvp -n $(RTL_BUILD)/bench24.vvp
	vvp -n $(RTL_BUILD)/bench16.vvp

# Co-simulation wrapper of the trim bench, compiled only
$(RTL_BUILD)/cosim.vvp: $(RTL_SOURCES) tests/rtl/surf_ctrl_cosim.sv | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $@ $^

# Verilator lint, as the model builds the same source
rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall $(RTL_SOURCES)
	verilator --lint-only -Wall -GCELL_UNITS=16 $(RTL_SOURCES)
	@echo "surf_ctrl passed Verilator lint"

# Synthesis must leave no latch
rtl-synth: $(RTL_SOURCES) | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top surf_ctrl; \
	  select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@echo "surf_ctrl synthesised with no latch, $$(grep -m1 -Eo '[0-9]+ +cells' $(RTL_BUILD)/synth_stat.txt)"
