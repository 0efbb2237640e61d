pins -- the test pads' pull-down current and hold
* ==================================================================================================
* The pull-downs with the pin and the rail at 1.8 V, and their hold at an empty rail:
* xdut: each pin (TEST, SCK, SDI, VFORCE) at 1.8 V from a bench source through 50 Ohm, the rail at 1.8 V;
*   prints ipd_max_ua, the largest pull-down current (at most 0.5 uA each).
* xlk: the rail at 0 V and 5 nA of pad leakage into each pin; prints vpin_max_mv, the highest pin level
*   (the strings hold without the rail).
* A resistor network: an operating point suffices. The pins and the rail are the bench's own: {vdd} is
* not used.

* ---- Harness -------------------------------------------------------------------------------------
xdut test sck sdi vforce vout 0 pin_pulldown
vrail vout 0 1.8
vt t0 0 1.8
rt t0 test 50
vc c0 0 1.8
rc c0 sck 50
vd d0 0 1.8
rd d0 sdi 50
vf f0 0 1.8
rf f0 vforce 50
xlk ltest lsck lsdi lvforce lvout 0 pin_pulldown
vlr lvout 0 0
il1 0 ltest 5n
il2 0 lsck 5n
il3 0 lsdi 5n
il4 0 lvforce 5n

* ---- Run -----------------------------------------------------------------------------------------
.control
op
let iv = vector(4)
let iv[0] = abs(i(vt))
let iv[1] = abs(i(vc))
let iv[2] = abs(i(vd))
let iv[3] = abs(i(vf))
let ipd_max_ua = 1e6*vecmax(iv)
let vv = vector(4)
let vv[0] = v(ltest)
let vv[1] = v(lsck)
let vv[2] = v(lsdi)
let vv[3] = v(lvforce)
let vpin_max_mv = 1000*vecmax(vv)
echo "ipd_max_ua = $&ipd_max_ua"
echo "vpin_max_mv = $&vpin_max_mv"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
