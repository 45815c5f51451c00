.subckt pass_driver vin vss
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35 gn36
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18
+ g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 g32 g33 g34 g35 g36

* bits 0 to 3, minimum inverters
* under 1.3 ns at ss_cold on up to 8 units (sizing/tables/pass_driver.csv)
xpbit0 g0 gn0 vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbit0 g0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbit1 g1 gn1 vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbit1 g1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbit2 g2 gn2 vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbit2 g2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbit3 g3 gn3 vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbit3 g3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, a quarter of the segment driver
xpbit4 g4 gn4 vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnbit4 g4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82

* bit 5, half of the segment driver
xpbit5 g5 gn5 vin vin sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnbit5 g5 gn5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* segments, 2.5 um and 6 um for edges under 2 ns at ss_cold on 64 units
xpsegment0 g6 gn6 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment0 g6 gn6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment1 g7 gn7 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment1 g7 gn7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment2 g8 gn8 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment2 g8 gn8 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment3 g9 gn9 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment3 g9 gn9 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment4 g10 gn10 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment4 g10 gn10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment5 g11 gn11 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment5 g11 gn11 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment6 g12 gn12 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment6 g12 gn12 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment7 g13 gn13 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment7 g13 gn13 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment8 g14 gn14 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment8 g14 gn14 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment9 g15 gn15 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment9 g15 gn15 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment10 g16 gn16 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment10 g16 gn16 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment11 g17 gn17 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment11 g17 gn17 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment12 g18 gn18 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment12 g18 gn18 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment13 g19 gn19 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment13 g19 gn19 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment14 g20 gn20 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment14 g20 gn20 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment15 g21 gn21 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment15 g21 gn21 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment16 g22 gn22 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment16 g22 gn22 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment17 g23 gn23 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment17 g23 gn23 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment18 g24 gn24 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment18 g24 gn24 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment19 g25 gn25 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment19 g25 gn25 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment20 g26 gn26 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment20 g26 gn26 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment21 g27 gn27 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment21 g27 gn27 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment22 g28 gn28 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment22 g28 gn28 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment23 g29 gn29 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment23 g29 gn29 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment24 g30 gn30 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment24 g30 gn30 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment25 g31 gn31 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment25 g31 gn31 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment26 g32 gn32 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment26 g32 gn32 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment27 g33 gn33 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment27 g33 gn33 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment28 g34 gn34 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment28 g34 gn34 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment29 g35 gn35 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment29 g35 gn35 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xpsegment30 g36 gn36 vin vin sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xnsegment30 g36 gn36 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16

.ends pass_driver
