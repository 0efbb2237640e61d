* ==================================================================================================
* pin_pulldown -- weak res_high_po pull-downs on the four test pads
* ==================================================================================================
* TEST, SCK, SDI and VFORCE each to GND through a res_high_po string: an unbonded sort pad reads low in
* the field, so the test register stays cleared and the loop closed. A resistor holds at any rail, from
* an empty store up.
*   - 17 units of W 0.35 um, L 250 um in series: 17 x 250 kOhm = 4.25 MOhm at tt; with the pin and the
*     rail at 1.8 V, 0.39 to 0.47 uA over the corners (pins bench), under the 0.5 uA limit.
*   - against a pad's leakage (nA) a few mV on the pad; the register's input capacitance (a few fF)
*     through 4.25 MOhm is a time constant of tens of ns, far below any rail ramp.
*   - no current in normal mode: the pins sit at 0 V. VOUT is a port (the top level's wiring) but not
*     used: the strings do not depend on the rail.
*   - body terminal of each unit on GND (the kit's res_high_po third pin).
* Wire loads: none here beyond the pad nets (carried at the top level, 100 um each): the strings sit
* beside their pads.
.subckt pin_pulldown TEST SCK SDI VFORCE VOUT GND

* ---- TEST: 17 units, 4.25 MOhm -------------------------------------------------------------------
XRT1  TEST t1  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT2  t1   t2  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT3  t2   t3  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT4  t3   t4  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT5  t4   t5  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT6  t5   t6  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT7  t6   t7  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT8  t7   t8  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT9  t8   t9  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT10 t9   t10 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT11 t10  t11 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT12 t11  t12 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT13 t12  t13 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT14 t13  t14 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT15 t14  t15 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT16 t15  t16 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRT17 t16  GND GND sky130_fd_pr__res_high_po w=0.35 l=250

* ---- SCK: 17 units, 4.25 MOhm --------------------------------------------------------------------
XRC1  SCK c1  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC2  c1  c2  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC3  c2  c3  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC4  c3  c4  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC5  c4  c5  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC6  c5  c6  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC7  c6  c7  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC8  c7  c8  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC9  c8  c9  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC10 c9  c10 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC11 c10 c11 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC12 c11 c12 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC13 c12 c13 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC14 c13 c14 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC15 c14 c15 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC16 c15 c16 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRC17 c16 GND GND sky130_fd_pr__res_high_po w=0.35 l=250

* ---- SDI: 17 units, 4.25 MOhm --------------------------------------------------------------------
XRD1  SDI d1  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD2  d1  d2  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD3  d2  d3  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD4  d3  d4  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD5  d4  d5  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD6  d5  d6  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD7  d6  d7  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD8  d7  d8  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD9  d8  d9  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD10 d9  d10 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD11 d10 d11 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD12 d11 d12 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD13 d12 d13 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD14 d13 d14 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD15 d14 d15 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD16 d15 d16 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRD17 d16 GND GND sky130_fd_pr__res_high_po w=0.35 l=250

* ---- VFORCE: 17 units, 4.25 MOhm -----------------------------------------------------------------
XRF1  VFORCE f1  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF2  f1     f2  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF3  f2     f3  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF4  f3     f4  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF5  f4     f5  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF6  f5     f6  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF7  f6     f7  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF8  f7     f8  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF9  f8     f9  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF10 f9     f10 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF11 f10    f11 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF12 f11    f12 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF13 f12    f13 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF14 f13    f14 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF15 f14    f15 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF16 f15    f16 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRF17 f16    GND GND sky130_fd_pr__res_high_po w=0.35 l=250
.ends pin_pulldown
