sense -- test mode: sense error, VBN replica load, register read-back
* ==================================================================================================
* The tester supplies VOUT = {vdd} (1.8 V in the rows, at 70 C) and raises TEST; the register is loaded
* and read back through SCK, SDI and SDO four times, with 5 ns and 1 ns edges in turn:
*   A (5 ns edges, 2 to 6.5 us): open, force, sense, sel = 1, 1, 1, 00: VT forced from VFORCE and sensed;
*   staircase (8 to 45 us): VFORCE from 0 to 1.8 V in 50 mV steps of 1 us; err_mv is the worst
*     |SENSE - VT| over the last quarter of every step (VT the forced varactor node); if VT does not
*     follow VFORCE within 20 mV there, the register or the force path failed and err_mv is set to 999;
*   B (1 ns edges, 49 to 53.5 us): 1, 1, 1, 10: VBN selected (the mux senses a replica); A's bits are
*     read on SDO before each rising edge;
*   C (5 ns edges, 74 to 78.5 us): back to VT selected; B's bits read back;
*   D (1 ns edges, 88 to 92.5 us): the same bits again; C's bits read back.
* readback_errors counts the bits read on SDO that differ from the bits loaded (15 bits).
* vbn_shift_mv: how far the bias's own VBN moves when the tester's load is switched onto the replica,
* read after settling (8 to 10 us after the change) with VT forced at 1.75 V (47-49 us against 62-64 us)
* and at 0.05 V (72-74 us against 86-88 us), the worse of the two; vbn_drift_mv is how much VBN still
* moved over the last 2 us of those windows (settling); sense_vbn_err_mv how far SENSE lies from VBN.
* step_edge_ns: the largest time step taken around the SCK edges (checked, not assumed).
* Tester drivers: ideal sources behind 50 Ohm, logic edges of 5 ns or 1 ns, VFORCE edges of 20 ns;
* supply behind 1 Ohm; SENSE into 10 MOhm with a 10 pF probe; SDO into a 5 pF probe.
* Time step: fine only around the edges, set by breakpoints (the sources vbkl and vbkv, below): at most
* 0.1 ns from 0.5 ns before to 7.5 ns after every logic edge (SCK, SDI and TEST; a longer step there
* hides the edges and loads the register wrongly, design notes, benches), about 1 ns over the 40 ns from
* every VFORCE step, and at most 20 ns elsewhere, where every input is still and the circuit settles.
* The whole IP on transistors: every block, the register as kit cells; the erramp's output stage is off
* in test mode (OPEN), the force TG drives VT, the mux brings the selected node to SENSE.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/boarec.spice
.include $ROOT/benches/rfport.inc
* the port's source is off (on=0); pin_dbm only completes its parameters
.param pin_dbm=-10

xdut rfin vout 0 vref test sck sdi sdo vforce sense boarec

* ---- Tester --------------------------------------------------------------------------------------
* tester supply and reference
vsup vs 0 {vdd}
rsup vs vout 1
vvref vr 0 {vref}
rvref vr vref 10k
* RF port with its source off (wafer sort runs without RF)
xport rfin rfport on=0

