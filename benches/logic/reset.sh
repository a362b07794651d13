#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset.sh   reset test on the RTL and on the synthesised netlist
# ----------------------------------------------------------------------------
# With a netlist as the argument, that netlist is tested in place of the one
# that the flow's synthesis step gives.
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/reset}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

bench=(benches/logic/tw_reset_tb.sv model/tw_window_model.sv model/tw_channel_model.sv)

# ---------------------------------------------------------------- netlist
if [ $# -ge 1 ]; then
    netlist=$(realpath "$1")
else
    work=$out/orfs
    rm -rf "$work"
    mkdir -p "$work"
    (cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" synth) \
        > "$out/synth.log" 2>&1 || { tail -20 "$out/synth.log" >&2; echo "reset: synthesis failed" >&2; exit 1; }
    netlist=$work/results/ihp-sg13g2/tw_debounce/base/1_2_yosys.v
fi
[ -s "$netlist" ] || { echo "reset: no netlist at $netlist" >&2; exit 1; }

# ---------------------------------------------------------------- runs
# Icarus warns about every conditional timing arc of the cell models, so
# the compiler's output goes to a log.
run() {
    local view=$1; shift
    iverilog -g2012 -o "$out/$view.vvp" -s tw_reset_tb "$@" > "$out/$view.compile.log" 2>&1 \
        || { grep -v 'ifnone with an edge' "$out/$view.compile.log" >&2; echo "reset: $view does not compile" >&2; exit 1; }
    vvp -n "$out/$view.vvp" > "$out/$view.log"
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/$view.log")
    [ -n "$count" ] || { echo "reset: $view printed no count" >&2; exit 1; }
    echo "$view: $count unknown outputs ($(sed -n 's/ outputs read / outputs, read /p' "$out/$view.log"))"
    total=$((total + count))
}

total=0
run rtl "${bench[@]}" rtl/tw_debounce.sv "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"
run netlist "${bench[@]}" "$netlist" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v"
echo "netlist: $netlist"
echo "unknown_outputs = $total"
