startup -- beta-multiplier start-up from an empty rail
* ==================================================================================================
* Row bias_startup. Three copies on three rails, one transient:
*   xf: bias (core + start-up) with the rail ramped 0 -> vdd in 1 us (fast);
*   xs: the same with the rail ramped in 100 us (slow; the slowest ramp that keeps the bench near
*       a minute at every corner; the bias settles in a few us, so a slower ramp only waits longer);
*   xr: bias_core alone (start-up removed), rail ramped in 1 us, forced on by a 2 us, 100 nA kick
*       into VBN through the bench (the reference).
* Both leaf cells are instanced directly (as the parent bias does) so that 0 V sources can sit in the
* start-up's rail, VBP and VBN pins. The start-up injects into VBN; the VBP pin carries only the gate
* current of its detector, so the injection peak is taken at the VBN pin. The bias current is the
* core's whole rail current, taken at 200 us.
* Prints: ibias_ratio (the copy's bias current over the reference's, the one further from 1 of fast and
* slow), istart_na (the start-up's own rail current once settled, the larger of the two), iref_na (the
* reference's current) and iinj_peak_na (the largest injection into VBN).
* Rails through 100 Ohm (a real source impedance).

* ---- Harness -------------------------------------------------------------------------------------
vf pf 0 pwl(0 0 1u {vdd})
vs ps 0 pwl(0 0 100u {vdd})
vr pr 0 pwl(0 0 1u {vdd})
rf pf rlf 100
rs ps rls 100
rr pr rlr 100
* fast ramp
vcf rlf cf 0
vsf rlf sf 0
vjf bnf jf 0
xcf cf 0 bpf bnf bias_core
xsf sf 0 bpf jf bias_start
* slow ramp
vcs rls cs 0
vss rls ss 0
vjs bns js 0
xcs cs 0 bps bns bias_core
xss ss 0 bps js bias_start
* reference: core alone, kicked
vcr rlr cr 0
xcr cr 0 bpr bnr bias_core
ik 0 bnr pwl(0 0 2u 0 2.1u 100n 4u 100n 4.1u 0)

* ---- Run -----------------------------------------------------------------------------------------
.control
save i(vcf) i(vsf) i(vjf) i(vcs) i(vss) i(vjs) i(vcr) v(bnf) v(bns) v(bnr)
tran 20n 200u
* settled values: the last point (the bias has settled for 100 us by then); peaks by max()
let n = length(i(vcf)) - 1
let icf = i(vcf)[n]
let ics = i(vcs)[n]
let icr = i(vcr)[n]
let isf = i(vsf)[n]
let iss = i(vss)[n]
let ijf = vecmax(abs(i(vjf)))
let ijs = vecmax(abs(i(vjs)))
let rf = icf/icr
let rs = ics/icr
let ibias_ratio = rf
if abs(rs - 1) > abs(rf - 1)
  let ibias_ratio = rs
end
let istart_na = 1e9*abs(isf)
if abs(iss) > abs(isf)
  let istart_na = 1e9*abs(iss)
end
let iref_na = 1e9*icr
let iinj_peak_na = 1e9*ijf
if ijs > ijf
  let iinj_peak_na = 1e9*ijs
end
echo "ibias_ratio = $&ibias_ratio"
echo "istart_na = $&istart_na"
echo "iref_na = $&iref_na"
echo "iinj_peak_na = $&iinj_peak_na"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
