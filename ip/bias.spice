* bias: the beta-multiplier bias of the control path, core and start-up (two leaf cells).
* VBP: PMOS mirror gate (referenced to VOUT); VBN: NMOS mirror gate; about 100 nA a branch.
.subckt bias VOUT GND VBP VBN
xcore VOUT GND VBP VBN bias_core
xstart VOUT GND VBP VBN bias_start
.ends bias
