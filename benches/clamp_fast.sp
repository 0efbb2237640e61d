clamp_fast -- the clamp against a pump-like current step
* ==================================================================================================
* Overdrive as the tuned pump gives it before the loop detunes: a current of 0.5 mA or 0.2 mA (10 ns
* edge) into the rail, which carries the 10 pF store (four cap_mim_m3_1 units, as in the top level) and
* the 100 kOhm load. The control path that acts on the clamp: divider, bias (ip/bias.spice), railok
* (OK, loaded by 20 fF of gates) and the clamp; VREF {vref} through 10 kOhm.
* warm: the rail is first brought to 1.5 V (ramped in {tr} through 1 kOhm, held until {t0}: bias and
*   OK settled), then the source turns into the current step; the peak in the 3 us after the step
*   (0.5 and 0.2 mA), or in the 16 us after it (70 uA, where the referenced shunt alone carries it);
* cold: the step from an empty rail, every node at 0 V (uic): only the bias-free parts act until the
*   bias starts; the armed level shunt holds the rail, OK rises, and the referenced shunt takes over as
*   the level shunt lets go (some 15 to 20 us after the step): the peak in the 30 us after the step.
* Time step: the referenced shunt's gate G moves in a few ns; a 1 ns maximum step with a tight
* truncation-error tolerance (trtol 0.3) keeps every figure within 1 mV of a 0.2 ns run (design notes,
* benches).
* Prints: the peak rail (peak_v_*), V; *_worst_span_v, the largest voltage between any two of the
* clamp's nodes, ground and its ports in that run (each device's terminals lie among them), and
* worst_span_v, the largest of the five, against the 1.95 V rating of its 1.8 V devices.
* The rail is the circuit's own output, driven here by the bench, so the corner's {vdd} is not used.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
.option trtol=0.3
.param ih=0.5m t0=30u tr=10u vh=1.5
bsrc 0 rail i = (time < {t0}) ? (min(time/{tr}, 1)*{vh} - v(rail))/1k : {ih}*min((time - {t0})/10n, 1)
xcs1 rail 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcs2 rail 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcs3 rail 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcs4 rail 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
rl rail 0 100k
vr vr0 0 {vref}
rr vr0 vref 10k
xb rail 0 vbp vbn bias
xd rail vfb vcl vok 0 divider
xr rail vok vref vbp vbn 0 ok railok
cok ok 0 20f
xc rail vcl vref vbn ok 0 0 clamp

* ---- Runs ----------------------------------------------------------------------------------------
.control
* warm, 0.5 mA
save v(rail) v(vcl) v(vref) v(vbn) v(ok) v(xc.b) v(xc.dp) v(xc.g) v(xc.h) v(xc.hb) v(xc.hr1) v(xc.hx) v(xc.k) v(xc.nl) v(xc.nl1) v(xc.nl2) v(xc.nl3) v(xc.o) v(xc.tb) v(xc.br) v(xc.tv) v(xc.okb) v(xc.ts) v(xc.vbk) v(xc.vbk1)
tran 1n 33u 29u 1n uic
let vmax = v(rail)
let vmin = 0*v(rail)
foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
  let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
  let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
end
let peak_v_warm_500ua = vecmax(v(rail))
let warm_500ua_worst_span_v = vecmax(vmax - vmin)
echo "peak_v_warm_500ua = $&peak_v_warm_500ua"
echo "warm_500ua_worst_span_v = $&warm_500ua_worst_span_v"
set s0 = "$&warm_500ua_worst_span_v"
* warm, 0.2 mA
alterparam ih=0.2m
reset
tran 1n 33u 29u 1n uic
let vmax = v(rail)
let vmin = 0*v(rail)
foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
  let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
  let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
end
let peak_v_warm_200ua = vecmax(v(rail))
let warm_200ua_worst_span_v = vecmax(vmax - vmin)
echo "peak_v_warm_200ua = $&peak_v_warm_200ua"
echo "warm_200ua_worst_span_v = $&warm_200ua_worst_span_v"
set s1 = "$&warm_200ua_worst_span_v"
* warm, 70 uA: a mid current that the referenced shunt carries alone (the case where it relaxed in a
* sawtooth: design notes, clamp); 16 us after the step
alterparam ih=70u
reset
tran 1n 46u 30u 1n uic
let vmax = v(rail)
let vmin = 0*v(rail)
foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
  let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
  let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
end
let peak_v_warm_70ua = vecmax(v(rail))
let warm_70ua_worst_span_v = vecmax(vmax - vmin)
echo "peak_v_warm_70ua = $&peak_v_warm_70ua"
echo "warm_70ua_worst_span_v = $&warm_70ua_worst_span_v"
set s4 = "$&warm_70ua_worst_span_v"
* cold, 0.5 mA
alterparam ih=0.5m
alterparam t0=0
reset
tran 1n 30u 0 1n uic
let vmax = v(rail)
let vmin = 0*v(rail)
foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
  let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
  let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
end
let peak_v_cold_500ua = vecmax(v(rail))
let cold_500ua_worst_span_v = vecmax(vmax - vmin)
echo "peak_v_cold_500ua = $&peak_v_cold_500ua"
echo "cold_500ua_worst_span_v = $&cold_500ua_worst_span_v"
set s2 = "$&cold_500ua_worst_span_v"
* cold, 0.2 mA
alterparam ih=0.2m
reset
tran 1n 30u 0 1n uic
let vmax = v(rail)
let vmin = 0*v(rail)
foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
  let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
  let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
end
let peak_v_cold_200ua = vecmax(v(rail))
let cold_200ua_worst_span_v = vecmax(vmax - vmin)
echo "peak_v_cold_200ua = $&peak_v_cold_200ua"
echo "cold_200ua_worst_span_v = $&cold_200ua_worst_span_v"
set s3 = "$&cold_200ua_worst_span_v"
* the five runs' spans, kept as strings across the plots
let spans = vector(5)
let spans[0] = $s0
let spans[1] = $s1
let spans[2] = $s2
let spans[3] = $s3
let spans[4] = $s4
let worst_span_v = vecmax(spans)
echo "worst_span_v = $&worst_span_v"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
