# REAL-NUMBER MODEL RECORDS
# The parameters come from the model_params bench of a signoff run. MODEL_RUN may list
# several output folders (for example one signoff sim folder for each corner), and each
# corner must be found in exactly one of them.

MODEL_RUN ?= build/signoff/gavota
MODEL_DIR := build/model
MODEL_SEED_CORNERS ?= tt_27c_400mv

.PHONY: model-thd model-seeds model-doc-plots

model-thd: $(PACKAGES)
	$(PYTHON) -m gavota.model_records thd $(MODEL_RUN) --out $(MODEL_DIR)

model-seeds: $(PACKAGES)
	$(PYTHON) -m gavota.model_records seeds $(MODEL_RUN) --out $(MODEL_DIR) --corners $(MODEL_SEED_CORNERS)

# The seeds are drawn beside the transistor seeds by datasheet-plots
model-doc-plots:
	cp $(MODEL_DIR)/model_thd.png doc/
