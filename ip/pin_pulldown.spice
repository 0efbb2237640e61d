* pin_pulldown: weak pull-downs on the test pads TEST, SCK, SDI and VFORCE (an unbonded sort pad must
* read low in the field, so the test register stays cleared and the loop closed).
* Each pull-down is a stack of ten nfet_01v8, W 0.42 um, L 16 um, gates on VOUT: W/L 0.42/160 in all.
*   - at most 0.5 uA each with the pin and VOUT at 1.8 V: a 160 um stack drew 0.36 uA at ff_hot 70 C,
*     0.46 uA at ff 0 C, 0.11 uA at tt (scratch run, pin = VOUT = 1.8 V; a 80 um stack drew 0.72 uA at
*     ff_hot, too much).
*   - L 16, not the kit's longest 20: nfet_01v8 at W 0.42, L near 20 um gives NaN at the ss corner at
*     small drain voltage (scratch runs: L 20 and 19.9 fail, L 18 and 16 converge), which voids any
*     whole-circuit run at ss.
*   - against a pad's leakage (nA) the stack is a few MOhm in triode once VOUT passes the nfet threshold:
*     a few mV on the pad. Below the threshold (VOUT under about 0.6 V) the pads are not held, but the
*     register's flip-flops and gates are not running there either.
*   - no current in normal mode: the pins sit at 0 V.
* Regular nfet_01v8 (not lvt): lower leakage into the pad when VOUT is at 0; gate area 10 x 6.7 um2 a pin.
.subckt pin_pulldown TEST SCK SDI VFORCE VOUT GND
* TEST
XT1 TEST VOUT t1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2 t1 VOUT t2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT3 t2 VOUT t3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT4 t3 VOUT t4 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT5 t4 VOUT t5 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT6 t5 VOUT t6 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT7 t6 VOUT t7 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT8 t7 VOUT t8 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT9 t8 VOUT t9 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT10 t9 VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SCK
XC1 SCK VOUT c1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2 c1 VOUT c2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3 c2 VOUT c3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4 c3 VOUT c4 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC5 c4 VOUT c5 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC6 c5 VOUT c6 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC7 c6 VOUT c7 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC8 c7 VOUT c8 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC9 c8 VOUT c9 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10 c9 VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SDI
XD1 SDI VOUT d1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 d1 VOUT d2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 d2 VOUT d3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4 d3 VOUT d4 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5 d4 VOUT d5 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD6 d5 VOUT d6 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD7 d6 VOUT d7 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD8 d7 VOUT d8 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD9 d8 VOUT d9 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD10 d9 VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VFORCE
XF1 VFORCE VOUT f1 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2 f1 VOUT f2 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3 f2 VOUT f3 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4 f3 VOUT f4 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5 f4 VOUT f5 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6 f5 VOUT f6 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7 f6 VOUT f7 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8 f7 VOUT f8 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9 f8 VOUT f9 GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10 f9 VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pin_pulldown
