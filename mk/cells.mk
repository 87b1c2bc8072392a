# Leaf cell netlists

CELLS := gf_inv_in gf_inv2 gf_inv gf_nor2 gf_tristate gf_starve gf_mux2 gf_cal_switch gf_cal_sense_in

CELL_DIR := cells
CELL_BUILD_DIR := build/cells
CELL_NETLISTS := $(CELLS:%=$(CELL_BUILD_DIR)/%.spice)
CELLS_MK := $(lastword $(MAKEFILE_LIST))

XSCHEM ?= xschem
XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Write each cell as a real .subckt and stop at symbols from cells/, so
# gf_tristate calls gf_inv without carrying a second copy of its definition.
XSCHEM_TCL = set undo_type memory; set top_is_subckt 1; set xschem_libs {^$(abspath $(CELL_DIR))/}

.PHONY: cells
cells: $(CELL_NETLISTS)

# Rebuild a cell when a symbol it places changes
$(CELL_BUILD_DIR)/gf_tristate.spice: $(CELL_DIR)/gf_inv.sym

# xschem exits 0 after a broken rcfile or a lost symbol, so the log and the
# netlist are checked as well, and the netlist is only moved into place once
# every check has passed.
$(CELL_BUILD_DIR)/%.spice: $(CELL_DIR)/%.sch $(CELL_DIR)/%.sym $(CELLS_MK)
	@echo "netlist $*"
	@rm -f $@ $@.tmp
	@test -f "$(XSCHEM_RC)" || { echo "error: $(XSCHEM_RC) not found, set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	@PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(abspath $(CELL_DIR)) \
	  $(XSCHEM) -n -s -q -x -r --tcl '$(XSCHEM_TCL)' --rcfile $(XSCHEM_RC) \
	    -o $(@D) -N $(@F).tmp $< </dev/null >$(@:.spice=.log) 2>&1 \
	  || { cat $(@:.spice=.log) >&2; echo "error: xschem failed on $<" >&2; rm -f $@.tmp; exit 1; }
	@! grep -Eis 'error|warning|not found|missing' $(@:.spice=.log) $@.tmp >&2 \
	  || { echo "error: xschem reported problems on $<, see $(@:.spice=.log)" >&2; rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt $* ' $@.tmp && grep -qs '^\.ends' $@.tmp \
	  || { echo "error: no .subckt $* in the netlist of $<" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
