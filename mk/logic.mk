# Calibration logic for Icarus and d_cosim

LOGIC_DIR := build/logic
LOGIC_VVP := $(LOGIC_DIR)/gf_cal.vvp
LOGIC_RTL := rtl/gf_cal.sv

.PHONY: logic logic-synth

logic: $(LOGIC_VVP)

# d_cosim loads the compiled image through $ROOT, so it is built with gf_cal
# as its only top module.
$(LOGIC_VVP): $(LOGIC_RTL)
	@command -v iverilog >/dev/null || { echo "error: iverilog not found" >&2; exit 1; }
	@echo "compile gf_cal"
	@mkdir -p $(@D)
	iverilog -g2012 -s gf_cal -o $@.tmp $<
	@mv $@.tmp $@

# generic synthesis, for the cell count and a check for inferred latches
logic-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $<; synth -top gf_cal" >/dev/null
	@grep -E '^ +[0-9]+ +(cells|\$$_)' $(LOGIC_DIR)/synth.log
