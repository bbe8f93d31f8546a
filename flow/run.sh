#!/bin/bash
set -euo pipefail

root=$(pwd)
flow_dir=$root/flow
work=${SIGNOFF_DIR:-$root/build}/flow
cores=$(nproc)
if (( cores > 4 )); then
  cores=4
fi

[[ -f $flow_dir/config.mk && -f $root/rtl/sq_bist.sv ]] ||
  { echo "flow/run.sh: run from the project's root" >&2; exit 1; }
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] ||
  { echo "flow/run.sh: FLOW_HOME names no ORFS flow" >&2; exit 1; }

orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$flow_dir/config.mk"
      "WORK_HOME=$work" "NUM_CORES=$cores")
results=$work/results/ihp-sg13g2/sq_bist/base
reports=$work/reports/ihp-sg13g2/sq_bist/base
logs=$work/logs/ihp-sg13g2/sq_bist/base

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

variable() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}

# FLOW
# Every run starts from the RTL. Make alone would keep stale stages after a
# change of the configuration.
rm -rf "$results" "$reports" "$logs" "$work/objects/ihp-sg13g2/sq_bist"
mkdir -p "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
[[ -s $results/6_final.odb ]] || fail "no $results/6_final.odb"

# TIMING
declare -A libraries factors=([slow]=1.11 [fast]=0.89)
rules=$(variable RCX_RULES)
libraries[slow]=$(variable SLOW_LIB_FILES)
libraries[fast]=$(variable FAST_LIB_FILES)
[[ -n $rules && -n ${libraries[slow]} && -n ${libraries[fast]} ]] ||
  fail "the flow names no extraction rules or corner libraries"
pids=()
for corner in slow fast; do
  FINAL_ODB=$results/6_final.odb CORNER_LIBS=${libraries[$corner]} \
    SDC=$flow_dir/constraint.sdc RCX_RULES=$rules \
    CORNER_RC_FACTOR=${factors[$corner]} SPEF=$results/6_final_$corner.spef \
    openroad -no_init -no_splash -exit "$flow_dir/slack.tcl" \
    > "$reports/slack_$corner.rpt" 2>&1 &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || fail "a timing run failed, see $reports/slack_*.rpt"
done

# FIGURES
python3 "$flow_dir/measure.py" \
  --slack "slow=$reports/slack_slow.rpt" --slack "fast=$reports/slack_fast.rpt" \
  --route "$reports/5_route_drc.rpt"
