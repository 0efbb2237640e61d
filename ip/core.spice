* core: the drawn cell of Boarec, pump and varactor bank at RFIN (RFIN VT VOUT GND).
* pump and varbank are leaf cells (ip/pump.spice, ip/varbank.spice); nothing else sits in the cell.
.subckt core RFIN VT VOUT GND
xpump RFIN VOUT GND pump
xvar  RFIN VT VOUT GND varbank
* estimated RFIN routing load: one metal5 trunk, 3 um wide and about 100 um long, from the pad over the
* pump's four coupling units to the varactor (the layout puts the core beside the pad): 6.32 aF/um2 x
* 300 um2 + 38.85 aF/um x 206 um (the kit's Magic tech file) = 9.9 fF, as one kit MIM (2.08 x 2.08 um).
* Every fF here detunes the match and costs -10 dBm current (docs/rf_budget.md), so the trunk stays short.
xcw   RFIN GND sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
.ends core
