* erramp: two-stage Miller error amplifier of the loop.
* VFB above VREF raises VA (VA drives the varactor bias VT; a higher VT detunes).
* VFB sits on the pair side whose drain is the first-stage output N, so VFB up -> N down -> VA up.
* OK low or OPEN high turns the output stage off and leaves VA high-impedance: the load PMOS loses its
* source (MPSW) and the NMOS gate N is held at ground (MNSW); no switch sits in the signal path.
* Currents from VBP (unit copy of the bias PMOS, about 90 nA at tt): tail 3 units, second stage 5 units.
* VBN is not used here (port kept for the top level's mirror wiring).
.subckt erramp VFB VREF VA OK OPEN VBP VBN VOUT GND
* tail: 3 unit copies of the bias PMOS (about 0.27 uA at tt)
xmt1 T VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 T VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 T VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: pfet_01v8_lvt, well on the common source T (no body effect; T = 0.6 V + VSG, about 1.0 V);
* W/L 5 puts 135 nA at 13.5 nA/um, weak inversion: gm/ID 18, gm/gds 82, VSG 0.36 V (gmid table
* pfet_01v8_lvt, L 2, tt 27 C, |VDS| 0.6 V).
xm1 D1 VREF T T sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 N VFB T T sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror load: L 4 for output resistance; W/L 0.375: 135 nA at 90 nA/um, gm/ID 21, gm/gds 133 (gmid
* table nfet_01v8_lvt, L 4)
xm3 D1 D1 GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm4 N D1 GND GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.44 as=0.44 pd=3.58 ps=3.58
* second stage: W/L 1.25 = 3.33 x M3, so that 0.45 uA (5 units) sits at M3's VGS: no systematic offset
xm6 VA N GND GND sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second-stage load: 5 unit copies of the bias PMOS from PS
xml1 VA VBP PS VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2 VA VBP PS VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 VA VBP PS VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml4 VA VBP PS VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml5 VA VBP PS VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output-stage enable: regular-Vt pfet (little leakage when off at ff_hot); the stage only runs with
* OK high, so above 1.25 V, where its VSG is enough for a few mV at 0.45 uA
xmpsw PS ENB VOUT VOUT sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds N (and so M6) at ground while disabled
xmnsw N ENB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* Miller compensation: MIM 86.5 x 86.5 um (about 15 pF), nulling resistor res_high_po about 100 kOhm
* (above 1/gm6, about 65 kOhm at 0.45 uA), which moves the right-half-plane zero to the left.
* 15 pF, not 5: with 5 pF the loop crossed over at 88 kHz, beside the plant pole (G/Cout, about
* 250 kHz) and the Riso-Cbyp pole (about 240 kHz), for 33 deg of phase margin (loop bench, tt, 0 dBm);
* a third of the amplifier's bandwidth puts the crossover near 30 to 40 kHz.
xcc VA Z sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xrz Z N GND sky130_fd_pr__res_high_po w=0.35 l=102
* ENB = NAND(OK, not OPEN): static CMOS, no static current; lvt pfets and regular nfets so that
* it switches from a 1.0 V rail at ss_cold
xpi OPB OPEN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xni OPB OPEN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xpn1 ENB OK VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xpn2 ENB OPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xnn1 ENB OK NS GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xnn2 NS OPB GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
.ends erramp
