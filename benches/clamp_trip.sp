clamp_trip -- the clamp's trip against the regulated rail, one mismatch sample
* ==================================================================================================
* The referenced shunt's trip and the rail the loop regulates to, from the same mismatch sample: the
* clamp (OK high, TEST low), the divider (its VCL and VFB taps, each unit with its own mismatch), the bias
* and the error amplifier (OK high, OPEN low; VA into the tune_switch network as ideal Riso 125 kOhm, a
* 3 pF bypass and Rpd 5 MOhm). VREF {vref} through 10 kOhm, fixed (the user's reference).
* The rail is the bench's own, so the corner's {vdd} is not used. The regulated rail comes from a DC sweep
* of the rail, 1.50 to 1.80 V in 1 mV steps (the bias placed by .nodeset; the amplifier has no state to
* lose); the trip from a slow ramp, 0 to 1.55 V in 10 us and on to 1.85 V at 10 mV/us, as clamp_iv: a DC
* sweep may land the clamp's latch in either state (with ngspice's HSPICE-compatible mode, in which
* signoff runs, the sweep found the level shunt sinking 25 mA at 1.66 V).
* Prints: trip_v, the first rail at which the clamp sinks 10 uA on the ramp; reg_v, the rail at which VA rises
* through 0.8 V, the middle of the VT range the loop uses (the amplifier's gain of 60 dB or more puts
* any VA from 0.5 to 1.45 V within 3 mV of it): the rail the loop holds at 0 dBm with this sample's
* offset and divider; margin_mv = 1000 (trip_v - reg_v).
* Mismatch: rows clamp_trip_mismatch (trip_v at most 1.8 V) and clamp_trip_margin (margin_mv at least
* 50 mV), 30 fixed seeds at tt (design review M5: the trip must not take regulation from the loop).

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/bias.spice
vp rail 0 pwl(0 0 10u 1.55 40u 1.85)
vmb rail rb 0
vmc rail rc 0
vma rail ra 0
xb rb 0 vbp vbn bias
xd rail vfb vcl vok 0 divider
vr vr0 0 {vref}
rr vr0 vref 10k
eok ok 0 rail 0 1
xc rc vcl vref vbn ok 0 0 clamp
vop open 0 0
xa vfb vref va ok open vbp vbn ra 0 erramp
riso va vt 125k
cbyp vt 0 3p
rpd vt 0 5meg
.nodeset v(vbn)=0.35 v(vbp)=1.1 v(xb.xstart.x)=0 v(xb.xstart.w)=1.6 v(xc.h)=0 v(xc.hb)=1.6

* ---- Runs ----------------------------------------------------------------------------------------
.control
* the regulated rail: DC sweep
dc vp 1.5 1.8 1m
let vrl = v(rail)
let vav = v(va)
let j = 0
let jr = -1
while j < length(vrl)
  if vav[j] > 0.8
    if jr < 0
      let jr = j
    end
  end
  let j = j + 1
end
* a missing crossing prints 9, so that the margin's row fails rather than reading the sweep's end
set reg = 9
if jr >= 0
  let rg = vrl[jr]
  set reg = "$&rg"
end
* the trip: the slow ramp, 0.1 us steps (1 mV of rail)
tran 0.1u 40u 10u 0.1u
let ic = i(vmc)
let vrt = v(rail)
let j = 0
let jt = -1
while j < length(vrt)
  if ic[j] > 10e-6
    if jt < 0
      let jt = j
    end
  end
  let j = j + 1
end
* a missing trip prints 9, so that its row fails
let trip_v = 9
if jt >= 0
  let trip_v = vrt[jt]
end
let reg_v = $reg
let margin_mv = 1000*(trip_v - reg_v)
echo "trip_v = $&trip_v"
echo "reg_v = $&reg_v"
echo "margin_mv = $&margin_mv"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
