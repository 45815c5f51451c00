# nitquietldo

nitquietldo is a digital low-dropout regulator for SKY130. It supplies a 1.2 V core rail at 0.5 to 2 mA from a 1.6 to 1.95 V input over -20 to 100 C, and it has no limit-cycle ripple. A pair of matched current-starved ring oscillators, one starved by Vout and one by Vref, is a multi-level quantizer. Every 20 ns window the controller reads both rings to one of ten states per period and takes the change of their phase difference. An 11-bit integrator moves only when that change leaves a hold zone of one count either side, so in steady state the code stands still. The integrator drives an array of 1.8 V PFET switches onto a 400 pF MIM capacitor.

```
 vin ─┬───────────────────────────────────────────────────┬─────────────┐
      │ ring_pair                                         │ pass_driver │ pass_array
 vref ┼─► ref ring ─ phases, prescaler, parity ─┐         │ 37 inverters│ 31 segments of 64 units
 vout ┼─► out ring ─ phases, prescaler, parity ─┤ ldo_ctrl│ on vin      │ + 6 binary bits
 clk ─┼─────────────────────────────────────────┤ (SV in  │             │
rst_n ┼─────────────────────────────────────────┘ d_cosim)├─► gn0..36 ──┼─► g0..36 ─► vout
      │                                      code[10:0] ◄─┘                          │
 vss ─┴───────────────────────────────────────────────────── output_cap 400 pF ── load
```

The analog blocks are hand-written SPICE subcircuits in `cells/`, the controller is synthesisable SystemVerilog in `rtl/` and runs inside ngspice through d_cosim with Icarus, and the benches in `benches/` are plain ngspice decks. The design is described in `doc/design.rst`, the sizing in `sizing/`, and the review of the plan in `doc/design_review.rst`.

## Results

Every figure below comes from one `signoff run signoff/nitquietldo.toml` of this tree, on the schematic netlists with junction areas and estimated wire loads (no block is drawn yet). The tt column is the typical corner, 1.8 V, 27 C; the last column is the worst over tt, ss_cold, ss_hot and ff_cold, at 0.5 and 2 mA where the row has loads.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| regulation_tt, \|Vout - Vref\| | at most 30 mV | 11.7 mV (0.5 mA), 4.7 mV (2 mA) | tt only | met |
| regulation, every corner | at most 30 mV | 11.7 mV | 15.4 mV (ff_cold, 0.5 mA) | met |
| regulation_mismatch, 8 samples | at most 30 mV | 183 mV (worst sample) | tt only | unmet: ring offset |
| ripple | at most 5 mV | 0.77 mV | 30.4 mV (ff_cold, 0.5 mA) | unmet at ff_cold |
| ripple_stretch | at most 2 mV | 0.77 mV | 30.4 mV (ff_cold, 0.5 mA) | stretch, unmet |
| hold, code changes in 50 windows | 0 | 0 | 9 (ff_cold, 0.5 mA) | unmet at ff_cold and ss_cold |
| startup | at most 3 us | 0.86 us (0.5 mA), 1.11 us (2 mA) | 1.56 us (ss_hot, 2 mA) | met |
| droop, 0.5 to 1.3 mA in 1 ns | at most 200 mV | 158 mV | 185 mV (ss_cold) | met |
| settling to 1 % | at most 1 us | 0.56 us | 1.105 us (ff_cold) | unmet at ff_cold |
| full_code_current, ss_cold | at least 2.4 mA | | 2.65 mA | met |
| quiescent, tt, 0.5 mA | at most 200 uA | 117 uA | tt only | met (transistors only) |
| model_droop | at most 20 % | | | model not built |
| logic_reset | 0 unknown outputs | 0 | | met |
| logic_bench, flow rows | | | | not built |

The quantizer's own rows are met at every corner: a count of 8.58 mV at tt and 7.32 to 10.78 mV over the corners (7 to 11 mV), a ring frequency of 334 MHz at tt (274 to 355 MHz), and the prescaler, parity and bias start-up checks. Everything unmet or not built is listed with its reason in `signoff/pending`, which CI prints. The CPU time of a loop run is in `doc/cpu_time.rst`, and the design failures met so far are in `doc/failures.rst`.

![Vout and code at tt and 0.5 mA](doc/regulation_tt.png)

The plot is written by `make plot` (regulation bench, tt, 0.5 mA).

## Use

On a machine with the tools below, this runs the regulation bench at tt and 0.5 mA and writes `doc/regulation_tt.png` (Vout and the code):

```
make plot
```

This builds the controller and runs the tests:

```
make test
```

CI (`.ci/run`) runs `make test` and then `signoff run` on every configuration in `signoff/`. Items that are not met yet are listed in `signoff/pending` with their reasons.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (with libvvp, for d_cosim), Yosys, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest and matplotlib (`requirements.txt`), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.
