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
*   Storage MIM 16 x 16 um (about 530 fF): a little more current than 12 x 12 um at low rails (less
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
* coupling (odd nodes to RFIN, 12 x 12 um) and storage (even nodes to GND, 16 x 16 um) MIM units.
xc1 RFIN n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 GND  n2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 RFIN n3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc4 GND  n4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 RFIN n5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc6 GND  n6 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc7 RFIN n7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bias of the varactor's well node XW (varbank): the mid node n4 sits at VOUT/2 with little ripple and
* carries no DC current into XW (only the junction leakage of the varactor well), so XW sits at VOUT/2.
* 300 um of res_high_po (about 280 kOhm at 325 Ohm/sq): at the -10 dBm swing (about 0.45 V peak on XW) it
* takes about 0.4 uW, under 1% of the 100 uW available but a tenth of the 3.7 uW that reaches RFIN at tt
* with the detuned -10 dBm match (docs/rf_budget.md, the stress fix); XW follows n4 in about 0.15 us
* (R x 0.5 pF).
xrb XW n4 GND sky130_fd_pr__res_high_po w=0.35 l=300
.ends pump
