* starved inverter stage
.subckt ring_pair_stage vin vss bp bn a y
* starvers are four times xpd and twice xnd, so the bias branches carry three quarters of the ring current
xps sp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* strong switches keep the edge set by the starvers at ss and 1.6 V, which flattens the gain over corners
xpc y a sp vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnc y a sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns sn bn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ring_pair_stage

* minimum inverter
.subckt ring_pair_inv vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_inv

* light inverter for nets that toggle at the ring rate
.subckt ring_pair_buf vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_buf

* phase tap
.subckt ring_pair_tap vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_tap

* clocked slave with reset, shared by every flop
.subckt ring_pair_slave vin vss clk clkb rst m q qb
xp1 u1 m vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 s clkb u1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 s clk d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 d1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr s rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb vin vss s qb ring_pair_inv
xq vin vss qb q ring_pair_inv
.ends ring_pair_slave

* master-slave flop, master transparent while clk is low
.subckt ring_pair_flop vin vss clk clkb rst rst_n d q qb
* reset lifts the master so that the slave pull-up is off while its output is held low
xpr m rst_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 u1 d vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 m clk u1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 m clkb d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 d1 d d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr d2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs vin vss clk clkb rst m q qb ring_pair_slave
.ends ring_pair_flop

* flop with d = a & (b | c) folded into the master
.subckt ring_pair_flop_aoi vin vss clk clkb rst rst_n a b c q qb
xpr m rst_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa u1 a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb u2 b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc u1 c u2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpk m clk u1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnk m clkb d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna d1 a d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb d2 b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc d2 c d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr d3 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs vin vss clk clkb rst m q qb ring_pair_slave
.ends ring_pair_flop_aoi

* parity of a johnson state, y = (a ^ b) | (c ^ d), one gate deep
.subckt ring_pair_parity vin vss a ab b bb c cb d db y
xn1 y a u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 u1 b u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3 y ab u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn4 u3 bb u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn5 u2 c u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn6 u4 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn7 u2 cb u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn8 u5 db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 v1 a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 v1 b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 y ab v1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 y bb v1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp5 v2 c vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp6 v2 d vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp7 y cb v2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8 y db v2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_pair_parity

* one ring with its bias, phase taps, prescaler and parity flop
.subckt ring_pair_ring vin vss vctl rst rstb ph0 ph1 ph2 ph3 ph4 pre0 pre1 pre2 pre3 par

* bias
* narrow xvi in strong inversion lets a fast corner raise the ring current, where the gain per ampere is lower, against the low resistor corner
xvi bp vctl vs vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 199 squares (65 kohm) set the gain near 580 MHz/V at tt
xr vs vss vss sky130_fd_pr__res_high_po w=0.69 l=137
* lvt pfets leave xvi about 0.5 V of drain headroom at ss, 1.6 V, -20 C
xpd bp bp vin vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the nfet side runs at twice the current of xpd to speed up bn
xpm bn bp vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ring
xs1 vin vss bp bn n5 n1 ring_pair_stage
xs2 vin vss bp bn n1 n2 ring_pair_stage
xs3 vin vss bp bn n2 n3 ring_pair_stage
xs4 vin vss bp bn n3 n4 ring_pair_stage
xs5 vin vss bp bn n4 n5 ring_pair_stage
* reset holds n1 high, which stops the ring in state 0 and starts it from there on release, so no clock edge races the release
xhold n1 rstb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase taps
* every phase is read inverted, so ph0, ph2 and ph4 need one inverter and ph1, ph3 two
xt1 vin vss n1 ph0 ring_pair_tap
xt2 vin vss n2 t2 ring_pair_tap
xt3 vin vss n3 ph2 ring_pair_tap
xt4 vin vss n4 t4 ring_pair_tap
xt5 vin vss n5 ph4 ring_pair_tap
xb1 vin vss t2 ph1 ring_pair_buf
xb3 vin vss t4 ph3 ring_pair_buf

* prescaler clock
xc1 vin vss ph4 clka ring_pair_buf
xc2 vin vss clka clkb ring_pair_buf

* johnson prescaler
xf0 vin vss clka clkb rst rstb q3b pre0 q0b ring_pair_flop
xf1 vin vss clka clkb rst rstb pre0 pre1 q3b pre1 q1b ring_pair_flop_aoi
xf2 vin vss clka clkb rst rstb pre1 pre2 q2b ring_pair_flop
xf3 vin vss clka clkb rst rstb pre2 pre3 q3b ring_pair_flop

* parity
xx vin vss pre0 q0b pre1 q1b pre2 q2b pre3 q3b p ring_pair_parity
xfp vin vss clkb clka rst rstb p par parb ring_pair_flop

.ends ring_pair_ring

.subckt ring_pair vin vss vout vref rst_n ph_o0 ph_o1 ph_o2 ph_o3 ph_o4 pre_o0 pre_o1 pre_o2 pre_o3 par_o ph_r0 ph_r1 ph_r2 ph_r3 ph_r4 pre_r0 pre_r1 pre_r2 pre_r3 par_r

* shared reset
xrst vin vss rst_n rst ring_pair_inv
xrstb vin vss rst rstb ring_pair_inv

xo vin vss vout rst rstb ph_o0 ph_o1 ph_o2 ph_o3 ph_o4 pre_o0 pre_o1 pre_o2 pre_o3 par_o ring_pair_ring
xr vin vss vref rst rstb ph_r0 ph_r1 ph_r2 ph_r3 ph_r4 pre_r0 pre_r1 pre_r2 pre_r3 par_r ring_pair_ring

.ends ring_pair
