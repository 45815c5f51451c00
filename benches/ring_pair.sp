ring_pair testbench: count size, ring frequencies, supply current and prescaler sequence

.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}
.csparam vreference = {vref}

vsup vin 0 {vdd}

* reference through a small source resistance
vref_src ref_src 0 {vref}
rref ref_src ref 50

* the control is a stiff source through a few ohms, as the 400 pF output node is
vctl ctl_src 0 {vref-0.02}
rctl ctl_src ctl 5

* reset released at 10 ns with a 100 ps edge
vrst rst_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
rrst rst_src rst_n 1k

xdut vin 0 ctl ref rst_n o0 o1 o2 o3 o4 op0 op1 op2 op3 opar r0 r1 r2 r3 r4 rp0 rp1 rp2 rp3 rpar ring_pair

* logic input pins
co0 o0 0 2f
co1 o1 0 2f
co2 o2 0 2f
co3 o3 0 2f
co4 o4 0 2f
cop0 op0 0 2f
cop1 op1 0 2f
cop2 op2 0 2f
cop3 op3 0 2f
copar opar 0 2f
cr0 r0 0 2f
cr1 r1 0 2f
cr2 r2 0 2f
cr3 r3 0 2f
cr4 r4 0 2f
crp0 rp0 0 2f
crp1 rp1 0 2f
crp2 rp2 0 2f
crp3 rp3 0 2f
crpar rpar 0 2f

.control
save v(o4) v(r4) i(vsup) v(xdut.xo.p) v(xdut.xo.clka) v(op0) v(rp0) v(op1) v(rp1) v(op2) v(rp2) v(op3) v(rp3) v(opar) v(rpar)
let vth = vhalf
set vth_v = "$&vth"
let prescaler_ok = 1
let parity_ok = 1
set prescaler_v = 1
set parity_v = 1

* vout 20 mV below vref
tran 2p 90n 0 20p
let t_a = -1
let t_b = -2
meas tran t_a when v(o4)=$vth_v rise=1 td=15n
meas tran t_b when v(o4)=$vth_v rise=9 td=15n
let f_lo = 8 / (t_b - t_a)
set f_lo_v = "$&f_lo"
let t_a = -1
let t_b = -2
meas tran t_a when v(r4)=$vth_v rise=1 td=15n
meas tran t_b when v(r4)=$vth_v rise=9 td=15n
let f_ref = 8 / (t_b - t_a)
set f_ref_v = "$&f_ref"
let i_a = 0
meas tran i_a avg i(vsup) from=30n to=90n
set i_lo_v = "$&i_a"

