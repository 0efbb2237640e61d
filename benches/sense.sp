sense: test-mode sense error, VT forced from VFORCE and sensed through the mux into 10 MOhm
* The tester supplies VOUT = {vdd} (1.8 V in the row, at 70 C), raises TEST, shifts in
* open, force, sense, sel = 1, 1, 1, 00 (VT) through SCK and SDI, then steps VFORCE from 0 to 1.8 V in
* 50 mV steps (2 us each). err_mv is the worst |SENSE - VT| over the last quarter of every step, VT
* being the forced varactor node. If VT does not follow VFORCE within 20 mV in those windows, the
* register or the force path failed and err_mv is set to 999 (a sense error is then not measurable).
* Tester drivers: ideal sources behind 50 Ohm with 1 ns (logic) and 20 ns (VFORCE) edges; supply
* behind 1 Ohm; SENSE into 10 MOhm with a 10 pF probe. After the sweep, VBN is selected: vbn_shift_mv is
* how far the bias's VBN moves when the tester's load is switched on (the mux senses a replica), and
* sense_vbn_err_mv how far SENSE lies from the bias's VBN.
* The whole IP on transistors: every block, the register as kit cells; the erramp's output stage is off
* in test mode (OPEN), the force TG drives VT, the mux brings VT to SENSE.
.include $ROOT/ip/core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/boarec.spice
.include $ROOT/benches/rfport.inc
* the port's source is off (on=0); pin_dbm only completes its parameters
.param pin_dbm=-10

xdut rfin vout 0 vref test sck sdi sdo vforce sense boarec

* tester supply and reference
vsup vs 0 {vdd}
rsup vs vout 1
vvref vr 0 {vref}
rvref vr vref 10k
* RF port with its source off (wafer sort runs without RF)
xport rfin rfport on=0

* TEST high at 1 us
vtest test_s 0 pwl(0 0 1u 0 1.001u {vdd})
rtest test_s test 50
* SCK: rising edges at 2.5, 3.5, 4.5, 5.5, 6.5 us
vsck sck_s 0 pwl(0 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0
+ 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0
+ 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0
+ 84.5u 0 84.501u {vdd} 85u {vdd} 85.001u 0 85.5u 0 85.501u {vdd} 86u {vdd} 86.001u 0
+ 86.5u 0 86.501u {vdd} 87u {vdd} 87.001u 0 87.5u 0 87.501u {vdd} 88u {vdd} 88.001u 0
+ 88.5u 0 88.501u {vdd} 89u {vdd} 89.001u 0)
rsck sck_s sck 50
* SDI: 1, 1, 1, 0, 0 (open, force, sense, sel1, sel0), changed half a period before each edge;
* then, from 84 us, 1, 1, 1, 1, 0: VBN selected (edges at 84.5 to 88.5 us)
vsdi sdi_s 0 pwl(0 0 2u 0 2.001u {vdd} 5u {vdd} 5.001u 0 84u 0 84.001u {vdd} 88u {vdd} 88.001u 0)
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
save v(sense) v(xdut.vt) v(vforce) v(xdut.vbn)
tran 10n 96u 0 20n
* windows: the last quarter of each 2 us step, steps starting at 8 us
let ph = (time - 8u) / 2u
let win = (ph gt 0) * ((ph - floor(ph)) gt 0.75) * (time lt 82u)
let esense = vecmax(abs(v(sense) - v(xdut.vt)) * win) * 1000
let eforce = vecmax(abs(v(xdut.vt) - v(vforce)) * win) * 1000
if eforce gt 20
  echo "VT did not follow VFORCE: worst $&eforce mV; sense error not measurable"
  let esense = 999
end
echo "err_mv = $&esense"
* VBN selected: the bias's own VBN before (80.5 to 82 us, VT selected) and after (94 to 96 us); the
* tester's 10 MOhm load must be carried by the mux's replica, not by the bias (a weak-inversion diode:
* 1 mV of VBN is about 3% of its current)
meas tran vbn0 avg v(xdut.vbn) from=80.5u to=82u
meas tran vbn1 avg v(xdut.vbn) from=94u to=96u
meas tran sns1 avg v(sense) from=94u to=96u
let vbn_shift_mv = 1000*abs(vbn1 - vbn0)
let sense_vbn_err_mv = 1000*abs(sns1 - vbn1)
echo "vbn_shift_mv = $&vbn_shift_mv"
echo "sense_vbn_err_mv = $&sense_vbn_err_mv"
.endc
.end
