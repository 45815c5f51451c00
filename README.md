# nitquietldo

nitquietldo is a digital low-dropout regulator for SKY130. It supplies a 1.2 V core rail at 0.5 to 2 mA into a resistive load from a 1.6 to 1.95 V input over -20 to 100 C. A current-source load is not supported. With one, the loop oscillates instead of regulating at ff and 1.95 V, and the code keeps moving at tt. A pair of matched current-starved ring oscillators is a multi-level quantizer. The rings swap their inputs every 20 ns window, so that the pair's own offset alternates in sign and cancels. Every window the controller reads both rings to one of ten states per period and takes the demodulated change of their phase difference. An 11-bit integrator moves only when the sum of two such changes leaves a hold zone, so that in steady state the code stands still instead of cycling. The results below say where it does not yet. The integrator drives an array of 1.8 V PFET switches onto a 400 pF MIM capacitor.

```
 vin ─┬──────────────────────────────────────────────────────────┬─────────────┐
      │ ring_pair (drawn)          ring_divider ×2               │ pass_driver │ pass_array
 vref ┼─► swap gates ─► ring a ─► taps ─► ÷8, parity ─┐          │ 37 inverters│ 31 segments of 64 units
 vout ┼─► swap gates ─► ring b ─► taps ─► ÷8, parity ─┤ ldo_ctrl │ on vin      │ + 6 binary bits
 clk ─┼────────┬──────────────────────────────────────┤ (SV in   │             │
rst_n ┼────────┼──────────────────────────────────────┘ d_cosim) ├─► gn0..36 ──┼─► g0..36 ─► vout
      │        └──── swap, ring reset ◄──────────── code[10:0] ◄─┘                          │
 vss ─┴──────────────────────────────────────────────────────────── output_cap 400 pF ── load
```

The analog blocks are hand-written SPICE subcircuits in `cells/`, the controller is synthesisable SystemVerilog in `rtl/` and runs inside ngspice through d_cosim with Icarus, and the benches in `benches/` are plain ngspice decks. The ring pair is drawn by `layout/ring_pair.py` (gdstk), and every loop bench simulates its extraction. `model/` holds a real-number SystemVerilog model of the loop around the controller's own RTL, whose parameters the model bench makes from block simulations at each corner, and `flow/` the controller's constraints for the kit's stock OpenROAD flow. The reference manual is `doc/datasheet.rst`. The design is described in `doc/design.rst`, the ring pair's sizing in `sizing/ring_pair.rst`, the reviews of the plan in `doc/design_review.rst`, the design failures in `doc/failures.rst` and the records outside CI in `doc/records.rst`.

## Results

The figures below come from the whole `signoff run signoff/nitquietldo.toml` in `.ci/run` of commit 30dc292 (2026-12-23), with the ring pair extracted from its layout and the other blocks as schematics with junction areas and estimated wire loads. Every loop figure runs the controller's RTL in d_cosim with no gate delay, so none of them holds for the routed controller at tt, ss_cold or ss_hot, where it misses setup. The tt column is the typical corner, 1.8 V, 27 C; the next is the worst over tt, ss_cold, ss_hot and ff_cold, at 0.5 and 2 mA where the row has loads.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| regulation_tt, \|Vout - Vref\| | at most 30 mV | 12.2 mV (0.5 mA), 13.9 mV (2 mA) | tt only | met |
| regulation, every corner | at most 30 mV | 13.9 mV | 15.5 mV (ss_cold, 0.5 mA) | met |
| regulation_mismatch, 8 samples | at most 30 mV | 13.6 mV (worst sample) | tt only | met |
| ripple | at most 5 mV | 0.40 mV | 3.75 mV (ff_cold, 0.5 mA) | met |
| ripple_stretch | at most 2 mV | 0.40 mV | 3.75 mV (ff_cold, 0.5 mA) | stretch, unmet |
| hold, code changes in 50 windows | 0 | 0 | 1 (ss_cold, 2 mA; ff_cold, 0.5 mA) | unmet |
| startup | at most 3 us | 1.18 us (0.5 mA) | 1.54 us (ss_cold, 0.5 mA) | met |
| droop, 0.5 to 1.3 mA in 1 ns | at most 200 mV | 174.8 mV | 186.1 mV (ss_cold) | met |
| settling to 1 % | at most 1 us | 1.14 us | 1.14 us (tt); 0.62 us at ss_hot | unmet |
| full_code_current, ss_cold | at least 2.4 mA | | 2.65 mA | met |
| quiescent, tt, 0.5 mA | at most 200 uA | 1518 uA, 169.4 uA of it in the transistors | tt only | unmet with the controller |
| logic_reset | 0 unknown outputs | 0 | | met |
| model_droop, \|model - transistor\| droop | at most 20 % | 1.5 % | 3.3 % (ss_cold) | met |
| logic_bench, failing cases | 0 | 1 (zone: an error of 1.5 counts holds in 7 of 8 draws) | | unmet |
| setup_slack, slow and fast corners | at least 0 ns | | -30.6 ns (slow) | unmet, also at tt and ss, 1.60 V, 100 C |
| hold_slack | at least 0 ns | 0.16 ns | | met |
| route_violations | 0 | 0 | | met |
| logic_current, tt, steady hold | at most 100 uA | 1349 uA | | stretch, unmet |
| quiescent_total_ua, the quiescent row with the controller | at most 200 uA | 1518 uA | | unmet |