* TEST high at 1 us (5 ns edge)
vtest test_s 0 pwl(0 0 1u 0 1.005u {vdd})
rtest test_s test 50
* SCK: rising edges at n + 0.25 us, falling at n + 0.75 us; A and C with 5 ns edges, B and D with 1 ns
vsck sck_s 0 pwl(0 0
+ 2.25u 0 2.2550u {vdd} 2.75u {vdd} 2.7550u 0 3.25u 0 3.2550u {vdd} 3.75u {vdd} 3.7550u 0
+ 4.25u 0 4.2550u {vdd} 4.75u {vdd} 4.7550u 0 5.25u 0 5.2550u {vdd} 5.75u {vdd} 5.7550u 0
+ 6.25u 0 6.2550u {vdd} 6.75u {vdd} 6.7550u 0 49.25u 0 49.2510u {vdd} 49.75u {vdd} 49.7510u 0
+ 50.25u 0 50.2510u {vdd} 50.75u {vdd} 50.7510u 0 51.25u 0 51.2510u {vdd} 51.75u {vdd} 51.7510u 0
+ 52.25u 0 52.2510u {vdd} 52.75u {vdd} 52.7510u 0 53.25u 0 53.2510u {vdd} 53.75u {vdd} 53.7510u 0
+ 74.25u 0 74.2550u {vdd} 74.75u {vdd} 74.7550u 0 75.25u 0 75.2550u {vdd} 75.75u {vdd} 75.7550u 0
+ 76.25u 0 76.2550u {vdd} 76.75u {vdd} 76.7550u 0 77.25u 0 77.2550u {vdd} 77.75u {vdd} 77.7550u 0
+ 78.25u 0 78.2550u {vdd} 78.75u {vdd} 78.7550u 0 88.25u 0 88.2510u {vdd} 88.75u {vdd} 88.7510u 0
+ 89.25u 0 89.2510u {vdd} 89.75u {vdd} 89.7510u 0 90.25u 0 90.2510u {vdd} 90.75u {vdd} 90.7510u 0
+ 91.25u 0 91.2510u {vdd} 91.75u {vdd} 91.7510u 0 92.25u 0 92.2510u {vdd} 92.75u {vdd} 92.7510u 0)
rsck sck_s sck 50
* SDI: each bit set at n + 0.0 us, a quarter period before its rising edge, with the phase's edge time
*   A 1,1,1,0,0 (2 to 6 us); B 1,1,1,1,0 (49 to 53 us); C 1,1,1,0,0 (74 to 78 us); D as C (88 to 92 us)
vsdi sdi_s 0 pwl(0 0 2u 0 2.005u {vdd} 5u {vdd} 5.005u 0
+ 49u 0 49.001u {vdd} 53u {vdd} 53.001u 0
+ 74u 0 74.005u {vdd} 77u {vdd} 77.005u 0
+ 88u 0 88.001u {vdd} 91u {vdd} 91.001u 0)
rsdi sdi_s sdi 50
* SDO: the tester's input
csdo sdo 0 5p
* VFORCE: 0 V until 9 us, then +50 mV every 1 us to 1.80 V (44 to 45 us); 1.75 V from 45 us, 0.05 V
* from 64 us
vvf vf_s 0 pwl(0 0 8u 0 9u 0.00 9.02u 0.05 10u 0.05 10.02u 0.10 11u 0.10 11.02u 0.15 
+ 12u 0.15 12.02u 0.20 13u 0.20 13.02u 0.25 14u 0.25 14.02u 0.30 15u 0.30 15.02u 0.35 
+ 16u 0.35 16.02u 0.40 17u 0.40 17.02u 0.45 18u 0.45 18.02u 0.50 19u 0.50 19.02u 0.55 
+ 20u 0.55 20.02u 0.60 21u 0.60 21.02u 0.65 22u 0.65 22.02u 0.70 23u 0.70 23.02u 0.75 
+ 24u 0.75 24.02u 0.80 25u 0.80 25.02u 0.85 26u 0.85 26.02u 0.90 27u 0.90 27.02u 0.95 
+ 28u 0.95 28.02u 1.00 29u 1.00 29.02u 1.05 30u 1.05 30.02u 1.10 31u 1.10 31.02u 1.15 
+ 32u 1.15 32.02u 1.20 33u 1.20 33.02u 1.25 34u 1.25 34.02u 1.30 35u 1.30 35.02u 1.35 
+ 36u 1.35 36.02u 1.40 37u 1.40 37.02u 1.45 38u 1.45 38.02u 1.50 39u 1.50 39.02u 1.55 
+ 40u 1.55 40.02u 1.60 41u 1.60 41.02u 1.65 42u 1.65 42.02u 1.70 43u 1.70 43.02u 1.75 
+ 44u 1.75 44.02u 1.80 45u 1.80 45.02u 1.75 64u 1.75 64.02u 0.05)
rvf vf_s vforce 50
* tester's sense input
rsense sense 0 10meg
csense sense 0 10p
* ---- Time-step breakpoints -----------------------------------------------------------------------
* Bench only, each on a node of its own: PWL sources whose vertices are breakpoints, set in .control
* (alter) before the run. After a breakpoint ngspice restarts at a tenth of the gap and doubles the step
* until the next: vertices 0.1 ns apart hold the step under 0.1 ns, 2 ns apart near 1 ns.
*   vbkl: logic edges: TEST's (1 us) and, in each register phase, each bit's SDI slot (n us) and its
*         two SCK edges (n + 0.25 and n + 0.75 us): 81 vertices from 0.5 ns before to 7.5 ns after
*   vbkv: VFORCE steps (9 to 45 us, 64 us): 21 vertices from the step's start to 40 ns after
vbkl bkl 0 pwl(0 0 1n 0)
vbkv bkv 0 pwl(0 0 1n 0)
rbkl bkl 0 1meg
rbkv bkv 0 1meg

