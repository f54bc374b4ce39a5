#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=${1:-build/flow}
mkdir -p "$work"

# The flow runs in $FLOW_HOME, so it is given absolute paths, taken afresh on every run
work=$(cd "$work" && pwd)
root=$(pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
results=$work/results/ihp-sg13g2/ddpm_mod/base

# FLOW
# Every run starts clean, because the flow does not remake a stage when only a setting changed
rm -rf "$work"/{results,logs,reports,objects,sta}
mkdir -p "$work/sta"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
fi

# SLACK, ONE CORNER AT A TIME
sta() {
    FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_LIB=$kit/lib/$1 FLOW_REPORT=$work/sta/$2.rpt \
        openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta/$2.log" 2>&1 \
        || { tail -n 20 "$work/sta/$2.log" >&2; echo "flow: timing run $2 failed" >&2; exit 1; }
}
sta sg13g2_stdcell_slow_1p08V_125C.lib slow
sta sg13g2_stdcell_fast_1p32V_m40C.lib fast

# POWER AT CODE 8
# The routed netlist runs in Icarus, and its VCD gives every pin's activity at 1.2 V typical
iverilog -g2012 -s power_tb -o "$work/sta/power.vvp" flow/power_tb.sv "$results/6_final.v" \
    "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$work/sta/iverilog.log" 2>&1 \
    || { grep -v "sorry: ifnone" "$work/sta/iverilog.log" >&2; exit 1; }
vvp -n "$work/sta/power.vvp" +vcd="$work/sta/power.vcd" > "$work/sta/vvp.log" 2>&1 \
    || { cat "$work/sta/vvp.log" >&2; exit 1; }
FLOW_VCD=$work/sta/power.vcd FLOW_SCOPE=power_tb/dut sta sg13g2_stdcell_typ_1p20V_25C.lib power

# FIGURES
python3 -m gavota.flow "$work"
