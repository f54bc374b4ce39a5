# DDPM MODULATOR TESTBENCHES

MODULATOR_DIR := build/modulator

.PHONY: modulator

modulator: $(PACKAGES)
	$(PYTHON) -m benches.modulator $(MODULATOR_DIR)
