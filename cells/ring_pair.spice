* starved inverter stage
.subckt ring_pair_stage vin vss bp bn a y
* starvers share the model bin of w 1 to 3 um with their diodes, so the mirror ratios hold over the corners
* 1.66 times xpd
xps sp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=2.07 l=0.35 nf=1 ad=0.6 as=0.6 pd=4.72 ps=4.72
* switches about twice as strong as the starved current at ss, 1.6 V, 100 C; smaller ones save node charge but spread the gain over the corners
xpc y a sp vin sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnc y a sn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
* short nfet starvers keep the bn node fast; 2.8 times xnd evens rising and falling states
xns sn bn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends ring_pair_stage

* minimum inverter
.subckt ring_pair_inv vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_inv

* phase tap, the only load on a ring node besides the next stage
.subckt ring_pair_tap vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_tap

* transmission gate, on while on is high
.subckt ring_pair_gate vin vss a y on off
* minimum devices inject the least charge; the gate of xvi draws no current, so only its few fF need charging
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a off y vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_gate

* one ring with its bias and phase taps
.subckt ring_pair_ring vin vss vctl rstb vs bp bn n1 n2 n3 n4 n5 tap0 tap1 tap2 tap3 tap4

* bias
* a wide lvt V-to-I device leaves most of vctl across xr, so its own 1/gm adds little temperature drift to the gain
xvi bp vctl vs vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.34 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
* 128 squares set the common current, and with it a ring frequency of at least 200 MHz at ss_cold
xr vs vss vss sky130_fd_pr__res_high_po w=0.35 l=44.8
* lvt diodes leave xvi its drain headroom at ss, 1.6 V, -20 C
xpd bp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
* bn branch at 0.8 times the xpd current
xpm bn bp vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet diode at the length of its starvers
xnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.18 nf=1 ad=0.226 as=0.226 pd=2.14 ps=2.14

* ring
xs1 vin vss bp bn n5 n1 ring_pair_stage
xs2 vin vss bp bn n1 n2 ring_pair_stage
xs3 vin vss bp bn n2 n3 ring_pair_stage
xs4 vin vss bp bn n3 n4 ring_pair_stage
xs5 vin vss bp bn n4 n5 ring_pair_stage
* reset holds n1 high, which stops the ring in state 0 and starts it from there on release, so no clock edge races the release
xhold n1 rstb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase taps
xt0 vin vss n1 tap0 ring_pair_tap
xt1 vin vss n2 tap1 ring_pair_tap
xt2 vin vss n3 tap2 ring_pair_tap
xt3 vin vss n4 tap3 ring_pair_tap
xt4 vin vss n5 tap4 ring_pair_tap

.ends ring_pair_ring

.subckt ring_pair vin vss vout vref rst_n swap tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4

* reset
xrst vin vss rst_n rst ring_pair_inv
xrstb vin vss rst rstb ring_pair_inv

* swap drive
* swap sees one gate, and both polarities at the gates come from the cell's own inverters
xswb vin vss swap swapb ring_pair_inv
xswd vin vss swapb swapd ring_pair_inv

* swap gates, ring a on vout and ring b on vref while swap is low
xga_out vin vss vout ctl_a swapb swapd ring_pair_gate
xga_ref vin vss vref ctl_a swapd swapb ring_pair_gate
xgb_ref vin vss vref ctl_b swapb swapd ring_pair_gate
xgb_out vin vss vout ctl_b swapd swapb ring_pair_gate

* rings
xa vin vss ctl_a rstb vs_a bp_a bn_a na1 na2 na3 na4 na5 tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 ring_pair_ring
xb vin vss ctl_b rstb vs_b bp_b bn_b nb1 nb2 nb3 nb4 nb5 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_pair_ring

* differential degeneration: a difference of the controls sees xr in parallel with half of xrc, about half of
* xr, while the common current sees xr alone, so the gain per hertz of ring frequency is set apart from the current
xrc vs_a vs_b vss sky130_fd_pr__res_high_po w=0.39 l=89.6

.ends ring_pair
