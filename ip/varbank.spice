* varbank: shunt MOS varactor bank at the rectifier input (RFIN VT VOUT GND).
* sky130_fd_pr__pfet_01v8 fingers, gate on RFIN, source and drain on VT, n-well on VOUT. With the well on
* the rail the gate sits below flat band at every VT, so there is no accumulation branch: C is the
* depletion and overlap capacitance at VT = 0 (the tuned state) and rises monotonically as VT pulls the
* channel into inversion (VT above about 0.5 V at the 0 dBm amplitude). Source, drain and well on VT
* instead give a C that first falls and then rises (varbank bench, see the design notes).
* Size: 18 fingers of 2 x 0.5 um (36 um2 of gate): C 26 to 29 fF at VT = 0 and 110 to 124 fF at
* VT = 1.45 V over the -10 to 0 dBm amplitudes, no slope reversal (varbank bench, tt, ss_cold, ff_hot).
* Sized for the detune at 0 dBm: at VT = 1.45 V and a 1.6 V rail the pump gives 6 to 15 uA, under the
* 18.5 uA of load and control (varbank bench); 12 fingers gave 29 uA at tt, 24 fingers 1 uA but cost a
* quarter of the -10 dBm current (build/dev/h1 runs). L = 0.5 um keeps the overlap share of C(0) low;
* the channel loss stays small (Q above 100 at VT = 1.45 V).
* Bypass: MIM 35 x 35 um, about 2.5 pF, VT to GND: 20x the largest varactor C, so the series bypass
* costs about 5% of dC, and RF ripple on VT stays near 60 mV at 0 dBm.
* Junction areas: 10 source and 9 drain strips of 2 um, 0.29 um long, all on VT.
.subckt varbank RFIN VT VOUT GND
xv   VT RFIN VT VOUT sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=18 ad=5.51 as=5.51 pd=43.5 ps=43.5
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends varbank
