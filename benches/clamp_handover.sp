clamp_handover -- the clamp with the loop attached, 60 to 100 uA left to it
* ==================================================================================================
* The state after a 0 dBm start: the rail warm and above the setpoint, the error amplifier raising VA, the
* pump still giving more than the load and control path take, so the clamp's referenced shunt carries
* the rest while the loop detunes. Here the pump is a constant bench current, so the loop cannot take
* the current over: the clamp must hold the rail steadily for as long as it lasts.
* The rail carries the 10 pF store and the 100 kOhm load; the control path of the top level acts on it:
* divider, bias, railok, error amplifier (OPEN low), tune_switch (FORCE low, VFORCE at 0) and the drawn
* core (the VT bypass, the varactor's gate and the pump's leakage; RFIN on GND through 50 Ohm, no RF).
* VREF {vref} through 10 kOhm.
* Sequence: the rail ramped to 1.65 V in 10 us through 1 kOhm and held there until 20 us (bias and OK
* up, VFB above VREF, so VA climbs); then the source turns into a current that starts at 20 uA (about
* what the load and the control path take at 1.65 V) and ramps in 2 us to 60, 70, 80 or 100 uA, as the
* current left to the clamp grows while the level shunt lets go after a start; held for 38 us.
* Time step: 1 ns maximum with trtol 0.3, as clamp_fast.
* Prints, at each current N (uA): handover_peak_v_<N>ua, the peak rail after the step; handover_swing_mv_<N>ua,
* the rail's span over the last 10 us (a steady rail: a few mV; a relaxing shunt: a sawtooth of
* 100 mV or more); handover_rail_v_<N>ua, its mean there; and the worst of each: handover_peak_v,
* handover_swing_mv.
* The rail is the circuit's own output, driven here by the bench, so the corner's {vdd} is not used.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
.option trtol=0.3
.param ih=60u t0=20u tr=10u vh=1.65
bsrc 0 rail i = (time < {t0}) ? (min(time/{tr}, 1)*{vh} - v(rail))/1k : 20u + ({ih} - 20u)*min((time - {t0})/2u, 1)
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
xa vfb vref va ok 0 vbp vbn rail 0 erramp
xt va 0 vt 0 ok vfb vref vbn rail 0 tune_switch
xk rfin vt rail 0 0 core
rrf rfin 0 50
xc rail vcl vref vbn ok 0 0 clamp

* ---- Runs ----------------------------------------------------------------------------------------
.control
* the worst of the runs is carried across plots in the variables wp and ws
set wp = 0
set ws = 0
foreach cur 60 70 80 100
  alterparam ih = {$cur}u
  reset
  save v(rail) v(va) v(vt) v(ok)
  tran 1n 60u 19u 1n uic
  meas tran pk max v(rail) from=20u to=60u
  meas tran hi max v(rail) from=50u to=60u
  meas tran lo min v(rail) from=50u to=60u
  meas tran av avg v(rail) from=50u to=60u
  let sw = 1000*(hi - lo)
  echo "handover_peak_v_{$cur}ua = $&pk"
  echo "handover_swing_mv_{$cur}ua = $&sw"
  echo "handover_rail_v_{$cur}ua = $&av"
  let wpk = $wp + (pk - $wp)*(pk gt $wp)
  let wsw = $ws + (sw - $ws)*(sw gt $ws)
  set wp = "$&wpk"
  set ws = "$&wsw"
  destroy all
end
echo "handover_peak_v = $wp"
echo "handover_swing_mv = $ws"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
