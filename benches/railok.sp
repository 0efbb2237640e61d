* railok: OK threshold on a rail ramped up and down, slow (0 -> 1.8 -> 0 V at 10 mV/us) and fast
* (1.8 V in 1 us each way). The rail is the bench's own ramp, so the corner's {vdd} is not used.
* Thresholds: the rail where OK crosses half the rail, rising and falling; OK loaded by 20 fF (the gates
* it drives). Idle current at 1.2 V (slow ramp, rising).
vs ps 0 pwl(0 0 180u 1.8 190u 1.8 370u 0)
vf pf 0 pwl(0 0 1u 1.8 20u 1.8 21u 0 40u 0)
rs ps rails 10
rf pf railf 10
vms rails rs 0
xs rs 0 oks railok
xf railf 0 okf railok
cs oks 0 20f
cf okf 0 20f
.control
save v(rails) v(railf) v(oks) v(okf) i(vms)
tran 10n 370u
let t = time
let vr = v(rails)
let vo = v(oks)
let vf = v(railf)
let vg = v(okf)
let n = length(t)
let ur = -1
let dr = -1
let uf = -1
let df = -1
let ii = -1
let j = 1
while j < n
  if vo[j] > vr[j]/2
    if vo[j-1] <= vr[j-1]/2
      if t[j] < 185u
        let ur = vr[j]
      else
        let dr = vr[j]
      end
    end
  end
  if vo[j] < vr[j]/2
    if vo[j-1] >= vr[j-1]/2
      if t[j] > 185u
        let dr = vr[j]
      end
    end
  end
  if t[j] < 40u
    if vg[j] > vf[j]/2
      if vg[j-1] <= vf[j-1]/2
        if t[j] < 10u
          let uf = vf[j]
        end
      end
    end
    if vg[j] < vf[j]/2
      if vg[j-1] >= vf[j-1]/2
        if t[j] > 10u
          let df = vf[j]
        end
      end
    end
  end
  if ii < 0
    if vr[j] >= 1.2
      let ii = i(vms)[j]
    end
  end
  let j = j + 1
end
let rise_slow_v = ur
let fall_slow_v = dr
let rise_fast_v = uf
let fall_fast_v = df
let iok12_na = 1e9*ii
echo "rise_slow_v = $&rise_slow_v"
echo "fall_slow_v = $&fall_slow_v"
echo "rise_fast_v = $&rise_fast_v"
echo "fall_fast_v = $&fall_fast_v"
echo "iok12_na = $&iok12_na"
.endc
.end
