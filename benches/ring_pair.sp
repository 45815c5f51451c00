ring_pair testbench: gain and offset with swapping off, count size with swapping on, frequencies, current, prescaler and parity

.csparam vhalf = {vdd/2}
.csparam vsupply = {vdd}
.csparam vref_nominal = {vref}

vsup vin 0 {vdd}

* inputs: with swap held low, vout = vref to 60 ns, vout 20 mV below and then above vref to 120 ns,
* vref 20 mV below and then above vout to 179 ns; then swapping, with vout 20 mV below vref and from 339 ns above
* stiff sources through a few ohms, as the 400 pF output node is
vref_src ref_src 0 pwl(0 {vref} 120n {vref} 120.1n {vref-0.02} 150n {vref-0.02} 150.1n {vref+0.02} 179n {vref+0.02} 179.1n {vref})
rref ref_src ref 5
vctl ctl_src 0 pwl(0 {vref} 60n {vref} 60.1n {vref-0.02} 90n {vref-0.02} 90.1n {vref+0.02} 120n {vref+0.02} 120.1n {vref}
+ 179n {vref} 179.1n {vref-0.02} 339n {vref-0.02} 339.1n {vref+0.02})
rctl ctl_src ctl 5

* controller outputs, 100 ps edges through a source resistance
vswap swap_src 0 pulse(0 {vdd} 180n 100p 100p 19.9n 40n)
rswap swap_src swap 1k
vrst rst_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
rrst rst_src rst_n 1k

xdut vin 0 ctl ref rst_n swap ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 ring_pair
xda vin 0 rst_n ta0 ta1 ta2 ta3 ta4 pha0 pha1 pha2 pha3 pha4 prea0 prea1 prea2 prea3 para ring_divider
xdb vin 0 rst_n tb0 tb1 tb2 tb3 tb4 phb0 phb1 phb2 phb3 phb4 preb0 preb1 preb2 preb3 parb ring_divider

* logic input pins
cpha0 pha0 0 2f
cpha1 pha1 0 2f
cpha2 pha2 0 2f
cpha3 pha3 0 2f
cpha4 pha4 0 2f
cprea0 prea0 0 2f
cprea1 prea1 0 2f
cprea2 prea2 0 2f
cprea3 prea3 0 2f
cpara para 0 2f
cphb0 phb0 0 2f
cphb1 phb1 0 2f
cphb2 phb2 0 2f
cphb3 phb3 0 2f
cphb4 phb4 0 2f
cpreb0 preb0 0 2f
cpreb1 preb1 0 2f
cpreb2 preb2 0 2f
cpreb3 preb3 0 2f
cparb parb 0 2f

.control
save v(rst_n) v(swap) v(ctl) v(ref) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) i(vsup)
save v(pha4) v(phb4) v(prea0) v(prea1) v(prea2) v(prea3) v(para) v(preb0) v(preb1) v(preb2) v(preb3) v(parb)
save v(xda.p) v(xda.clka)
let vth = vhalf
set vth_v = "$&vth"
let prescaler_ok = 1
let parity_ok = 1
set prescaler_v = 1
set parity_v = 1

tran 2p 502n 0 20p

* table for benches/ringmeasure.py
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(rst_n) v(swap) v(ctl) v(ref) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4)

* supply current over the swapped windows
let i_a = 0
meas tran i_a avg i(vsup) from=200n to=500n
set i_swap_v = "$&i_a"

