# glow-follower

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCKS := node delay cm_loop drive
PYTHON ?= python3

include mk/cells.mk

.PHONY: all test pytest signoff blocks bench clean

# follow bench at typical
all: cells
	signoff sim signoff/follower.toml follow --corner tt --out build/signoff/make_follow

# unit tests, then every sign-off configuration whole
test: pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: cells
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# block design point at one corner
blocks: cells
	signoff sim signoff/follower.toml $(BLOCKS) --corner $(CORNER) --out build/signoff/blocks_$(CORNER)

# one bench at one corner, for example make bench BENCH=loop CORNER=slow_cold
bench: cells
	signoff sim signoff/follower.toml $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)_$(CORNER)

clean:
	rm -rf build
