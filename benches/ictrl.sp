ictrl -- control current of the whole IP, RF off
* ==================================================================================================
* Whole IP on transistors, RF off, rail at {vdd}.
* The rail rises from 0 to {vdd} in 5 us (the bias starts by itself, no .op state is trusted) and holds
* for 25 us; the control current is the rail source's current averaged over the last 2 us. The RF port
* stays connected with its source at zero, so RFIN sits at 0 V DC through the inductor; VREF is the 0.6 V
* bench reference through 10 kOhm. The test pins and SENSE are left open (normal mode). No load: the
* 100 kOhm load is the user's, not control current. The whole control path must run at {vdd}: OK high
* (railok's rising threshold lies between 1.0 and 1.2 V), so the amplifier's output stage and the
* clamp's comparator draw their share; with OK low at the end of the run the bench prints no ictrl_ua
* (the row then fails) and says so.
* Prints: ictrl_ua; ok_v and open_v, OK and OPEN at the end.

* ---- Harness -------------------------------------------------------------------------------------
.include $ROOT/ip/core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/boarec.spice
.include $ROOT/benches/rfport.inc
* the port's source is off (on=0); pin_dbm only completes its parameters
.param pin_dbm=-10
Xdut RFIN VOUT 0 VREFP TEST SCK SDI SDO VFORCE SENSE boarec
Xport RFIN rfport on=0
Vref VR 0 {vref}
Rref VR VREFP 10k
Vrail VS 0 PWL(0 0 5u {vdd})
Rs VS VOUT 1

* ---- Run -----------------------------------------------------------------------------------------
.control
set num_threads=1
save i(vrail) v(vout) v(xdut.vbn) v(xdut.ok) v(xdut.vt) v(xdut.open)
tran 20n 30u 0 50n
meas tran iavg avg i(vrail) from=28u to=30u
let ictrl_ua = -iavg*1e6
let nlast = length(v(vout)) - 1
let ok_v = v(xdut.ok)[nlast]
let open_v = v(xdut.open)[nlast]
echo "ok_v = $&ok_v"
echo "open_v = $&open_v"
let vend = v(vout)[nlast]
if ok_v > 0.5*vend
  echo "ictrl_ua = $&ictrl_ua"
else
  echo "ictrl: OK is low at the end of the run: the control path is not all running, no figure"
end
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
