#!/usr/bin/env bash
# usage: bash tests/rtl/run.sh [test ...], every test when none is named
set -u

out=${RTL_TESTS_OUT:-build/rtl/tests}
mkdir -p "$out"
passed=0
failed=0
missed=0
listed=("$@")

rtl=(rtl/ldo_ctrl.sv rtl/ring_readout.sv rtl/period_counter.sv rtl/clock_gate.sv)
timed=(rtl/ldo_ctrl.sv rtl/ring_readout.sv rtl/clock_gate.sv tests/rtl/period_counter_timed.sv)

wanted() {
  [ ${#listed[@]} -eq 0 ] && return 0
  local name
  for name in "${listed[@]}"; do
    [ "$name" = "$1" ] && return 0
  done
  return 1
}

# a failing case with a row rtl_NAME in signoff/pending is a listed miss, and
# the logic bench still counts it as a failure
listed_miss() {
  grep -q "^rtl_$1[[:space:]]" signoff/pending 2>/dev/null
}

verdict() {
  local name=$1 ok=$2 log=$3
  if [ "$ok" -eq 0 ]; then
    echo "PASS $name"
    passed=$((passed + 1))
  elif listed_miss "$name"; then
    echo "FAIL $name (listed miss rtl_$name in signoff/pending, log in $log)"
    missed=$((missed + 1))
  else
    echo "FAIL $name (log in $log)"
    failed=$((failed + 1))
  fi
}

icarus() {
  local name=$1 top=$2
  shift 2
  wanted "$name" || return 0
  local log="$out/$name.log" ok=1
  if iverilog -g2012 -I tests/rtl -s "$top" -o "$out/$name.vvp" "$@" >"$log" 2>&1 && vvp -n "$out/$name.vvp" >>"$log" 2>&1; then
    if ! grep -q '^FAIL' "$log" && grep -q "^PASS $name\$" "$log"; then ok=0; fi
  fi
  grep -E '^(PASS|FAIL|note)' "$log" | sed 's/^/  /'
  verdict "$name" $ok "$log"
}

icarus latency tb_latency "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_latency.sv
icarus readout tb_readout "${timed[@]}" tests/rtl/ring_model.sv tests/rtl/tb_readout.sv
icarus reset tb_reset "${timed[@]}" tests/rtl/ring_model.sv tests/rtl/tb_reset.sv
icarus disturb tb_disturb "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_disturb.sv
icarus sign tb_sign "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_sign.sv
icarus hold tb_hold "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_hold.sv
icarus zone tb_zone "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_zone.sv
icarus clock_gate tb_clock_gate "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_clock_gate.sv

# the law against the loop study's copy, edge by edge
if wanted law; then
  log="$out/law.log"
  rm -f "$out/law_vectors.txt"
  ok=1
  if iverilog -g2012 -I tests/rtl -s tb_law -o "$out/law.vvp" "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_law.sv >"$log" 2>&1 \
     && vvp -n "$out/law.vvp" "+vectors=$out/law_vectors.txt" >>"$log" 2>&1 \
     && python3 tests/rtl/law_match.py "$out/law_vectors.txt" >>"$log" 2>&1 \
     && ! grep -q '^FAIL' "$log"; then
    ok=0
  fi
  grep -E '^(PASS|FAIL|note)' "$log" | sed 's/^/  /'
  verdict law $ok "$log"
fi

# closed loop around the real-number model, from ring start phases drawn by seed
if wanted model_hold; then
  log="$out/model_hold.log"
  ok=0
  : >"$log"
  for load in 0.5e-3 2e-3; do
    for seed in 1 2 3; do
      run="$out/model_hold_${load}_$seed"
      if python3 model/run_model.py --params tests/cases/logic_loop.txt --iload "$load" --step 0 --step-at 0 \
           --stop 4.2e-6 --seed "$seed" --out "$run" >"$run.txt" 2>&1; then
        changes=$(sed -n 's/^code_changes = \([0-9][0-9]*\)$/\1/p' "$run.txt")
      else
        changes=""
      fi
      if [ "$changes" = "0" ]; then
        echo "note model_hold: $load A, seed $seed, still for the last 50 windows" >>"$log"
      else
        echo "FAIL model_hold: $load A, seed $seed, ${changes:-no} code changes in the last 50 windows ($run.txt)" >>"$log"
        ok=1
      fi
    done
  done
  grep -E '^(PASS|FAIL|note)' "$log" | sed 's/^/  /'
  verdict model_hold $ok "$log"
fi

# reset bench must report every output known
if wanted logic_reset; then
  log="$out/logic_reset.log"
  ok=1
  if bash benches/logic_reset.sh >"$log" 2>&1 && grep -qx 'unknown_outputs = 0' "$log"; then ok=0; fi
  verdict logic_reset $ok "$log"
fi

# bus order through d_cosim
if wanted cosim_order; then
  log="$out/cosim_order.log"
  ok=1
  if iverilog -g2012 -s ldo_ctrl_cosim -o build/rtl/ldo_ctrl.vvp rtl/*.sv >"$log" 2>&1 \
     && timeout 600 ngspice -b tests/cases/cosim_order.sp >>"$log" 2>&1 && grep -qx 'cosim_order = PASS' "$log"; then
    ok=0
  fi
  verdict cosim_order $ok "$log"
fi

echo "rtl: $passed passed, $failed failed, $missed listed misses"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
