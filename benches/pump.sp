pump -- core pump current and equilibrium with the rail forced
* ==================================================================================================
* The drawn core at -10 dBm (or -5 dBm), rail forced from 0.2 to 1.6 V.
* Reads pin_dbm (from `at`). Never uses {vdd}: the rail is forced here, and the pump has no supply.
* Harness: rfport (50 Ohm port, series L of Q 10, 50 fF pad), core (the drawn cell, extracted: signoff
* supplies it), VT held at 0 V (the tuned state) through 100 kOhm, the rail forced through 10 Ohm onto the
* 10 pF store. Pump nodes are the extracted net names (xpump_n1 .. xpump_n7); xw is the varactor's well.
* Rails 0.2 to 1.2 V for the -10 dBm rows; 1.4 and 1.6 V (the setpoint) for the -5 dBm current that the
* loop needs to regulate there (load 16 uA + control 2 uA at 1.6 V).
* Each rail: pump nodes precharged to k*VR/8 and xw to VR/2 (n4, the end of the pump's bias resistor: it
* ties it there within about 20 ns; the well clamp into n6 conducts only a little at -10 dBm), 300 RF
* cycles (125 ns), averages over the last 100 cycles (83.333 to 125 ns, an exact multiple of the
* 416.667 ps period).
* Prints: iout_ua_R (pump current into the rail, uA), prf_uw_R (RF power into RFIN, uW), vrfin_v_R (RFIN
* peak, V) at each rail R; rail_eq_v (where the pump current equals 100 kOhm + 2.5 uA of control
* current, linear between the bracketing rails), eff_pct there (DC power into 100 kOhm over the available
* power), vrfin_v_eq (RFIN peak there). No equilibrium between 0.2 and 1.6 V prints no rail_eq_v.
* margin_ua: the worst, over the precharged rails 0.2 to 1.0 V, of the pump current less the 100 kOhm
* load and a 2.5 uA control allowance (the pump_margin row of the drawn core).

* ---- Harness -------------------------------------------------------------------------------------
.param vr=1.2
.param pdbm={pin_dbm}
.csparam pav_w={1e-3*pwr(10, pdbm/10)}
.include $ROOT/benches/rfport.inc
xport rfin rfport
xdut rfin vt vout 0 0 core
rvt vt 0 100k
vrail vs 0 {vr}
rrail vs vout 10
cst vout 0 10p
.ic v(vt)=0 v(vout)={vr} v(xdut.xw)={vr/2}
+ v(xdut.xpump_n1)={vr/8} v(xdut.xpump_n2)={2*vr/8} v(xdut.xpump_n3)={3*vr/8} v(xdut.xpump_n4)={4*vr/8}
+ v(xdut.xpump_n5)={5*vr/8} v(xdut.xpump_n6)={6*vr/8} v(xdut.xpump_n7)={7*vr/8}

* ---- Runs ----------------------------------------------------------------------------------------
.control
set num_threads=1
save i(vrail) v(rfin) i(v.xport.vin)
let rails = vector(8)*0.2 + 0.2
let iout = vector(8)*0
let prf = vector(8)*0
let vrf = vector(8)*0
let k = 0
foreach r 0p2 0p4 0p6 0p8 1p0 1p2 1p4 1p6
  let vrk = rails[k]
  alterparam vr = $&vrk
  reset
  * 300 cycles; output kept from cycle 200 only, on a uniform 100-points-a-cycle grid
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail) v(rfin) i(v.xport.vin)
  let iout[k] = mean(i(vrail))
  let prf[k] = mean(v(rfin)*i(v.xport.vin))
  let vrf[k] = vecmax(v(rfin))
  let iu = iout[k]*1e6
  let pu = prf[k]*1e6
  let vu = vrf[k]
  echo "iout_ua_$r = $&iu"
  echo "prf_uw_$r = $&pu"
  echo "vrfin_v_$r = $&vu"
  let k = k + 1
end
let f = iout - rails/100e3 - 2.5e-6
let mg = f[0]
let k = 1
while k < 5
  if f[k] < mg
    let mg = f[k]
  end
  let k = k + 1
end
let mg = mg*1e6
echo "margin_ua = $&mg"
* equilibrium: first fall of (pump current - load - control) through zero, scanning up
let f = iout - rails/100e3 - 2.5e-6
let k = 0
let found = 0
while k < 7
  if found = 0
    if f[k] >= 0
      if f[k+1] < 0
        let a = f[k]/(f[k] - f[k+1])
        let veq = rails[k] + a*(rails[k+1] - rails[k])
        let vrq = vrf[k] + a*(vrf[k+1] - vrf[k])
        let eff = 100*veq*veq/100e3/pav_w
        echo "rail_eq_v = $&veq"
        echo "eff_pct = $&eff"
        echo "vrfin_v_eq = $&vrq"
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "no equilibrium between 0.2 and 1.6 V"
end
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