The quantizer's own rows are met at every corner on the extracted pair: a count with swapping on of 8.56 mV at tt and 7.05 to 10.99 mV over the corners (7 to 11 mV), a ring frequency of 274 MHz at tt (204 to 318 MHz), and the prescaler, parity, bias start-up and prescaler recovery checks. On a slow load ramp from a held state the code takes steps of at most 42 LSB (row load_ramp_step, met), but Vout spans 63.2 mV at ss_cold against 60 mV (row load_ramp_ripple, unmet after three attempts), since one count of 11 mV there puts the edge of the hold zone at about 33 mV. `signoff run signoff/ring_pair.toml` signs off the drawn pair alone (zero DRC errors, LVS match, count at tt, ss_hot and ff_cold).

Outside CI, the crossings (ff at 1.6 V and 100 C, ss at 1.95 V, typical devices with low and high passives) meet every row but settling at ss, 1.95 V, 100 C (1.03 us), and the regulation bench at 1.0 and 1.5 mA at ss_cold and ff_cold holds still. A load step down from 1.3 to 0.5 mA at tt settles in 1.17 us and moves the code twice in its last 50 windows. Eight mismatch samples at ss_hot and ff_cold keep the error within 18.6 mV, but 4 of the 32 sample runs move the code in the last 50 windows, one of them 4 times with 21.8 mV of ripple (ff_cold, 0.5 mA). These records are in `doc/records.rst`, with the ring pair's own in `sizing/ring_pair.rst`.

Everything unmet or not built is listed with its reason in `signoff/pending`, which CI prints. The CPU time of the runs is in `doc/cpu_time.rst`.

The real-number model agrees with the transistor droop within 3.3 % at every corner. The controller routes on sky130_fd_sc_hd with no violation and meets hold, but its law of 5,084 cells sits in one window and recomputes every window (`doc/failures.rst`). It misses setup by about 30 ns at the slow corner, and also misses it at the typical corner (tt, 1.80 V, 25 C) and at ss, 1.60 V, 100 C, and it draws about 1.35 mA at tt. In the model, ff_cold limit-cycles at 1.5 mA in a 10,000-window hold and with raw offsets of 1 to 2 sigma at 2 mA, where the transistor loop settles; this is open until the model's damping there agrees with the circuit.

![Vout and code at tt and 0.5 mA](doc/regulation_tt.png)

The plot is the regulation bench at tt and 0.5 mA (`make plot`, which also writes the steady ripple and the load step). The count size against Vout is in `doc/count_size.png` (`make plot-count`), and the layout of the ring pair in `doc/ring_pair_layout.png` (`make layout-png`).

## Use

This builds the controller and the ring pair's layout and runs the tests:

```
make all test
```

This runs the regulation bench at tt and 0.5 mA and writes `doc/regulation_tt.png` (Vout and the code):

```
make plot
```

CI (`.ci/run`) runs `make all test`, and then `signoff run` on every configuration in `signoff/`. Longer records are make targets outside CI: `step-sweep`, `step-down`, `loads`, `crossings`, `mismatch-corners`, `ring-mismatch`, `ring-offset` and `noise` on transistors; `model-params` and then `model-hold`, `model-steps`, `model-startup`, `model-offset` and `model-time-step` on the model; `flow` and then `gate-readout` for the controller's layout.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp, for d_cosim), Magic and Netgen (for the extraction and LVS that signoff runs), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, matplotlib and gdstk (`requirements.txt`), KLayout's Python module for the layout plot, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.
