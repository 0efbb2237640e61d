clamp_iv -- clamp current against the rail, biased and unbiased
* ==================================================================================================
* Biased: bias running, OK high; unbiased: VBN and OK at 0.
* The rail is the bench's own sweep: a slow ramp 0 -> 2.1 V in 210 us (10 mV/us, quasi-static; the
* bias starts on its own on the way), so the corner's {vdd} is not used.
* Divider (VCL tap) and bias as in the top level; OK of the biased copy follows the rail (stands for
* railok).
* The biased copy (i16_ua, the clamp_idle row) is the clamp in regulation: OK high, so the armed level
* shunt is disarmed (its latch H held low by the bias-current copy and MHK) and only leaks. The unbiased
* copy (iu*_ua: VBN and OK at 0, as before the bias runs) has the latch free to arm, but the slow ramp
* never fires the rate limiter, so it shows that the latch starts and stays disarmed on a slow rail (an
* armed latch there would sink about 1 mA at 1.6 V).
* Tester power-up (two more copies, bias and OK at 0 throughout: the worst case of a railok that has not
* risen): the tester ramps the rail 0 -> 1.8 V in 1 us through 1 Ohm, faster than the rate limiter's
* 1 V/us, and holds it. With TEST high (tied to the tester's rail) the latch must not arm: it_ua is the
* current the clamp draws 4 us after the ramp; itl_ua is the same with TEST low (the latch arms, as it
* must on a fast rail in the product, and holds its knee).
* Prints: i16_ua, i18_ua, i20_ua (biased copy at 1.6, 1.8, 2.0 V), iu16_ua, iu18_ua, iu20_ua (unbiased),
* trip_v (the first rail at which the biased copy sinks 10 uA), it_ua and itl_ua.

* ---- Harness: biased and unbiased copies on the slow ramp ----------------------------------------
.include $ROOT/ip/bias.spice
vp rp 0 pwl(0 0 210u 2.1)
rp rp rail 0.1
vmb rail rb 0
vmc rail rc 0
vmu rail ru 0
xb rb 0 vbp vbn bias
xd rail vfb vcl vok 0 divider
vr vr0 0 {vref}
rr vr0 vref 10k
eok ok 0 rail 0 1
xc rc vcl vref vbn ok 0 0 clamp
xu ru vcl vref 0 0 0 0 clamp

* ---- Tester power-up: TEST high and TEST low -----------------------------------------------------
vpt rpt 0 pwl(0 0 1u 1.8)
rpt rpt trail 1
vmt trail rt 0
vmtl trail rtl 0
xdt trail vfbt vclt vokt 0 divider
xt rt vclt vref 0 0 trail 0 clamp
xtl rtl vclt vref 0 0 0 0 clamp

* ---- Runs ----------------------------------------------------------------------------------------
.control
save v(rail) i(vmc) i(vmu) v(trail) i(vmt) i(vmtl)
tran 50n 210u
meas tran it5 find i(vmt) at=5u
meas tran itl5 find i(vmtl) at=5u
let vr = v(rail)
let ic = i(vmc)
let iu = i(vmu)
let targets = vector(3)
let targets[0] = 1.6
let targets[1] = 1.8
let targets[2] = 2.0
let icv = vector(3)
let iuv = vector(3)
let k = 0
while k < 3
  let j = 0
  let jx = -1
  while j < length(vr)
    if vr[j] >= targets[k]
      if jx < 0
        let jx = j
      end
    end
    let j = j + 1
  end
  let icv[k] = ic[jx]
  let iuv[k] = iu[jx]
  let k = k + 1
end
* trip: the first rail at which the biased clamp sinks 10 uA
let j = 0
let jt = -1
while j < length(vr)
  if ic[j] > 10u
    if jt < 0
      let jt = j
    end
  end
  let j = j + 1
end
let trip_v = vr[jt]
let i16_ua = 1e6*icv[0]
let i18_ua = 1e6*icv[1]
let i20_ua = 1e6*icv[2]
let iu16_ua = 1e6*iuv[0]
let iu18_ua = 1e6*iuv[1]
let iu20_ua = 1e6*iuv[2]
echo "i16_ua = $&i16_ua"
echo "i18_ua = $&i18_ua"
echo "i20_ua = $&i20_ua"
echo "iu16_ua = $&iu16_ua"
echo "iu18_ua = $&iu18_ua"
echo "iu20_ua = $&iu20_ua"
echo "trip_v = $&trip_v"
let it_ua = 1e6*it5
let itl_ua = 1e6*itl5
echo "it_ua = $&it_ua"
echo "itl_ua = $&itl_ua"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
