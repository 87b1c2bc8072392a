# Kit rules LU.b and wide-line spacing on the drawn buffer

KIT_RULES_DIR := build/kit_rules
KIT_RULES_REPORT := $(KIT_RULES_DIR)/report.txt

.PHONY: kit-rules

# The target is phony, so the check runs on every call and never passes on
# an old report.
kit-rules: $(LAYOUT_GDS) $(VENV)/.installed
	@mkdir -p $(KIT_RULES_DIR)
	$(VENV)/bin/python layout/kit_rules.py $(LAYOUT_GDS) --top gf_buffer --report $(KIT_RULES_REPORT)
