* ==================================================================================================
* railok -- referenced rail detector with bias and reference flags
* ==================================================================================================
* OK is high while VOK (a divider tap) is above VREF, the bias runs and VREF is there; low otherwise. The
* tap sets the threshold as a ratio of resistor counts against the reference, not a sum of thresholds.
* OK must be high at every rail from 1.2 V at every corner (the bias and amplifier regulate from a 1.2 V
* rail), so the rising threshold lies between 1.0 and 1.2 V: with VOK at 18/32 of the rail the nominal
* threshold is 0.6 V x 32/18 = 1.067 V, and MNX and the comparator's lag add about 50 mV on a slow ramp,
* so about 1.11 to 1.12 V. The falling threshold lies about 80 mV lower.
* Ports: VOUT, VOK (the divider's tap), VREF, VBP, VBN (bias), GND; OK, the output.
* Stage 1: lvt NMOS pair (inputs near 0.6 V), tail from VBN, lvt PMOS mirror; O1 falls once VOK > VREF.
* Hysteresis: while OK is high MH1 widens the VOK side by half: n UT ln(1.5), about 15 mV at the input,
* 35 mV on the rail, more with the comparator's lag.
* Stage 2: X = pfet copy of the mirror on O1 against a half-tail sink; then static CMOS:
* OKB = NAND(X, R, GB); OK = not OKB.
* Flags: R high once the bias runs (low with VBP = VOUT, VBN = 0); GB low while VREF is missing.
* Current at 1.2 V, bias running, OK low: tail (3/8 bias unit), the G copy and R's pull-down; 34 nA more
* while OK is high.
* Figures of the runs behind the sizes: design notes, railok.
.subckt railok VOUT VOK VREF VBP VBN GND OK

* ---- Stage 1: comparator -------------------------------------------------------------------------
* tail: 3/8 of the bias NMOS unit (w 8 l 2), about 68 nA at tt: sets the comparator's delay on a fast
* rail ramp
xmt TS VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* speed-up CFF (MIM 7 x 7 um, about 100 fF) from the rail onto the VOK tap (about 0.5 MOhm there): puts
* VOK ahead of the divider ratio by CFF dVOUT/dt 0.5 MOhm, about 90 mV at the tap at 1.8 V/us (the
* comparator's lag there is 100 to 250 ns), 1 mV at 20 mV/us. It adds a zero near 1.4 MHz to the
* divider's VFB tap, far above the loop's crossover.
xcff VOUT VOK sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* pair: W/L 2 at about 22 nA a side (11 nA/um: gm/ID 26.5, weak inversion, gmid table nfet_01v8_lvt,
* L 1); L 1 for matching (separate instances)
xm1  O1 VOK  TS   GND  sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2  D2 VREF TS   GND  sky130_fd_pr__nfet_01v8_lvt w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
* hysteresis: half of M1 in parallel while OK is high
xmh1 O1 VOK  HS   GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2 HS OK   TS   GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
* mirror load: small (low capacitance on O1, about 3 fF) but L 1 for matching
xmp2 D2 D2   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 O1 D2   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Stage 2: X ----------------------------------------------------------------------------------
* MP5 copies the mirror device (gate O1) against a half-tail VBN sink (MN5), so X changes state where
* O1 = D2, at zero input (no systematic offset). X rises fast (MP5 strong once O1 falls) and falls on
* the sink's 34 nA. Current: 34 nA while OK is high, none while low.
* MPE: X can rise only once R is high (the bias runs); while the bias starts, the tail is a few nA, O1
* sits a few UT under the rail and MP5 passes as much as the sink.
xmpe XE RB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 X  O1  XE   VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 X  VBN GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=2    ad=0.44 as=0.44 pd=3.58 ps=3.58
* MNX: bias-free default. A weak regular nfet on O1 holds X low whenever O1 sits near the rail (VOK
* below VREF, or the bias off or still starting, when MP5's leakage outweighs the few-nA sink). Off at
* O1's low level (0.2 to 0.3 V). W/L 0.1: it moves the rising threshold up by about 40 mV (first-stage
* gain is finite), and its 13 fF of gate on O1 adds lag.
xmnx X  O1  GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12 as=0.12 pd=1.41 ps=1.41

* ---- Flags ---------------------------------------------------------------------------------------
* R: bias-running flag. Pull-up MR: a quarter bias unit copied from VBP (about 45 nA at tt, 35 at
* ss_cold, 63 at ff_hot); pull-down, bias-free: a long regular nfet on VREF (W/L 0.021, estimated 14 nA
* at tt; the only static current here) and an lvt leaker MLK (gate on GND, pA) that holds R when VREF is
* low too. R is high once the bias gives about a third of its current; with VBP = VOUT and VBN = 0 it is
* low. CR (MIM 5 x 5 um, about 50 fF) delays R by about 1 us, so that X and G have settled before R lets
* OK through.
xmr   R   VBP  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull-down as four in series of L 5 (a single L 20 device did not converge at ss_cold)
xmrd1 R   VREF RD1  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=5   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmrd2 RD1 VREF RD2  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=5   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmrd3 RD2 VREF RD3  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=5   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmrd4 RD3 VREF GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=5   ad=0.12 as=0.12 pd=1.41 ps=1.41
xmlk  R   GND  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr R GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* RB = not R, for MPE
xprb RB R    VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41 ps=1.41
xnrb RB R    GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41 ps=1.41
* G: reference-missing flag. One 1/10-unit VBP copy (about 18 nA at tt) against a regular nfet on VREF
* (W/L 1: far above 18 nA at VREF = 0.6 V, off below about 0.3 V)
xmg  G  VBP  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.12 as=0.12 pd=1.41 ps=1.41
xmv  G  VREF GND  GND  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* GB = not G, low trip (lvt nfet, long pfet), so that GB falls as soon as G starts to rise
xpg  GB G    VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.41 ps=1.41
xng  GB G    GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.25 ps=2.25

* ---- Output --------------------------------------------------------------------------------------
* OKB = NAND(X, R, GB): lvt pfets, regular nfets (switches from 1.0 V at ss_cold)
xpa OKB X   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41 ps=1.41
xpb OKB R   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41 ps=1.41
xpc OKB GB  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.41 ps=1.41
xna OKB X   NA   GND  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.25 ps=2.25
xnb NA  R   NB   GND  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.25 ps=2.25
xnc NB  GB  GND  GND  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.25 ps=2.25
* OK = not OKB. Regular-Vt pfet: an lvt pfet at VSG = 0 outleaks the nfet below a 0.35 V rail; lvt
* nfet, so that OK sits at 0 at any rail while OKB is high. L 0.35 against the regular pfet's
* short-channel leakage at fs, 70 C and a rail under 0.3 V. It still pulls OK up from a 1.0 V rail at
* ss_cold (20 fF of gates).
xpo OK  OKB VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.25 ps=2.25
xno OK  OKB GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.25 ps=2.25

* ---- Estimated wire loads ------------------------------------------------------------------------
* Until the block is drawn: each long net a metal2 line 0.3 um wide, 81 aF/um to substrate (design
* notes, wire-load estimates), drawn as a kit MIM of the same capacitance: 35 um = 2.8 fF (1.0 um
* square), 50 um = 4 fF (1.23 um), 75 um = 6 fF (1.56 um).
* R (the bias-running flag, from its pull-up and pull-downs to the NAND, 35 um) and X (35 um); the other
* nets are shorter than 20 um.
xwr R GND sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwx X GND sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends railok
