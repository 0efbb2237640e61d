* ==================================================================================================
* erramp -- two-stage Miller error amplifier of the regulation loop
* ==================================================================================================
* VFB above VREF raises VA (VA drives the varactor bias VT; a higher VT detunes): VFB sits on the pair
* side whose drain is the first-stage output N, so VFB up -> N down -> VA up.
* Modes: OK low or OPEN high turns the output stage off and leaves VA high-impedance: the load PMOS
* loses its source (MPSW) and the NMOS gate N is held at ground (MNSW); no switch sits in the signal path.
* Currents from VBP (unit copy of the bias PMOS, about 90 nA at tt): tail 3 units, second stage 5 units.
* VBN is not used here (port kept for the top level's mirror wiring).
* Sizing history (offset, compensation): design notes, erramp.
.subckt erramp VFB VREF VA OK OPEN VBP VBN VOUT GND

* ---- First stage ---------------------------------------------------------------------------------
* tail: 3 unit copies of the bias PMOS (about 0.27 uA at tt)
xmt1 T  VBP  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt2 T  VBP  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmt3 T  VBP  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
* input pair: pfet_01v8_lvt, well on the common source T (no body effect; T = 0.6 V + VSG, about 1.0 V);
* W/L 5 at 135 nA, weak inversion; W 20 L 4 for offset (sigma 3.2 mV over five fixed seeds, against
* the architecture's 10 mV at 3 sigma)
xm1  D1 VREF T    T    sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xm2  N  VFB  T    T    sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
* mirror load: W/L 0.375 at 135 nA; L 8 for output resistance and matching, area for offset
xm3  D1 D1   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=3  l=8 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm4  N  D1   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=3  l=8 ad=0.87 as=0.87 pd=6.58  ps=6.58

* ---- Second stage --------------------------------------------------------------------------------
* M6: W/L 1.25 = 3.33 x M3, so that 0.45 uA (5 units) sits at M3's VGS: no systematic offset
xm6   VA N   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=5    l=4   ad=1.45 as=1.45 pd=10.58 ps=10.58
* load: 5 unit copies of the bias PMOS from PS
xml1  VA VBP PS   VOUT sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xml2  VA VBP PS   VOUT sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xml3  VA VBP PS   VOUT sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xml4  VA VBP PS   VOUT sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xml5  VA VBP PS   VOUT sky130_fd_pr__pfet_01v8_lvt w=4    l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
* MPSW, output-stage enable: regular-Vt pfet (little leakage when off at ff_hot); the stage only runs
* with OK high, so from railok's rising threshold (1.0 to 1.2 V), where its VSG is enough for a few mV at
* 0.45 uA
xmpsw PS ENB VOUT VOUT sky130_fd_pr__pfet_01v8     w=4    l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
* MNSW: holds N (and so M6) at ground while disabled
xmnsw N  ENB GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41  ps=1.41

* ---- Miller compensation -------------------------------------------------------------------------
* Cc: MIM 122.3 x 122.3 um, about 30 pF. With the plant near an integrator the crossover is set by
* K gm1 Rz / Cout and not by Cc, while the zero falls as Cc rises: the larger Cc buys phase. It slows VA:
* the first stage's 0.27 uA slews it at about 9 mV/us.
* Rz: res_high_po W 0.35 L 220 um, about 220 kOhm, well above 1/gm6 (65 to 80 kOhm at 0.45 uA), so the
* zero 1/(Cc (Rz - 1/gm6)) lies in the left half-plane near 35 to 50 kHz, below the crossover (20 to
* 100 kHz), where it gives back the phase of the plant pole (G/Cout) and of the Riso-Cbyp pole (about
* 380 kHz, tune_switch)
xcc VA Z sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3
xrz Z N GND sky130_fd_pr__res_high_po w=0.35 l=220

* ---- Estimated wire loads ------------------------------------------------------------------------
* metal2 0.3 um wide, 80.8 aF/um, each as one kit MIM to GND, C = 2 fF/um2 x (w + 0.15)(l + 0.15)
* (design notes, wire-load estimates):
*   VA, from the output stage past the Miller MIM to tune_switch's Riso, about 150 um: 12.1 fF;
*   N, from the pair's drain to M6's gate and the nulling resistor, about 100 um: 8.1 fF;
*   VFB, from the divider's tap to M2's gate, about 100 um: 8.1 fF;
*   VBP, from the bias to the eight PMOS gates of tail and load, about 100 um: 8.1 fF.
xwva VA  GND sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31
xwn  N   GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
xwfb VFB GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
xwbp VBP GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86

* ---- Enable logic --------------------------------------------------------------------------------
* ENB = NAND(OK, not OPEN): static CMOS, no static current; minimum lvt pfets and regular nfets (L 0.5)
* so that it switches from a 1.0 V rail at ss_cold
* OPB = not OPEN
xpi  OPB OPEN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xni  OPB OPEN GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* ENB = NAND(OK, OPB)
xpn1 ENB OK   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xpn2 ENB OPB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xnn1 ENB OK   NS   GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xnn2 NS  OPB  GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
.ends erramp
