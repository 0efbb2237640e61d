bound -- upper bound of the pump current at -10 dBm
* ==================================================================================================
* The idealised four-stage Dickson bound of design review L1. A bound study, not IP: ideal capacitors are
* used here on purpose. Run by `make bound` (not in CI), which writes a title, the kit's .lib line and
* the temperature of each corner and then this deck from its second line (build/bound/).
* Harness: 50 Ohm source of -10 dBm available power (open-circuit peak sqrt(8 x 50 x 100 uW) = 0.2 V),
* off-chip series inductor lb with Q 10 at 2.4 GHz (series R = wL/10), no pad; RFIN drives the pump
* alone, plus an optional shunt cx to ground (0 for the bare bound, 94 fF for the pad 50, varactor 34 and
* wiring 10 fF of the landed core).
* Pump: eight diode-connected nfet_01v8_lvt, W 20 / L 0.25 um (W 10 in the last sweep), body on the
* gate-drain (no wells: the bodies are ideal, with no junction to a deep n-well), junction areas of one
* finger; coupling and storage capacitors ideal, 10 pF each. Rail forced at vr through 10 Ohm; pump
* nodes precharged to k vr/8; 300 RF cycles, the output current averaged over the last 100.
* Prints: iout_ua_R (R = 0p6 .. 1p2, pump current into the rail at 30 nH, uA), vrfin_v_1p0 (RFIN peak
* at 1.0 V); at 1.0 V the inductor swept in 1 nH steps (bare: 27 to 33 nH; with cx = 94 fF: 16 to
* 21 nH), iout_ua_lN and iout94_ua_lN at N nH, and the best of each sweep, ibound_ua and ibound94_ua;
* with cx = 94 fF the diodes at W 10 um and 24 to 30 nH: iout94w10_ua_lN and ibound94w10_ua (a narrower
* diode suits the loaded node).

* ---- Harness -------------------------------------------------------------------------------------
.param vr=1.0 lb=30n cx=1e-18 wd=20
.param pav=1e-4 vs={sqrt(8*50*pav)} w0={6.283185307179586*2.4e9}
brf src 0 v = {vs} * (time < 2.08333n ? 0.5*(1 - cos(3.141592653589793*time/2.08333n)) : 1) * sin({w0}*time)
rsrc src nl 50
lser nl nr {lb}
rser nr nin {w0*lb/10}
vin nin rfin 0
cx rfin 0 {cx}
* ---- Pump ----------------------------------------------------------------------------------------
.subckt dio a k
xd a a k a sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.25 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*wd+0.58} ps={2*wd+0.58}
.ends dio
x1 0 n1 dio
x2 n1 n2 dio
x3 n2 n3 dio
x4 n3 n4 dio
x5 n4 n5 dio
x6 n5 n6 dio
x7 n6 n7 dio
x8 n7 vout dio
cc1 rfin n1 10p
cc3 rfin n3 10p
cc5 rfin n5 10p
cc7 rfin n7 10p
cs2 n2 0 10p
cs4 n4 0 10p
cs6 n6 0 10p
vrail vs 0 {vr}
rrail vs vout 10
cst vout 0 10p
.ic v(vout)={vr} v(n1)={vr/8} v(n2)={2*vr/8} v(n3)={3*vr/8} v(n4)={4*vr/8} v(n5)={5*vr/8}
+ v(n6)={6*vr/8} v(n7)={7*vr/8}

* ---- Runs ----------------------------------------------------------------------------------------
.control
set num_threads=1
save i(vrail) v(rfin)
let k = 0
let rails = vector(4)*0.2 + 0.6
let x = 0
let best = -1
let best94 = -1
foreach r 0p6 0p8 1p0 1p2
  let x = rails[k]
  alterparam vr = $&x
  reset
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail) v(rfin)
  let x = mean(i(vrail))*1e6
  echo "iout_ua_$r = $&x"
  if k = 2
    let x = vecmax(v(rfin))
    echo "vrfin_v_1p0 = $&x"
  end
  let k = k + 1
end
* inductor sweeps at a 1.0 V rail
alterparam vr = 1.0
foreach l 27 28 29 30 31 32 33
  let x = $l*1e-9
  alterparam lb = $&x
  reset
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail)
  let x = mean(i(vrail))*1e6
  echo "iout_ua_l$l = $&x"
  if x > best
    let best = x
  end
end
echo "ibound_ua = $&best"
alterparam cx = 94f
foreach l 16 17 18 19 20 21
  let x = $l*1e-9
  alterparam lb = $&x
  reset
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail)
  let x = mean(i(vrail))*1e6
  echo "iout94_ua_l$l = $&x"
  if x > best94
    let best94 = x
  end
end
echo "ibound94_ua = $&best94"
alterparam wd = 10
let best94 = -1
foreach l 24 25 26 27 28 29 30
  let x = $l*1e-9
  alterparam lb = $&x
  reset
  tran 4.16667p 125n 83.3333n 10p
  linearize i(vrail)
  let x = mean(i(vrail))*1e6
  echo "iout94w10_ua_l$l = $&x"
  if x > best94
    let best94 = x
  end
end
echo "ibound94w10_ua = $&best94"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
