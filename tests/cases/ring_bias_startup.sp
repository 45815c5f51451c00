ring_pair bias start-up from opposite initial states and from a slow supply ramp

.csparam vhalf = {vdd/2}

* pair a and b share a stiff supply, pair c sees vin rise from 0 over 500 ns
vsup vin 0 {vdd}
vramp vin_ramp 0 pwl(0 0 500n {vdd})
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
tran 5p 700n 0 20p uic
let vth = vhalf
set vth_v = "$&vth"

* frequency over the last 100 ns of every ring
let f_list = vector(6)
let k = 0
foreach node a4 ar4 b4 br4 c4 cr4
  let t_a = -1
  let t_b = -2
  meas tran t_a when v($node)=$vth_v rise=1 td=600n
  meas tran t_b when v($node)=$vth_v rise=11 td=600n
  if t_a lt 0 or t_b lt t_a
    let f_list[k] = 0
  else
    let f_list[k] = 10 / (t_b - t_a) / 1e6
  end
  echo "ring $node at 600 to 700 ns: $&f_list[k] MHz"
  let k = k + 1
end

* bias nodes at the end of the run
let b_list = vector(6)
let k = 0
foreach node xa.xo.bp xb.xo.bp xc.xo.bp xa.xo.bn xb.xo.bn xc.xo.bn
  let level = -1
  meas tran level avg v($node) from=650n to=700n
  let b_list[k] = level
  echo "bias $node: $&level V"
  let k = k + 1
end

* out rings and ref rings compared across the three starts
let f_out = vector(3)
let f_ref = vector(3)
let f_out[0] = f_list[0]
let f_out[1] = f_list[2]
let f_out[2] = f_list[4]
let f_ref[0] = f_list[1]
let f_ref[1] = f_list[3]
let f_ref[2] = f_list[5]
let startup_spread_pct = 100 * max((max(f_out) - min(f_out)) / mean(f_out), (max(f_ref) - min(f_ref)) / mean(f_ref))
let bp_list = vector(3)
let bn_list = vector(3)
let bp_list[0] = b_list[0]
let bp_list[1] = b_list[1]
let bp_list[2] = b_list[2]
let bn_list[0] = b_list[3]
let bn_list[1] = b_list[4]
let bn_list[2] = b_list[5]
let bias_spread_mv = 1e3 * max(max(bp_list) - min(bp_list), max(bn_list) - min(bn_list))
let stopped = 0
if min(f_list) le 0
  let stopped = 1
  let startup_spread_pct = 100
end
echo "startup_spread_pct = $&startup_spread_pct"
echo "bias_spread_mv = $&bias_spread_mv"
echo "stopped_rings = $&stopped"
.endc

.end
