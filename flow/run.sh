#!/usr/bin/env bash
# ==== run.sh ======================================================================================
# stock OpenROAD flow, timing and power of the logic
# ==================================================================================================

set -euo pipefail
shopt -s inherit_errexit

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
PERIOD_NS=${1:-62.5}
WORK=$ROOT/build/flow/period_${PERIOD_NS}ns
RESULTS=$WORK/results/sky130hd/sadc_logic/base
LOGS=$WORK/logs/sky130hd/sadc_logic/base
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
CELL_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

export SADC_ROOT=$ROOT
export SADC_PERIOD_NS=$PERIOD_NS
export SADC_SDC=$ROOT/flow/sadc_logic.sdc

fail() {
    echo "flow: $*" >&2
    exit 1
}

# a metric of the flow's JSON logs; a missing one stops the run
metric() {
    build/venv/bin/python -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' \
        "$LOGS/$1.json" "$2" || fail "no $2 in $LOGS/$1.json"
}

# one figure of a file that sadc_logic_sta.tcl wrote
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name {print $2}' "$1")
    [[ -n $value ]] || fail "no $2 in $1"
    echo "$value"
}

# ---- flow ----------------------------------------------------------------------------------------
# Every run starts from an empty folder, so nothing of an earlier run is read.
rm -rf "$WORK"
mkdir -p "$WORK/sta" "$WORK/power"

/usr/bin/time -f "%e %U %S" -o "$WORK/flow.time" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" finish \
    > "$WORK/flow.log" 2>&1 || fail "the flow stopped, see $WORK/flow.log"
read -r wall_s user_s system_s < "$WORK/flow.time"
echo "flow: $PERIOD_NS ns clock, $wall_s s wall, $(awk "BEGIN {print $user_s + $system_s}") s CPU"

for file in 6_final.v 6_final.spef 6_final.odb; do
    [[ -s $RESULTS/$file ]] || fail "the flow wrote no $file"
done

# ---- timing, one corner a session ----------------------------------------------------------------
run_sta() {
    local mode=$1 corner=$2 lib=$3
    SADC_STA_MODE=$mode SADC_STA_LIB=$LIB_DIR/sky130_fd_sc_hd__$lib.lib \
    SADC_STA_NETLIST=$RESULTS/6_final.v SADC_STA_SPEF=$RESULTS/6_final.spef \
    SADC_STA_VCD=$WORK/power/sadc_logic.vcd \
    SADC_STA_OUT=$WORK/sta/$corner.txt SADC_STA_REPORT=$WORK/sta/$corner.rpt \
        sta -no_init -no_splash -exit "$ROOT/flow/sadc_logic_sta.tcl" \
        > "$WORK/sta/$corner.log" 2>&1 || fail "OpenSTA stopped, see $WORK/sta/$corner.log"
}

run_sta timing slow ss_n40C_1v60
run_sta timing fast ff_n40C_1v95

# the worse of the two corners
worst() {
    local slow fast
    slow=$(figure "$WORK/sta/slow.txt" "$1")
    fast=$(figure "$WORK/sta/fast.txt" "$1")
    awk "BEGIN {print ($slow < $fast) ? $slow : $fast}"
}
setup_slack=$(worst setup_slack_ns)
hold_slack=$(worst hold_slack_ns)
electrical=0
for corner in slow fast; do
    for name in slew_violations cap_violations fanout_violations; do
        electrical=$((electrical + $(figure "$WORK/sta/$corner.txt" $name)))
    done
done

# ---- power at 1 MS/s activity --------------------------------------------------------------------
# Cells run at zero delay and flip-flops at 1 ns, which keeps the clock tree free of races.
(
    cd "$WORK/power"
    iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s sadc_logic_power_tb \
        -Psadc_logic_power_tb.PERIOD_NS="$PERIOD_NS" -o sadc_logic_power_tb.vvp \
        "$ROOT/flow/sadc_logic_power_tb.sv" "$RESULTS/6_final.v" \
        "$CELL_DIR/primitives.v" "$CELL_DIR/sky130_fd_sc_hd.v" > iverilog.log 2>&1
    vvp -n sadc_logic_power_tb.vvp > vvp.log 2>&1
) || fail "the power bench did not run, see $WORK/power"
grep -Eq "^power bench: [1-9][0-9]* frames, 0 errors" "$WORK/power/vvp.log" \
    || fail "the routed netlist converted wrongly, see $WORK/power/vvp.log"
run_sta power typical tt_025C_1v80

# ---- figures -------------------------------------------------------------------------------------
route_violations=$(metric 5_2_route detailedroute__route__drc_errors)
antenna_nets=$(metric 5_2_route detailedroute__antenna__violating__nets)
core_area=$(metric 6_report finish__design__core__area)
cell_count=$(grep -c '^ *sky130_fd_sc_hd__' "$RESULTS/6_final.v") || fail "no cells in 6_final.v"

echo "route_violations = $route_violations"
echo "antenna_violations = $antenna_nets"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "electrical_violations = $electrical"
echo "power_uw = $(figure "$WORK/sta/typical.txt" power_uw)"
echo "core_area_um2 = $core_area"
echo "cell_count = $cell_count"
