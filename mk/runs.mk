# Long runs outside CI

comma := ,

JOBS ?= 4
RUNS_DIR := build/signoff

# Each target writes the command into its log ahead of the output of signoff sim, and its
# summary script reads both back. signoff sim exits 1 on any missed row, so its status is
# left to the summary, which fails on every run that printed no figure.
define run_logged
	@mkdir -p $(RUNS_DIR)
	@echo "command: $(1)" > $(2)
	$(1) 2>&1 | tee -a $(2)
endef

.PHONY: mismatch startup-ramps crossings linearity calibration calibration-rows

# offset under fixed-seed mismatch at tt
SAMPLES ?= 300
MISMATCH_RUN = signoff sim signoff/follower.toml offset --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(RUNS_DIR)/mismatch
MISMATCH_DOC ?= doc/mismatch.md

mismatch: cells layout model
	$(call run_logged,$(MISMATCH_RUN),$(RUNS_DIR)/mismatch.log)
	python3 benches/extra/offset_summary.py $(RUNS_DIR)/mismatch --samples $(SAMPLES) --output $(MISMATCH_DOC)

# start-up after 1 us, 10 us and 1 ms supply ramps at slow_cold
STARTUP_RUN = signoff sim signoff/extra/ramps.toml startup_1us follow startup_1ms --corner slow_cold -j $(JOBS) --out $(RUNS_DIR)/startup_ramps
STARTUP_DOC ?= doc/startup.md

startup-ramps: cells layout model
	$(call run_logged,$(STARTUP_RUN),$(RUNS_DIR)/startup_ramps.log)
	python3 benches/extra/startup_summary.py $(RUNS_DIR)/startup_ramps --corner slow_cold --output $(STARTUP_DOC)

# loop and block benches at the crossings of the ranges
CROSSINGS_CONFIG := signoff/extra/crossings.toml
CROSSINGS = $(shell python3 benches/extra/crossings_summary.py --list-corners $(CROSSINGS_CONFIG))
CROSSING_BENCHES ?= follow loop loop_unloaded $(BLOCKS)
CROSSINGS_RUN = signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(RUNS_DIR)/crossings
CROSSINGS_DOC ?= doc/crossings.md

crossings: cells layout model
	@test -n "$(CROSSINGS)" || { echo "no crossing corner in $(CROSSINGS_CONFIG)" >&2; exit 1; }
	$(call run_logged,$(CROSSINGS_RUN),$(RUNS_DIR)/crossings.log)
	python3 benches/extra/crossings_summary.py $(RUNS_DIR)/crossings --config $(CROSSINGS_CONFIG) --output $(CROSSINGS_DOC)

# THD of the averaged model against amplitude and frequency at each corner
LINEARITY_CORNERS ?= tt,slow_cold,fast_hot
LINEARITY_RUN = signoff sim signoff/extra/linearity.toml linearity --corner $(LINEARITY_CORNERS) -j $(JOBS) --out $(RUNS_DIR)/linearity
LINEARITY_DOC ?= doc/linearity.md

linearity: cells layout model
	$(call run_logged,$(LINEARITY_RUN),$(RUNS_DIR)/linearity.log)
	python3 benches/extra/linearity_summary.py $(RUNS_DIR)/linearity --corners $(subst $(comma), ,$(LINEARITY_CORNERS)) --output $(LINEARITY_DOC)

# the whole calibration on transistors at tt, with mismatch
CAL_SAMPLES ?= 3
CALIBRATION_RUN = signoff sim signoff/extra/calibration.toml calibrate --corner tt --samples $(CAL_SAMPLES) -j $(JOBS) --out $(RUNS_DIR)/calibration

calibration: cells layout model logic
	$(call run_logged,$(CALIBRATION_RUN),$(RUNS_DIR)/calibration.log)
	@for sample in $$(seq 1 $(CAL_SAMPLES)); do \
		grep -q '^residual_mv = ' $(RUNS_DIR)/calibration/spec/calibrate/tt_sample_$$sample/post.log 2>/dev/null || \
			{ echo "calibration: sample $$sample printed no residual" >&2; exit 1; }; \
	done

# trim transfer, ripple at the code ends and one decision from a loaded code, at every corner
# signoff sim exits 1 on a missed row, so the target fails then too, after its table is printed.
CAL_ROWS_RUN = signoff sim signoff/extra/calibration.toml trim ripple_trim decision -j $(JOBS) --out $(RUNS_DIR)/calibration_rows

calibration-rows: cells layout model logic
	@mkdir -p $(RUNS_DIR)
	@echo "command: $(CAL_ROWS_RUN)" > $(RUNS_DIR)/calibration_rows.log
	@{ $(CAL_ROWS_RUN); echo $$? > $(RUNS_DIR)/calibration_rows.status; } 2>&1 | tee -a $(RUNS_DIR)/calibration_rows.log
	@exit $$(cat $(RUNS_DIR)/calibration_rows.status)
