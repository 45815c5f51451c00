#!/usr/bin/env bash
set -euo pipefail

for tool in ngspice python3; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "model: $tool not found" >&2
    exit 2
  fi
done

cd "$(dirname "$0")/.."
exec python3 benches/model_bench.py "$@"
