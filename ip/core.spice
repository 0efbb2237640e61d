* core: the drawn cell of Boarec, pump and varactor bank at RFIN (RFIN VT VOUT GND).
* pump and varbank are leaf cells (ip/pump.spice, ip/varbank.spice); nothing else sits in the cell.
.subckt core RFIN VT VOUT GND
xpump RFIN VOUT GND pump
xvar  RFIN VT VOUT GND varbank
* estimated RFIN routing load: the pad to the pump's four coupling units and the varactor, about 150 um of
* wide metal: 20 fF, as one kit MIM unit (3.01 x 3.01 um).
xcw   RFIN GND sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends core
