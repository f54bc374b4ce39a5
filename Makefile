# gavota build, simulation and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all sim check test signoff
all: netlists cosim

include mk/xschem.mk
include mk/cosim.mk

sim: all
	$(PYTHON) benches/follower.py build/sim

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all test signoff
