ring_pair prescaler started in invalid states with rst_n held high

.csparam vhalf = {vdd/2}

vsup vin 0 {vdd}
vref_src ref 0 {vref}
vctl ctl_src 0 {vref}
rctl ctl_src ctl 5
rrst vin rst_n 1k
rswap swap 0 1k

xdut vin 0 ctl ref rst_n swap ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 ring_pair
xda vin 0 rst_n ta0 ta1 ta2 ta3 ta4 o0 o1 o2 o3 o4 op0 op1 op2 op3 opar ring_divider
xdb vin 0 rst_n tb0 tb1 tb2 tb3 tb4 r0 r1 r2 r3 r4 rp0 rp1 rp2 rp3 rpar ring_divider

c_o4 o4 0 2f
c_op0 op0 0 2f
c_op1 op1 0 2f
c_op2 op2 0 2f
c_op3 op3 0 2f
c_r4 r4 0 2f
c_rp0 rp0 0 2f
c_rp1 rp1 0 2f
c_rp2 rp2 0 2f
c_rp3 rp3 0 2f

* ring a's prescaler at 0100 and ring b's at 1010, both outside the johnson cycle
.ic v(xda.xf0.xs.s)=0 v(xda.xf1.xs.s)=0 v(xda.xf2.xs.s)={vdd} v(xda.xf3.xs.s)=0
.ic v(xdb.xf0.xs.s)=0 v(xdb.xf1.xs.s)={vdd} v(xdb.xf2.xs.s)=0 v(xdb.xf3.xs.s)={vdd}

* rings start from a full-swing pattern, so that no runt clock moves the prescalers before the first read
.ic v(xdut.na1)={vdd} v(xdut.na2)=0 v(xdut.na3)={vdd} v(xdut.na4)=0 v(xdut.na5)=0
.ic v(xdut.nb1)={vdd} v(xdut.nb2)=0 v(xdut.nb3)={vdd} v(xdut.nb4)=0 v(xdut.nb5)=0

.control
save v(o4) v(r4) v(op0) v(op1) v(op2) v(op3) v(rp0) v(rp1) v(rp2) v(rp3)
tran 2p 60n 0 20p
let vth = vhalf
set vth_v = "$&vth"

* state read at every ph4 rise, half a period away from the prescaler clock
* ring a
set states = ""
set first_valid = -1
set recovered = 1
let k = 1
while k le 12
  let t_k = -1
  meas tran t_k when v(o4)=$vth_v rise=$&k
  if t_k lt 0
    set recovered = 0
    break
  end
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  meas tran b0 find v(op0) at=$&t_k
  meas tran b1 find v(op1) at=$&t_k
  meas tran b2 find v(op2) at=$&t_k
  meas tran b3 find v(op3) at=$&t_k
  let state = 8 * (b3 gt vth) + 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth)
  let valid = (state eq 0) + (state eq 1) + (state eq 3) + (state eq 7) + (state eq 15) + (state eq 14) + (state eq 12) + (state eq 8)
  set states = "$states $&state"
  if valid gt 0
    if $first_valid lt 0
      set first_valid = "$&k"
    end
  else
    if $first_valid gt 0
      set recovered = 0
    end
  end
  let k = k + 1
end
if $first_valid lt 0
  set recovered = 0
end
echo "prescaler a states at ph4 rises:$states"
echo "recovered_o = $recovered"
echo "first_valid_clock_o = $first_valid"

* ring b
set states = ""
set first_valid = -1
set recovered = 1
let k = 1
while k le 12
  let t_k = -1
  meas tran t_k when v(r4)=$vth_v rise=$&k
  if t_k lt 0
    set recovered = 0
    break
  end
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  meas tran b0 find v(rp0) at=$&t_k
  meas tran b1 find v(rp1) at=$&t_k
  meas tran b2 find v(rp2) at=$&t_k
  meas tran b3 find v(rp3) at=$&t_k
  let state = 8 * (b3 gt vth) + 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth)
  let valid = (state eq 0) + (state eq 1) + (state eq 3) + (state eq 7) + (state eq 15) + (state eq 14) + (state eq 12) + (state eq 8)
  set states = "$states $&state"
  if valid gt 0
    if $first_valid lt 0
      set first_valid = "$&k"
    end
  else
    if $first_valid gt 0
      set recovered = 0
    end
  end
  let k = k + 1
end
if $first_valid lt 0
  set recovered = 0
end
echo "prescaler b states at ph4 rises:$states"
echo "recovered_r = $recovered"
echo "first_valid_clock_r = $first_valid"
.endc

.end
