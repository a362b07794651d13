#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   debounce bench around the model, in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/tw_logic_tb.vvp" -s tw_logic_tb \
    benches/logic/tw_logic_tb.sv benches/logic/tw_debounce_reference.sv \
    model/tw_window_model.sv model/tw_channel_model.sv rtl/tw_debounce.sv

# failures go to stderr, one line each, and to failures.log
vvp -n "$out/tw_logic_tb.vvp" 2> >(tee "$out/failures.log" >&2) | tee "$out/logic.log"

grep -q '^failures = [0-9]*$' "$out/logic.log" || { echo "logic: the bench printed no failure count" >&2; exit 1; }
