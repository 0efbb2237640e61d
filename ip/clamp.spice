* ==================================================================================================
* clamp -- shunt clamp of the rail against overdrive
* ==================================================================================================
* Overdrive: 0 dBm onto an empty store, or a -10 to 0 dBm step: the tuned pump charges the 10 pF store
* at 20 to 50 V/us, faster than the loop detunes; after a start, the loop takes tens of us to detune,
* and the clamp carries what the pump gives beyond the load (up to some 100 uA) until then.
* Ports: VOUT, the rail; VCL, the divider's 11/32 tap; VREF; VBN (bias); OK (railok); TEST; GND.
* Four parts:
*  1. Referenced shunt: a comparator of VCL against VREF (tail from VBN, about 70 nA at tt; before OK a
*     small tail from VREF, so it works as soon as the rail and VREF are there), trip at VCL = VREF less
*     about 16 mV (VOUT about 1.70 V; 10 uA at 1.73 to 1.74 V, clamp_iv). Its output O drives
*     a. a linear shunt: a pfet MPR (gate O, source on the rail) into a diode MNRD mirrored 20
*        times by MSR. The rail's 10 pF is the loop's dominant pole: MPR's source on the rail gives a
*        proportional term N gm(MPR), crossover I/(n UT C) (about 30 MHz at 70 uA) under the mirror's
*        pole gm(MNRD)/C(BR) (about 3 times higher), and O, with CO, integrates the rest: a PI
*        controller whose zero (gm(pair) x 11/32 / CO) lies far below the crossover. It holds the rail
*        steady at 1.72 to 1.74 V with 60 to 100 uA left to it (clamp_handover).
*     b. a fast dump: O far down (one regular pfet threshold, past the linear shunt's range) turns on G,
*        which drives MNA directly and MSB through the integrator NL: this catches a rail jump, and
*        only a jump.
*     The tail's gate takes a rail kick (CK) and VCL a compensated tap (CFF), so the comparator is fast
*     just when the rail jumps, at no static cost.
*  2. Rate limiter, bias-free: NL is VOUT through 1 MOhm onto 1 pF (tau about 1 us); a regular pfet on
*     NL opens MSB once VOUT - NL passes its threshold (1.0 to 1.15 V), i.e. on a rail rising faster
*     than about 1 V/us. At a steady rail NL = VOUT and it is off: it never holds a rail, it slows it.
*     Regular Vt: an lvt pfet leaks 100 nA or more at VSG = 0 at ff_hot, against the 0.2 uA idle budget.
*  3. Armed level shunt, bias-free, for the time before the bias and OK are up: while OK is low, the
*     rate limiter's firing sets a latch, the hold node H, which then sits at the rail and lets a regular
*     pfet diode drive B through MH: the rail is held near max(|VGS(pfet)|, VGS(MH)) + VGS(MSB) (1.45 to
*     1.71 V at 0.5 mA DC over the corners), above railok's rising threshold (about 1.1 V), so the bias
*     starts and OK rises on the held rail. OK then opens the latch and clears H with a copy of the bias
*     current (about 25 mV/us), so the level shunt lets go over some 15 us while the referenced shunt
*     takes over; the next jump before OK re-arms it. Disarmed (H low, MH off) the path passes only
*     leakage: no idle current in regulation.
* Idle at 1.6 V, bias running, OK high, rail static: the comparator tail and leakage (clamp_idle row).
* Test mode: with TEST high the tester supplies the rail (1.8 V) and there is no RF, so the referenced
* shunt is off (O held high by MPTB against the tail): at its 1.70 V trip it would otherwise sink
* tens of mA from the tester. The bias-free parts stay: the rate limiter never holds a steady rail, and
* the level shunt's latch does not arm while TEST is high (MTH; clamp_tester row).
* Figures behind the sizes and the versions tried: design notes, clamp.
.subckt clamp VOUT VCL VREF VBN OK TEST GND

* ---- 1. Referenced shunt -------------------------------------------------------------------------
* comparator tail MT: 3/4 of the bias NMOS unit (lvt W 6 L 2), about 70 nA at tt and 95 nA at ff_hot,
* from the moment the bias runs (no OK gate: the shunt must act on a rail that passes its trip before
* OK, design review M3); with the leakage it sets the idle current (clamp_idle, 0.2 uA at ff_hot)
xmt TS VBK GND GND sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* rail kick: the tail's gate VBK is VBN through 500 kOhm (two res_high_po units), with about 0.3 pF (CK,
* MIM 12 x 12 um) from VOUT: a rail step of 0.1 V lifts VBK by about 80 mV for about 0.2 us, and the
* weak-inversion tail by some 10 times, so the comparator decides in a few ns just when the rail jumps;
* no DC current (VBK sits at VBN)
xrk1 VBN  VBK1 GND sky130_fd_pr__res_high_po w=0.35 l=250
xrk2 VBK1 VBK  GND sky130_fd_pr__res_high_po w=0.35 l=250
xck VOUT VBK sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* tail before OK: a long lvt nfet on VREF (weak: W/L 0.1; none without VREF), switched by OKB, so that the comparator defines O before the bias runs, from about a 0.7 V rail: O
* high while VCL is under VREF, as it is on every rising rail whether VREF is fixed or rises with the
* rail; off once OK is high (no idle cost)
xmtv TS   VREF TV  GND  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmkb TV   OKB  TV2 GND  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* and by TB, so that a tester's 1.8 V rail with TEST high and OK low draws no tail
xmkt TV2  TB   GND GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* OKB = not OK: lvt pfet, so that OKB follows a rail of 0.7 V while OK is low
xokp OKB  OK   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xokn OKB  OK   GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* TB = not TEST: minimum regular devices, one gate and no static current
xtbp TB TEST VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xtbn TB TEST GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* boost tail MBT: an lvt nfet on B, MSB's gate: uA while MSB conducts in a jump, so the comparator stays
* fast while the rate limiter or the fast dump hold the rail (B stays low in linear regulation, where a
* tail that grew with the shunt's current would raise the PI zero to the crossover)
xmbt TS B    GND  GND  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* speed-up CFF: the divider's VCL tap sits behind about 450 kOhm with some 70 fF on it (the pair's gate
* and the wire), 30 ns, and would lag a 50 V/us rail by over 1 V. CFF (MIM 5 x 5 um, about 54 fF) from
* the rail onto VCL makes a compensated divider (11/21 of the tap's own capacitance; a little over, so
* on a fast edge VCL leads its ratio, earlier not later); no DC current; a zero near 6 MHz
xcff VOUT VCL sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* pair (lvt, inputs near 0.6 V, sources near 0.3 V); VCL above VREF less about 16 mV pulls O down: the
* VCL side is 1.5 times as wide (n UT ln 1.5, 15 to 18 mV from 0 to 70 C), so the trip lies near 1.70 V
* instead of 1.745 V, 50 mV above the highest regulated rail (1.65 V with offset) and 100 mV under 1.8 V
xmc1  O    VCL  TS   GND  sky130_fd_pr__nfet_01v8_lvt w=6    l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc2  DP   VREF TS   GND  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* PMOS mirror load, W 2 L 2: the mirror's mismatch dominates the trip's spread, so it alone is at four
* times the unit area (clamp_trip row); a larger pair would load O and slow the fast dump (design notes,
* clamp)
xmp3  DP   DP   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
xmp4  O    DP   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58
* MPTB: O held high while TEST is high (TB low): a regular pfet, microamps against the comparator's tail
xmptb O    TB   VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41  ps=1.41
* CO (MIM 3.5 x 3.5 um, about 25 fF) through RC (750 kOhm, three res_high_po units) to GND: the
* integrator of the linear shunt, its zero gm(pair) x 11/32 / CO near 10 Mrad/s at tt, a decade under the
* crossover (the linear shunt needs it to stay steady); RC lifts CO off O above some 10 MHz, so that a
* rail jump still pulls O down in a few ns for the fast dump (design notes, clamp)
xco   O    XCO  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xrc1  XCO  XC1  GND sky130_fd_pr__res_high_po w=0.35 l=250
xrc2  XC1  XC2  GND sky130_fd_pr__res_high_po w=0.35 l=250
xrc3  XC2  GND  GND sky130_fd_pr__res_high_po w=0.35 l=250
* 1a. linear shunt: MPR (regular pfet W/L 4) carries 1/20 of the shunt's current, 5 uA at 100 uA; it
* needs O about a regular pfet threshold under the rail, and MPG (W/L 13 against MNG) turns G on only
* once O falls further, so G stays low while the linear shunt regulates. Regular Vt: at rest O sits some
* 35 mV under the rail, where an lvt pfet conducts at 70 C (times 20 in MSR); and it stays off, whatever
* O does, while the rail is under a regular pfet's threshold. MNRD (regular W 2 L 0.5) is the mirror's
* diode, MSR (W 40) its 20-fold copy on the rail; regular, so that they leak nothing.
xmpr  BR   O    VOUT VOUT sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58   ps=4.58
xmnrd BR   BR   GND  GND  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58   ps=4.58
xmsr  VOUT BR   GND  GND  sky130_fd_pr__nfet_01v8     w=40   l=0.5  ad=11.6 as=11.6 pd=80.58  ps=80.58
* 1b. fast dump. Gate driver: regular-Vt pfet MPG (off with O one lvt VSG below VOUT), strong once O
* falls; G pulled down by a short-ish nfet MNG on the rail (tens of uA while G is up, none while G is
* low), so G follows O within a few ns both ways. G carries no boost tail (design notes, clamp).
xmpg  G    O    VOUT VOUT sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmng  G    VOUT GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.41  ps=1.41
* MNL: G integrates onto the rate limiter's node NL (part 2): while G is up, MNL (L 4) pulls NL down at
* a few V/us, so the rate limiter's pfet opens the shunt MSB further until the rail falls back; once G
* is low NL relaxes to VOUT through its 1 MOhm (tau 1 us) and MSB lets go gradually.
xmnl  NL   G    GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.41 ps=1.41
* MNA: direct shunt on G for the first tens of ns of a jump, before NL has moved: regular nfet, about
* 0.5 mA at VGS 1.8 V at ss_cold; W 2: each firing dumps a tenth of a volt or more from the store, so it
* must not fire in steady regulation (1a's range ends before MPG's threshold).
xmna  VOUT G    GND  GND  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- 2. Slew paths -------------------------------------------------------------------------------
* Rate limiter: NL is VOUT through 1 MOhm (four res_high_po units of 250 kOhm) onto about 1 pF (CL, MIM
* 22 x 22 um): tau about 1 us. MTL (regular pfet, gate NL) lifts B once VOUT - NL passes its threshold,
* i.e. at about 1 V/us: the lvt shunt MSB then sinks whatever keeps the slew there (proportional, no
* comparator in the path). A start at -10 dBm rises at well under 1 V/us; a faster one is slowed, never
* held (at a steady rail NL = VOUT and MTL is off).
xrl1 VOUT NL1 GND sky130_fd_pr__res_high_po w=0.35 l=250
xrl2 NL1  NL2 GND sky130_fd_pr__res_high_po w=0.35 l=250
xrl3 NL2  NL3 GND sky130_fd_pr__res_high_po w=0.35 l=250
xrl4 NL3  NL  GND sky130_fd_pr__res_high_po w=0.35 l=250
xcl NL GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmtl  B  NL VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Arm: MTA copies MTL (gate NL) and charges the hold node H while OK is low (MAOK on the rail side, so
* that MTA's body effect does not hold H short of the latch's trip): the armed level shunt (part 3)
* takes over from the rate limiter whenever the rail slews past about 1 V/us before OK. W 2: MTA works
* at the rate limiter's threshold (its VSG is VOUT - NL), a few uA, and must outrun MHK's hold.
xmaok HX OK VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmta  H  NL HX   VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- 3. Armed level shunt ------------------------------------------------------------------------
* Latch on H. HB = not H, its threshold low (MIB W/L 2 against MIA W/L 0.42): H need pass only an nfet
* threshold before MLA (through MAOK, so only while OK is low) pulls H to the rail, in under 0.25 us.
* MHK (L 16) holds H low while HB is high: an actual current (about 0.1 to 0.5 uA while MTA pushes), not
* leakage, so the latch starts disarmed and stays so on a slow rail; HB's preset (CHB, MIM 2 x 2 um,
* 8 fF to the rail, against H's 0.85 pF to ground) and MIA pull HB up with the rail from 0 V.
xmia HB H VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmib HB H GND  GND  sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchb VOUT HB sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmla H HB HX  VOUT sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhk H HB GND GND  sky130_fd_pr__nfet_01v8 w=0.42 l=16  ad=0.12 as=0.12 pd=1.41 ps=1.41
* hold node CH: about 0.85 pF (MIM 20 x 20 um). Cleared once OK is high by a copy of the bias current:
* MHR2 is a quarter of the bias NMOS unit (lvt W 8, L 2, 90 nA), about 22 nA, so H falls at about
* 25 mV/us and the level shunt lets go over some 15 us, slowly enough for the referenced shunt to wind
* its integrator (NL) up. MHR (gate OK) keeps the copy off before OK; an off lvt leaker MHL (pA to nA)
* keeps H at 0 V without a rail.
xch H GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmhr  H    OK   HR1  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.41   ps=1.41
xmhr2 HR1  VBN  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58   ps=4.58
xmhl  H    GND  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.41   ps=1.41
* MTH holds H low while TEST is high, so a tester that ramps VOUT fast with TEST high never sets the
* latch (armed, it would hold its knee against the tester's 1.8 V and draw from it until OK and the
* reset clear it): far more than MTA's few uA, and MLA stays off while HB is high. A pull-down, not a
* switch in the arm's path, which would slow the arm at a low rail.
xmth  H    TEST GND  GND  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58   ps=2.58
* level: a regular pfet diode MDP from the rail (|VGS| 0.95 to 1.1 V at a few uA), MH (on while H is
* high), B with a long nfet pull-down MNB on the rail (a few uA while clamping)
xmdp  K    K    VOUT VOUT sky130_fd_pr__pfet_01v8     w=16   l=0.5  ad=4.64 as=4.64 pd=32.58  ps=32.58
xmh   B    H    K    GND  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58   ps=4.58
xmnb  B    VOUT GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=10   ad=0.12 as=0.12 pd=1.41   ps=1.41
* level shunt MSB: lvt for a low knee at ss_cold (0.5 mA at VGS about 0.65 V)
xmsb  VOUT B    GND  GND  sky130_fd_pr__nfet_01v8_lvt w=100  l=0.5  ad=29   as=29   pd=200.58 ps=200.58

* ---- Estimated wire loads ------------------------------------------------------------------------
* Until the block is drawn: each long net a metal2 line 0.3 um wide, 81 aF/um to substrate (design
* notes, wire-load estimates), drawn as a kit MIM of the same capacitance: 35 um = 2.8 fF (1.0 um
* square), 50 um = 4 fF (1.23 um), 75 um = 6 fF (1.56 um).
* B spans the 100 um shunt's fingers and its drivers (75 um); G, NL, H, BR (50 um); VBK (35 um). HB, HX,
* HR1, TV and OKB join devices that sit side by side (under 10 um): no estimate; O carries CO.
xwb  B   GND sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56
xwg  G   GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
xwnl NL  GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
xwh  H   GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
xwk  VBK GND sky130_fd_pr__cap_mim_m3_1 w=1    l=1
xwbr BR  GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
.ends clamp
