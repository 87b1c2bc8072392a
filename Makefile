# glow-follower

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCKS := node delay cm_loop drive
CROSSINGS := ss_hot_res_bcs,ff_lowv_hot,ss_cold_res_bcs,ff_res_wcs,sf,fs
PYTHON ?= python3

include mk/cells.mk

.PHONY: all test pytest signoff blocks bench crossings clean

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

# loop gain, margin and block design point at the crossings outside CI
crossings: cells
	signoff sim -j 4 signoff/extra/crossings.toml dc_gain loop $(BLOCKS) --corner $(CROSSINGS) --out build/signoff/crossings

clean:
	rm -rf build
