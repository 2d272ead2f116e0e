#!/usr/bin/env bash
# ==============================================================================
# run.sh   sequencer through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# Under signoff the flow works in the run's own folder, so two runs never
# share a work area.
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME holds no OpenROAD flow"
platform=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Yosys's abc can hang with a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# The flow's own make must not join the job server of a make that runs
# signoff, because its steps then race and a floorplan file goes missing.
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$SECONDS
if ! timeout 1200 make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "flow stopped, log in $work/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

[[ -f $results/6_final.odb ]] || fail "no final database"

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

# One corner is loaded in each session, with the extracted RC scaled by 11%
# towards that corner.
declare -A library=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A rc_factor=(
    [slow]=1.11
    [fast]=0.89
)

for corner in slow fast; do
    log=$work/slack_$corner.log
    if ! SLACK_LIB=${library[$corner]} \
         SLACK_ODB=$results/6_final.odb \
         SLACK_SDC=$root/flow/sequencer.sdc \
         SLACK_RCX_RULES=$platform/rcx_patterns.rules \
         SLACK_RC_FACTOR=${rc_factor[$corner]} \
         SLACK_SPEF=$work/6_final_$corner.spef \
         timeout 300 openroad -exit -no_splash -no_init -threads 1 \
             "$root/flow/slack.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The router's last pass and the worst slack of the two corners
python3 "$root/flow/figures.py" "$logs/5_2_route.log" "$work/slack_slow.log" "$work/slack_fast.log"
