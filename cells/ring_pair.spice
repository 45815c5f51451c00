* starved inverter stage
.subckt ring_pair_stage vin vss bp bn a y
* starvers copy the bias diodes 1:1 (gm/id near 10 for the pfet, 7.5 for the nfet)
xps sp bp vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc y a sp vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y a sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xns sn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_pair_stage

* minimum inverter
.subckt ring_pair_inv vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_pair_inv

* phase tap inverter
.subckt ring_pair_tap vin vss a y
* long channels hold the crowbar current on the slow ring edges
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_pair_tap

* clocked slave with reset, shared by every flop
.subckt ring_pair_slave vin vss clk clkb rst m q qb
xp1 u1 m vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 s clkb u1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 s clk d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 d1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr s rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb vin vss s qb ring_pair_inv
xq vin vss qb q ring_pair_inv
.ends ring_pair_slave

* master-slave flop, master transparent while clk is low
.subckt ring_pair_flop vin vss clk clkb rst rst_n d q qb
* reset lifts the master so that the slave pull-up is off while its output is held low
xpr m rst_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 u1 d vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 m clk u1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 m clkb d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 d1 d d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr d2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs vin vss clk clkb rst m q qb ring_pair_slave
.ends ring_pair_flop

* flop with d = a & (b | c) folded into the master
.subckt ring_pair_flop_aoi vin vss clk clkb rst rst_n a b c q qb
xpr m rst_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa u1 a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb u2 b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc u1 c u2 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpk m clk u1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnk m clkb d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna d1 a d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb d2 b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc d2 c d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr d3 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs vin vss clk clkb rst m q qb ring_pair_slave
.ends ring_pair_flop_aoi

* xor with both input polarities
.subckt ring_pair_xor vin vss a ab b bb y
xp1 u1 a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y bb u1 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 u2 ab vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4 y b u2 vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 y a d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 d1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 y ab d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4 d2 bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_pair_xor

* one ring with its bias, phase taps, prescaler and parity flop
.subckt ring_pair_ring vin vss vctl rst rstb ph0 ph1 ph2 ph3 ph4 pre0 pre1 pre2 pre3 par

* bias
* xvi in strong inversion keeps vs near 0.26 V at tt; xr sets K (118 squares, 0.19 % mismatch)
xvi x vctl vs vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr vs vss vss sky130_fd_pr__res_high_po w=1 l=118
xpd x bp vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the diode gate sits a quarter volt below its drain, so the V-to-I device keeps its headroom at 1.6 V
xrl x bp vss sky130_fd_pr__res_high_po w=0.35 l=115
xnl bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.7 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pfets at 2 uA/um, the longest that still fit under 1.6 V
xpm bn bp vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring
xs1 vin vss bp bn n5 n1 ring_pair_stage
xs2 vin vss bp bn n1 n2 ring_pair_stage
xs3 vin vss bp bn n2 n3 ring_pair_stage
xs4 vin vss bp bn n3 n4 ring_pair_stage
xs5 vin vss bp bn n4 n5 ring_pair_stage

* phase taps
xt1 vin vss n1 t1 ring_pair_tap
xt2 vin vss n2 t2 ring_pair_tap
xt3 vin vss n3 t3 ring_pair_tap
xt4 vin vss n4 t4 ring_pair_tap
xt5 vin vss n5 t5 ring_pair_tap
xb0 vin vss t1 ph0 ring_pair_inv
xa1 vin vss t2 a1 ring_pair_inv
xb1 vin vss a1 ph1 ring_pair_inv
xb2 vin vss t3 ph2 ring_pair_inv
xa3 vin vss t4 a3 ring_pair_inv
xb3 vin vss a3 ph3 ring_pair_inv
xb4 vin vss t5 ph4 ring_pair_inv

* prescaler clock
xc1 vin vss t5 c1 ring_pair_inv
xc2 vin vss c1 clka ring_pair_inv
xc3 vin vss clka clkb ring_pair_inv

* johnson prescaler
xf0 vin vss clka clkb rst rstb q3b pre0 q0b ring_pair_flop
xf1 vin vss clka clkb rst rstb pre0 pre1 q3b pre1 q1b ring_pair_flop_aoi
xf2 vin vss clka clkb rst rstb pre1 pre2 q2b ring_pair_flop
xf3 vin vss clka clkb rst rstb pre2 pre3 q3b ring_pair_flop

* parity
xx01 vin vss pre0 q0b pre1 q1b x01 ring_pair_xor
xx23 vin vss pre2 q2b pre3 q3b x23 ring_pair_xor
xi01 vin vss x01 x01b ring_pair_inv
xi23 vin vss x23 x23b ring_pair_inv
xx vin vss x01 x01b x23 x23b p ring_pair_xor
xfp vin vss clkb clka rst rstb p par parb ring_pair_flop

.ends ring_pair_ring

.subckt ring_pair vin vss vout vref rst_n ph_o0 ph_o1 ph_o2 ph_o3 ph_o4 pre_o0 pre_o1 pre_o2 pre_o3 par_o ph_r0 ph_r1 ph_r2 ph_r3 ph_r4 pre_r0 pre_r1 pre_r2 pre_r3 par_r

* shared reset
xrst vin vss rst_n rst ring_pair_inv
xrstb vin vss rst rstb ring_pair_inv

xo vin vss vout rst rstb ph_o0 ph_o1 ph_o2 ph_o3 ph_o4 pre_o0 pre_o1 pre_o2 pre_o3 par_o ring_pair_ring
xr vin vss vref rst rstb ph_r0 ph_r1 ph_r2 ph_r3 ph_r4 pre_r0 pre_r1 pre_r2 pre_r3 par_r ring_pair_ring

.ends ring_pair
