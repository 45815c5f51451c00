ring_pair bias start-up from opposite initial states and from a slow supply ramp

.csparam vhalf = {vdd/2}

* pair a and b share a stiff supply, pair c sees vin rise from 0 over 200 ns
* the dividers are left out, and each measured tap carries about a divider's input and wire
vsup vin 0 {vdd}
vramp vin_ramp 0 pwl(0 0 200n {vdd})
vref_src ref 0 {vref}
vctl ctl 0 {vref}
rrst vin rst_n 1k
rrst_ramp vin_ramp rst_n_ramp 1k

* swap held low through the controller's source resistance
rswap swap 0 1k

xa vin 0 ctl ref rst_n swap ta0 ta1 ta2 ta3 a4 tb0 tb1 tb2 tb3 ar4 ring_pair
xb vin 0 ctl ref rst_n swap tc0 tc1 tc2 tc3 b4 td0 td1 td2 td3 br4 ring_pair
xc vin_ramp 0 ctl ref rst_n_ramp swap te0 te1 te2 te3 c4 tf0 tf1 tf2 tf3 cr4 ring_pair

c_a4 a4 0 5f
c_ar4 ar4 0 5f
c_b4 b4 0 5f
c_br4 br4 0 5f
c_c4 c4 0 5f
c_cr4 cr4 0 5f

* pair a starts with every starver fully on and a three-edge pattern in the rings
.ic v(xa.bp_a)=0 v(xa.bn_a)={vdd} v(xa.vs_a)=0 v(xa.bp_b)=0 v(xa.bn_b)={vdd} v(xa.vs_b)=0
.ic v(xa.na1)={vdd} v(xa.na2)=0 v(xa.na3)={vdd} v(xa.na4)=0 v(xa.na5)=0
.ic v(xa.nb1)={vdd} v(xa.nb2)=0 v(xa.nb3)={vdd} v(xa.nb4)=0 v(xa.nb5)=0

* pair b starts with every starver off
.ic v(xb.bp_a)={vdd} v(xb.bn_a)=0 v(xb.vs_a)={vdd} v(xb.bp_b)={vdd} v(xb.bn_b)=0 v(xb.vs_b)={vdd}

.control
save v(a4) v(ar4) v(b4) v(br4) v(c4) v(cr4) v(xa.bp_a) v(xb.bp_a) v(xc.bp_a) v(xa.bn_a) v(xb.bn_a) v(xc.bn_a)
tran 20p 300n 0 20p uic
let vth = vhalf
set vth_v = "$&vth"

* frequency over eight periods from 250 ns of every ring, zero where a ring has stopped
foreach node a4 ar4 b4 br4 c4 cr4
  let t_a = -1
  let t_b = -2
  meas tran t_a when v($node)=$vth_v rise=1 td=250n
  meas tran t_b when v($node)=$vth_v rise=9 td=250n
  let f_node = 0
  if t_a gt 0 and t_b gt t_a
    let f_node = 8 / (t_b - t_a) / 1e6
  end
  let f_$node = f_node
  echo "ring $node after 250 ns: $&f_node MHz"
end

* bias nodes at the end of the run
let level = -1
meas tran level avg v(xa.bp_a) from=270n to=300n
let v_xabp = level
let level = -1
meas tran level avg v(xa.bn_a) from=270n to=300n
let v_xabn = level
let level = -1
meas tran level avg v(xb.bp_a) from=270n to=300n
let v_xbbp = level
let level = -1
meas tran level avg v(xb.bn_a) from=270n to=300n
let v_xbbn = level
let level = -1
meas tran level avg v(xc.bp_a) from=270n to=300n
let v_xcbp = level
let level = -1
meas tran level avg v(xc.bn_a) from=270n to=300n
let v_xcbn = level
echo "bias bp: $&v_xabp $&v_xbbp $&v_xcbp V, bn: $&v_xabn $&v_xbbn $&v_xcbn V"

* the three starts compared, out rings and ref rings apart
let f_out = vector(3)
let f_out[0] = f_a4
let f_out[1] = f_b4
let f_out[2] = f_c4
let f_ref = vector(3)
let f_ref[0] = f_ar4
let f_ref[1] = f_br4
let f_ref[2] = f_cr4
let v_bp = vector(3)
let v_bp[0] = v_xabp
let v_bp[1] = v_xbbp
let v_bp[2] = v_xcbp
let v_bn = vector(3)
let v_bn[0] = v_xabn
let v_bn[1] = v_xbbn
let v_bn[2] = v_xcbn
let spread_out = (vecmax(f_out) - vecmin(f_out)) / mean(f_out)
let spread_ref = (vecmax(f_ref) - vecmin(f_ref)) / mean(f_ref)
let startup_spread_pct = 100 * spread_out
if spread_ref gt spread_out
  let startup_spread_pct = 100 * spread_ref
end
let bias_spread_mv = 1e3 * (vecmax(v_bp) - vecmin(v_bp))
if vecmax(v_bn) - vecmin(v_bn) gt vecmax(v_bp) - vecmin(v_bp)
  let bias_spread_mv = 1e3 * (vecmax(v_bn) - vecmin(v_bn))
end
let stopped_rings = 0
if vecmin(f_out) le 0 or vecmin(f_ref) le 0 or vecmin(v_bp) lt 0 or vecmin(v_bn) lt 0
  let stopped_rings = 1
  let startup_spread_pct = 100
end
echo "startup_spread_pct = $&startup_spread_pct"
echo "bias_spread_mv = $&bias_spread_mv"
echo "stopped_rings = $&stopped_rings"
.endc

.end
