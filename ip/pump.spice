* ==================================================================================================
* pump -- four-stage Dickson rectifier of lvt diodes
* ==================================================================================================
* Ports: RFIN, VOUT, GND; XW, the bias output for the varactor's well (varbank).
* Eight diode-connected sky130_fd_pr__nfet_01v8_lvt, gate and drain on the anode. Chain GND -> n1 -> ...
* -> n7 -> VOUT; the odd nodes n1 n3 n5 n7 are coupled to RFIN, the even nodes n2 n4 n6 held to GND
* (MIM units).
* Precharge for benches: in steady state every diode carries the same average current and drop, so
*   v(nk) = k * VOUT / 8   (k = 1..7), e.g. .ic v(xdut.xpump.n3) = {3*vr/8}.
* Wells: each diode sits in its own isolated p-well in one deep n-well tied to VOUT, and every p-well is
* tied to its diode's gate-drain (the anode): the body is forward-biased by the diode's own drop while it
* conducts (lower threshold) and reverse-biased while it blocks (less reverse leakage). The odd diodes'
* wells sit on even (DC) nodes; the even diodes' wells on the odd (RF) nodes, whose well-to-DNW
* junctions load RFIN. Body on the source is ruled out: the body-drain junction would then lie across
* the diode in reverse and conduct backwards.
* Sizes from the pump bench and sweeps of W, L and the inductor at tt, -10 dBm (design notes, pump):
* the figures behind each choice are there.
.subckt pump RFIN VOUT GND XW

* ---- Diodes --------------------------------------------------------------------------------------
* W 3.5 / L 0.25 um, one finger: L 0.25 has a lower constant-current Vt than 0.15 um (reverse
* short-channel effect) and gave more current than 0.4 um at the same RFIN load; W 3.5 gave the most
* current at -10 dBm (wider detunes more than it adds). Junction areas: nf = 1, contacted diffusion
* 0.29 um long.
* stage 1 (n1 coupled, n2 stored)
xd1 GND GND n1   GND sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd2 n1  n1  n2   n1  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 2
xd3 n2  n2  n3   n2  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd4 n3  n3  n4   n3  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 3
xd5 n4  n4  n5   n4  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd6 n5  n5  n6   n5  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* stage 4
xd7 n6  n6  n7   n6  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd8 n7  n7  VOUT n7  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.25 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- Coupling and storage MIMs -------------------------------------------------------------------
* Well junctions and plate loads are not estimated here: every simulation of the IP uses the extracted
* core, where Magic gives each p-well to the deep n-well, the deep n-well to the substrate and each
* coupling unit's bottom plate as capacitances. Magic writes no well diode, so the kit's pw2dn and ps2dn
* cards are not simulated: the wells are linear capacitances, and a well junction that forward-biases
* at the RF peaks (the n7 tub into the deep n-well, in the pump's own direction) is not modelled.
* coupling, odd nodes to RFIN: 12 x 12 um (about 295 fF), 15 to 20x an odd node's device, well and
* plate load; storage, even nodes to GND: 16 x 16 um (about 530 fF), 12 mV of ripple at 15 uA; n6's unit
* 32 x 16 um (about 1.05 pF): n6 is the well clamp's reference, and its ripple at the 0 dBm peaks adds
* to the clamped peak of XW
xc1 RFIN n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 GND  n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 RFIN n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4 GND  n4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 RFIN n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6 GND  n6 sky130_fd_pr__cap_mim_m3_1 w=32 l=16
xc7 RFIN n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- Bias of the varactor's well XW --------------------------------------------------------------
* A resistor from the storage node n4 (VOUT/2) and a peak clamp from XW into n6 (3/4 of VOUT). The
* clamp's rectified current comes from n4 through the resistor and goes into n6: a path in the pump's
* own direction, like d5 and d6. Any tap but a storage node (n2, n4, n6) or a divider would draw DC
* current from the pump.
*   small RF swing on XW (-10 dBm): the clamp conducts a little at each peak, and XW's DC sits between
*   n4 and n6;
*   large swing (0 dBm, VT near 0): the clamp holds XW's peak at n6 + Vf (Vf about 0.4 to 0.5 V), so
*   XW's DC falls to n6 + Vf - a (a the swing), about n4 at the 1.95 V overdrive rail: the resistor
*   then carries almost no current, and the clamp's Vf is smallest where the gate-to-well peak n6 + Vf
*   is largest.
* RB: res_high_po W 0.35 L 40 um, about 37 kOhm: the shorter, the nearer n4 XW sits at -5 dBm, where a
* higher XW means more pump current; it costs about a^2 / 2R = 2.7 uW at the -10 dBm swing (a about
* 0.45 V). XW follows n4 in about 22 ns (R x 0.6 pF).
xrb XW n4 GND sky130_fd_pr__res_high_po w=0.35 l=40
* Clamp: pfet_01v8_lvt (|Vt| lowest of the kit's pfets, so the clamped peak sits lowest), source on XW,
* gate, drain and its own n-well on n6: it conducts once XW rises |Vt| above n6; its source junction (p+
* in the n6 well) conducts in the same direction. Drain-source and gate-source are n6 - XW, from -Vf to
* n6 - (XW's trough), under 1.95 V (varbank bench, vmax_pump_v); gate to body 0.
* W 20 um (2 fingers of 10, L 0.35, the source strip shared): the width sets the clamped peak, and so
* the varactor's gate-to-well voltage at VT = 0 with the 0 dBm swing, against the junction and overlap
* C that each um adds on XW. Junction areas: drains 2 strips 0.6 x 10 um, source 1 strip 0.6 x 10 um.
xcl n6 n6 XW n6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=12.0 as=6.0 pd=42.4 ps=21.2
.ends pump
