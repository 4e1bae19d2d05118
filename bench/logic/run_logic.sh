#!/usr/bin/env bash
# Logic bench: Verilator build and run, prints failures = N
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

# two cores at most, for the build as for verilation
if ! verilator --binary --timing -j 2 --top-module bucbal_logic_tb \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    -Mdir "$out/obj" -o bucbal_logic_tb \
    bench/logic/bucbal_logic_tb.sv rtl/bucbal_logic.sv rtl/bucbal_sequencer.sv rtl/bucbal_sync.sv \
    >"$out/build.log" 2>&1; then
  tail -n 40 "$out/build.log" >&2
  echo "logic bench: Verilator build failed" >&2
  exit 1
fi

status=0
"$out/obj/bucbal_logic_tb" +verilator+quiet >"$out/run.log" 2>&1 || status=$?
cat "$out/run.log"
if [ "$status" -ne 0 ]; then
  echo "logic bench: simulation ended with status $status" >&2
  exit 1
fi
if [ "$(grep -cE '^failures = [0-9]+$' "$out/run.log")" -ne 1 ]; then
  echo "logic bench: no single failures figure in the output" >&2
  exit 1
fi
