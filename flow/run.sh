#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   stock OpenROAD flow of tw_debounce, slack and violations
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$out/orfs
base=$work/results/ihp-sg13g2/tw_debounce/base
lib=$flow_home/platforms/ihp-sg13g2/lib

# ---------------------------------------------------------------- flow
# The flow runs from its own work folder, so that nothing lands in FLOW_HOME.
rm -rf "$work" "$out/timing"
mkdir -p "$work" "$out/timing"
(cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) \
    > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log" >&2; echo "flow: the OpenROAD flow failed" >&2; exit 1; }

# ---------------------------------------------------------------- timing
# One session a corner, each with only its own Liberty, on the routed
# database and its extracted parasitics.
declare -A liberty=(
    [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    TIMING_LIBERTY=${liberty[$corner]} TIMING_ODB=$base/6_final.odb TIMING_SPEF=$base/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$out/timing/$corner.log" 2>&1 \
        || { tail -20 "$out/timing/$corner.log" >&2; echo "flow: timing at the $corner corner failed" >&2; exit 1; }
done

# ---------------------------------------------------------------- reset of the routed netlist
SIGNOFF_DIR=$out/reset bash "$root/benches/logic/reset.sh" "$base/6_final.v" > "$out/reset.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
if [ "$unknown" != 0 ]; then
    cat "$out/reset.log" >&2
    echo "flow: the routed netlist leaves outputs unknown after PD" >&2
    exit 1
fi
echo "routed netlist: no unknown output after PD"

# ---------------------------------------------------------------- figures
PYTHONPATH=$root/python python3 -m twbench.flow \
    --reports "$work/reports/ihp-sg13g2/tw_debounce/base" \
    --logs "$work/logs/ihp-sg13g2/tw_debounce/base" \
    --timing "$out/timing"
