clamp_fast: the clamp against a pump-like current step into the 10 pF store
* Overdrive as the tuned pump gives it before the loop detunes: a current of 0.5 mA or 0.2 mA (10 ns
* edge) into the rail, which carries the 10 pF store (four cap_mim_m3_1 units, as in the top level) and
* the 100 kOhm load. The control path that acts on the clamp: divider, bias (ip/bias.spice), railok
* (OK, loaded by 20 fF of gates) and the clamp; VREF {vref} through 10 kOhm.
* warm: the rail is first brought to 1.5 V (ramped in 20 us through 1 kOhm, held until 60 us: bias and
*   OK settled), then the source turns into the current step;
* cold: the step from an empty rail, every node at 0 V (uic): only the bias-free backstop acts until the
*   bias starts.
* Figures: the peak rail in the 3 us after the step (peak_v_*), V.
* The rail is the circuit's own output, driven here by the bench, so the corner's {vdd} is not used.
.include $ROOT/ip/bias.spice
.param ih=0.5m t0=60u vh=1.5
bsrc 0 rail i = (time < {t0}) ? (min(time/20u, 1)*{vh} - v(rail))/1k : {ih}*min((time - {t0})/10n, 1)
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
.control
save v(rail) v(ok)
* warm, 0.5 mA
tran 1n 63u 55u 5n uic
let pk = vecmax(v(rail))
let peak_v_warm_500ua = pk
echo "peak_v_warm_500ua = $&peak_v_warm_500ua"
* warm, 0.2 mA
alterparam ih=0.2m
reset
save v(rail) v(ok)
tran 1n 63u 55u 5n uic
let peak_v_warm_200ua = vecmax(v(rail))
echo "peak_v_warm_200ua = $&peak_v_warm_200ua"
* cold, 0.5 mA
alterparam ih=0.5m
alterparam t0=0
reset
save v(rail) v(ok)
tran 1n 3u 0 5n uic
let peak_v_cold_500ua = vecmax(v(rail))
echo "peak_v_cold_500ua = $&peak_v_cold_500ua"
* cold, 0.2 mA
alterparam ih=0.2m
reset
save v(rail) v(ok)
tran 1n 3u 0 5n uic
let peak_v_cold_200ua = vecmax(v(rail))
echo "peak_v_cold_200ua = $&peak_v_cold_200ua"
.endc
.end
