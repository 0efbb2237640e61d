* clamp: shunt on the rail for overdrive. Active part: a comparator of the divider tap VCL against VREF
* (biased from VBN, enabled by OK) turns on a wide NMOS shunt at VCL = VREF (VOUT about 1.745 V with the
* divider's 11/32 tap). Backstop, bias-free, for the time before the bias and OK are up: two diode-
* connected pfets from VOUT drive a second shunt's gate against a long pull-down.
* Idle at 1.6 V: the comparator tail (half a bias unit, about 45 nA at tt) and leakage.
.subckt clamp VOUT VCL VREF VBN OK GND
* comparator tail: half of the bias NMOS unit; OK in series, so no current before OK
xmt TS VBN TN GND sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmok TN OK GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair (lvt, inputs near 0.6 V, sources near 0.3 V); VCL above VREF pulls O down
xmc1 O VCL TS GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 DP VREF TS GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror load
xmp3 DP DP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 O DP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* O held high while OK is low (regular Vt: an lvt device here leaks tens of nA at ff_hot and holds O up)
xmpok O OK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* gate driver: regular-Vt pfet (off with O one lvt VSG below VOUT), strong once O falls
xmpg G O VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* G pull-down: long nfet on the rail (no current while G is low; a few uA while clamping)
xmng G VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.41 ps=1.41
* active shunt: about 1.5 mA at VGS 1.7 V at ss_cold; regular Vt for little leakage at ff_hot
xmna VOUT G GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* backstop: two diode-connected regular pfets (each in its own well on its source) drive B
xmd1 K1 K1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 B K1 K1 K1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb B VOUT GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.41 ps=1.41
* backstop shunt: lvt for a low knee at ss_cold
xmsb VOUT B GND GND sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends clamp
