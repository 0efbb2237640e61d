overdrive -- whole circuit under 0 dBm overdrive, cold or stepped
* ==================================================================================================
* Whole circuit on transistors, real RF port: 0 dBm onto an empty store, or a -10 to 0 dBm step.
* The port as in benches/rfport.inc (50 Ohm source, 20 nH series inductor of Q 10 at 2.4 GHz, 50 fF pad),
* written out here so that its available power can step: {plo} dBm from t = 0 (raised-cosine turn-on
* over 5 RF cycles), then {phi} dBm from {tstep} (raised-cosine over 5 cycles). Every node starts at 0 V
* (uic): the store is empty, the bias, railok and the loop wake by themselves. VREF 0.6 V through
* 10 kOhm; 100 kOhm load; test pins and SENSE open (normal mode).
*   The run lasts tstop_us (8 us unless the run names it, --at tstop_us=30): the bias starts some us
*   after the rail rises, then OK, the clamp's hand-over from its level shunt and the loop.
*   cold start: plo = phi = 0 dBm; step: plo = -10 dBm, phi = 0 dBm at tstep = 1 us (the -10 dBm state:
*   the rail lies below 0.5 V there at every corner, design review L1, and is reached within 1 us).
* Prints: peak_vout_v (whole run); the varactor's worst terminal pair (ip/varbank.spice: gate on VT,
* source and drain on GND, well on XW, the core's net xw): var_gate_well_v = max |VT - XW|, var_well_v =
* max |XW| (well to source and drain), var_gate_v = max |VT|; clamp_worst_v, the clamp's worst (every
* clamp device sits between VOUT and GND, so its worst is the peak rail); vout_end_v, the rail's mean
* over the last 0.2 us (the step at most 26 ps); vout_late_max_v, the highest rail over the last 1 us;
* and t_ok_us, the first time OK is high (10 s if never). Writes overdrive.txt (rail, VT network, OK,
* bias and the clamp's nodes). The stress bench (benches/stress.py) judges every device; this bench
* prints these few.
* Time step at most 1/16 of an RF period. The rail is the circuit's own output: {vdd} is not used.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/boarec.spice
.param phi=0 tstep=1u tstop_us=8
* tstop_us reaches the control block through this source's value (read from a one-step run)
vtstop ntstop 0 {tstop_us}
* plo has no default here: the run names it (--at plo=0 for the cold start, --at plo=-10 for the step)
.param plo_dbm={plo}
.param frf=2.4e9 w0={6.283185307179586*frf} ton={5/frf}
.param vlo={sqrt(8*50*1e-3*pwr(10, plo_dbm/10))} vhi={sqrt(8*50*1e-3*pwr(10, phi/10))}
brf src 0 v = ({vlo}*(time < {ton} ? 0.5*(1 - cos(3.141592653589793*time/{ton})) : 1) + ({vhi} - {vlo})*(time < {tstep} ? 0 : (time < {tstep} + {ton} ? 0.5*(1 - cos(3.141592653589793*(time - {tstep})/{ton})) : 1))) * sin({w0}*time)
rsrc src nl 50
lser nl nr 20n
rser nr npad {w0*20e-9/10}
cpad npad 0 50f
Xdut npad VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Vref VR 0 {vref}
Rref VR VREFP 10k
Rload VOUT 0 100k

* ---- Runs ----------------------------------------------------------------------------------------
.control
set num_threads=1
save v(ntstop)
tran 26p 26p 0 26p uic
let tstop = v(ntstop)[0]*1e-6
* the clamp's shunt gates G (MNA) and B (MSB), its integrator NL and its hold node H, and the bias's
* VBN, kept so that a late rail swing can be traced to the referenced shunt, the loop or the level shunt
save v(vout) v(xdut.vt) v(xdut.ok) v(xdut.va) v(xdut.xcore.xw) v(xdut.vbn) v(xdut.xclamp.g) v(xdut.xclamp.b) v(xdut.xclamp.nl) v(xdut.xclamp.h)
tran 26p $&tstop 0 26p uic
* the long run's own plot: its end time again, and the last 0.2 us
let tstop = vecmax(time)
let tend = tstop - 0.2e-6
let peak_vout_v = vecmax(v(vout))
let var_gate_well_v = vecmax(abs(v(xdut.vt) - v(xdut.xcore.xw)))
let var_well_v = vecmax(abs(v(xdut.xcore.xw)))
let var_gate_v = vecmax(abs(v(xdut.vt)))
let clamp_worst_v = peak_vout_v
let endw = time ge tend
let vout_end_v = mean(v(vout)*endw)/mean(endw)
let late = time gt (tstop - 1u)
let vout_late_max_v = vecmax(v(vout)*late)
let okh = v(xdut.ok) gt 0.5*v(vout)
let okh = okh * (v(vout) gt 0.5)
echo "peak_vout_v = $&peak_vout_v"
echo "var_gate_well_v = $&var_gate_well_v"
echo "var_well_v = $&var_well_v"
echo "var_gate_v = $&var_gate_v"
echo "clamp_worst_v = $&clamp_worst_v"
echo "vout_end_v = $&vout_end_v"
echo "vout_late_max_v = $&vout_late_max_v"
let t_ok_us = 1e6*vecmin(time + 10*(1 - okh))
echo "t_ok_us = $&t_ok_us"
wrdata overdrive.txt v(vout) v(xdut.vt) v(xdut.ok) v(xdut.va) v(xdut.vbn) v(xdut.xclamp.g) v(xdut.xclamp.b) v(xdut.xclamp.nl) v(xdut.xclamp.h)
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