* ring a at vref
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(pha4)=$vth_v fall=1 td=10n
meas tran t_b when v(pha4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(prea3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(para) from=4n to=9n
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
meas tran r0 when v(prea0)=$vth_v rise=1 td=10n
meas tran r1 when v(prea1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(prea2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(prea3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(prea0)=$vth_v rise=2 td=10n
* the ring period is taken over the same eight clocks, so that the input steps at 60 and 90 ns,
* which move the rate by a few percent, do not count
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(pha4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(pha4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0 or r0b gt 115e-9
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(para)=$vth_v rise=1 td=$&r0
meas tran p1 when v(para)=$vth_v rise=2 td=$&r0
let lag = (p0 - r0) / period
let parity_cycle = (p1 - p0) / period
if p0 lt 0 or p1 lt 0 or p1 gt 115e-9 or abs(parity_cycle - 2) gt 0.05 or lag lt 0.25 or lag gt 0.75
  let parity_ok = 0
end
set prescaler_v = "$&prescaler_ok"
set parity_v = "$&parity_ok"
echo "ring a at vref: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

* ring b at vref
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(phb4)=$vth_v fall=1 td=10n
meas tran t_b when v(phb4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(preb3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(parb) from=4n to=9n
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
meas tran r0 when v(preb0)=$vth_v rise=1 td=10n
meas tran r1 when v(preb1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(preb2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(preb3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(preb0)=$vth_v rise=2 td=10n
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(phb4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(phb4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0 or r0b gt 115e-9
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(parb)=$vth_v rise=1 td=$&r0
meas tran p1 when v(parb)=$vth_v rise=2 td=$&r0
let lag = (p0 - r0) / period
let parity_cycle = (p1 - p0) / period
if p0 lt 0 or p1 lt 0 or p1 gt 115e-9 or abs(parity_cycle - 2) gt 0.05 or lag lt 0.25 or lag gt 0.75
  let parity_ok = 0
end
set prescaler_v = "$&prescaler_ok"
set parity_v = "$&parity_ok"
echo "ring b at vref: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

* vout at vin with swap held low: ring a at its top rate, ring b slowed by the shared
* degeneration and stopped where the difference exceeds the pair's range
set vsupply_v = "$&vsupply"
let vref_level = vref_nominal
set vref_v = "$&vref_level"
alter @vctl[pwl] = [ 0 $vsupply_v 1e-6 $vsupply_v ]
alter @vref_src[pwl] = [ 0 $vref_v 1e-6 $vref_v ]
alter @vswap[pulse] = [ 0 0 0 100p 100p 1 2 ]
tran 2p 130n 0 20p
let t_a = -1
let t_b = -2
meas tran t_a when v(pha4)=$vth_v rise=1 td=15n
meas tran t_b when v(pha4)=$vth_v rise=9 td=15n
let f_max = 8 / (t_b - t_a)
set f_max_v = "$&f_max"
* ring b's edges are timed only where ph4 swings in each of four spans, so at least two rises
* follow 30 ns and no measure fails on a stopped ring
let f_slow = 0
let swings = 0
foreach span_start 30e-9 55e-9 80e-9 105e-9
  let span_end = $span_start + 25e-9
  set span_end_v = "$&span_end"
  let b_high = 0
  let b_low = vsupply
  meas tran b_high max v(phb4) from=$span_start to=$span_end_v
  meas tran b_low min v(phb4) from=$span_start to=$span_end_v
  if b_high gt vth and b_low lt vth
    let swings = swings + 1
  end
end
if swings eq 4
  let t_a = -1
  let t_b = -2
  meas tran t_a when v(phb4)=$vth_v rise=1 td=30n
  meas tran t_b when v(phb4)=$vth_v rise=2 td=30n
  if t_a gt 0 and t_b gt t_a
    let f_slow = 1 / (t_b - t_a)
  end
end
set f_slow_v = "$&f_slow"

* ring a at vin
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let t_a = -1
let t_b = -2
meas tran t_a when v(pha4)=$vth_v fall=1 td=10n
meas tran t_b when v(pha4)=$vth_v fall=2 td=10n
let period = t_b - t_a
let hold = vsupply
meas tran hold max v(prea3) from=4n to=9n
if hold gt vth
  let prescaler_ok = 0
end
let hold = vsupply
meas tran hold max v(para) from=4n to=9n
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
meas tran r0 when v(prea0)=$vth_v rise=1 td=10n
meas tran r1 when v(prea1)=$vth_v rise=1 td=$&r0
meas tran r2 when v(prea2)=$vth_v rise=1 td=$&r1
meas tran r3 when v(prea3)=$vth_v rise=1 td=$&r2
meas tran r0b when v(prea0)=$vth_v rise=2 td=10n
let edge = r0 - period / 2
let c_a = -1
let c_b = -2
meas tran c_a when v(pha4)=$vth_v fall=1 td=$&edge
meas tran c_b when v(pha4)=$vth_v fall=9 td=$&edge
let period = (c_b - c_a) / 8
let steps = abs((r1 - r0) / period - 1) + abs((r2 - r1) / period - 1) + abs((r3 - r2) / period - 1)
let cycle = (r0b - r0) / period
if r0 lt 0 or r1 lt 0 or r2 lt 0 or r3 lt 0 or r0b lt 0 or c_a lt 0 or c_b lt 0
  let prescaler_ok = 0
end
if steps gt 0.3 or abs(cycle - 8) gt 0.02
  let prescaler_ok = 0
end
meas tran p0 when v(para)=$vth_v rise=1 td=$&r0
meas tran p1 when v(para)=$vth_v rise=2 td=$&r0
* parity setup margin at the top frequency, from the settled gate output to the capture edge (clka falling)
let x_p = -1
let x_c = -2
let td_p = r0 - period / 4
meas tran x_p when v(xda.p)=$vth_v rise=1 td=$&td_p
meas tran x_c when v(xda.clka)=$vth_v fall=1 td=$&x_p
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
echo "ring a at vin: period $&period s, bit steps off by $&steps periods, cycle $&cycle periods, parity lag $&lag and cycle $&parity_cycle periods"

let f_max_mhz = $f_max_v / 1e6
let f_slow_mhz = $f_slow_v / 1e6
let iq_ring_ua = -$i_swap_v * 1e6
let prescaler_ok = $prescaler_v
let parity_ok = $parity_v
let parity_margin_periods = $parity_margin_v
echo "f_max_mhz = $&f_max_mhz"
echo "f_slow_mhz = $&f_slow_mhz"
echo "iq_ring_ua = $&iq_ring_ua"
echo "prescaler_ok = $&prescaler_ok"
echo "parity_ok = $&parity_ok"
echo "parity_margin_periods = $&parity_margin_periods"
.endc

.end
