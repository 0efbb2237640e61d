* varbank: shunt MOS varactor bank at the rectifier input (RFIN VT VOUT GND).
* sky130_fd_pr__pfet_01v8 fingers, gate on RFIN, source and drain on VT, n-well on VOUT. With the well on
* the rail (at rails of 1.0 V and above) the gate sits below flat band at every VT, so there is no
* accumulation branch: C is the depletion and overlap capacitance at VT = 0 (the tuned state) and rises
* monotonically as VT pulls the channel into inversion (VT above about 0.5 V at the 0 dBm amplitude).
* Source, drain and well on VT instead give a C that first falls and then rises (DR2).
* Size: 24 fingers of 2 x 0.5 um (24 um2 of gate), set by the 0 dBm detune. With the pump's gate-drain
* body tie and the 25 nH inductor, 18 fingers left 32 uA (tt), 22 uA (ss_cold) and 40 uA (ff_hot) of
* pump current at VT = 1.45 V and a 1.6 V rail, above the 18.5 uA of load and control; 24 fingers bring
* it to 7.1, 1.6 and 14.2 uA (varbank bench, docs/rf_budget.md attempts 2 and 3). At 24 nH, 24 fingers
* left 21.5 uA at ff_hot, and 26 or 28 fingers gave less -10 dBm current at rails of 0.6 V and above.
* Each finger costs -10 dBm current: about 1.4 fF at VT = 0 (varbank bench), and loss at low rails, where
* RFIN swings above the well and the gate accumulates; so the bank is no larger than the detune needs.
* L = 1.0 um fingers detune more per fF at VT = 0 but lose more at -10 dBm (scratch sweeps); L = 0.5 um
* keeps the overlap share of C(0) low.
* Bypass: MIM 35 x 35 um, about 2.5 pF, VT to GND: 15x the largest varactor C (165 fF), so the series
* bypass costs about 6% of dC, and RF ripple on VT is about 70 mV at 0 dBm (capacitive divide, hand
* estimate).
* Junction areas: 25 diffusion strips of 2 x 0.29 um, all on VT, split evenly between ad and as.
.subckt varbank RFIN VT VOUT GND
xv   VT RFIN VT VOUT sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=24 ad=7.25 as=7.25 pd=57.25 ps=57.25
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends varbank
