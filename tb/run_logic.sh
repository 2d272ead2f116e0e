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

# The summary lines are the figures; a run that stopped early has none.
summary=$(grep -E '^reset_(unknowns|wrong_values) = [0-9]+$' "$work/reset_tb.log" || true)
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 2 ]; then
    echo "run_logic: the reset test gave no summary; see $work/reset_tb.log" >&2
    exit 1
fi
grep -E '^(unknown|wrong)' "$work/reset_tb.log" | head -n 20 >&2 || true

# ------------------------------------------------------------------------------
# Self-checking bench around the column model
# ------------------------------------------------------------------------------

# The full run takes four rows a frame with CDS checks. The short runs take
# one, 255 and the default number of rows, and check edges and counters.
runs=(
    "rows4    -Psequencer_tb.ROWS=4"
    "rows1    -Psequencer_tb.ROWS=1   -Psequencer_tb.SHORT=1"
    "rows255  -Psequencer_tb.ROWS=255 -Psequencer_tb.SHORT=1"
    "default  -Psequencer_tb.SHORT=1"
)

# The four runs are independent, so they run side by side, one thread each.
names=()
for run in "${runs[@]}"; do
    read -r name options <<< "$run"
    names+=("$name")
    # shellcheck disable=SC2086
    iverilog -g2012 -Wall $options -o "$work/sequencer_tb_$name.vvp" \
        rtl/sequencer.sv model/column.sv tb/sequencer_tb.sv >&2
    vvp -n "$work/sequencer_tb_$name.vvp" "+model_params=$params" > "$work/sequencer_tb_$name.log" 2>&1 &
done
wait

failures=0
for name in "${names[@]}"; do
    log=$work/sequencer_tb_$name.log
    bench=$(grep -E '^failures = [0-9]+$' "$log" || true)
    if [ "$(printf '%s\n' "$bench" | grep -c .)" -ne 1 ] || grep -q -E 'FATAL|timed out' "$log"; then
        echo "run_logic: the sequencer bench ($name) gave no summary; see $log" >&2
        exit 1
    fi
    grep -E '^failure at' "$log" | sed "s/^/$name: /" | head -n 20 >&2 || true
    failures=$((failures + ${bench#failures = }))
done

printf '%s\nfailures = %d\n' "$summary" "$failures"
