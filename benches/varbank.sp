varbank: large-signal C of the varactor bank against VT, and the detune of the core at 0 dBm
* Never uses {vdd}: the rail is forced. Sets its own pin_dbm (no `at` parameter).
* Part 1 (harness: rfport, core, rail forced through 10 Ohm on 10 pF, VT through 100 kOhm, pump nodes
* precharged to k*VR/8; 300 RF cycles, figures over the last 100):
*   RFIN peak at VT = 0 at -10 dBm (rail 1.0 V), -5 and 0 dBm (rail 1.6 V, the setpoint): vrf_v_m10,
*   vrf_v_m5, vrf_v_0; at 0 dBm and 1.6 V, VT = 0 and VT = 1.45 V (the reach of the amplifier at the
*   setpoint): RF power into RFIN prf_uw_vt0, prf_uw_vtr, pump current iout_ua_vt0, iout_ua_vtr, and
*   detune_db = 10 log10(prf_uw_vt0 / prf_uw_vtr).
* Part 2 (a second varbank, well on 1.6 V, driven at RFIN by those amplitudes through 1 Ohm; VT through
* 100 kOhm, which the operating point charges; 20 cycles, C from the quadrature fundamental of the current over the last 10):
*   cV_ff_A at VT = V = 0p0, 0p4, 0p8, 1p2, 1p45; ratio_A = C(1.45)/C(0); dc_ff_A = C(1.45) - C(0);
*   rev_A = slope reversals over VT = 0 .. 1.45 V in 0.1 V steps (a step counts with its sign once it
*   exceeds 0.05 fF, the extraction's resolution). A = m10, m5, 0.
.param pin_dbm=0 vr=1.6 vth=0 vaq=0.5 vtq=0
.include $ROOT/benches/rfport.inc
.include $ROOT/ip/core.spice
* part 1: harness
xport rfin rfport
xdut rfin vt vout 0 core
vth vthf 0 {vth}
rvt vthf vt 100k
vrail vs 0 {vr}
rrail vs vout 10
cst vout 0 10p
* part 2: varactor under a forced RFIN amplitude
vq sq 0 sin(0 {vaq} 2.4e9)
rq sq rq 1
xvq rq vtq voq 0 varbank
vtq vtqf 0 {vtq}
rtq vtqf vtq 100k
voq voq 0 1.6
.ic v(vt)={vth} v(vout)={vr}
+ v(xdut.xpump.n1)={vr/8} v(xdut.xpump.n2)={2*vr/8} v(xdut.xpump.n3)={3*vr/8} v(xdut.xpump.n4)={4*vr/8}
+ v(xdut.xpump.n5)={5*vr/8} v(xdut.xpump.n6)={6*vr/8} v(xdut.xpump.n7)={7*vr/8}
.control
set num_threads=1
save i(vrail) v(rfin) i(v.xport.vin) i(vq)
* every vector is made here, before the first analysis, so that it outlives each run's plot
let amp = vector(3)*0
let k = 0
let j = 0
let prf0 = 0
let prf1 = 0
let iout0 = 0
let iout1 = 0
let a0 = 0
let a1 = 0
let a2 = 0
let x = 0
let aq = 0
let vtv = 0
let c1 = 0
let d = 0
let rev = 0
let sgn = 0
let cv = vector(16)*0
let vts = vector(16)*0.1
let vts[15] = 1.45
foreach p -10 -5 0
  alterparam pin_dbm = $p
  if k = 0
    alterparam vr = 1.0
  else
    alterparam vr = 1.6
  end
  alterparam vth = 0
  reset
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail) v(rfin) i(v.xport.vin)
  let amp[k] = vecmax(v(rfin))
  if k = 2
    let prf0 = mean(v(rfin)*i(v.xport.vin))
    let iout0 = mean(i(vrail))
  end
  let k = k + 1
end
alterparam pin_dbm = 0
alterparam vr = 1.6
alterparam vth = 1.45
reset
tran 4.16667p 125n 83.3333n 10p
linearize i(vrail) v(rfin) i(v.xport.vin)
let prf1 = mean(v(rfin)*i(v.xport.vin))
let iout1 = mean(i(vrail))
let a0 = amp[0]
let a1 = amp[1]
let a2 = amp[2]
echo "vrf_v_m10 = $&a0"
echo "vrf_v_m5 = $&a1"
echo "vrf_v_0 = $&a2"
let x = prf0*1e6
echo "prf_uw_vt0 = $&x"
let x = prf1*1e6
echo "prf_uw_vtr = $&x"
let x = iout0*1e6
echo "iout_ua_vt0 = $&x"
let x = iout1*1e6
echo "iout_ua_vtr = $&x"
let x = 10*log10(prf0/prf1)
echo "detune_db = $&x"
* part 2: the harness keeps its 0 dBm drive (an idle pump takes far smaller time steps) while the second
* varbank is driven
let k = 0
foreach a m10 m5 0
  let aq = amp[k]
  alter @vq[sin] = [ 0 $&aq 2.4e9 ]
  let j = 0
  while j < 16
    let vtv = vts[j]
    alter vtq dc = $&vtv
    tran 4.16667p 8.33333n 4.16667n 10p
    linearize i(vq)
    let cv[j] = 2*mean(-i(vq)*cos(15.0796447e9*time))/aq/15.0796447e9
    let j = j + 1
  end
  let c1 = cv[0]*1e15
  echo "c0p0_ff_$a = $&c1"
  let c1 = cv[4]*1e15
  echo "c0p4_ff_$a = $&c1"
  let c1 = cv[8]*1e15
  echo "c0p8_ff_$a = $&c1"
  let c1 = cv[12]*1e15
  echo "c1p2_ff_$a = $&c1"
  let c1 = cv[15]*1e15
  echo "c1p45_ff_$a = $&c1"
  let x = cv[15]/cv[0]
  echo "ratio_$a = $&x"
  let x = (cv[15] - cv[0])*1e15
  echo "dc_ff_$a = $&x"
  let rev = 0
  let sgn = 0
  let j = 1
  while j < 16
    let d = (cv[j] - cv[j-1])*1e15
    if d > 0.05
      if sgn < 0
        let rev = rev + 1
      end
      let sgn = 1
    end
    if d < -0.05
      if sgn > 0
        let rev = rev + 1
      end
      let sgn = -1
    end
    let j = j + 1
  end
  echo "rev_$a = $&rev"
  let k = k + 1
end
.endc
.end
