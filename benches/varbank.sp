varbank -- varactor C, 0 dBm detune, peak device voltages
* ==================================================================================================
* Never uses {vdd}: the rail is forced. Sets its own pin_dbm (no `at` parameter).
* The core is the drawn cell's extracted netlist (signoff supplies it; pump nodes xpump_n1 .. xpump_n7,
* the varactor's well xw); part 2's varactor alone is the schematic (ip/varbank.spice, included here).
* Part 1 (harness: rfport, core, rail forced through 10 Ohm on 10 pF, VT through 100 kOhm, pump nodes
* precharged to k*VR/8, the varactor's well node XW to VR/2 (n4, the end of the pump's bias resistor; the
* peak clamp into n6 takes it lower within a few ns at large swing); 300 RF cycles, figures over the last
* 100):
*   RFIN peak at VT = 0 at -10 dBm (rail 1.0 V), -5 and 0 dBm (rail 1.6 V, the setpoint): vrf_v_m10,
*   vrf_v_m5, vrf_v_0; at 0 dBm and 1.6 V, VT = 0 and VT = 1.45 V (the reach of the amplifier at the
*   setpoint): RF power into RFIN prf_uw_vt0, prf_uw_vtr, pump current iout_ua_vt0, iout_ua_vtr, and
*   detune_db = 10 log10(prf_uw_vt0 / prf_uw_vtr).
*   Device voltages (design review L4) at 0 dBm, rail 1.6 V with VT 0, 0.7 and 1.45 V, and rail 1.8 V
*   (forced) with VT 0, 0.85 and 1.7 V: the largest voltage over the last 100 cycles across any two
*   terminals of any MOSFET and across any MIM of the core: vmax_var_v (varactor: gate VT to well XW,
*   gate to source and drain on GND, well to source and drain), vmax_pump_v (each diode's drain-source,
*   which with its gate on its drain and its body on its gate is also its Vgs, Vgb is 0 and Vsb = Vds;
*   the well clamp's n6 - XW, its Vds and Vgs, with Vgb 0), vmax_mim_v (coupling, storage, series and
*   bypass MIMs), and vmax_dev_v, the largest of the three. The same at the overdrive limit, rail 1.95 V
*   (forced) with VT 0, 0.925 and 1.85 V: vmax_dev_v_od (not part of vmax_dev_v). vmax_well_v is the
*   largest reverse voltage on a well junction (each p-well to the deep n-well on VOUT, the deep n-well to
*   the substrate, the varactor's n-well XW to the substrate), which is a junction and not a gate oxide;
*   it is printed, not held to 1.95 V.
* Part 2 (a second varbank, well biased through the same resistor from a DC source at VR/2 (n4) and the
* same peak clamp into a DC source at 3*VR/4 (n6), driven at RFIN by those amplitudes through 1 Ohm; VT
* through 100 kOhm, which the operating point charges; 20 cycles, C from the quadrature fundamental of
* the current over the last 10):
*   cV_ff_A at VT = V = 0p0, 0p4, 0p8, 1p2, 1p45; ratio_A = C(1.45)/C(0); dc_ff_A = C(1.45) - C(0);
*   rev_A = slope reversals over VT = 0 .. 1.45 V in 0.1 V steps (a step counts with its sign once it
*   exceeds 0.05 fF, the extraction's resolution). A = m10 (n4 and n6 sources 0.5 and 0.75 V, a 1.0 V
*   rail), m5 and 0 (0.8 and 1.2 V, a 1.6 V rail).

* ---- Parameters ----------------------------------------------------------------------------------
.param pin_dbm=0 vr=1.6 vth=0 vaq=0.5 vtq=0 vb4q=0.8 vb6q=1.2
.include $ROOT/benches/rfport.inc
.include $ROOT/ip/varbank.spice

* ---- Part 1: the core in its RF harness ----------------------------------------------------------
xport rfin rfport
xdut rfin vt vout 0 0 core
vth vthf 0 {vth}
rvt vthf vt 100k
vrail vs 0 {vr}
rrail vs vout 10
cst vout 0 10p

* ---- Part 2: the varactor alone ------------------------------------------------------------------
* under a forced RFIN amplitude, its well biased as the pump biases it (resistor and clamp as in
* ip/pump.spice)
vq sq 0 sin(0 {vaq} 2.4e9)
rq sq rq 1
xvq rq vtq xwq 0 varbank
xrq xwq vb4q 0 sky130_fd_pr__res_high_po w=0.35 l=40
xclq vb6q vb6q xwq vb6q sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=12.0 as=6.0 pd=42.4 ps=21.2
vb4q vb4q 0 {vb4q}
vb6q vb6q 0 {vb6q}
vtq vtqf 0 {vtq}
rtq vtqf vtq 100k
* part 1's precharge
.ic v(vt)={vth} v(vout)={vr} v(xdut.xw)={vr/2}
+ v(xdut.xpump_n1)={vr/8} v(xdut.xpump_n2)={2*vr/8} v(xdut.xpump_n3)={3*vr/8} v(xdut.xpump_n4)={4*vr/8}
+ v(xdut.xpump_n5)={5*vr/8} v(xdut.xpump_n6)={6*vr/8} v(xdut.xpump_n7)={7*vr/8}

* ---- Runs ----------------------------------------------------------------------------------------
.control
set num_threads=1
save i(vrail) v(rfin) i(v.xport.vin) i(vq) v(vt) v(vout) v(xdut.xw)
+ v(xdut.xpump_n1) v(xdut.xpump_n2) v(xdut.xpump_n3) v(xdut.xpump_n4) v(xdut.xpump_n5) v(xdut.xpump_n6)
+ v(xdut.xpump_n7)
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
let vmv = 0
let vmp = 0
let vmm = 0
let vmw = 0
let m = 0
let st_vr = vector(9)
let st_vt = vector(9)
let svmv = 0
let svmp = 0
let svmm = 0
let st_vr[0] = 1.6
let st_vr[1] = 1.6
let st_vr[2] = 1.6
let st_vr[3] = 1.8
let st_vr[4] = 1.8
let st_vr[5] = 1.8
let st_vt[0] = 0
let st_vt[1] = 0.7
let st_vt[2] = 1.45
let st_vt[3] = 0
let st_vt[4] = 0.85
let st_vt[5] = 1.7
let st_vr[6] = 1.95
let st_vr[7] = 1.95
let st_vr[8] = 1.95
let st_vt[6] = 0
let st_vt[7] = 0.925
let st_vt[8] = 1.85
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
* device voltages at 0 dBm: rail 1.6 V and 1.8 V, VT over the range that each rail allows
alterparam pin_dbm = 0
let k = 0
while k < 9
  * the overdrive cases (rail 1.95 V) are kept apart: the 1.6 and 1.8 V maxima are saved first
  if k = 6
    let svmv = vmv
    let svmp = vmp
    let svmm = vmm
    let vmv = 0
    let vmp = 0
    let vmm = 0
  end
  let x = st_vr[k]
  alterparam vr = $&x
  let x = st_vt[k]
  alterparam vth = $&x
  reset
  tran 4.16667p 125n 83.3333n 10p
  * varactor: gate VT, source and drain GND, well XW
  let m = vecmax(abs(v(vt) - v(xdut.xw)))
  if m > vmv
    let vmv = m
  end
  let m = vecmax(abs(v(vt)))
  if m > vmv
    let vmv = m
  end
  let m = vecmax(abs(v(xdut.xw)))
  if m > vmv
    let vmv = m
  end
  * pump diodes: drain-source of each (gate on drain, body on gate)
  let m = vecmax(abs(v(xdut.xpump_n1)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n2) - v(xdut.xpump_n1)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n3) - v(xdut.xpump_n2)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n4) - v(xdut.xpump_n3)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n5) - v(xdut.xpump_n4)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n6) - v(xdut.xpump_n5)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(xdut.xpump_n7) - v(xdut.xpump_n6)))
  if m > vmp
    let vmp = m
  end
  let m = vecmax(abs(v(vout) - v(xdut.xpump_n7)))
  if m > vmp
    let vmp = m
  end
  * well clamp: n6 - XW (its drain-source and gate-source; gate and body both on n6)
  let m = vecmax(abs(v(xdut.xpump_n6) - v(xdut.xw)))
  if m > vmp
    let vmp = m
  end
  * MIMs: coupling (RFIN to odd nodes), storage (even nodes to GND), series (RFIN to XW), bypass (VT)
  let m = vecmax(abs(v(rfin) - v(xdut.xpump_n1)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(rfin) - v(xdut.xpump_n3)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(rfin) - v(xdut.xpump_n5)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(rfin) - v(xdut.xpump_n7)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(xdut.xpump_n6)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(rfin) - v(xdut.xw)))
  if m > vmm
    let vmm = m
  end
  let m = vecmax(abs(v(vt)))
  if m > vmm
    let vmm = m
  end
  * well junctions (reverse voltage): p-wells (GND, n1 .. n7) to the deep n-well on VOUT, XW to GND
  let m = vecmax(v(vout) - v(xdut.xpump_n1))
  if m > vmw
    let vmw = m
  end
  let m = vecmax(v(vout) - v(xdut.xpump_n3))
  if m > vmw
    let vmw = m
  end
  let m = vecmax(v(vout))
  if m > vmw
    let vmw = m
  end
  let m = vecmax(v(xdut.xw))
  if m > vmw
    let vmw = m
  end
  let k = k + 1
end
let x = vmv
if vmp > x
  let x = vmp
end
if vmm > x
  let x = vmm
end
echo "vmax_dev_v_od = $&x"
let vmv = svmv
let vmp = svmp
let vmm = svmm
echo "vmax_var_v = $&vmv"
echo "vmax_pump_v = $&vmp"
echo "vmax_mim_v = $&vmm"
let x = vmv
if vmp > x
  let x = vmp
end
if vmm > x
  let x = vmm
end
echo "vmax_dev_v = $&x"
echo "vmax_well_v = $&vmw"
* part 2: the harness keeps its 0 dBm drive (an idle pump takes far smaller time steps) while the second
* varbank is driven
let k = 0
foreach a m10 m5 0
  let aq = amp[k]
  alter @vq[sin] = [ 0 $&aq 2.4e9 ]
  if k = 0
    alter vb4q dc = 0.5
    alter vb6q dc = 0.75
  else
    alter vb4q dc = 0.8
    alter vb6q dc = 1.2
  end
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
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
