#!/bin/sh
set -eu

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
fi
log="$work/logic_bench.log"

# COMPILE AND RUN
if ! iverilog -g2012 -o "$work/logic_bench.vvp" rtl/tune_fsm.sv tests/rtl/tune_fsm_tb.sv; then
  echo "logic_bench: compilation failed" >&2
  exit 1
fi
# A failed check ends the run with a non-zero status after the figures are printed.
vvp -n "$work/logic_bench.vvp" > "$log" 2>&1 || true

# The figure stands only if the testbench reached its summary.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
runs=$(sed -n 's/^runs = \([0-9][0-9]*\)$/\1/p' "$log")
if [ -z "$failures" ] || [ -z "$runs" ] || [ "$runs" -eq 0 ]; then
  cat "$log" >&2
  echo "logic_bench: the testbench did not reach its summary" >&2
  exit 1
fi
# The testbench's own fatal message follows its summary; the figure carries the failure.
sed '/^FATAL:/,$d' "$log"
