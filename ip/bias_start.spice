* bias_start: start-up of the beta multiplier (bias_core), bias-free, off once the bias runs.
* A latch of W and X. X high sinks current from VBP (pulls the PMOS gate down, so the PMOS mirror
* feeds the NMOS diode). X is pulled up by MPX only while W is low; W is pulled up by a copy of the core's PMOS
* current (MPW), which carries the injection too, so W rises as soon as the core conducts; then MPX is
* off, MNX (a copy of the core's NMOS current) holds X at 0, and MPX, MNW and MNINJ pass only leakage.
* Injection = MPX's current x (W/L of MNINJ)/(W/L of MNC) = 1/16: about 5 nA at ss_cold and 1.0 V,
* under 100 nA at ff_hot and 1.8 V, and only until W flips.
* W flips when MPW's copy (injection plus the core's own M2 current) exceeds MNW's 1/8 of MPX's current:
* the injection alone (1/16) cannot flip it, a running core (90 to 125 nA a branch) does at every corner.
* Power-up state: CX couples X to the rising rail and CW holds W at ground, so the latch starts in the
* injecting state even while VBP lags VOUT.
.subckt bias_start VOUT GND VBP VBN
* detector of the running bias: unit copy of the core PMOS (about 90 nA when running)
xmpw W VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds W low while X is high: 1/8 of MNC (MPX/8)
xmnw W X GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.41 ps=1.41
* pull-up of X (long lvt pfet: 80 nA at ss_cold and 1.0 V, 1.4 uA at ff_hot and 1.8 V, only while starting)
xmpx X W VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.41 ps=1.41
* clamps X at one VGS, so that MNW and MNINJ mirror MPX's current (8 units of MNINJ's size)
xmnc X X GND GND sky130_fd_pr__nfet_01v8_lvt w=3.36 l=8 ad=0.97 as=0.97 pd=7.3 ps=7.3
* pulls X down once the bias runs: 2x copy of the core NMOS
xmnxa X VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnxb X VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* injector: 1/16 of MNC, source on GND so that it does not fade while VBN is still low
xmninj VBP X GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.41 ps=1.41
* power-up preset (MIM, about 50 fF each)
xcx VOUT X sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcw W GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends bias_start
