#!/bin/sh
set -eu

root=$(pwd)                      # the project root
work="$root/build/logic_flow"     # emptied on every run
results="$work/results/ihp-sg13g2/tune_fsm/base"
route_metrics="$work/logs/ihp-sg13g2/tune_fsm/base/5_2_route.json"

fail() {
  echo "logic_flow: $1" >&2
  exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      NUM_CORES="${NUM_CORES:-$(nproc)}" > flow.log 2>&1); then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (build/logic_flow/flow.log)"
fi
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ROUTING
drc=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
print(int(value))
' "$route_metrics") || fail "no routing violation count in $route_metrics"

# TIMING AND ANTENNAS
if ! RESULTS_DIR="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
     openroad -no_splash -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
  tail -n 40 "$work/timing.log" >&2
  fail "timing run failed (build/logic_flow/timing.log)"
fi
antennas=$(sed -n 's/^antenna violations: \([0-9][0-9]*\)$/\1/p' "$work/timing.log")
setup=$(sed -n 's/^TIMING setup \([-0-9.e+]*\) hold [-0-9.e+]*$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^TIMING setup [-0-9.e+]* hold \([-0-9.e+]*\)$/\1/p' "$work/timing.log")
[ -n "$antennas" ] && [ -n "$setup" ] && [ -n "$hold" ] || fail "unreadable timing log (build/logic_flow/timing.log)"

grep -E '^(setup|hold) by corner|^antenna violations' "$work/timing.log"
echo "routing violations: $drc"
echo "violations = $((drc + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
