tsw -- tune_switch: VT hold, release, force and drop discharge
* ==================================================================================================
* VT held at 0 with OK low, released with OK high, forced with FORCE high, discharged on a power drop.
* VOUT = {vdd} behind 1 Ohm. The amplifier is a bench source behind 10 kOhm on VA at VOUT - 0.15 V, the
* highest VA it gives (DR1), and keeps pulling while VT is forced (OPEN and FORCE load on the same
* clock edge, so the worst case). VT carries the varactor bank's bypass (stand-in: cap_mim_m3_1
* 20 x 20 um, about 0.8 pF). Bench drivers: 50 Ohm, 1 ns edges.
*   0-10 us  OK low, FORCE low : vt_hold_mv, worst |VT| over 5-10 us (the short against VA via Riso)
*   10-30 us OK high, FORCE low: vt_release_ratio, mean VT/VA over 25-30 us (Rpd/(Rpd + Riso) = 25/26)
*   30-40 us OK high, FORCE high, VFORCE 0.9 V (mid-rail, the TG's weakest level): force_err_mv, worst
*            |VT - VFORCE| over 35-40 us, with the amplifier still pulling VA high
*   40-60 us FORCE low, VFB ramped from VREF down by 100 mV (5 mV/us): drop_trip_mv, VREF - VFB where the
*            power-drop discharge pulls VT under 0.1 V (about 40 mV by design)
*   60-70 us VFB back at VREF (regulation): vt_reg_ratio, mean VT/VA over 65-70 us (the discharge let go)
*   70 us    VFB steps 150 mV under VREF (1 ns edge): drop_ns, time from the step until VT is under 0.1 V
*   72 us    VFB back at VREF; VT returns to VA's level (Riso with the bypass: about 0.2 us)
*   75 us    the rail falls by 0.2 V at 1.5 V/us (the whole circuit's rail falls at up to 1.6 V/us on a
*            power drop) with VFB held at VREF, so that only the comparator's rate lead can trip it:
*            fall_ns, time from the start of the fall until VT is under 0.1 V (2000 ns, the window, if
*            it never is)
* VFB (the divider's tap) through 50 Ohm; VREF {vref} through 10 kOhm; VBN from the bias (parent bias:
* core + start-up) on the same rail, running by itself long before 40 us.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
xdut va vforce vt force ok vfb vref vbn vout 0 tune_switch
xb vout 0 vbp vbn bias
vrf vr0 0 {vref}
rrf vr0 vref 10k
vfbs vfb_s 0 pwl(0 {vref} 40u {vref} 60u {vref - 0.1} 60.001u {vref} 70u {vref} 70.001u {vref - 0.15} 72u {vref - 0.15} 72.001u {vref})
rfbs vfb_s vfb 50
xcvt vt 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vsup vs 0 pwl(0 {vdd} 75u {vdd} 75.1333u {vdd - 0.2})
rsup vs vout 1
vamp va_s 0 {vdd - 0.15}
ramp va_s va 10k
vok ok_s 0 pwl(0 0 10u 0 10.001u {vdd})
rok ok_s ok 50
vfc force_s 0 pwl(0 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)
rfc force_s force 50
vvf vf_s 0 0.9
rvf vf_s vforce 50

* ---- Runs ----------------------------------------------------------------------------------------
.control
save v(vt) v(va) v(vforce) v(vfb) v(vref)
tran 1n 77u 0 10n
let w1 = (time gt 5u) * (time lt 10u)
let w2 = (time gt 25u) * (time lt 30u)
let w3 = (time gt 35u) * (time lt 40u)
let w4 = (time gt 65u) * (time lt 70u)
let hold = vecmax(abs(v(vt)) * w1) * 1000
let ratio = mean(v(vt) / v(va) * w2) / mean(w2)
let ferr = vecmax(abs(v(vt) - v(vforce)) * w3) * 1000
let regr = mean(v(vt) / v(va) * w4) / mean(w4)
echo "vt_hold_mv = $&hold"
echo "vt_release_ratio = $&ratio"
echo "force_err_mv = $&ferr"
echo "vt_reg_ratio = $&regr"
* trip: the first time after 40.5 us with VT under 0.1 V (VT sits near 0.96 VA before); no trip fails
meas tran t_trip when v(vt)=0.1 fall=1 td=40.5u
let wt = (time gt t_trip - 5n) * (time lt t_trip + 5n)
let drop_trip_mv = 1000*mean((v(vref) - v(vfb))*wt)/mean(wt)
echo "drop_trip_mv = $&drop_trip_mv"
meas tran t_drop when v(vt)=0.1 fall=1 td=70u
let drop_ns = 1e9*(t_drop - 70u)
echo "drop_ns = $&drop_ns"
* first time after 75 us with VT under 0.1 V, from the saved points (the step is at most 10 ns, so up
* to 10 ns late); if VT never falls there, fall_ns is the window, 2000 ns (a failing figure, not a void
* run: a failed meas would void the run's other figures too)
let fallw = (time gt 75u) * (v(vt) lt 0.1)
let t_fall = vecmin(time + 1*(1 - fallw))
let fall_ns = 1e9*(t_fall - 75u)
if fall_ns > 2000
  let fall_ns = 2000
end
echo "fall_ns = $&fall_ns"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
