* ==================================================================================================
* sensemux -- test-mode mux of four internal nodes to SENSE
* ==================================================================================================
* Brings one of VT, VFB, VBN (as a replica) or VA to the SENSE pin (tester, 10 MOhm) in test mode; all
* four gates off in normal mode (every SEL_* low from the test register).
* Ports: VT, VFB, VBN, VA (the sensed nodes); VBP (bias, for the replica); SEL_VT, SEL_VFB, SEL_VBN,
* SEL_VA (from the register); SENSE; VOUT, GND.
* TGs: nfet_01v8_lvt W 2 L 0.15 with pfet_01v8_lvt W 6 L 1. lvt so that one of the pair conducts at
* every level 0..1.8 V at 70 C (DR10: a regular pfet leaves a gap near 1.2 V): at most 5.0 kOhm at ss,
* 1.8 V, 70 C, under the 10 kOhm budget. Sense error of an on TG into 10 MOhm: at most 1.8 V / 10 MOhm x
* 5 kOhm = 0.9 mV, against 2.5 mV of the budget.
* pfet L 1, not the lvt minimum 0.35: an off lvt pfet with its gate at its source leaks 160 nA/um at
* L 0.35, 24 at L 0.5, 2.3 at L 1 (ff, 70 C, 1 V across); at L 0.35 the three off TGs would put about
* 1 uA into the sensed path at ff_hot, and in normal mode leak between VT, VA and the divider's VFB
* through the floating SENSE node (VFB moves the regulated rail).
* Selecting VBN: the bias's VBN node (about 100 nA) would lose about 40 nA into 10 MOhm, so a replica
* stands in for it. A PMOS mirror from VBP drives 10 copies of the bias's VBN device (diode-connected)
* at about 1 uA: same current density, same VGS, and the tester's 40 nA moves it by about n UT ln(1.04)
* = 1.5 mV. The mirror's gate stays on VBP at all times and a PMOS switch in its drain turns the replica
* on only while SEL_VBN is high: no current in normal mode, and nothing on VBP moves when the replica is
* switched (only the drain swings, through the mirror's gate-drain overlap of about 12 fF against the
* 2 pF or so on VBP).
* Replica units equal ip/bias_core.spice's: PMOS mirror lvt W 4 L 4 (xmpa/xmpb), VBN diode lvt W 8 L 2
* (xm1); change both replica lines if those change.
* Design history: design notes, sensemux.
.subckt sensemux VT VFB VBN VA VBP SEL_VT SEL_VFB SEL_VBN SEL_VA SENSE VOUT GND

* ---- Local inverters, SEL_x -> SELB_x ------------------------------------------------------------
* the PMOS gates of the TGs; regular devices, lowest leakage; W/L 0.84 / 0.42 at minimum length
XIP1 SELB_VT  SEL_VT  VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1 SELB_VT  SEL_VT  GND  GND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP2 SELB_VFB SEL_VFB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 SELB_VFB SEL_VFB GND  GND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP3 SELB_VBN SEL_VBN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3 SELB_VBN SEL_VBN GND  GND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP4 SELB_VA  SEL_VA  VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN4 SELB_VA  SEL_VA  GND  GND  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- Sense TGs -----------------------------------------------------------------------------------
* drain on the sensed node, source on SENSE; sizes in the head of the file
XTN1 VT   SEL_VT   SENSE GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTP1 VT   SELB_VT  SENSE VOUT sky130_fd_pr__pfet_01v8_lvt w=6 l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58
XTN2 VFB  SEL_VFB  SENSE GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTP2 VFB  SELB_VFB SENSE VOUT sky130_fd_pr__pfet_01v8_lvt w=6 l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58
XTN3 VBNR SEL_VBN  SENSE GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTP3 VBNR SELB_VBN SENSE VOUT sky130_fd_pr__pfet_01v8_lvt w=6 l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58
XTN4 VA   SEL_VA   SENSE GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XTP4 VA   SELB_VA  SENSE VOUT sky130_fd_pr__pfet_01v8_lvt w=6 l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- VBN replica, on only while SEL_VBN is high --------------------------------------------------
* Mirror: 10 copies of the bias's VBP unit, about 1 uA, gate on VBP always (m: one shared mismatch draw
* is fine here, the copy only has to track the bias, not mismatch within itself).
XRM RD VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Drain switch RD -> VBNR, on while SELB_VBN is low: regular pfet at L 0.5 (off, it must not leak into
* VBNR and SENSE in normal mode; on, it carries 1 uA at a few mV). With the switch off RD rises to VOUT
* and the mirror carries no current.
XDS VBNR SELB_VBN RD VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Diode: 10 copies of the bias's VBN unit, at 10x its current: same VGS as VBN.
XRD VBNR VBNR GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- Estimated wire loads ------------------------------------------------------------------------
* metal2 0.3 um wide, 80.8 aF/um, each as one kit MIM to GND, C = 2 fF/um2 x (w + 0.15)(l + 0.15)
* (design notes, wire-load estimates):
*   SENSE, the trunk from the four TGs to the pad, about 200 um: 16.2 fF (MIM 2.70 x 2.70 um);
*   VT, VFB, VBN, VA, the branches from their blocks to the mux, about 100 um each: 8.1 fF (MIM 1.86 x
*   1.86 um); the replica's VBNR is local (under 30 um) and carries no estimate.
XWS SENSE GND sky130_fd_pr__cap_mim_m3_1 w=2.70 l=2.70
XWT VT    GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
XWF VFB   GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
XWN VBN   GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
XWA VA    GND sky130_fd_pr__cap_mim_m3_1 w=1.86 l=1.86
.ends sensemux
