# DATASHEET PLOTS
# The trim curve and the seed histograms are drawn from the folder of a whole signoff run of
# signoff/gavota.toml, and the model's panel from model-seeds. RUN_LABEL names that run in
# the titles, e.g. RUN_LABEL=".ci/run of 1a2b3c4".

RUN ?= build/signoff/gavota
MODEL_SEEDS ?= $(MODEL_DIR)/model_seeds_tt_27c_400mv.csv

.PHONY: datasheet-plots

datasheet-plots: $(PACKAGES)
	@test -n "$(RUN_LABEL)" || { echo "datasheet-plots: RUN_LABEL must name the run" >&2; exit 1; }
	$(PYTHON) -m gavota.records trim $(RUN) doc/trim_tt.png --label "$(RUN_LABEL)"
	$(PYTHON) -m gavota.records seeds $(RUN) doc/offset_seeds.png --label "$(RUN_LABEL)" --model $(MODEL_SEEDS)
