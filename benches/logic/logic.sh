#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   debounce bench around the model, in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# The debounce's clock gate is the kit's cell, whose model comes with the
# kit's other cells. Icarus warns about every conditional timing arc of
# those models, so the compiler's output goes to a log.
iverilog -g2012 -o "$out/tw_logic_tb.vvp" -s tw_logic_tb \
    benches/logic/tw_logic_tb.sv benches/logic/tw_debounce_reference.sv \
    model/tw_window_model.sv model/tw_channel_model.sv rtl/tw_debounce.sv \
    "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > "$out/compile.log" 2>&1 \
    || { grep -v 'ifnone with an edge' "$out/compile.log" >&2; echo "logic: the bench does not compile" >&2; exit 1; }

# failures go to stderr, one line each, and to failures.log
vvp -n "$out/tw_logic_tb.vvp" 2> >(tee "$out/failures.log" >&2) | tee "$out/logic.log"

grep -q '^failures = [0-9]*$' "$out/logic.log" || { echo "logic: the bench printed no failure count" >&2; exit 1; }
