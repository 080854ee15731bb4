#!/usr/bin/env bash
# Trim register through the stock ORFS flow on ihp-sg13g2, then its routing and timing figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# A make above us must not hand ORFS its jobs or flags.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Yosys's abc can hang where TERM is unset and TMPDIR is long, so its scratch files go to /tmp.
export TMPDIR=/tmp

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" NUM_CORES=1 "$@"
}

setting() {
  local line
  line=$(orfs "print-$1" | grep "^$1: ") || fail "ORFS does not give $1"
  echo "${line#"$1: "}"
}

# Fresh run folder
# make would take stale results for finished steps, so we start every run from nothing.
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/timing"
cd "$run"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
corners=$(setting CORNERS)
[ "$corners" = "slow fast" ] || fail "CORNERS is '$corners', not 'slow fast'"

# Flow
started=$SECONDS
if ! orfs > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the ORFS flow failed; its log is $run/flow.log"
fi
echo "flow: ORFS took $((SECONDS - started)) s" >&2

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Timing, one corner at a time
mkdir -p "$run/timing"
for corner in $corners; do
  libraries=$(setting "${corner^^}_LIB_FILES")
  if ! RESULTS_DIR=$results CORNER_LIB_FILES=$libraries \
      openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" > "$run/timing/$corner.rpt" 2>&1; then
    tail -n 20 "$run/timing/$corner.rpt" >&2
    fail "timing at the $corner corner failed"
  fi
done

# Figures
python3 "$root/tools/flow_report.py" \
  --route-metrics "$logs/5_2_route.json" --route-log "$logs/5_2_route.log" \
  --slow "$run/timing/slow.rpt" --fast "$run/timing/fast.rpt"
