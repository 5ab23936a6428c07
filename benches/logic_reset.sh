#!/bin/sh
set -eu

rtl=${1:-rtl/tune_fsm.sv}  # RTL under test; paths are from the project root
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
  work=$(mktemp -d)
fi
log="$work/logic_reset.log"

# COMPILE AND RUN
if ! iverilog -g2012 -o "$work/logic_reset.vvp" "$rtl" benches/logic_reset_tb.sv; then
  echo "logic_reset: compilation failed" >&2
  exit 1
fi
if ! vvp -n "$work/logic_reset.vvp" > "$log" 2>&1; then
  cat "$log" >&2
  echo "logic_reset: simulation failed" >&2
  exit 1
fi

# The figure stands only if the run finished and sampled the outputs.
figures=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log" || true)
samples=$(sed -n 's/^reset test: [0-9]* trials, \([0-9][0-9]*\) samples$/\1/p' "$log")
if [ "$figures" != 1 ] || [ -z "$samples" ] || [ "$samples" -eq 0 ]; then
  cat "$log" >&2
  echo "logic_reset: incomplete simulation log" >&2
  exit 1
fi
cat "$log"
