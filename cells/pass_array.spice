.subckt pass_array vin vout
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18
+ g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36

* binary bits, nf fingers of the unit
* unit w 0.55 l 5.15 from sizing/tables/pass_unit.csv: 1.28 uA at ss_cold, 4.00 uA at ff_cold
xbit0 vout g0 vin vin sky130_fd_pr__pfet_01v8 w=0.55 l=5.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xbit1 vout g1 vin vin sky130_fd_pr__pfet_01v8 w=1.1 l=5.15 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
xbit2 vout g2 vin vin sky130_fd_pr__pfet_01v8 w=2.2 l=5.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
xbit3 vout g3 vin vin sky130_fd_pr__pfet_01v8 w=4.4 l=5.15 nf=8 ad=0.638 as=0.7975 pd=6.72 ps=8.4
xbit4 vout g4 vin vin sky130_fd_pr__pfet_01v8 w=8.8 l=5.15 nf=16 ad=1.276 as=1.4355 pd=13.44 ps=15.12
xbit5 vout g5 vin vin sky130_fd_pr__pfet_01v8 w=17.6 l=5.15 nf=32 ad=2.552 as=2.7115 pd=26.88 ps=28.56

* thermometer segments, 64 unit fingers each
xsegment0 vout g6 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment1 vout g7 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment2 vout g8 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment3 vout g9 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment4 vout g10 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment5 vout g11 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment6 vout g12 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment7 vout g13 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment8 vout g14 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment9 vout g15 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment10 vout g16 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment11 vout g17 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment12 vout g18 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment13 vout g19 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment14 vout g20 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment15 vout g21 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment16 vout g22 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment17 vout g23 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment18 vout g24 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment19 vout g25 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment20 vout g26 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment21 vout g27 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment22 vout g28 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment23 vout g29 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment24 vout g30 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment25 vout g31 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment26 vout g32 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment27 vout g33 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment28 vout g34 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment29 vout g35 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44
xsegment30 vout g36 vin vin sky130_fd_pr__pfet_01v8 w=35.2 l=5.15 nf=64 ad=5.104 as=5.2635 pd=53.76 ps=55.44

.ends pass_array
