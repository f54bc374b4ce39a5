# SWEEPS OUTSIDE CI
# Every signoff sim here keeps SWEEP_JOBS ngspice runs going, so run one target at a time.
# signoff sim exits 1 whenever a row misses or has no figure, as the static trim runs
# always do, so its status is ignored and gavota.sweeps fails instead when a run gave no
# figures.
SWEEP_JOBS := 3
SWEEP_VIEW := --schematic  # empty to take the drawn core where there is one
SWEEP_DIR := build/sweeps
SWEEP_TABLE := $(PYTHON) -m gavota.sweeps
empty :=
comma := ,
commas = $(subst $(empty) $(empty),$(comma),$(strip $(1)))

.PHONY: seed-spans crossings input-range

# SEED SPANS
# The seeds are those of the offset_trimmed row (1 to 20), at the two outer corners.
SEED_CORNERS := ss_0c_350mv ff_70c_450mv

seed-spans: all $(PACKAGES)
	@mkdir -p $(SWEEP_DIR)
	for corner in $(SEED_CORNERS); do \
		signoff sim signoff/gavota.toml trim --corner $$corner --samples 20 --at static_only=1 \
			$(SWEEP_VIEW) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/seeds/$$corner; \
	done; true
	$(SWEEP_TABLE) seeds $(SWEEP_DIR)/seeds $(SEED_CORNERS) > $(SWEEP_DIR)/seed_spans.txt.new
	mv $(SWEEP_DIR)/seed_spans.txt.new $(SWEEP_DIR)/seed_spans.txt
	@cat $(SWEEP_DIR)/seed_spans.txt

# CROSSINGS
CROSSING_CONFIG := signoff/crossings/gavota_crossings.toml
CROSSING_CORNERS := ff_70c_350mv ss_0c_450mv sf_27c_400mv fs_27c_400mv tt_27c_400mv_wcs tt_27c_400mv_bcs
CROSSING_BENCHES := gain offset step
CROSSING_NAME := crossings
CROSSING_AT :=  # e.g. --at maxstep=1e-8

crossings: all $(PACKAGES)
	@mkdir -p $(SWEEP_DIR)
	-signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(call commas,$(CROSSING_CORNERS)) $(CROSSING_AT) \
		$(SWEEP_VIEW) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/$(CROSSING_NAME)
	$(SWEEP_TABLE) benches $(SWEEP_DIR)/$(CROSSING_NAME) $(CROSSING_BENCHES) --config $(CROSSING_CONFIG) \
		--expect $(words $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS))) > $(SWEEP_DIR)/$(CROSSING_NAME).txt.new; \
		status=$$?; mv $(SWEEP_DIR)/$(CROSSING_NAME).txt.new $(SWEEP_DIR)/$(CROSSING_NAME).txt; \
		cat $(SWEEP_DIR)/$(CROSSING_NAME).txt; exit $$status

# INPUT RANGE
# vin_offset moves the offset bench's DC input from vdd/2, in volts.
RANGE_CORNERS := tt_27c_400mv ss_0c_350mv ff_70c_450mv
RANGE_OFFSETS := -0.08 -0.04 0 0.04 0.08
RANGE_NAME := input_range

input-range: all $(PACKAGES)
	@mkdir -p $(SWEEP_DIR)
	-signoff sim signoff/gavota.toml offset --corner $(call commas,$(RANGE_CORNERS)) \
		--at vin_offset=$(call commas,$(RANGE_OFFSETS)) $(SWEEP_VIEW) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/$(RANGE_NAME)
	$(SWEEP_TABLE) input-range $(SWEEP_DIR)/$(RANGE_NAME) offset \
		--expect $(words $(foreach offset,$(RANGE_OFFSETS),$(RANGE_CORNERS))) > $(SWEEP_DIR)/$(RANGE_NAME).txt.new; \
		status=$$?; mv $(SWEEP_DIR)/$(RANGE_NAME).txt.new $(SWEEP_DIR)/$(RANGE_NAME).txt; \
		cat $(SWEEP_DIR)/$(RANGE_NAME).txt; exit $$status
