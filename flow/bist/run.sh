#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow/bist}}")
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
liberty_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
test -f "$root/rtl/bist.sv" || { echo "run.sh: rtl/bist.sv is missing" >&2; exit 1; }
mkdir -p "$run"
cd "$run"

# STOCK FLOW
# make runs from the run folder, so that every tool writes there and nothing lands in FLOW_HOME.
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$run" \
  DESIGN_CONFIG="$root/flow/bist/config.mk" BIST_ROOT="$root" NUM_CORES=1 finish \
  > "$run/flow.log" 2>&1 || { tail -n 40 "$run/flow.log" >&2; echo "run.sh: flow failed" >&2; exit 1; }

results=$run/results/sky130hd/bist/base
reports=$run/reports/sky130hd/bist/base
logs=$run/logs/sky130hd/bist/base

# SIGN-OFF TIMING
# One Liberty file per session, because a session with both corners lets generated
# clocks and repair mix slow and fast delays.
for corner in slow fast; do
  case $corner in
    slow) liberty=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
  TIMING_SDC=$root/flow/bist/bist.sdc TIMING_REPORT=$run/timing_$corner.rpt \
    openroad -exit -no_init -threads 1 "$root/flow/bist/timing.tcl" > "$run/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$run/timing_$corner.log" >&2; echo "run.sh: timing at $corner failed" >&2; exit 1; }
done

# FIGURES
cd "$root"
python3 tools/flow_report.py --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" \
  --timing slow="$run/timing_slow.rpt" --timing fast="$run/timing_fast.rpt" \
  --final-log "$logs/6_report.log" --final-def "$results/6_final.def"
