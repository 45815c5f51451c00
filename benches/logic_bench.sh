#!/usr/bin/env bash
set -u

cases=(latency readout reset disturb sign hold zone clock_gate law model_hold)
out="${SIGNOFF_DIR:-build/rtl/logic_bench}"
mkdir -p "$out"

for tool in iverilog vvp python3; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "logic_bench: $tool not found" >&2
    exit 2
  fi
done

RTL_TESTS_OUT="$out" bash tests/rtl/run.sh "${cases[@]}" >"$out/cases.log" 2>&1
cat "$out/cases.log"

# one verdict line for every case, or the bench did not run
failures=0
for name in "${cases[@]}"; do
  if grep -qx "PASS $name" "$out/cases.log"; then
    continue
  elif grep -q "^FAIL $name " "$out/cases.log"; then
    echo "failed case: $name"
    failures=$((failures + 1))
  else
    echo "logic_bench: no verdict for case $name" >&2
    exit 1
  fi
done
echo "failures = $failures"
