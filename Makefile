# glow-follower

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCKS := node delay cm_loop drive
VENV := build/venv
PYTHON ?= $(VENV)/bin/python

.DEFAULT_GOAL := all

include mk/cells.mk
include mk/layout.mk
include mk/kit_rules.mk
include mk/runs.mk
include mk/model.mk
include mk/plots.mk
include mk/logic.mk

.PHONY: all test pytest signoff blocks bench run-times clean

# follow bench at typical
all: cells layout model logic
	signoff sim signoff/follower.toml follow --corner tt --out build/signoff/make_follow

# unit tests, the kit rules, then every sign-off configuration whole
test: pytest kit-rules signoff

pytest: $(VENV)/.installed
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# venv with the test extras, made on first use
$(VENV)/.installed: pyproject.toml
	@echo "installing the Python packages into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test,plots]'
	@touch $@

# Every configuration reads the drawn buffer's GDS and LVS schematic from build/.
# The runs go side by side, so that the cores left idle by the short ones and
# by the faults phase are used.
signoff: cells layout model logic
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	mk/signoff_all.sh $(CONFIGS)

# block design point at one corner
blocks: cells layout model logic
	signoff sim signoff/follower.toml $(BLOCKS) --corner $(CORNER) --out build/signoff/blocks_$(CORNER)

# one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
bench: cells layout model logic
	signoff sim signoff/follower.toml $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)_$(CORNER)

# time of each bench run of a sign-off run, for example make run-times RUN=build/signoff/follower
RUN ?= build/signoff/follower
run-times:
	python3 benches/extra/run_times.py $(RUN)

clean:
	rm -rf build
