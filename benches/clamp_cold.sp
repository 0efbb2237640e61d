clamp_cold -- the clamp on cold starts from 15 uA to 0.5 mA
* ==================================================================================================
* A start from an empty store at a constant pump current: 15, 22, 30, 50, 70, 100, 200 and 500 uA (10 ns
* edge) into the rail, which carries the 10 pF store (four cap_mim_m3_1 units, as in the top level) and
* the 100 kOhm load; every node at 0 V (uic). The control path that acts on the clamp: divider, bias
* (ip/bias.spice), railok (OK, loaded by 20 fF of gates) and the clamp; VREF {vref} through 10 kOhm.
* Slow currents rise too slowly to fire the rate limiter and reach the trip before or after OK; fast ones
* are slowed by the rate limiter and held by the level shunt until OK hands over. 30 us each: the hand-over
* to the referenced shunt ends within 20 us at every corner.
* Time step: 1 ns maximum with trtol 0.3, as clamp_fast (within 1 mV of a 0.2 ns run there).
* Prints: peak_v_cold_<N>ua, the peak rail over the 30 us at N uA, V; cold_peak_v, the worst of the
* eight; cold_worst_span_v, the largest voltage between any two of the clamp's nodes, ground and its
* ports over the eight runs, against the 1.95 V rating of its 1.8 V devices.
* The rail is the circuit's own output, driven here by the bench, so the corner's {vdd} is not used.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
.option trtol=0.3
.param ih=15u
bsrc 0 rail i = {ih}*min(time/10n, 1)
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
* the worst of the runs is carried across plots in the variables wp and ws
set wp = 0
set ws = 0
foreach cur 15 22 30 50 70 100 200 500
  alterparam ih = {$cur}u
  reset
  save all
  tran 1n 30u 0 1n uic
  let vmax = v(rail)
  let vmin = 0*v(rail)
  foreach n vcl vref vbn ok xc.b xc.dp xc.g xc.h xc.hb xc.hr1 xc.hx xc.k xc.nl xc.nl1 xc.nl2 xc.nl3 xc.o xc.tb xc.br xc.tv xc.okb xc.ts xc.vbk xc.vbk1
    let vmax = vmax + (v($n) - vmax)*(v($n) gt vmax)
    let vmin = vmin + (v($n) - vmin)*(v($n) lt vmin)
  end
  let pk = vecmax(v(rail))
  let sp = vecmax(vmax - vmin)
  echo "peak_v_cold_{$cur}ua = $&pk"
  let wpk = $wp + (pk - $wp)*(pk gt $wp)
  let wsp = $ws + (sp - $ws)*(sp gt $ws)
  set wp = "$&wpk"
  set ws = "$&wsp"
  destroy all
end
echo "cold_peak_v = $wp"
echo "cold_worst_span_v = $ws"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
