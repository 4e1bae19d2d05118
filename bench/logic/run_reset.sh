#!/usr/bin/env bash
# Reset test in Icarus, prints unknown_outputs = N
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-build/reset_test}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

if ! iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb \
    bench/logic/reset_tb.sv rtl/bucbal_logic.sv rtl/bucbal_sequencer.sv rtl/bucbal_sync.sv \
    >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "reset test: Icarus compilation failed" >&2
  exit 1
fi

status=0
vvp -n "$out/reset_tb.vvp" >"$out/run.log" 2>&1 || status=$?
cat "$out/run.log"
if [ "$status" -ne 0 ]; then
  echo "reset test: simulation ended with status $status" >&2
  exit 1
fi
if [ "$(grep -cE '^unknown_outputs = [0-9]+$' "$out/run.log")" -ne 1 ]; then
  echo "reset test: no single unknown_outputs figure in the output" >&2
  exit 1
fi