* out ring at vref - 20 mV
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(o4)=$vth_v fall=1 td=10n
meas tran t_b when v(o4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(op3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(opar) from=4n to=9n
if hold gt vth
  let parity_ok = 0
end
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r0b = -1
let p0 = -1
let p1 = -1
meas tran r0 when v(op0)=$vth_v rise=1 td=10n
meas tran r1 when v(op1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(op2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(op3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(op0)=$vth_v rise=2 td=10n
* the ring period is taken over the same eight clocks, so that a drifting bias does not count
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(o4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(o4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(opar)=$vth_v rise=1 td=$&r0
meas tran p1 when v(opar)=$vth_v rise=2 td=$&r0
let lag = (p0 - r0) / period
let parity_cycle = (p1 - p0) / period
if p0 lt 0 or p1 lt 0 or abs(parity_cycle - 2) gt 0.05 or lag lt 0.25 or lag gt 0.75
  let parity_ok = 0
end
set prescaler_v = "$&prescaler_ok"
set parity_v = "$&parity_ok"
echo "out ring at vref - 20 mV: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

* vout 20 mV above vref
let v_hi = vreference + 0.02
alter vctl dc = $&v_hi
tran 2p 50n 0 20p
let t_a = -1
let t_b = -2
meas tran t_a when v(o4)=$vth_v rise=1 td=15n
meas tran t_b when v(o4)=$vth_v rise=9 td=15n
let f_hi = 8 / (t_b - t_a)
set f_hi_v = "$&f_hi"
let i_a = 0
meas tran i_a avg i(vsup) from=20n to=50n
set i_hi_v = "$&i_a"

* vout at vin and the reference at 1.0 V, the fastest and slowest rings
set vsupply_v = "$&vsupply"
alter vctl dc = $vsupply_v
alter vref_src dc = 1.0
tran 2p 130n 0 20p
let t_a = -1
let t_b = -2
meas tran t_a when v(o4)=$vth_v rise=1 td=15n
meas tran t_b when v(o4)=$vth_v rise=9 td=15n
let f_max = 8 / (t_b - t_a)
set f_max_v = "$&f_max"
let t_a = -1
let t_b = -2
meas tran t_a when v(r4)=$vth_v rise=1 td=15n
meas tran t_b when v(r4)=$vth_v rise=9 td=15n
let f_slow = 8 / (t_b - t_a)
set f_slow_v = "$&f_slow"

* out ring at vin
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(o4)=$vth_v fall=1 td=10n
meas tran t_b when v(o4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(op3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(opar) from=4n to=9n
if hold gt vth
  let parity_ok = 0
end
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r0b = -1
let p0 = -1
let p1 = -1
meas tran r0 when v(op0)=$vth_v rise=1 td=10n
meas tran r1 when v(op1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(op2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(op3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(op0)=$vth_v rise=2 td=10n
* the ring period is taken over the same eight clocks, so that a drifting bias does not count
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(o4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(o4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(opar)=$vth_v rise=1 td=$&r0
meas tran p1 when v(opar)=$vth_v rise=2 td=$&r0
* parity setup margin at the top frequency, from the settled xor to the capture edge (clka falling)
let x_p = -1
let x_c = -2
let td_p = r0 - period / 4
meas tran x_p when v(xdut.xo.p)=$vth_v rise=1 td=$&td_p
meas tran x_c when v(xdut.xo.clka)=$vth_v fall=1 td=$&x_p
let parity_margin = (x_c - x_p) / period
if x_p lt 0 or x_c lt x_p
  let parity_margin = 0
end
set parity_margin_v = "$&parity_margin"
let lag = (p0 - r0) / period
let parity_cycle = (p1 - p0) / period
if p0 lt 0 or p1 lt 0 or abs(parity_cycle - 2) gt 0.05 or lag lt 0.25 or lag gt 0.75
  let parity_ok = 0
end
set prescaler_v = "$&prescaler_ok"
set parity_v = "$&parity_ok"
echo "out ring at vin: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

* ref ring at 1.0 V
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(r4)=$vth_v fall=1 td=10n
meas tran t_b when v(r4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(rp3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(rpar) from=4n to=9n
if hold gt vth
  let parity_ok = 0
end
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r0b = -1
let p0 = -1
let p1 = -1
meas tran r0 when v(rp0)=$vth_v rise=1 td=10n
meas tran r1 when v(rp1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(rp2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(rp3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(rp0)=$vth_v rise=2 td=10n
* the ring period is taken over the same eight clocks, so that a drifting bias does not count
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(r4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(r4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(rpar)=$vth_v rise=1 td=$&r0
meas tran p1 when v(rpar)=$vth_v rise=2 td=$&r0
let lag = (p0 - r0) / period
let parity_cycle = (p1 - p0) / period
if p0 lt 0 or p1 lt 0 or abs(parity_cycle - 2) gt 0.05 or lag lt 0.25 or lag gt 0.75
  let parity_ok = 0
end
set prescaler_v = "$&prescaler_ok"
set parity_v = "$&parity_ok"
echo "ref ring at 1.0 V: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

let gain = ($f_hi_v - $f_lo_v) / 0.04
let count_mv = 1e3 / (10 * 20e-9 * gain)
let k_mhz_per_v = gain / 1e6
let f_ref_mhz = $f_ref_v / 1e6
let f_max_mhz = $f_max_v / 1e6
let f_slow_mhz = $f_slow_v / 1e6
let iq_ring_ua = -($i_lo_v + $i_hi_v) / 2 * 1e6
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let parity_margin_periods = $parity_margin_v
echo "count_mv = $&count_mv"
echo "k_mhz_per_v = $&k_mhz_per_v"
echo "f_ref_mhz = $&f_ref_mhz"
echo "f_max_mhz = $&f_max_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
echo "iq_ring_ua = $&iq_ring_ua"
echo "prescaler_ok = $&prescaler_ok"
echo "parity_ok = $&parity_ok"
echo "parity_margin_periods = $&parity_margin_periods"
.endc

.end
