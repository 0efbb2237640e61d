erramp_dc -- error amplifier: gain, offset, phase margin, leakage
* ==================================================================================================
* The error amplifier from rails of 1.2 and 1.6 V at the corner's process and temperature (the rail is
* the bench's own sweep, so the corner's {vdd} is not used).
* The bias (parent bias: core + start-up) feeds VBP; the load is the tune_switch network: Riso 125 kOhm
* into VT with a 3 pF bypass, Rpd 5 MOhm to GND (ideal R and C here stand for that block).
* VREF 0.6 V through the top level's 10 kOhm. OK tied to the rail, OPEN low, except in the leakage step.
* Per rail: a DC sweep of VFB from VREF - 60 mV to VREF + 60 mV gives the peak gain, the output swing (VA
* at VFB = VREF -/+ 20 mV), the polarity (1 when VA rises with VFB by more than half the rail over those
* 40 mV, -1 when it falls as much, 0 otherwise: the loop's sign) and the offset (VFB - VREF where VA
* first rises through rail/2; 999 when it does not inside the sweep, so that a lost crossing fails the
* row instead of printing the sweep's end); then .ac at that point gives unity-gain frequency and phase
* margin (VA/VFB, non-inverting); then OK low and OPEN high, VA's leakage current.
* Prints: gain12_db, gain16_db, offset12_mv, offset16_mv, polarity, va_lo/hi at both rails, ugf and pm at
* both rails, iamp12_ua, iamp16_ua, ibias12_ua and va_leak_na.
* Mismatch: the offset at 1.6 V is a row over five fixed seeds (erramp_offset; the architecture budgets
* 10 mV of 3-sigma offset at the input).

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
vp rail 0 1.2
vmb rail rb 0
vma rail ra 0
xb rb 0 vbp vbn bias
vr vr0 0 {vref}
rr vr0 vref 10k
vfb vfb 0 0.6 ac 1
vok ok 0 1.2
vop open 0 0
x1 vfb vref va ok open vbp vbn ra 0 erramp
vmo va vaa 0
riso vaa vt 125k
cbyp vt 0 3p
rpd vt 0 5meg
.nodeset v(vbn)=0.35 v(vbp)=0.8 v(xb.xstart.x)=0 v(xb.xstart.w)=1.2

* ---- Runs ----------------------------------------------------------------------------------------
.control
set wr_singlescale
let gains = vector(2)
let offs = vector(2)
let vlo = vector(2)
let vhi = vector(2)
let ugfs = vector(2)
let pms = vector(2)
let pols = vector(2)
let leaks = vector(2)
let iamps = vector(2)
let ibs = vector(2)
let rails = vector(2)
let rails[0] = 1.2
let rails[1] = 1.6
let k = 0
while k < 2
  let r = rails[k]
  alter vp dc = $&r
  alter vok dc = $&r
  alter vop dc = 0
  dc vfb 0.54 0.66 20u
  let g = abs(deriv(v(va)))
  let gains[k] = 20*log10(vecmax(g))
  let vlo[k] = v(va)[2000]
  let vhi[k] = v(va)[4000]
  let pols[k] = 0
  if vhi[k] - vlo[k] > r/2
    let pols[k] = 1
  end
  if vlo[k] - vhi[k] > r/2
    let pols[k] = -1
  end
  let half = r/2
  let j = 1
  let jx = -1
  while j < length(v(va))
    if v(va)[j] > half
      if v(va)[j-1] <= half
        if jx < 0
          let jx = j
        end
      end
    end
    let j = j + 1
  end
  let vx = 0.6
  let offs[k] = 999
  if jx > 0
    let vx = 0.54 + 20u*(jx - 1) + 20u*(half - v(va)[jx-1])/(v(va)[jx] - v(va)[jx-1])
    let offs[k] = 1000*(vx - 0.6)
  end
  alter vfb dc = $&vx
  op
  let iamps[k] = i(vma)
  let ibs[k] = i(vmb)
  ac dec 50 10 100meg
  let mag = abs(v(va))
  let ph = 180/pi*cph(v(va))
  let j = 0
  let ju = -1
  while j < length(mag)
    if mag[j] < 1
      if ju < 0
        let ju = j
      end
    end
    let j = j + 1
  end
  let ugfs[k] = real(frequency[ju])
  let pms[k] = 180 + ph[ju]
  alter vok dc = 0
  alter vop dc = $&r
  op
  let leaks[k] = abs(i(vmo))
  let k = k + 1
end
let gain12_db = gains[0]
let gain16_db = gains[1]
let offset12_mv = offs[0]
let offset16_mv = offs[1]
let polarity = pols[1]
if pols[0] < pols[1]
  let polarity = pols[0]
end
let va_lo12_v = vlo[0]
let va_hi12_v = vhi[0]
let va_lo16_v = vlo[1]
let va_hi16_v = vhi[1]
let ugf16_khz = ugfs[1]/1000
let pm16_deg = pms[1]
let ugf12_khz = ugfs[0]/1000
let pm12_deg = pms[0]
let iamp12_ua = 1e6*iamps[0]
let iamp16_ua = 1e6*iamps[1]
let ibias12_ua = 1e6*ibs[0]
let leak_na = 1e9*leaks[1]
if leaks[0] > leaks[1]
  let leak_na = 1e9*leaks[0]
end
echo "gain12_db = $&gain12_db"
echo "gain16_db = $&gain16_db"
echo "offset12_mv = $&offset12_mv"
echo "offset16_mv = $&offset16_mv"
echo "polarity = $&polarity"
echo "va_lo12_v = $&va_lo12_v"
echo "va_hi12_v = $&va_hi12_v"
echo "va_lo16_v = $&va_lo16_v"
echo "va_hi16_v = $&va_hi16_v"
echo "ugf12_khz = $&ugf12_khz"
echo "pm12_deg = $&pm12_deg"
echo "ugf16_khz = $&ugf16_khz"
echo "pm16_deg = $&pm16_deg"
echo "iamp12_ua = $&iamp12_ua"
echo "iamp16_ua = $&iamp16_ua"
echo "ibias12_ua = $&ibias12_ua"
echo "va_leak_na = $&leak_na"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
