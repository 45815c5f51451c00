#!/usr/bin/env bash
set -u

out=build/rtl/tests
mkdir -p "$out"
failed=0

rtl=(rtl/ldo_ctrl.sv rtl/ring_readout.sv rtl/period_counter.sv)
timed=(rtl/ldo_ctrl.sv rtl/ring_readout.sv tests/rtl/period_counter_timed.sv)

check() {
  local name=$1 log=$2 status=$3
  if [ "$status" -ne 0 ] || grep -q '^FAIL' "$log" || ! grep -q "^PASS $name\$" "$log"; then
    echo "FAIL $name (log in $log)"
    failed=1
  else
    echo "PASS $name"
  fi
}

icarus() {
  local name=$1 top=$2
  shift 2
  local log="$out/$name.log"
  if iverilog -g2012 -s "$top" -o "$out/$name.vvp" "$@" >"$log" 2>&1; then
    vvp -n "$out/$name.vvp" >>"$log" 2>&1
    check "$name" "$log" $?
  else
    check "$name" "$log" 1
  fi
  grep -E '^(PASS|FAIL|note)' "$log" | sed 's/^/  /'
}

icarus latency tb_latency "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_latency.sv
icarus law tb_law "${rtl[@]}" tests/rtl/ring_model.sv tests/rtl/tb_law.sv
icarus readout tb_readout "${timed[@]}" tests/rtl/ring_model.sv tests/rtl/tb_readout.sv
icarus reset tb_reset "${timed[@]}" tests/rtl/ring_model.sv tests/rtl/tb_reset.sv

# reset bench must report every output known
log="$out/logic_reset.log"
bash benches/logic_reset.sh >"$log" 2>&1
status=$?
if [ $status -eq 0 ] && grep -qx 'unknown_outputs = 0' "$log"; then
  echo "PASS logic_reset"
else
  echo "FAIL logic_reset (log in $log)"
  failed=1
fi

# bus order through d_cosim
log="$out/cosim_order.log"
timeout 600 ngspice -b tests/cases/cosim_order.sp >"$log" 2>&1
status=$?
if [ $status -eq 0 ] && grep -qx 'cosim_order = PASS' "$log"; then
  echo "PASS cosim_order"
else
  echo "FAIL cosim_order (log in $log)"
  failed=1
fi

exit $failed
