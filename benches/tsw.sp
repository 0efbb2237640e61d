tsw: tune_switch, VT held at 0 with OK low, released with OK high, forced with FORCE high
* VOUT = {vdd} behind 1 Ohm. The amplifier is a bench source behind 10 kOhm on VA at VOUT - 0.15 V, the
* highest VA it gives (DR1), and keeps pulling while VT is forced (OPEN and FORCE load on the same
* clock edge, so the worst case). VT carries the varactor bank's bypass (stand-in: cap_mim_m3_1
* 20 x 20 um, about 0.8 pF). Bench drivers: 50 Ohm, 1 ns edges.
*   0-10 us  OK low, FORCE low : vt_hold_mv, worst |VT| over 5-10 us (the short against VA via Riso)
*   10-30 us OK high, FORCE low: vt_release_ratio, mean VT/VA over 25-30 us (Rpd/(Rpd + Riso) = 25/26)
*   30-40 us OK high, FORCE high, VFORCE 0.9 V (mid-rail, the TG's weakest level): force_err_mv, worst
*            |VT - VFORCE| over 35-40 us, with the amplifier still pulling VA high
xdut va vforce vt force ok vout 0 tune_switch
xcvt vt 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vsup vs 0 {vdd}
rsup vs vout 1
vamp va_s 0 {vdd - 0.15}
ramp va_s va 10k
vok ok_s 0 pwl(0 0 10u 0 10.001u {vdd})
rok ok_s ok 50
vfc force_s 0 pwl(0 0 30u 0 30.001u {vdd})
rfc force_s force 50
vvf vf_s 0 0.9
rvf vf_s vforce 50

.control
save v(vt) v(va) v(vforce)
tran 10n 40u 0 50n
let w1 = (time gt 5u) * (time lt 10u)
let w2 = (time gt 25u) * (time lt 30u)
let w3 = (time gt 35u) * (time lt 40u)
let hold = vecmax(abs(v(vt)) * w1) * 1000
let ratio = mean(v(vt) / v(va) * w2) / mean(w2)
let ferr = vecmax(abs(v(vt) - v(vforce)) * w3) * 1000
echo "vt_hold_mv = $&hold"
echo "vt_release_ratio = $&ratio"
echo "force_err_mv = $&ferr"
.endc
.end
