# MODULATOR FLOW
# flow/run.sh always starts from a clean WORK_HOME, so the routed GDS is remade only when a
# source of the flow is newer than it.

FLOW_WORK := build/flow
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/ddpm_mod/base/6_final.gds
FLOW_SOURCES := rtl/ddpm_mod.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sv flow/run.sh)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: flow flow-png
flow:
	flow/run.sh $(FLOW_WORK)

$(FLOW_GDS): $(FLOW_SOURCES)
	flow/run.sh $(FLOW_WORK)

flow-png: doc/ddpm_mod_routed.png
doc/ddpm_mod_routed.png: $(FLOW_GDS) flow/draw.py
	$(KLAYOUT_PYTHON) flow/draw.py $(FLOW_GDS) $@
