# Layout of gf_buffer and its LVS schematic

LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/gf_buffer.gds
LVS_SPICE := build/lvs/gf_buffer.spice
LAYOUT_PNG := doc/layout.png
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# The drawn buffer has no estimated wire loads, so its LVS schematic drops them.
LVS_LEVELS := spice/gf_buffer.spice spice/gf_sum_network.spice spice/gf_chain.spice \
  spice/gf_output_stage.spice spice/gf_cm_extractor.spice spice/gf_trim_delay.spice

.PHONY: layout lvs-schematic layout-plot

layout: $(LAYOUT_GDS) $(LVS_SPICE)

# Magic exits 0 after a Tcl error, so the script runs under catch and the GDS
# is only moved into place once the implant step has passed.
$(LAYOUT_GDS): layout/gf_buffer.tcl layout/rhigh_layers.py
	@echo "draw gf_buffer"
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/gf_buffer_magic.gds
	@echo 'if {[catch {source $(abspath layout/gf_buffer.tcl)} message]} { puts "error: $$message"; puts $$::errorInfo; exit 1 }' > $(@D)/run.tcl
	@cd $(@D) && GF_GDS=gf_buffer_magic.gds magic -dnull -noconsole -rcfile $(MAGIC_RC) run.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log >&2; echo "error: magic failed, see $(@D)/magic.log" >&2; exit 1; }
	@grep -E '^(row|block|area)' $(@D)/magic.log
	@test -s $(@D)/gf_buffer_magic.gds || { tail -20 $(@D)/magic.log >&2; echo "error: magic wrote no GDS" >&2; exit 1; }
	@$(PYTHON_EXE) layout/rhigh_layers.py $(@D)/gf_buffer_magic.gds $(@D)/gf_buffer_tmp.gds
	@mv $(@D)/gf_buffer_tmp.gds $@

lvs-schematic: $(LVS_SPICE)

$(LVS_SPICE): $(LVS_LEVELS) $(CELL_NETLISTS)
	@echo "lvs schematic gf_buffer"
	@mkdir -p $(@D)
	@{ echo "* gf_buffer for LVS, without the estimated wire loads"; \
	  for file in $(LVS_LEVELS) $(CELL_NETLISTS); do echo; grep -v -i '^cw' $$file; done; } > $@.tmp
	@mv $@.tmp $@

layout-plot: $(LAYOUT_PNG)

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
