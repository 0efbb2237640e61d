coldstart -- the control path while the rail rises from 0
* ==================================================================================================
* The rail is ramped by the bench from 0 V to 1.6 V (the setpoint) in 2 us (about what the pump gives a
* 10 pF store at -10 dBm) and in 20 us, then held for 30 us (the bias takes 6 to 10 us to start after a
* fast ramp, and railok waits for it), with RF off: a 2.4 GHz transient over the whole charge-up would
* take thousands of cycles, beyond the CI budget, so the ramp stands in for the pump. Two copies of the
* IP share the rail: xa with VREF fixed at {vref}, xb with VREF rising with the rail (half the rail, up
* to {vref}), each through 10 kOhm.
* Prints, worst over both ramps: vt_cold_mv, the highest VT while OK is low (VT must stay at its tuned
* 0 V until railok, DR9); ok_rise_min_v and ok_rise_max_v, the rails at which OK rises; idle_max_v, the
* highest level of OPEN, FORCE and the four selects of copy xa once the rail is above 1.0 V, the start
* of the operating range (register idle, test pins open; below that the kit cells' outputs are
* undefined).
* This deck does not use {vdd}: the rail is the IP's own output, ramped here by the bench.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/boarec.spice
.include $ROOT/benches/rfport.inc
* the port's source is off (on=0); pin_dbm only completes its parameters
.param pin_dbm=-10
.param tr=2u
Xport RFIN rfport on=0
Vrail VS 0 PWL(0 0 {tr} 1.6)
Rs VS VOUT 1
Rload VOUT 0 100k
Xa RFIN VOUT 0 VREFA TESTA SCKA SDIA SDOA VFA SENSEA boarec
Vrefa VRA 0 {vref}
Rrefa VRA VREFA 10k
Xb RFIN VOUT 0 VREFB TESTB SCKB SDIB SDOB VFB_ SENSEB boarec
Bvrefb VRB 0 V = min({vref}, 0.5*v(vout))
Rrefb VRB VREFB 10k
Bhalf HALF 0 V = 0.5*v(vout)

* ---- Runs ----------------------------------------------------------------------------------------
.control
set num_threads=1
* results per ramp and copy: index 2*ramp + copy (copy 0: xa, VREF fixed; copy 1: xb, VREF rising)
let res_vt = vector(4)
let res_ok = vector(4)
let res_idle = vector(12)
let k = 0
foreach trv 2e-6 2e-5
  alterparam tr = $trv
  reset
  let tstop = $trv + 30e-6
  save v(vout) v(half) v(xa.vt) v(xb.vt) v(xa.ok) v(xb.ok) v(xa.open) v(xa.force) v(xa.sel_vt) v(xa.sel_vfb) v(xa.sel_vbn) v(xa.sel_va) v(xb.open) v(xb.force) v(xb.sel_vt) v(xb.sel_vfb) v(xb.sel_vbn) v(xb.sel_va)
  tran 2n $&tstop 0 10n
  let lowa = v(xa.ok) lt v(half)
  let lowb = v(xb.ok) lt v(half)
  let on = v(vout) gt 1.0
  let res_vt[2*k] = vecmax(v(xa.vt)*lowa)
  let res_vt[2*k+1] = vecmax(v(xb.vt)*lowb)
  meas tran oka find v(vout) when v(xa.ok)=v(half) rise=1
  meas tran okb find v(vout) when v(xb.ok)=v(half) rise=1
  let res_ok[2*k] = oka
  let res_ok[2*k+1] = okb
  let res_idle[6*k] = vecmax(v(xa.open)*on)
  let res_idle[6*k+1] = vecmax(v(xa.force)*on)
  let res_idle[6*k+2] = vecmax(v(xa.sel_vt)*on)
  let res_idle[6*k+3] = vecmax(v(xa.sel_vfb)*on)
  let res_idle[6*k+4] = vecmax(v(xa.sel_vbn)*on)
  let res_idle[6*k+5] = vecmax(v(xa.sel_va)*on)
  let k = k + 1
end
let vt_cold_mv = 1000*vecmax(res_vt)
let ok_rise_min_v = vecmin(res_ok)
let ok_rise_max_v = vecmax(res_ok)
let idle_max_v = vecmax(res_idle)
echo "vt_cold_mv = $&vt_cold_mv"
echo "ok_rise_min_v = $&ok_rise_min_v"
echo "ok_rise_max_v = $&ok_rise_max_v"
echo "idle_max_v = $&idle_max_v"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
