#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:?give an output folder or set SIGNOFF_DIR}}
mkdir -p "$out"

# Prints the bench's summary value, or fails when the bench did not compile,
# stopped early or printed no summary line.
run_bench() {
  local bench=$1 figure=$2
  local log="$out/$bench.log"
  iverilog -g2012 -o "$out/$bench.vvp" "$root/rtl/humbias_ctrl.sv" "$root/tests/logic/$bench.sv" \
    > "$out/$bench.compile.log" 2>&1 || { cat "$out/$bench.compile.log" >&2; echo "$bench: compile failed" >&2; return 1; }
  # The watchdog inside the bench ends a hung run, and timeout covers a hung simulator.
  timeout 120 vvp -n "$out/$bench.vvp" > "$log" 2>&1 || { cat "$log" >&2; echo "$bench: run failed" >&2; return 1; }
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    cat "$log" >&2
    echo "$bench: expected one '$figure = N' line, found $lines" >&2
    return 1
  fi
  grep -E "^$figure = [0-9]+$" "$log" | sed "s/^$figure = //"
}

# BENCHES
failures=$(run_bench humbias_ctrl_tb failures)
unknown_outputs=$(run_bench humbias_ctrl_reset_tb unknown_outputs)

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
