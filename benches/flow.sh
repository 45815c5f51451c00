#!/usr/bin/env bash
set -u

root=$(pwd)
out="${SIGNOFF_DIR:-build/flow}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad iverilog vvp python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts under FLOW_HOME (${FLOW_HOME:-unset})"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"

mkdir -p "$out" || fail "cannot make $out"
out=$(cd "$out" && pwd)
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

results="$out/results/sky130hd/ldo_ctrl/base"
logs="$out/logs/sky130hd/ldo_ctrl/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# synthesis to detailed route and extraction
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$(nproc)") \
  >"$out/flow.log" 2>&1 || fail "the flow failed, log in $out/flow.log"
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v; do
  [ -s "$results/$file" ] || fail "the flow left no $file in $results"
done

# timing of the routed design
RESULTS_DIR="$results" \
SLOW_LIB_FILES="$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
FAST_LIB_FILES="$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  openroad -exit -no_init -no_splash "$root/flow/timing.tcl" >"$out/timing.log" 2>&1 \
  || fail "timing report failed, log in $out/timing.log"

# steady-hold activity of the routed netlist in Icarus, with about the
# typical clock-to-q of the kit's flops
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -I tests/rtl -s tb_gate_hold -o "$out/gate_hold.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
  tests/rtl/ring_model.sv tests/rtl/tb_gate_hold.sv >"$out/gate_hold.log" 2>&1 \
  || fail "the routed netlist does not compile, log in $out/gate_hold.log"
vvp -n "$out/gate_hold.vvp" +vcd="$out/gate_hold.vcd" >>"$out/gate_hold.log" 2>&1 \
  || fail "the gate-level run failed, log in $out/gate_hold.log"
grep -qx 'PASS gate_hold' "$out/gate_hold.log" || fail "the gate-level run did not hold, log in $out/gate_hold.log"

# power at tt, 1.8 V
RESULTS_DIR="$results" \
TYPICAL_LIB_FILES="$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib" \
VCD_FILE="$out/gate_hold.vcd" VCD_SCOPE=tb_gate_hold/dut \
  openroad -exit -no_init -no_splash "$root/flow/power.tcl" >"$out/power.log" 2>&1 \
  || fail "power report failed, log in $out/power.log"

python3 "$root/flow/figures.py" "$out/timing.log" "$logs/5_2_route.log" "$out/power.log"
