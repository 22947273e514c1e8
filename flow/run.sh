#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock OpenROAD flow of selftest_seq and its slack
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/ihp-sg13g2/selftest_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
mkdir -p "$work"

# RTL to routed GDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-4}" \
  > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; echo "error: the flow failed, see $work/flow.log"; exit 1; }

# Slack, one library corner at a time
: > "$work/slack.log"
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS_DIR=$results STA_CORNER=$corner STA_LIBS=$lib SDC_FILE=$root/flow/selftest_seq.sdc \
    openroad -exit -no_init -no_splash "$root/flow/slack.tcl" >> "$work/slack.log" 2>&1 \
    || { cat "$work/slack.log"; echo "error: timing of the $corner corner failed"; exit 1; }
done

logs=$work/logs/ihp-sg13g2/selftest_seq/base
python3 "$root/flow/figures.py" "$work/slack.log" "$logs/5_2_route.json" "$logs/6_report.json" "$work/flow.log"