* ---- Integration and runs ------------------------------------------------------------------------
* Gear integration: with the default trapezoidal rule the kit flip-flops ring on Q and can flip back
* after a clock edge (design notes, benches)
.option method=gear
.control
* breakpoints (above): the logic windows in time order (TEST, then phases A to D: 5 bits of 3 windows),
* then the VFORCE windows (the staircase's 37 steps, then 64 us)
let phase = vector(4)
let phase[0] = 2u
let phase[1] = 49u
let phase[2] = 74u
let phase[3] = 88u
let wl = 81
let nl = (1 + 4*15)*wl
let tl = vector(2*nl)
let k = 0
while k < nl
  let w = floor(k/wl) - 1
  let p = floor(w/15)
  let b = w - 15*p
  let t = 1u*(w lt 0) + (w ge 0)*(phase[p*(w ge 0)] + floor(b/3)*1u + (b%3 gt 0)*0.25u + (b%3 gt 1)*0.5u)
  let tl[2*k] = t - 0.5n + (k - (w + 1)*wl)*0.1n
  let tl[2*k+1] = k%2
  let k = k + 1
end
let wv = 21
let nv = 38*wv
let tv = vector(2*nv)
let k = 0
while k < nv
  let w = floor(k/wv)
  let tv[2*k] = (w lt 37)*(9u + w*1u) + (w eq 37)*64u + (k - w*wv)*2n
  let tv[2*k+1] = k%2
  let k = k + 1
end
alter @vbkl[pwl] = tl
alter @vbkv[pwl] = tv
save v(sense) v(xdut.vt) v(vforce) v(xdut.vbn) v(sdo) v(sck)
tran 10n 93u 0 20n
* the step around the SCK edges (checked, not assumed): worst step that starts inside 0.5 ns before to
* 7.45 ns after each of the ten edges of each phase
let nt = length(time)
let dt = time[1,nt-1] - time[0,nt-2]
let t0 = time[0,nt-2]
let inwin = 0*t0
let k = 0
while k < 4
  let ph4 = (t0 - phase[k] - 0.2495u) / 0.5u
  let inwin = inwin + ((ph4 - floor(ph4)) lt 0.0159) * (ph4 ge 0) * (ph4 lt 10)
  let k = k + 1
end
let step_edge_ns = vecmax(dt * inwin) * 1e9
echo "step_edge_ns = $&step_edge_ns"
* sense error: the last quarter of each 1 us step of the staircase, steps starting at 8 us
let ph = (time - 8u) / 1u
let win = (ph gt 0) * ((ph - floor(ph)) gt 0.75) * (time lt 45u)
let esense = vecmax(abs(v(sense) - v(xdut.vt)) * win) * 1000
let eforce = vecmax(abs(v(xdut.vt) - v(vforce)) * win) * 1000
if eforce gt 20
  echo "VT did not follow VFORCE: worst $&eforce mV; sense error not measurable"
  let esense = 999
end
echo "err_mv = $&esense"
* read back: SDO 50 ns before each rising SCK edge of B, C and D, against the bits loaded in A, B and C
let tread = vector(15)
let expect = vector(15)
let k = 0
while k < 5
  let tread[k] = 49.2u + k*1u
  let tread[k+5] = 74.2u + k*1u
  let tread[k+10] = 88.2u + k*1u
  let expect[k] = (k lt 3)
  let expect[k+5] = (k lt 4)
  let expect[k+10] = (k lt 3)
  let k = k + 1
end
* logic threshold: half the tester's logic level (the highest SCK level)
let vhalf = vecmax(v(sck))/2
let readback_errors = 0
let k = 0
while k < 15
  let tk = tread[k]
  meas tran sdok find v(sdo) at=$&tk
  let bit = sdok gt vhalf
  if bit ne expect[k]
    let readback_errors = readback_errors + 1
    echo "read back bit $&k wrong: SDO $&sdok V at $&tk s"
  end
  let k = k + 1
end
echo "readback_errors = $&readback_errors"
* VBN: the bias's own VBN with VT selected (b) and with VBN selected (s), VT forced high then low
meas tran bhi avg v(xdut.vbn) from=47u to=49u
meas tran shi avg v(xdut.vbn) from=62u to=64u
meas tran slo avg v(xdut.vbn) from=72u to=74u
meas tran blo avg v(xdut.vbn) from=86u to=88u
meas tran shi0 avg v(xdut.vbn) from=60u to=62u
meas tran slo0 avg v(xdut.vbn) from=70u to=72u
meas tran blo0 avg v(xdut.vbn) from=84u to=86u
meas tran bhi0 avg v(xdut.vbn) from=45u to=47u
meas tran snshi avg v(sense) from=62u to=64u
meas tran snslo avg v(sense) from=72u to=74u
let vbn_shift_mv = 1000*max(abs(shi - bhi), abs(slo - blo))
let vbn_shift_hi_mv = 1000*abs(shi - bhi)
let vbn_shift_lo_mv = 1000*abs(slo - blo)
let vbn_drift_mv = 1000*max(max(abs(shi - shi0), abs(slo - slo0)), max(abs(blo - blo0), abs(bhi - bhi0)))
let sense_vbn_err_mv = 1000*max(abs(snshi - shi), abs(snslo - slo))
echo "vbn_shift_mv = $&vbn_shift_mv"
echo "vbn_shift_hi_mv = $&vbn_shift_hi_mv"
echo "vbn_shift_lo_mv = $&vbn_shift_lo_mv"
echo "vbn_drift_mv = $&vbn_drift_mv"
echo "sense_vbn_err_mv = $&sense_vbn_err_mv"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
