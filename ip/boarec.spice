* Boarec: 2.4 GHz RF energy-harvesting front end (top level).
* RFIN: RF input after the off-chip series inductor; VOUT: the harvested rail and supply of every block;
* VREF: 0.6 V reference (fed by the user through about 10 kOhm); TEST, SCK, SDI, VFORCE: test pins with
* on-chip pull-downs; SDO: register output; SENSE: test-mode sense output (into the tester's 10 MOhm).
* Benches .include this file and the other parent levels (core, bias); the leaf blocks come from ip/ and
* the test register's netlist from build/testreg.spice (made by `make`).
.subckt boarec RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE
* 10 pF store: four 35.2 x 35.2 um cap_mim_m3_1 units (2 fF/um2, 2.5 pF each; separate instances
* because the kit's mult parameter does not multiply the capacitance).
XCS1 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS2 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS3 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCS4 VOUT GND sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* RF core: Dickson pump and varactor bank on RFIN (the drawn cell)
Xcore RFIN VT VOUT GND core
* Control path
Xdiv VOUT VFB VCL VOK GND divider
Xbias VOUT GND VBP VBN bias
Xamp VFB VREF VA OK OPEN VBP VBN VOUT GND erramp
Xtsw VA VFORCE VT FORCE OK VOUT GND tune_switch
Xrok VOUT VOK VREF VBP VBN GND OK railok
Xclamp VOUT VCL VREF VBN OK GND clamp
* Test path
Xmux VT VFB VBN VA VBP SEL_VT SEL_VFB SEL_VBN SEL_VA SENSE VOUT GND sensemux
Xpd TEST SCK SDI VFORCE VOUT GND pin_pulldown
Xreg TEST SCK SDI SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA VOUT GND testreg
.ends boarec
