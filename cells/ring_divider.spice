* minimum inverter
.subckt ring_divider_inv vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_divider_inv

* light inverter for nets that toggle at the ring rate
.subckt ring_divider_buf vin vss a y
xp y a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_divider_buf

* clocked slave with reset, shared by every flop
.subckt ring_divider_slave vin vss clk clkb rst m q qb
xp1 u1 m vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 s clkb u1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 s clk d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 d1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr s rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb vin vss s qb ring_divider_inv
xq vin vss qb q ring_divider_inv
.ends ring_divider_slave

* master-slave flop, master transparent while clk is low
.subckt ring_divider_flop vin vss clk clkb rst rst_n d q qb
* reset lifts the master so that the slave pull-up is off while its output is held low
xpr m rst_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 u1 d vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 m clk u1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 m clkb d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 d1 d d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr d2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs vin vss clk clkb rst m q qb ring_divider_slave
.ends ring_divider_flop

* flop with d = a & (b | c) folded into the master
.subckt ring_divider_flop_aoi vin vss clk clkb rst rst_n a b c q qb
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
xs vin vss clk clkb rst m q qb ring_divider_slave
.ends ring_divider_flop_aoi

* parity of a johnson state, y = (a ^ b) | (c ^ d), one gate deep
.subckt ring_divider_parity vin vss a ab b bb c cb d db y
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
.ends ring_divider_parity

.subckt ring_divider vin vss rst_n tap0 tap1 tap2 tap3 tap4 ph0 ph1 ph2 ph3 ph4 pre0 pre1 pre2 pre3 par

* reset
xrst vin vss rst_n rst ring_divider_inv
xrstb vin vss rst rstb ring_divider_inv

* phase buffers
* the taps are the ring nodes inverted, so ph1 and ph3 take one inverter and the others two, which keeps state 0 at 00000
xb0a vin vss tap0 t0 ring_divider_buf
xb0 vin vss t0 ph0 ring_divider_buf
xb1 vin vss tap1 ph1 ring_divider_buf
xb2a vin vss tap2 t2 ring_divider_buf
xb2 vin vss t2 ph2 ring_divider_buf
xb3 vin vss tap3 ph3 ring_divider_buf
xb4a vin vss tap4 t4 ring_divider_buf
xb4 vin vss t4 ph4 ring_divider_buf

* prescaler clock
xc1 vin vss tap4 clka ring_divider_buf
xc2 vin vss clka clkb ring_divider_buf

* johnson prescaler
xf0 vin vss clka clkb rst rstb q3b pre0 q0b ring_divider_flop
xf1 vin vss clka clkb rst rstb pre0 pre1 q3b pre1 q1b ring_divider_flop_aoi
xf2 vin vss clka clkb rst rstb pre1 pre2 q2b ring_divider_flop
xf3 vin vss clka clkb rst rstb pre2 pre3 q3b ring_divider_flop

* parity
xx vin vss pre0 q0b pre1 q1b pre2 q2b pre3 q3b p ring_divider_parity
xfp vin vss clkb clka rst rstb p par parb ring_divider_flop

* estimated wire loads
cw_tap0 tap0 vss 4f
cw_tap1 tap1 vss 4f
cw_tap2 tap2 vss 4f
cw_tap3 tap3 vss 4f
cw_tap4 tap4 vss 4f
cw_clka clka vss 2f
cw_clkb clkb vss 2f
cw_rst rst vss 2f
cw_rstb rstb vss 2f

.ends ring_divider
