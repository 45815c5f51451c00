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

RESULTS_TABLE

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
