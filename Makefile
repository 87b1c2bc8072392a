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

.PHONY: all test pytest signoff blocks bench run-times clean

# follow bench at typical
all: cells layout model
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

# Both configurations read the drawn buffer's GDS and LVS schematic from build/.
signoff: cells layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - start )) s of wall time"; \
		echo "CPU time of this shell and of its children so far (user, system):"; \
		times; \
	done

# block design point at one corner
blocks: cells layout model
	signoff sim signoff/follower.toml $(BLOCKS) --corner $(CORNER) --out build/signoff/blocks_$(CORNER)

# one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
bench: cells layout model
	signoff sim signoff/follower.toml $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)_$(CORNER)

# time of each bench run of a sign-off run, for example make run-times RUN=build/signoff/follower
RUN ?= build/signoff/follower
run-times:
	python3 benches/extra/run_times.py $(RUN)

clean:
	rm -rf build
