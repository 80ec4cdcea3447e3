#!/usr/bin/env bash
# ============================================================================
# run.sh    sequencer through the stock flow, then slack at two corners
# ============================================================================
set -euo pipefail

source_folder=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$source_folder")
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/gigrx_seq/base
logs=$work/logs/ihp-sg13g2/gigrx_seq/base
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "error: no ORFS Makefile in $flow_home" >&2; exit 1; }

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

# ----------------------------------------------------------------------------
# Stock flow up to the final report and extraction
# ----------------------------------------------------------------------------

started=$(date +%s)
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$source_folder/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$flow_home" NUM_CORES="${NUM_CORES:-2}" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - started )) s" >&2

# ----------------------------------------------------------------------------
# Slack at each corner alone
# ----------------------------------------------------------------------------

declare -A liberty=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    rm -f "$work/sta_$corner.rpt"
    STA_LIBERTY=${liberty[$corner]} STA_DATABASE=$results/6_final.odb STA_SDC=$source_folder/gigrx_seq.sdc \
    STA_SPEF=$results/6_final.spef STA_REPORT=$work/sta_$corner.rpt \
        openroad -no_init -no_splash -threads 1 -exit "$source_folder/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "error: timing at the $corner corner failed; see $work/sta_$corner.log" >&2
        exit 1
    }
done

cd "$root"
python3 -m gigrx.flow "$work"
