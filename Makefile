# gavota build, simulation and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LOCKED),$(CONFIGS))
PACKAGES := build/python.stamp

.PHONY: all sim check test signoff thd-codes gain-corners
all: netlists cosim

include mk/xschem.mk
include mk/cosim.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/metered.mk
include mk/modulator.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

# PYTHON PACKAGES
# Only the packages that gavota imports are installed, never gavota itself: signoff starts the
# post scripts in the project's root as python3 -m benches.NAME, and pytest runs from there
# too, so each checkout measures with its own gavota package.
$(PACKAGES): requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The follower at typical with the core drawn, so the layout is built first. signoff sim
# empties SIM_RUN/signoff on each run.
SIM_RUN ?= build/sim

sim: all layout $(PACKAGES)
	$(PYTHON) -m benches.follower $(SIM_RUN)

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when all
# have finished, with the exit status of each.
SIGNOFF_LOGS := build/signoff-logs

signoff: all $(PACKAGES)
	@mkdir -p $(SIGNOFF_LOGS); \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f $(SIGNOFF_LOGS)/$$name.status; \
		echo "== signoff run $$config started $$(date -u +%H:%M:%S), log $(SIGNOFF_LOGS)/$$name.log"; \
		{ signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
		  echo "== finished $$(date -u +%H:%M:%S)" >> $(SIGNOFF_LOGS)/$$name.log; } & \
	done; \
	wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); code=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null); \
		echo "== signoff run $$config (exit $${code:-none})"; cat $(SIGNOFF_LOGS)/$$name.log; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: all test signoff

# THD AND GAIN AT THE END CODES
# amp is set along with code, because the thd_60mv row would add a second run at 60 mV.
# signoff sim exits 1 when a row misses, as the gain rows do at the end codes, so the
# figures are taken from post.log, which is only written for a run without a fault.
THD_CODES := 0 15
THD_CODE_LINES := $(THD_CODES:%=build/thd_code%.line)

.PHONY: FORCE
build/thd_code%.line: all $(PACKAGES) FORCE
	@rm -f $@ build/thd_codes.txt
	-signoff sim signoff/gavota.toml thd --corner tt_27c_400mv --at code=$* --at amp=0.04 --out build/thd_code$*
	@logs="$$(ls build/thd_code$*/spec/thd/*/post.log 2>/dev/null)"; \
	[ $$(echo $$logs | wc -w) -eq 1 ] || { echo "thd-codes: no single post.log for code $*" >&2; exit 1; }; \
	awk -v code=$* -F ' = ' '$$1 == "thd_pct" { thd = $$2 } $$1 == "gain" { gain = $$2 } \
		END { if (thd == "" || gain == "") exit 1; print code, thd, gain }' $$logs > $@ \
		|| { echo "thd-codes: no thd_pct or gain in $$logs" >&2; rm -f $@; exit 1; }

thd-codes: $(THD_CODE_LINES)
	{ echo "code thd_pct gain"; cat $^; } > build/thd_codes.txt
	@cat build/thd_codes.txt

# STATIC GAIN AT EVERY CORNER
# The gain bench at each corner alone, with its whole printout in build/gain_corners.txt.
GAIN_CORNERS := tt_27c_400mv ss_0c_350mv ff_70c_450mv

build/gain_%.txt: all $(PACKAGES) FORCE
	@rm -f $@
	signoff sim signoff/gavota.toml gain --corner $* --out build/gain_$*
	@log="build/gain_$*/spec/gain/$*/post.log"; \
	test -s "$$log" || { echo "gain-corners: no $$log" >&2; exit 1; }; \
	{ echo "corner $*"; cat "$$log"; } > $@

gain-corners: $(GAIN_CORNERS:%=build/gain_%.txt)
	cat $^ > build/gain_corners.txt
	@cat build/gain_corners.txt
