* bias_core: weak-inversion beta multiplier on lvt devices (the bias without its start-up).
* I = n*UT*ln(K)/R with K = 8: about 70 mV over 0.7 MOhm was the hand estimate (about 100 nA a branch);
* the startup bench reads 180 nA at tt, 142 nA at ss_cold, 251 nA at ff_hot (forced-start reference,
* CI run of 07e2f80), larger than the hand estimate (the cause was not analysed); the control
* current row still holds (1.08 uA at tt).
* Headroom: VSG(MPB) + VDS(M2) + I*R, about 0.55 + 0.1 + 0.07 V, so it closes by a 1.0 V rail at ss_cold.
* VBP: PMOS mirror gate (referenced to VOUT); VBN: NMOS mirror gate. A unit mirror of either gives the branch current.
* Wire loads: R's body capacitance is in the kit's res_high_po model; the block is compact (about
* 40 x 60 um); the VBP and VBN routes to the amplifier, railok, clamp and mux are estimated in
* ip/boarec.spice.
.subckt bias_core VOUT GND VBP VBN
* PMOS mirror: L 4 for output resistance (the A branch sees VOUT - VBN, which moves with the rail);
* at 173 nA (tt): 43 nA/um, gm/ID 14, gm/gds 201, VSG 0.48 V (gmid table pfet_01v8_lvt, L 4);
* W/L 1: 140 to 250 nA over the corners, weak to moderate inversion at every corner.
xmpa VBN VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb VBP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS: M1 diode, W/L 4 (173 nA at tt: 21.6 nA/um, gm/ID 25.5, VGS 0.38 V, gmid table nfet_01v8_lvt, L 2); M2 = 8 unit copies of M1 (K = 8), separate instances
* so that mismatch draws per unit as in the layout.
xm1 VBN VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h VBP VBN S GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* R: res_high_po 0.35 um wide, 8 segments of 90 um, about 88 kOhm each (rsheet 317 Ohm/sq plus heads): 0.71 MOhm.
xr1 S r1 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr2 r1 r2 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr3 r2 r3 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr4 r3 r4 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr5 r4 r5 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr6 r5 r6 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr7 r6 r7 GND sky130_fd_pr__res_high_po w=0.35 l=90
xr8 r7 GND GND sky130_fd_pr__res_high_po w=0.35 l=90
* Decoupling of VBP (MIM, about 100 fF to VOUT): holds VBP on VOUT while the rail ramps (the start-up's
* W detector copies what the PMOS diode carries) and keeps the PMOS gates quiet against rail ripple.
* VBN has no MIM: its 100 fF slowed the start (every fF of VBN is charged by the start-up's injection);
* the NMOS gates of M1, M2 and the mirrors outside (about 0.4 pF to GND) hold it instead.
xcp VOUT VBP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends bias_core
