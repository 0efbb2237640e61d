sense: test-mode sense error, VT forced from VFORCE and sensed through the mux into 10 MOhm
* The tester supplies VOUT = {vdd} (1.8 V in the row, at 70 C), raises TEST, shifts in
* open, force, sense, sel = 1, 1, 1, 00 (VT) through SCK and SDI, then steps VFORCE from 0 to 1.8 V in
* 50 mV steps (2 us each). err_mv is the worst |SENSE - VT| over the last quarter of every step, VT
* being the forced varactor node. If VT does not follow VFORCE within 20 mV in those windows, the
* register or the force path failed and err_mv is set to 999 (a sense error is then not measurable).
* Tester drivers: ideal sources behind 50 Ohm with 1 ns (logic) and 20 ns (VFORCE) edges; supply
* behind 1 Ohm; SENSE into 10 MOhm with a 10 pF probe.
*
* Stand-in for the top level, with the port order of boarec (RFIN VOUT GND VREF TEST SCK SDI SDO
* VFORCE SENSE): the blocks of the test path as they are (testreg, pin_pulldown, tune_switch,
* sensemux) and, for the rest, what they present in test mode:
*   erramp: output stage off (OPEN high), so VA is driven only through Riso: nothing on VA;
*   railok: OK high with VOUT at 1.8 V: tune_switch's OK on VOUT;
*   divider: 5 + 3 res_high_po units of 250 kOhm (ratio 3/8, 2 MOhm);
*   varbank: its VT-GND bypass, one cap_mim_m3_1 20 x 20 um (about 0.8 pF);
*   bias: a bench diode pair, the bias's lvt units (PMOS W 4 L 4, NMOS W 8 L 2) at 100 nA each (ideal
*   bench current sources);
*   pump, clamp: left out (RFIN floats inside; no current at 1.8 V worth counting here).
* To move to the whole top, replace the .subckt below by the include of ip/boarec.spice and keep
* the xdut line; the probes use xdut.vt, so the top must name its varactor node vt.
.subckt sense_standin RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE
xreg  TEST SCK SDI SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA VOUT GND testreg
xpd   TEST SCK SDI VFORCE VOUT GND pin_pulldown
xtsw  VA VFORCE VT FORCE VOUT VOUT GND tune_switch
xmux  VT VFB VBN VA VBP SEL_VT SEL_VFB SEL_VBN SEL_VA SENSE VOUT GND sensemux
* divider stand-in
xdv1 VOUT dv1 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv2 dv1  dv2 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv3 dv2  dv3 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv4 dv3  dv4 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv5 dv4  VFB GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv6 VFB  dv6 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv7 dv6  dv7 GND sky130_fd_pr__res_high_po w=0.35 l=250
xdv8 dv7  GND GND sky130_fd_pr__res_high_po w=0.35 l=250
* varbank stand-in: VT bypass
xcvt VT GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* bias stand-in: bench diode pair
ibn VOUT VBN 100n
xbn VBN VBN GND GND sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibp VBP GND 100n
xbp VBP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RFIN: nothing at DC in test mode
rrf RFIN GND 1meg
.ends sense_standin

xdut rfin vout 0 vref test sck sdi sdo vforce sense sense_standin

* tester supply and reference
vsup vs 0 {vdd}
rsup vs vout 1
vvref vr 0 {vref}
rvref vr vref 10k
* RF port off: 50 Ohm to ground
rport rfin 0 50

* TEST high at 1 us
vtest test_s 0 pwl(0 0 1u 0 1.001u {vdd})
rtest test_s test 50
* SCK: rising edges at 2.5, 3.5, 4.5, 5.5, 6.5 us
vsck sck_s 0 pwl(0 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0
+ 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0
+ 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0)
rsck sck_s sck 50
* SDI: 1, 1, 1, 0, 0 (open, force, sense, sel1, sel0), changed half a period before each edge
vsdi sdi_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0)
rsdi sdi_s sdi 50
* VFORCE staircase: 0 V until 10 us, then +50 mV every 2 us, 1.80 V from 80.02 to 82 us
vvf vf_s 0 pwl(
+ 0 0 8u 0 10u 0.00 10.02u 0.05 12u 0.05 12.02u 0.10 14u 0.10 14.02u 0.15 16u 0.15 16.02u 0.20
+ 18u 0.20 18.02u 0.25 20u 0.25 20.02u 0.30 22u 0.30 22.02u 0.35 24u 0.35 24.02u 0.40 26u 0.40
+ 26.02u 0.45 28u 0.45 28.02u 0.50 30u 0.50 30.02u 0.55 32u 0.55 32.02u 0.60 34u 0.60 34.02u 0.65
+ 36u 0.65 36.02u 0.70 38u 0.70 38.02u 0.75 40u 0.75 40.02u 0.80 42u 0.80 42.02u 0.85 44u 0.85
+ 44.02u 0.90 46u 0.90 46.02u 0.95 48u 0.95 48.02u 1.00 50u 1.00 50.02u 1.05 52u 1.05 52.02u 1.10
+ 54u 1.10 54.02u 1.15 56u 1.15 56.02u 1.20 58u 1.20 58.02u 1.25 60u 1.25 60.02u 1.30 62u 1.30
+ 62.02u 1.35 64u 1.35 64.02u 1.40 66u 1.40 66.02u 1.45 68u 1.45 68.02u 1.50 70u 1.50 70.02u 1.55
+ 72u 1.55 72.02u 1.60 74u 1.60 74.02u 1.65 76u 1.65 76.02u 1.70 78u 1.70 78.02u 1.75 80u 1.75
+ 80.02u 1.80 )
rvf vf_s vforce 50
* tester's sense input
rsense sense 0 10meg
csense sense 0 10p

* Gear integration: with the default trapezoidal rule the kit flip-flops ring (+-10 mV on Q) and one
* flipped back after a clock edge at tt 70 C (register loaded 11110, VBN sensed), also with a 2 ns
* step limit; with gear the same run loads 11100.
.option method=gear
.control
save v(sense) v(xdut.vt) v(vforce)
tran 10n 82u 0 20n
* windows: the last quarter of each 2 us step, steps starting at 8 us
let ph = (time - 8u) / 2u
let win = (ph gt 0) * ((ph - floor(ph)) gt 0.75)
let esense = vecmax(abs(v(sense) - v(xdut.vt)) * win) * 1000
let eforce = vecmax(abs(v(xdut.vt) - v(vforce)) * win) * 1000
if eforce gt 20
  echo "VT did not follow VFORCE: worst $&eforce mV; sense error not measurable"
  let esense = 999
end
echo "err_mv = $&esense"
.endc
.end
