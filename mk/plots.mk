# Datasheet curves

RUN ?= build/signoff/follower
MISMATCH ?= build/signoff/mismatch
PLOTS ?= loop startup offset thd
OFFSET_SAMPLES ?= 300
PLOT_DIR := doc/plots

.PHONY: plots

# The script reads every run before it draws, so a missing figure leaves the old PNGs in place.
plots: $(VENV)/.installed $(LAYOUT_PNG)
	PYTHONPATH=python $(PYTHON) benches/extra/plots.py --run $(RUN) --mismatch $(MISMATCH) --samples $(OFFSET_SAMPLES) --output $(PLOT_DIR) $(PLOTS)
