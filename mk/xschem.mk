# XSCHEM NETLISTS OF THE LEAF CELLS

XSCHEM_DIR      := build/xschem
XSCHEM_CELLS    := gavota_core sum_network cal_filter dm_chain cm_extractor output_stage cal_driver
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_DIR)/%.spice)
XSCHEM_PDK      := ihp-sg13g2
XSCHEM          ?= xschem
XSCHEMRC        ?= $(PDK_ROOT)/$(XSCHEM_PDK)/libs.tech/xschem/xschemrc

.PHONY: netlists

netlists: $(XSCHEM_NETLISTS)

$(XSCHEM_DIR):
	mkdir -p $@

# Cell netlist as a plain .subckt
# top_is_subckt wraps the top level in .subckt with the pins in the order of
# the cell's .sym, which therefore lists them in port order.
# xschem runs only the last --tcl option, so every setting goes in one. Runs
# can exit 1 without a netlist when $HOME/.xschem is missing, and some of many
# runs started in the same second exit 1 unless undo is kept in memory.
# The kit xschemrc sources its scripts from $PDK_ROOT/$PDK, so PDK is set here.
# Errors in the rc file, a malformed schematic or a missing symbol still exit
# 0, so stderr is kept (--pipe) and searched along with the netlist.
$(XSCHEM_DIR)/%.spice: xschem/%.sch xschem/%.sym mk/xschem.mk | $(XSCHEM_DIR)
	@test -f '$(XSCHEMRC)' || { echo "xschem: no xschemrc at '$(XSCHEMRC)'" >&2; exit 1; }
	mkdir -p "$$HOME/.xschem"
	rm -f $@.new $@.log
	PDK=$(XSCHEM_PDK) $(XSCHEM) --pipe --rcfile '$(XSCHEMRC)' -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
	  -o $(abspath $(XSCHEM_DIR)) -N $*.spice.new $< </dev/null 2>$@.log \
	  || { cat $@.log >&2; rm -f $@.new; exit 1; }
	@if grep -i -E 'error|malformed|skip record|unable to|is missing' $@.log $@.new >&2; then \
	  echo "xschem: $* did not netlist cleanly" >&2; rm -f $@.new; exit 1; fi
	@if ! grep -q '^\.subckt $* ' $@.new || ! grep -q '^\.ends' $@.new; then \
	  echo "xschem: no .subckt $* ... .ends written" >&2; rm -f $@.new; exit 1; fi
	mv $@.new $@
