* pump: four-stage Dickson rectifier of Boarec (RFIN VOUT GND).
* Eight diode-connected sky130_fd_pr__nfet_01v8_lvt, gate and drain on the anode. Chain GND -> n1 -> ... -> n7
* -> VOUT; odd nodes n1 n3 n5 n7 are coupled to RFIN, even nodes n2 n4 n6 are held to GND (MIM units).
* Precharge for benches: in steady state every diode carries the same average current and drop, so
*   v(nk) = k * VOUT / 8   (k = 1..7), e.g. .ic v(xdut.xpump.n3) = {3*vr/8}.
* Wells: each diode sits in its own isolated p-well in one deep n-well tied to VOUT. Every p-well is tied to
* an even (storage) node, so no well swings at RF:
*   odd diodes (1 3 5 7): body on the anode (gate-drain, itself an even node): forward body bias while
*     conducting, reverse while blocking;
*   even diodes (2 4 6 8): body on the even node two below the cathode (GND, n2, n4, n6): 0.25*VOUT of
*     reverse body bias, and no body-drain junction that conducts backwards.
*   Body on the source of the even diodes puts the body-drain junction across the diode in reverse, and
*   body on the gate-drain of the even diodes puts their p-wells on the RF nodes (see the design notes).
* Sizes (pump bench, build/dev/h1 runs, tt and ss_cold):
*   L = 0.25 um: constant-current Vt 0.515 V (tt) against 0.539 V at 0.15 um (reverse short-channel effect;
*   Vt falls further with L, but the current per gate area falls faster); W = 5 um: the optimum is flat from
*   3 to 6 um; wider adds RFIN capacitance faster than current at -10 dBm.
*   Coupling MIM 12 x 12 um (about 295 fF): about 40x an odd node's device capacitance (about 7 fF).
* Junction areas: nf = 1, contacted diffusion 0.29 um long.
.subckt pump RFIN VOUT GND
* stage 1 (n1 coupled, n2 stored)
xd1 GND  GND  n1   GND  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2 n1   n1   n2   GND  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* stage 2
xd3 n2   n2   n3   n2   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4 n3   n3   n4   n2   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* stage 3
xd5 n4   n4   n5   n4   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd6 n5   n5   n6   n4   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* stage 4
xd7 n6   n6   n7   n6   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd8 n7   n7   VOUT n6   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Well junctions, counted as estimated loads (dropped once the core is drawn and extracted): the kit's
* pw2dn and ps2dn diode cards carry rs = 900e-12 against an area in um2 (about 6e-11 Ohm), which stalls
* ngspice's transient on an idle pump ("timestep too small"). Every p-well sits on a DC node below VOUT,
* so each junction stays reverse-biased and is taken as its zero-bias capacitance, drawn as a kit MIM:
* p-well to DNW: (W + 2 x 0.34) x (1.25 + 0.56 + 2 x 0.34) = 5.7 x 2.5 um, 14.3 um2 and 16.4 um:
*   0.382 fF/um2 x 14.3 + 0.374 fF/um x 16.4 = 11.6 fF a well, two wells on each body node: 23.2 fF,
*   a 3.26 x 3.26 um MIM ((3.26 + 0.15)^2 x 2 fF/um2).
* DNW to substrate: 60 x 6 um, 360 um2 and 132 um: 0.077 x 360 + 0.817 x 132 = 136 fF, on the rail:
*   an 8.1 x 8.1 um MIM. The two wells on GND (diodes 1 and 2) sit between GND and VOUT too: 23.2 fF.
xw12 GND VOUT sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xw34 n2  VOUT sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xw56 n4  VOUT sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xw78 n6  VOUT sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26
xdnw GND VOUT sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
* coupling (odd nodes to RFIN) and storage (even nodes to GND): seven identical MIM units, 12 x 12 um.
* Charge per RF cycle at 15 uA is 6 fC: 21 mV of ripple on an even node.
xc1 RFIN n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 GND  n2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc3 RFIN n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4 GND  n4 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc5 RFIN n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6 GND  n6 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc7 RFIN n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends pump
