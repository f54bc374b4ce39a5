# ICARUS CO-SIMULATION OF THE DDPM MODULATOR

COSIM_DIR   := build/cosim
COSIM_RTL   := rtl/ddpm_mod.sv
COSIM_VVP   := $(COSIM_DIR)/ddpm_mod.vvp
COSIM_MODEL := $(COSIM_DIR)/ddpm_mod_model.sp
IVERILOG    ?= iverilog

.PHONY: cosim cosim-model-path

cosim: $(COSIM_VVP) $(COSIM_MODEL)

$(COSIM_DIR):
	mkdir -p $@

# The vvp file must come from the Icarus release that built ngspice's libvvp
$(COSIM_VVP): $(COSIM_RTL) mk/cosim.mk | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -o $@ $(COSIM_RTL)

# Model card with the absolute vvp path
# ngspice lowers sim_args to lower case and expands no variables in it, so the
# path is fixed here and the card is reached through .include $ROOT/...
# A path with capitals makes Icarus find no file and ngspice hang in a direct
# run. signoff links the vvp file into each run folder under a lower-case name,
# so the benches are not affected and such a path only gets a warning. The card
# is only rewritten when its text changes.
$(COSIM_MODEL): $(COSIM_VVP) mk/cosim.mk cosim-model-path
	@path='$(abspath $(COSIM_VVP))'; \
	case "$$path" in *[[:upper:]]*) echo "cosim: warning: $$path has capitals, which a direct ngspice run cannot load" >&2;; esac; \
	printf '%s\n' ".model ddpm_vvp d_cosim simulation=\"ivlng\" sim_args=[\"$$path\"] delay=1p" > $@.new; \
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi
