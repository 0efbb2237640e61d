* ==================================================================================================
* divider -- res_high_po string on the rail with three taps
* ==================================================================================================
* 32 equal units of about 62.5 kOhm (2.0 MOhm, 0.6 uA at 1.2 V). Equal units as separate instances: the
* taps are ratios of counts, and each unit draws its own mismatch. Unit: 0.35 x 63.3 um, 972 Ohm/um of
* body plus a 0.7 kOhm head.
* Ports and taps:
*   VFB = 12/32 = 3/8 VOUT, the amplifier's input: the 1.6 V setpoint against VREF 0.6 V;
*   VCL = 11/32 VOUT, the clamp's tap: VCL = VREF at VOUT = 1.745 V, and the clamp trips 16 mV under it,
*         near 1.70 V;
*   VOK = 18/32 VOUT, railok's tap: VOK = VREF at VOUT = 1.067 V, so that OK is high at every rail from
*         1.2 V, where the bias and amplifier regulate (railok puts about 100 fF from VOUT onto it as a
*         speed-up).
* Wire loads: the string's body capacitance to substrate is in the kit's res_high_po model; the units
* join by short jumpers (a few um); the taps' routes to the amplifier, clamp and railok are estimated in
* the top level.
.subckt divider VOUT VFB VCL VOK GND

* ---- Rail to VOK: 14 units -----------------------------------------------------------------------
xr1  VOUT t1  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr2  t1   t2  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr3  t2   t3  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr4  t3   t4  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr5  t4   t5  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr6  t5   t6  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr7  t6   t7  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr8  t7   t8  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr9  t8   t9  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr10 t9   t10 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr11 t10  t11 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr12 t11  t12 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr13 t12  t13 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr14 t13  VOK GND sky130_fd_pr__res_high_po w=0.35 l=63.3

* ---- VOK to VFB: 6 units -------------------------------------------------------------------------
xr15 VOK t15 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr16 t15 t16 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr17 t16 t17 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr18 t17 t18 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr19 t18 t19 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr20 t19 VFB GND sky130_fd_pr__res_high_po w=0.35 l=63.3

* ---- VFB to VCL: 1 unit --------------------------------------------------------------------------
xr21 VFB VCL GND sky130_fd_pr__res_high_po w=0.35 l=63.3

* ---- VCL to GND: 11 units ------------------------------------------------------------------------
xr22 VCL b1  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr23 b1  b2  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr24 b2  b3  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr25 b3  b4  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr26 b4  b5  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr27 b5  b6  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr28 b6  b7  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr29 b7  b8  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr30 b8  b9  GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr31 b9  b10 GND sky130_fd_pr__res_high_po w=0.35 l=63.3
xr32 b10 GND GND sky130_fd_pr__res_high_po w=0.35 l=63.3
.ends divider
