ring_pair bias start-up from opposite initial states and from a slow supply ramp

.csparam vhalf = {vdd/2}

* pair a and b share a stiff supply, pair c sees vin rise from 0 over 200 ns
vsup vin 0 {vdd}
vramp vin_ramp 0 pwl(0 0 200n {vdd})
vref_src ref 0 {vref}
vctl ctl 0 {vref}
rrst vin rst_n 1k
rrst_ramp vin_ramp rst_n_ramp 1k

xa vin 0 ctl ref rst_n a0 a1 a2 a3 a4 ap0 ap1 ap2 ap3 apar ar0 ar1 ar2 ar3 ar4 arp0 arp1 arp2 arp3 arpar ring_pair
xb vin 0 ctl ref rst_n b0 b1 b2 b3 b4 bp0 bp1 bp2 bp3 bpar br0 br1 br2 br3 br4 brp0 brp1 brp2 brp3 brpar ring_pair
xc vin_ramp 0 ctl ref rst_n_ramp c0 c1 c2 c3 c4 cp0 cp1 cp2 cp3 cpar cr0 cr1 cr2 cr3 cr4 crp0 crp1 crp2 crp3 crpar ring_pair

c_a4 a4 0 2f
c_ar4 ar4 0 2f
c_b4 b4 0 2f
c_br4 br4 0 2f
c_c4 c4 0 2f
c_cr4 cr4 0 2f

* pair a starts with every starver fully on and a three-edge pattern in the rings
.ic v(xa.xo.bp)=0 v(xa.xo.bn)={vdd} v(xa.xo.vs)=0 v(xa.xr.bp)=0 v(xa.xr.bn)={vdd} v(xa.xr.vs)=0
.ic v(xa.xo.n1)={vdd} v(xa.xo.n2)=0 v(xa.xo.n3)={vdd} v(xa.xo.n4)=0 v(xa.xo.n5)=0
.ic v(xa.xr.n1)={vdd} v(xa.xr.n2)=0 v(xa.xr.n3)={vdd} v(xa.xr.n4)=0 v(xa.xr.n5)=0

* pair b starts with every starver off
.ic v(xb.xo.bp)={vdd} v(xb.xo.bn)=0 v(xb.xo.vs)={vdd} v(xb.xr.bp)={vdd} v(xb.xr.bn)=0 v(xb.xr.vs)={vdd}

.control
save v(a4) v(ar4) v(b4) v(br4) v(c4) v(cr4) v(xa.xo.bp) v(xb.xo.bp) v(xc.xo.bp) v(xa.xo.bn) v(xb.xo.bn) v(xc.xo.bn)
tran 20p 300n 0 20p uic
let vth = vhalf
set vth_v = "$&vth"

* frequency over the last 50 ns of every ring, zero where a ring has stopped
foreach node a4 ar4 b4 br4 c4 cr4
  let t_a = -1
  let t_b = -2
  meas tran t_a when v($node)=$vth_v rise=1 td=250n
  meas tran t_b when v($node)=$vth_v rise=11 td=250n
  let f_node = 0
  if t_a gt 0 and t_b gt t_a
    let f_node = 10 / (t_b - t_a) / 1e6
  end
  let f_$node = f_node
  echo "ring $node after 250 ns: $&f_node MHz"
end

* bias nodes at the end of the run
let level = -1
meas tran level avg v(xa.xo.bp) from=270n to=300n
let v_xabp = level
let level = -1
meas tran level avg v(xa.xo.bn) from=270n to=300n
let v_xabn = level
let level = -1
meas tran level avg v(xb.xo.bp) from=270n to=300n
let v_xbbp = level
let level = -1
meas tran level avg v(xb.xo.bn) from=270n to=300n
let v_xbbn = level
let level = -1
meas tran level avg v(xc.xo.bp) from=270n to=300n
let v_xcbp = level
let level = -1
meas tran level avg v(xc.xo.bn) from=270n to=300n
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
