* ==================================================================================================
* bias -- beta-multiplier bias of the control path
* ==================================================================================================
* Parent level of two leaf cells: bias_core (the beta multiplier) and bias_start (its start-up).
* Ports: VOUT, the rail; GND; VBP, the PMOS mirror gate (referenced to VOUT); VBN, the NMOS mirror gate.
* A unit mirror of either gate copies the branch current (hand estimate about 100 nA; bench figures in
* bias_core).
.subckt bias VOUT GND VBP VBN
* the beta multiplier and its start-up, on the same four nets
xcore VOUT GND VBP VBN bias_core
xstart VOUT GND VBP VBN bias_start
.ends bias
