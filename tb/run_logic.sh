#!/usr/bin/env bash
# ==============================================================================
# run_logic.sh   sequencer bench and reset test in Icarus
# ==============================================================================
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
params=model/params_tt.txt
mkdir -p "$work"
[ -f "$params" ] || { echo "run_logic: $params not found" >&2; exit 1; }

# Reset test
iverilog -g2012 -Wall -o "$work/reset_tb.vvp" rtl/sequencer.sv tb/sequencer_reset_tb.sv >&2
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"

# Self-checking bench around the column model
iverilog -g2012 -Wall -o "$work/sequencer_tb.vvp" rtl/sequencer.sv model/column.sv tb/sequencer_tb.sv >&2
vvp -n "$work/sequencer_tb.vvp" "+model_params=$params" > "$work/sequencer_tb.log" 2>&1 || true

# The summary lines are the figures; a run that stopped early has none.
summary=$(grep -E '^reset_(unknowns|wrong_values) = [0-9]+$' "$work/reset_tb.log" || true)
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 2 ]; then
    echo "run_logic: the reset test gave no summary; see $work/reset_tb.log" >&2
    exit 1
fi
bench=$(grep -E '^failures = [0-9]+$' "$work/sequencer_tb.log" || true)
if [ "$(printf '%s\n' "$bench" | grep -c .)" -ne 1 ] || grep -q -E 'FATAL|timed out' "$work/sequencer_tb.log"; then
    echo "run_logic: the sequencer bench gave no summary; see $work/sequencer_tb.log" >&2
    exit 1
fi
grep -E '^(unknown|wrong)' "$work/reset_tb.log" | head -n 20 >&2 || true
grep -E '^failure at' "$work/sequencer_tb.log" | head -n 20 >&2 || true
printf '%s\n%s\n' "$summary" "$bench"
