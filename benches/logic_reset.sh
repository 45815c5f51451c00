#!/usr/bin/env bash
set -u

out="${SIGNOFF_DIR:-build/rtl/logic_reset}"
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "logic_reset: $tool not found" >&2
    exit 2
  fi
done

if ! iverilog -g2012 -s tb_logic_reset -o "$out/logic_reset.vvp" rtl/*.sv tests/rtl/tb_logic_reset.sv \
     >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  exit 1
fi

if ! vvp -n "$out/logic_reset.vvp" >"$out/run.log" 2>&1; then
  cat "$out/run.log" >&2
  exit 1
fi

figure=$(grep -E '^unknown_outputs = [0-9]+$' "$out/run.log")
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
  echo "logic_reset: no single unknown_outputs line in $out/run.log" >&2
  exit 1
fi
echo "$figure"
