* ==================================================================================================
* bias_core -- weak-inversion beta multiplier on lvt devices
* ==================================================================================================
* The bias without its start-up (bias_start). I = n UT ln(K) / R with K = 8 and R = 0.71 MOhm: about
* 100 nA a branch by hand (bench figures: design notes, bias_core). Headroom VSG(MPB) + VDS(M2) + I R,
* about 0.55 + 0.1 + 0.07 V: it runs from a 1.0 V rail at ss_cold.
* Ports: VOUT, GND; VBP, the PMOS mirror gate (referenced to VOUT); VBN, the NMOS mirror gate. A unit
* mirror of either gives the branch current.
* Wire loads: R's body capacitance is in the kit's res_high_po model; the block is compact (about 40 x
* 60 um); the VBP and VBN routes to the amplifier, railok, clamp and mux are estimated in the top level.
.subckt bias_core VOUT GND VBP VBN

* ---- PMOS mirror ---------------------------------------------------------------------------------
* W/L 1 (4 / 4): weak to moderate inversion at every corner; L 4 for output resistance (branch A sees
* VOUT - VBN, which moves with the rail)
xmpa VBN VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb VBP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- NMOS pair, K = 8 ----------------------------------------------------------------------------
* M1, the diode: W/L 4 (8 / 2), weak inversion (gm/ID about 25 at tt, gmid table nfet_01v8_lvt, L 2)
xm1  VBN VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M2: 8 unit copies of M1 (K = 8), separate instances so that mismatch draws per unit as in the layout
xm2a VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h VBP VBN S   GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- R, 0.71 MOhm --------------------------------------------------------------------------------
* res_high_po 0.35 um wide, 8 segments of 90 um, about 88 kOhm each (317 Ohm/sq plus heads): sets the
* branch current with K
xr1 S  r1  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr2 r1 r2  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr3 r2 r3  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr4 r3 r4  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr5 r4 r5  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr6 r5 r6  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr7 r6 r7  GND sky130_fd_pr__res_high_po w=0.35 l=90
xr8 r7 GND GND sky130_fd_pr__res_high_po w=0.35 l=90

* ---- VBP decoupling ------------------------------------------------------------------------------
* MIM 7 x 7 um (about 100 fF) from VOUT: holds VBP on VOUT while the rail ramps (the start-up's W
* detector copies what the PMOS diode carries) and keeps the PMOS gates quiet against rail ripple. VBN
* carries no MIM (every fF of VBN is charged by the start-up's injection); the NMOS gates of M1, M2 and
* the mirrors outside (about 0.4 pF to GND) hold it.
xcp VOUT VBP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends bias_core
