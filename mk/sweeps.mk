# SWEEPS OUTSIDE CI
# signoff sim prints one line for each row over all the runs of a call and names only the
# worst run, so each call here makes a single run, and every verdict it prints is that run's.
# SWEEP_JOBS calls go at a time, each on one core, so run one target at a time. Each call's
# stdout is kept beside its --out folder as NAME.out, and gavota.sweeps takes the figures
# and verdicts from there. signoff sim exits 1 whenever a row misses or has no figure, as
# the static trim runs always do, so its status is not kept, and gavota.sweeps fails instead
# when a run gave no figures.
SWEEP_JOBS := 3
SWEEP_VIEW := --schematic  # empty to take the drawn core where there is one
SWEEP_DIR := build/sweeps
SWEEP_TABLE := $(PYTHON) -m gavota.sweeps

# One signoff sim for each line on stdin, whose first word names the run and the rest are
# its options. $(1) is the configuration and $(2) the folder.
sweep_runs = xargs -P $(SWEEP_JOBS) -L 1 sh -c \
	'signoff sim $(1) "$$@" $(SWEEP_VIEW) -j 1 --out $(2)/$$0 | tee $(2)/$$0.out'

.PHONY: seed-spans crossings input-range step-levels

# SEED SPANS
# The seeds are those of the offset_trimmed row (1 to 20), at the two outer corners.
SEED_CORNERS := ss_0c_350mv ff_70c_450mv

seed-spans: all $(PACKAGES)
	@mkdir -p $(SWEEP_DIR)/seeds
	for corner in $(SEED_CORNERS); do \
		signoff sim signoff/gavota.toml trim --corner $$corner --samples 20 --at static_only=1 \
			$(SWEEP_VIEW) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/seeds/$$corner | tee $(SWEEP_DIR)/seeds/$$corner.out; \
	done; true
	$(SWEEP_TABLE) seeds $(SWEEP_DIR)/seeds $(SEED_CORNERS) > $(SWEEP_DIR)/seed_spans.txt.new
	mv $(SWEEP_DIR)/seed_spans.txt.new $(SWEEP_DIR)/seed_spans.txt
	@cat $(SWEEP_DIR)/seed_spans.txt

# CROSSINGS
# CROSSING_AT takes a single value for each name, as a sweep would put several runs in one call.
CROSSING_CONFIG := signoff/crossings/gavota_crossings.toml
CROSSING_CORNERS := ff_70c_350mv ss_0c_450mv sf_27c_400mv fs_27c_400mv tt_27c_400mv_wcs tt_27c_400mv_bcs
CROSSING_BENCHES := gain offset step
CROSSING_NAME := crossings
CROSSING_AT :=  # e.g. --at maxstep=1e-8
CROSSING_RUNS = $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench)_$(corner)))

crossings: all $(PACKAGES)
	rm -rf $(SWEEP_DIR)/$(CROSSING_NAME)
	@mkdir -p $(SWEEP_DIR)/$(CROSSING_NAME)
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo $${bench}_$$corner $$bench --corner $$corner $(CROSSING_AT); \
	done; done | $(call sweep_runs,$(CROSSING_CONFIG),$(SWEEP_DIR)/$(CROSSING_NAME))
	$(SWEEP_TABLE) benches $(CROSSING_RUNS:%=$(SWEEP_DIR)/$(CROSSING_NAME)/%.out) \
		--expect $(words $(CROSSING_RUNS)) > $(SWEEP_DIR)/$(CROSSING_NAME).txt.new; \
		status=$$?; mv $(SWEEP_DIR)/$(CROSSING_NAME).txt.new $(SWEEP_DIR)/$(CROSSING_NAME).txt; \
		cat $(SWEEP_DIR)/$(CROSSING_NAME).txt; exit $$status

# INPUT RANGE
# vin_offset moves the offset bench's DC input from vdd/2, in volts. signoff sim judges
# every row of the bench at the corner it is given, including power and the stretch row
# power_low, so RANGE_ROWS names the rows whose verdicts bound the range.
RANGE_CORNERS := tt_27c_400mv ss_0c_350mv ff_70c_450mv
RANGE_OFFSETS := -0.08 -0.04 0 0.04 0.08
RANGE_ROWS := offset_code8 power
RANGE_NAME := input_range
RANGE_RUNS = $(foreach corner,$(RANGE_CORNERS),$(foreach offset,$(RANGE_OFFSETS),$(corner)_vin_offset_$(offset)))

input-range: all $(PACKAGES)
	rm -rf $(SWEEP_DIR)/$(RANGE_NAME)
	@mkdir -p $(SWEEP_DIR)/$(RANGE_NAME)
	for corner in $(RANGE_CORNERS); do for offset in $(RANGE_OFFSETS); do \
		echo $${corner}_vin_offset_$$offset offset --corner $$corner --at vin_offset=$$offset; \
	done; done | $(call sweep_runs,signoff/gavota.toml,$(SWEEP_DIR)/$(RANGE_NAME))
	$(SWEEP_TABLE) input-range $(RANGE_RUNS:%=$(SWEEP_DIR)/$(RANGE_NAME)/%.out) --rows $(RANGE_ROWS) \
		--expect $(words $(RANGE_RUNS)) > $(SWEEP_DIR)/$(RANGE_NAME).txt.new; \
		status=$$?; mv $(SWEEP_DIR)/$(RANGE_NAME).txt.new $(SWEEP_DIR)/$(RANGE_NAME).txt; \
		cat $(SWEEP_DIR)/$(RANGE_NAME).txt; exit $$status

# STEP LEVELS
# The step bench with its 20 mV step centred STEP_CENTRES away from vdd/2 (in volts), on the
# drawn core as in CI. CI runs the centred step and the one centred 10 mV below vdd/2.
STEP_CORNERS := tt_27c_400mv ss_0c_350mv ff_70c_450mv
STEP_CENTRES := -0.03 0.03
STEP_NAME := step_levels
STEP_RUNS = $(foreach corner,$(STEP_CORNERS),$(foreach centre,$(STEP_CENTRES),$(corner)_centre_$(centre)))

step-levels: SWEEP_VIEW :=
step-levels: all layout $(PACKAGES)
	rm -rf $(SWEEP_DIR)/$(STEP_NAME)
	@mkdir -p $(SWEEP_DIR)/$(STEP_NAME)
	for corner in $(STEP_CORNERS); do for centre in $(STEP_CENTRES); do \
		echo $${corner}_centre_$$centre step --corner $$corner --at centre=$$centre; \
	done; done | $(call sweep_runs,signoff/gavota.toml,$(SWEEP_DIR)/$(STEP_NAME))
	$(SWEEP_TABLE) benches $(STEP_RUNS:%=$(SWEEP_DIR)/$(STEP_NAME)/%.out) \
		--expect $(words $(STEP_RUNS)) > $(SWEEP_DIR)/$(STEP_NAME).txt.new; \
		status=$$?; mv $(SWEEP_DIR)/$(STEP_NAME).txt.new $(SWEEP_DIR)/$(STEP_NAME).txt; \
		cat $(SWEEP_DIR)/$(STEP_NAME).txt; exit $$status
