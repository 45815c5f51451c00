model bench: ring pair frequencies on a staircase of vout with swap held, and the count with swapping on

* benches/model_blocks.py links the corner's header and netlist into the run folder and writes
* the staircase, the swap pattern and stop_time into stimulus.spice
.include header.spice
.include cells.spice
.include stimulus.spice

vsup vin 0 {vdd}

* stiff inputs through a few ohms, as the 400 pF output node is
vref_src ref_src 0 {vref}
rref ref_src ref 5
rctl ctl_src ctl 5

vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
cwire_swap swap 0 10f

xdut vin 0 ctl ref rst_n swap ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 ring_pair

* dividers left out, each tap carrying about a divider's input and wire
* the tap inverters keep this load off the ring nodes, and the dividers cost five times the run time
ca0 ta0 0 5f
ca1 ta1 0 5f
ca2 ta2 0 5f
ca3 ta3 0 5f
ca4 ta4 0 5f
cb0 tb0 0 5f
cb1 tb1 0 5f
cb2 tb2 0 5f
cb3 tb3 0 5f
cb4 tb4 0 5f

.save v(rst_n) v(swap) v(ctl) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)
.tran 2p {stop_time} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
wrdata rings.txt v(rst_n) v(swap) v(ctl) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)
.endc

.end
