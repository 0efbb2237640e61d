railok -- OK threshold, hysteresis, default states and idle current
* ==================================================================================================
* Each copy has its own bias (ip/bias.spice) and divider, as in the top level; VREF {vref} through
* 10 kOhm. One rail, three runs (alterparam): slow, 0 -> 1.2 V at 20 mV/us, held 30 us (the bias starts;
* at ss_cold it takes about 10 us), then 1.2 -> 1.8 -> 0 V at 20 mV/us; fast, the rail held at 1.0 V
* (under the falling threshold, OK low) for 35 us, then 1.0 -> 1.8 V and 1.8 -> 0 V at 1.8 V/us; cold,
* 0 -> 1.8 V in 1 us from an empty rail (OK must wait for the bias, which then starts on the held rail).
* xs: normal; xo: bias forced off (VBP = VOUT, VBN = 0); xv: VREF = min({vref}, VOUT/2), as in the
* cold-start bench; xz: VREF absent (0 V), bias running. OK loaded by 20 fF (the gates it drives).
* Thresholds: the rail where OK crosses half the rail (at least 0.1 V). Idle: railok's own supply current
* at the end of the 1.2 V hold (bias settled, OK high: railok's threshold lies under 1.2 V).
* ok_low_rail_max_v: highest OK level with the rail under 1.0 V on the slow run (must stay near 0).
* ok_*_max_v: highest OK level over the slow run (must stay near 0). ok_cold_us: time from the start of
* the cold run to OK high. Every run starts from an empty rail with every node at 0 V (uic).
* Prints: hyst_mv, iok12_na, ok_off_max_v, ok_noref_max_v, ok_low_rail_max_v, fall_fast_v, ok_cold_us,
* and the meas results rise_slow_v, fall_slow_v, rise_vref_ramp_v and rise_fast_v.
* The rail is the bench's own ramp, so the corner's {vdd} is not used.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
.param va=1.2 ta=60u tb=90u tc=120u td=130u te=220u
vs ps 0 pwl(0 0 {ta} {va} {tb} {va} {tc} 1.8 {td} 1.8 {te} 0)
rs ps rails 10
vr vr0 0 {vref}
xbs rails 0 vbps vbns bias
xds rails vfbs vcls voks 0 divider
rrs vr0 vrefs 10k
vms rails rsm 0
xs rsm voks vrefs vbps vbns 0 oks railok
cs oks 0 20f
xdo rails vfbo vclo voko 0 divider
rro vr0 vrefo 10k
xo rails voko vrefo rails 0 0 oko railok
co oko 0 20f
xbv rails 0 vbpv vbnv bias
xdv rails vfbv vclv vokv 0 divider
bvr vrv0 0 v = min({vref}, 0.5*v(rails))
rrv vrv0 vrefv 10k
xv rails vokv vrefv vbpv vbnv 0 okv railok
cv okv 0 20f
xbz rails 0 vbpz vbnz bias
xdz rails vfbz vclz vokz 0 divider
rrz 0 vrefz 10k
xz rails vokz vrefz vbpz vbnz 0 okz railok
cz okz 0 20f
bhs hs 0 v = max(0.5*v(rails), 0.1)

* ---- Runs ----------------------------------------------------------------------------------------
.control
save v(rails) v(oks) v(oko) v(okv) v(okz) v(hs) i(vms)
* slow run
tran 20n 220u uic
let rise_slow_v = -1
let fall_slow_v = -1
let rise_vref_ramp_v = -1
meas tran rise_slow_v find v(rails) when v(oks)=v(hs) rise=1
meas tran fall_slow_v find v(rails) when v(oks)=v(hs) fall=1 td=125u
meas tran rise_vref_ramp_v find v(rails) when v(okv)=v(hs) rise=1
let hyst_mv = 1000*(rise_slow_v - fall_slow_v)
let m12 = (time gt 85u) * (time lt 90u)
let iok12_na = 1e9*mean(i(vms)*m12)/mean(m12)
let ok_off_max_v = vecmax(v(oko))
let ok_noref_max_v = vecmax(v(okz))
let ok_low_rail_max_v = vecmax(v(oks)*(v(rails) lt 1.0))
echo "hyst_mv = $&hyst_mv"
echo "iok12_na = $&iok12_na"
echo "ok_off_max_v = $&ok_off_max_v"
echo "ok_noref_max_v = $&ok_noref_max_v"
echo "ok_low_rail_max_v = $&ok_low_rail_max_v"
* fast run
alterparam va=1.0
alterparam ta=5u
alterparam tb=40u
alterparam tc=40.444u
alterparam td=60u
alterparam te=61u
reset
save v(rails) v(oks) v(hs)
tran 1n 62u 35u 5n uic
let rise_fast_v = -1
meas tran rise_fast_v find v(rails) when v(oks)=v(hs) rise=1
* fall: the highest rail with OK low on the fast fall (0 if OK follows the rail down)
let fall_fast_v = vecmax(v(rails)*(v(oks) lt v(hs))*(time gt 60u))
echo "fall_fast_v = $&fall_fast_v"
* cold run
alterparam va=0.9
alterparam ta=0.5u
alterparam tb=0.5001u
alterparam tc=1u
alterparam td=30u
alterparam te=31u
reset
save v(rails) v(oks) v(hs)
tran 2n 20u uic
let okh = v(oks) gt 0.9
let ok_cold_us = 1e6*vecmin(time + (1 - okh))
echo "ok_cold_us = $&ok_cold_us"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
