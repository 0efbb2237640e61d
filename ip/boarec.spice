* ==================================================================================================
* boarec -- 2.4 GHz RF energy-harvesting front end, top level
* ==================================================================================================
* Ports: RFIN, the RF input after the off-chip series inductor; VOUT, the harvested rail and supply of
* every block; GND; VREF, the 0.6 V reference (fed by the user through about 10 kOhm); TEST, SCK, SDI,
* VFORCE, test pins with on-chip pull-downs; SDO, the register's output; SENSE, the test-mode sense
* output (into the tester's 10 MOhm).
* Benches .include this file and the other parent levels (core, bias); the leaf blocks come from ip/ and
* the test register's netlist from build/testreg.spice (made by `make`).
.subckt boarec RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE

* ---- Store ---------------------------------------------------------------------------------------
* 10 pF: four 35.2 x 35.2 um cap_mim_m3_1 units (2 fF/um2, 2.5 pF each); separate instances because the
* kit's mult parameter does not multiply the capacitance
XCS1 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS2 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS3 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS4 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* ---- RF core -------------------------------------------------------------------------------------
* Dickson pump and varactor bank on RFIN (the drawn cell); its substrate tie SUB joined to GND here
Xcore RFIN VT VOUT GND GND core

* ---- Control path --------------------------------------------------------------------------------
Xdiv VOUT VFB VCL VOK GND divider
Xbias VOUT GND VBP VBN bias
Xamp VFB VREF VA OK OPEN VBP VBN VOUT GND erramp
Xtsw VA VFORCE VT FORCE OK VFB VREF VBN VOUT GND tune_switch
Xrok VOUT VOK VREF VBP VBN GND OK railok
Xclamp VOUT VCL VREF VBN OK TEST GND clamp

* ---- Test path -----------------------------------------------------------------------------------
Xmux VT VFB VBN VA VBP SEL_VT SEL_VFB SEL_VBN SEL_VA SENSE VOUT GND sensemux
Xpd TEST SCK SDI VFORCE VOUT GND pin_pulldown
Xreg TEST SCK SDI SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA VOUT GND testreg

* ---- Estimated wire loads ------------------------------------------------------------------------
* Nets between blocks on a floor plan of about 250 x 250 um (store, Miller C, core and control blocks),
* each a metal2 line 0.3 um wide to substrate, 81 aF/um (design notes, wire-load estimates), drawn as a
* kit MIM of the same capacitance: 100 um = 8 fF (MIM 1.82 um square), 150 um = 12 fF (2.27), 200 um =
* 16 fF (2.65), 250 um = 20 fF (2.98). Replaced by extraction once the top is drawn.
* VT, 200 um
XWVT  VT      GND sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* VA, 100 um
XWVA  VA      GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
* the divider's taps VFB, VCL and VOK, 150 um each
XWVFB VFB     GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWVCL VCL     GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWVOK VOK     GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
* VBP, VBN and OK, which reach most blocks, 250 um each
XWVBP VBP     GND sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
XWVBN VBN     GND sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
XWOK  OK      GND sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
* the register's outputs OPEN, FORCE and the four selects, 150 um each
XWOP  OPEN    GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWFO  FORCE   GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWS1  SEL_VT  GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWS2  SEL_VFB GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWS3  SEL_VBN GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
XWS4  SEL_VA  GND sky130_fd_pr__cap_mim_m3_1 w=2.27 l=2.27
* VREF, from its pad to the amplifier, railok, clamp and tune_switch, 250 um
XWVR  VREF    GND sky130_fd_pr__cap_mim_m3_1 w=2.98 l=2.98
* pad nets, 100 um each from the pad ring to the block
XWTE  TEST    GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
XWSC  SCK     GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
XWSD  SDI     GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
XWSO  SDO     GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
XWVF  VFORCE  GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
XWSE  SENSE   GND sky130_fd_pr__cap_mim_m3_1 w=1.82 l=1.82
.ends boarec
