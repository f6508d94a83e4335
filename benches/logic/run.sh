#!/usr/bin/env bash
# ==== run.sh ======================================================================================
# self-checking bench and reset tests of sadc_logic
# ==================================================================================================

set -u
cd "$(dirname "$0")/../.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
BENCH=benches/logic
RTL=rtl/sadc_logic.sv
OUT=build/logic_bench
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
HD_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_DONT_USE="-dont_use *lpflow* -dont_use *probe*"

# Only the benches' results reach stdout, which signoff reads for figures: every tool writes to
# a log, and a failed step shows its log's tail on stderr.
fail() {
    echo "logic bench: $1" >&2
    exit 1
}

step() {
    local log=$1
    shift
    "$@" > "$log" 2>&1 || { tail -20 "$log" >&2; fail "failed: $*"; }
}

# a run that stops before printing its figures fails, whatever its exit status
figures() {
    local log=$1
    shift
    for name in "$@"; do
        [ "$(grep -c "^$name = [0-9][0-9]*$" "$log")" = 1 ] || fail "no '$name' in $log"
    done
    grep -v '\$finish called' "$log"
}

rm -rf "$OUT"
mkdir -p "$OUT/synth"

# ---- self-checking bench ------------------------------------------------------------------------
step "$OUT/tb_compile.log" iverilog -g2012 -Wall -Wno-timescale -o "$OUT/tb.vvp" \
    "$BENCH/sadc_logic_tb.sv" "$BENCH/sadc_array_model.sv" "$RTL"
step "$OUT/tb.log" vvp -n "$OUT/tb.vvp"
figures "$OUT/tb.log" checks failures

# ---- reset test on the RTL ----------------------------------------------------------------------
step "$OUT/reset_rtl_compile.log" iverilog -g2012 -Wall -Wno-timescale -o "$OUT/reset_rtl.vvp" \
    "$BENCH/sadc_logic_reset_tb.sv" "$RTL"
step "$OUT/reset_rtl.log" vvp -n "$OUT/reset_rtl.vvp"
echo "reset test on the RTL"
figures "$OUT/reset_rtl.log" unknown_outputs

# ---- reset test on the gate netlist -------------------------------------------------------------
# the synthesis of `make synth-check`, into this bench's own folder
step "$OUT/synth/yosys.log" yosys -q -p "read_slang $RTL; synth -top sadc_logic; \
    dfflibmap -liberty $HD_LIB $HD_DONT_USE; abc -liberty $HD_LIB $HD_DONT_USE; opt_clean; \
    write_verilog -noattr $OUT/synth/sadc_logic.v"
[ -s "$OUT/synth/sadc_logic.v" ] || fail "no gate netlist from yosys"

# The cell models' timing checks are left out (FUNCTIONAL), and every cell takes 1 ns.
step "$OUT/reset_gates_compile.log" iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -o "$OUT/reset_gates.vvp" "$BENCH/sadc_logic_reset_tb.sv" "$OUT/synth/sadc_logic.v" \
    "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"
step "$OUT/reset_gates.log" vvp -n "$OUT/reset_gates.vvp"
echo "reset test on the gate netlist"
figures "$OUT/reset_gates.log" unknown_outputs
