* pump: four-stage Dickson rectifier of Boarec (RFIN VOUT GND).
* Eight diode-connected sky130_fd_pr__nfet_01v8_lvt, gate and drain on the anode. Chain GND -> n1 -> ... -> n7
* -> VOUT; odd nodes n1 n3 n5 n7 are coupled to RFIN, even nodes n2 n4 n6 are held to GND (MIM units).
* Precharge for benches: in steady state every diode carries the same average current and drop, so
*   v(nk) = k * VOUT / 8   (k = 1..7), e.g. .ic v(xdut.xpump.n3) = {3*vr/8}.
* Wells: each diode sits in its own isolated p-well in one deep n-well tied to VOUT, and every p-well is tied
* to its diode's gate-drain (the anode): the body is forward-biased by the diode's own drop while it
* conducts (lower threshold) and reverse-biased while it blocks (less reverse leakage). The odd diodes'
* wells sit on even (DC) nodes; the even diodes' wells sit on the odd (RF) nodes, and their well-to-DNW
* junctions load RFIN (counted below). Against the mixed tie of the first cut (even diodes' wells two
* nodes below, a quarter of the rail of reverse bias, no well on an RF node), with the same RFIN loads, an
* 18-finger varactor and the inductor retuned for each, the -10 dBm equilibrium rose from 0.30 V (mixed,
* W 5 um) to 0.40 V (this tie, W 3.5 um) at tt (scratch sweeps and pump bench, docs/rf_budget.md); with
* the 24-finger varactor that the 0 dBm detune needs, it is 0.35 to 0.5 uA more at tt and 0.1 uA less at
* ss_cold (scratch sweeps, each near its lowest inductor that keeps the detune). Body on the source
* is ruled out: the body-drain junction then lies across the diode in reverse and conducts backwards.
* Sizes (pump bench and scratch sweeps of W, L and the inductor at tt, -10 dBm, docs/rf_budget.md):
*   L = 0.25 um: constant-current Vt 0.515 V (tt) against 0.539 V at 0.15 um (reverse short-channel
*   effect); 0.4 um gave less current at the same RFIN load (Vt falls, but current per capacitance falls).
*   Vth at |VDS| 0.6 V: 0.619 / 0.584 / 0.531 V at L 0.15 / 0.25 / 0.5 um, 27 C; 0.645 / 0.608 / 0.555 V
*   at 0 C (gmid table nfet_01v8_lvt, tt).
*   W = 3.5 um: 3.0 and 5 um gave less; 8 um clearly less (its capacitance detunes more than it adds current).
*   Coupling MIM 12 x 12 um (about 295 fF): 15 to 20x an odd node's device, well and plate load; 10 x 10 um
*   gave less current (a lower coupling ratio costs more than its smaller bottom plate saves).
*   Storage MIM 16 x 16 um (about 530 fF): a little more current than 12 x 12 um at low rails (less
*   ripple on the even nodes); charge per RF cycle at 15 uA is 6 fC: 12 mV of ripple.
* Junction areas: nf = 1, contacted diffusion 0.29 um long.
.subckt pump RFIN VOUT GND
* stage 1 (n1 coupled, n2 stored)
xd1 GND  GND  n1   GND  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd2 n1   n1   n2   n1   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 2
xd3 n2   n2   n3   n2   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd4 n3   n3   n4   n3   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 3
xd5 n4   n4   n5   n4   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd6 n5   n5   n6   n5   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 4
xd7 n6   n6   n7   n6   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd8 n7   n7   VOUT n7   sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* Well junctions, counted as estimated loads (dropped once the core is drawn and extracted): the kit's
* pw2dn and ps2dn diode cards carry rs = 900e-12 against an area in um2 (about 6e-11 Ohm), which stalls
* ngspice's transient on an idle pump ("timestep too small"), so each junction is drawn as a kit MIM of its
* capacitance. p-well to DNW: (W + 2 x 0.34) x (L + 2 x 0.5 + 0.56 + 2 x 0.34) = 4.18 x 2.49 um, 10.4 um2
* and 13.3 um: 0.389 fF/um2 x 10.4 + 0.374 fF/um x 13.3 = 9.1 fF at zero bias.
*   Wells on DC nodes (diodes 1 3 5 7, on GND n2 n4 n6): 9.1 fF each, a 1.98 x 1.98 um MIM.
*   Wells on RF nodes (diodes 2 4 6 8, on n1 n3 n5 n7): reverse-biased by VOUT less the node's mean
*   (7/8 to 1/8 of the rail), about 0.85 of the zero-bias value on average at a 1.0 V rail: 7.7 fF each,
*   a 1.81 x 1.81 um MIM. At large amplitude the n7 well's junction forward-biases into the DNW at the RF
*   peaks; it then conducts from n7 to VOUT, in the pump's own direction, and is not modelled.
* DNW to substrate: 60 x 6 um, 360 um2 and 132 um: 0.077 x 360 + 0.817 x 132 = 136 fF, on the rail:
*   an 8.1 x 8.1 um MIM.
xw1 GND VOUT sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xw2 n1  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xw3 n2  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xw4 n3  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xw5 n4  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xw6 n5  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xw7 n6  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.98 l=1.98
xw8 n7  VOUT sky130_fd_pr__cap_mim_m3_1 w=1.81 l=1.81
xdnw GND VOUT sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1
* coupling (odd nodes to RFIN, 12 x 12 um) and storage (even nodes to GND, 16 x 16 um) MIM units.
xc1 RFIN n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 GND  n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 RFIN n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4 GND  n4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 RFIN n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6 GND  n6 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc7 RFIN n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Estimated bottom-plate load of each coupling unit (metal3 plate on the odd node, about 12.4 x 12.4 um, to
* substrate: 12.37 aF/um2 x 154 um2 + 40.99 aF/um x 49.6 um, the kit's Magic tech file) = 3.9 fF, an RF
* load that the kit's MIM model leaves out: a 1.25 x 1.25 um MIM to GND. Dropped once extracted.
xb1 n1 GND sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xb3 n3 GND sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xb5 n5 GND sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xb7 n7 GND sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
.ends pump
