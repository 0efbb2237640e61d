* pump: four-stage Dickson rectifier of Boarec (RFIN VOUT GND XW); XW is the varactor well's bias output.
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
*   Storage MIM 16 x 16 um (about 530 fF; n6: 32 x 16 um, below): a little more current than 12 x 12 um at low rails (less
*   ripple on the even nodes); charge per RF cycle at 15 uA is 6 fC: 12 mV of ripple.
* Junction areas: nf = 1, contacted diffusion 0.29 um long.
.subckt pump RFIN VOUT GND XW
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
* Well junctions and plate loads: no longer estimated here. The core is drawn (layout/core.py) and every
* simulation of the IP uses its extracted netlist, where Magic gives each p-well to the deep n-well as a
* capacitance (2.5 to 3.0 fF a tub, against the 9.1 fF hand estimate of the first cut), the deep n-well to
* the substrate as 45 fF on VOUT, and each coupling unit's bottom plate as 3.7 to 4.8 fF to GND (signoff
* extract signoff/core.toml core). Magic writes no well diode, so the kit's pw2dn and ps2dn cards (rs =
* 900e-12 against areas in um2, which stall ngspice's transient on a pump) are not simulated; the wells
* are linear capacitances, and a well junction that forward-biases at the RF peaks (the n7 tub into the
* deep n-well, in the pump's own direction) is not modelled.
* coupling (odd nodes to RFIN, 12 x 12 um) and storage (even nodes to GND, 16 x 16 um) MIM units; n6's is
* 32 x 16 um (about 1.05 pF): n6 is the well clamp's reference, and its ripple at the 0 dBm peaks (the
* pump's 60 uA there) adds to the clamped peak of XW: 44 mV above n6's mean with 16 x 16 um, sf, 0 C, a
* 1.95 V rail; with a second 16 x 16 um unit the peak falls 27 mV (scratch, the extraction edited by hand).
xc1 RFIN n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 GND  n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 RFIN n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4 GND  n4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 RFIN n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6 GND  n6 sky130_fd_pr__cap_mim_m3_1 w=32 l=16
xc7 RFIN n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bias of the varactor's well node XW (varbank): 40 um of res_high_po (about 37 kOhm) from the storage
* node n4 (VOUT/2), and a peak clamp from XW into n6 (3/4 of VOUT). The clamp's rectified current comes
* from n4 through the resistor and goes into n6: a path in the pump's own direction, like d5 and d6.
*   Small RF swing a on XW (-10 dBm): the clamp already conducts a little at each peak (XW peaks near
*   n6 + 0.3 V), so XW's DC sits between n4 and n6 (settled runs of 1 us, -10 dBm, 1.0 V rail, VT 0:
*   0.51 V at tt; 0.57 V with the former 280 kOhm from n6).
*   Large swing (0 dBm, VT near 0, the tuned match): the clamp holds XW's peak at n6 + Vf (Vf about 0.4 to
*   0.5 V), so XW's DC falls to n6 + Vf - a, which at the 1.95 V overdrive rail is about n4 (0.95 to
*   1.0 V): the resistor then carries almost no current, the clamp only a little, and its Vf is smallest
*   where the gate-to-well peak n6 + Vf is largest.
* Why the tap moved from n6 (280 kOhm) to n4: with the rail at the 1.95 V overdrive limit the clamp had to
* return the resistor's pull-up, (n6 - XW's DC) / R, about 1.7 uA at each peak, and n6 + Vf reached
* 1.974 V at sf, 0 C (crossings; docs/rf_budget.md, "crossings stress"). From n4 that current is near
* zero at the rail of 1.95 V; at a 1.6 V rail and 0 dBm, VT 1.45 V (the detuned state) XW's DC is lower,
* the varactor nearer accumulation, and the detune larger. Cost: at ss_cold, where the clamp is weakest,
* XW sits lower at -5 and -10 dBm than from n6, and so does the pump current there (docs/rf_budget.md).
* 40 um: a shorter resistor holds XW nearer n4 at -5 dBm, where a higher XW means more current (settled
* runs of -5 dBm at a 1.0 V rail, tt, the extraction edited by hand with n6's unit at 16 x 16 um: 11.50 uA
* at 40 um, 11.07 at 80, 10.61 at 150, 10.04 at 300 um from n4; 10.91 from n6); it takes about
* a^2 / 2R = 2.7 uW at the -10 dBm swing (a about 0.45 V). XW follows n4 in about 22 ns (R x 0.6 pF).
* Any tap but a storage node (n2, n4, n6) or a divider draws DC current from the pump.
xrb XW n4 GND sky130_fd_pr__res_high_po w=0.35 l=40
* Clamp: pfet_01v8_lvt (|Vt| lowest of the kit's pfets, so the clamped peak sits lowest), source on XW,
* gate, drain and its own n-well on n6: it conducts once XW rises |Vt| above n6; its source junction (p+ in
* the n6 well) conducts in the same direction. Drain-source and gate-source are n6 - XW, from -Vf to
* n6 - (XW's trough), under 1.95 V (varbank bench, vmax_pump_v); gate to body 0.
* W 20 um (2 fingers of 10, L 0.35, the source strip shared): the width sets the clamped peak, and so the
* gate-to-well voltage at VT = 0 with the 0 dBm swing. At ss_cold (the coldest, the highest Vt) with a
* 1.95 V rail (the overdrive limit), with attempt 4's gate and series MIM, it is 1.965 V at W 10 um (over
* the rating), 1.946 V at 16 um and 1.937 V at 20 um (the baseline, no clamp and the tap on n4: 1.988 V).
* Each um of W adds junction and overlap C on XW: with the gate and series MIM of attempt 4 the -10 dBm
* pump current at a 1.0 V rail, tt, is 0.133 uA at W 10 um and 0.098 uA at 16 um (baseline 0.058). With
* the kept gate (2 x 7 / 2 um) and series MIM (16 um) the peak at ss_cold and 1.95 V is 1.956 V at W 16
* and 1.948 V at W 20 (kept: 0.136 uA at -10 dBm, tt). Varbank and pump benches on the extracted core
* (W 10, 16 and the kept W 20 drawn, the rest the extraction edited by hand; docs/rf_budget.md, attempt 5).
* Junction areas: drains 2 strips 0.6 x 10 um, source 1 strip 0.6 x 10 um.
xcl n6 n6 XW n6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=12.0 as=6.0 pd=42.4 ps=21.2
.ends pump
