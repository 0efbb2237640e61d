# Whole-circuit transients (outside CI)

`make transients` runs them (transients/boarec_transients.toml; benches/overdrive.sp and benches/drop.py):
the whole circuit on transistors with the drawn core's extracted netlist, the RF port written out as in
benches/rfport.inc (50 Ohm, 20 nH of Q 10, 50 fF pad; the earlier runs below had 25 nH), time step at
most 1/16 of an RF period. Each run takes 15 to 30 minutes on one core, beyond CI's budget. Failures are recorded as figures too.

## Final design (attempt 6 core, 20 nH, clamp off in test mode)

Runs of 2026-12-21 on the circuits of commit ad3cda5 (unchanged in 944ac15, that of the CI run), `signoff sim transients/boarec_transients.toml overdrive --corner C
--at plo=0` (cold start) and `--at plo=-10` (step at 1 us), -j 1, 8 us each, about 29 minutes a run on one
core; figures as the bench prints them (peak_vout_v over the run, vout_late_max_v after OK, vout_end_v at
7.8 to 8 us; var_gate_well_v the varactor's largest gate-to-well voltage).

| run | peak VOUT | OK high at | largest VOUT after OK | rail at 8 us | varactor gate to well | clamp worst |
|---|---|---|---|---|---|---|
| 0 dBm cold start, tt | 1.773 V | 5.54 us | 1.746 V | 1.744 V | 1.668 V | 1.773 V |
| 0 dBm cold start, ss_cold | 1.886 V | 7.42 us | 1.786 V | 1.742 V | 1.864 V | 1.886 V |
| 0 dBm cold start, ff_hot | 1.903 V | 5.27 us | 1.903 V | 1.793 V | 1.542 V | 1.903 V |
| -10 to 0 dBm step, tt | 1.773 V | 6.54 us | 1.773 V | 1.743 V | 1.666 V | 1.773 V |
| step at ss_cold and ff_hot | not run | | | | | |

Every peak is under 1.95 V. These runs save only VOUT, VT, VA, OK and the varactor's well, so they
bound directly the varactor and the blocks whose devices sit between VOUT and GND (at most the peak
rail). The pump's diodes were not probed here; the nearest run is the varbank bench's core_stress_od
(the core at 0 dBm, tuned, with the rail forced at 1.95 V: 1.942 V at ss_cold), a steady state, not this
transient. The rail at 8 us is at 1.8 V or less at every corner, with the
loop still raising VT; at ff_hot the rail rose to 1.903 V after OK (cause not analysed) and was
1.793 V at 8 us, 7 mV under 1.8 V. Settling at the 1.6 V setpoint lies beyond the 8 us runs.

## Earlier runs (attempt 4 and 5 core, 25 nH inductor)

The runs below were made before the divider's VOK tap moved to 18/32 in ip/divider.spice: they used a
copy of the divider with that tap (the one change), through a scratch configuration identical to
signoff/boarec.toml otherwise, as `signoff sim CONFIG overdrive --corner C --at plo=0` (cold start) or
`--at plo=-10` (step) and `signoff sim CONFIG drop --corner C --at pdrop_dbm=P`. The cold starts at tt and
ss_cold ran before the clamp's, railok's and tune_switch's estimated wire loads were added (a few fF on
internal nets); the others with them. Not run: what the tables mark "not run".

## 0 dBm onto an empty store (overdrive, plo = 0), 8 us

| corner | peak VOUT | OK high at | rail held before OK | rail at the end (7.8 to 8 us) | varactor worst pair | run time |
|---|---|---|---|---|---|---|
| tt | 1.764 V | 5.37 us | 1.69 V (armed level shunt) | 1.740 V, VT 0.37 V and rising | 1.80 V (well XW to source/drain) | 29 min |
| ss_cold | 1.906 V | 7.12 us | 1.85 V | 1.742 V, VT 0.09 V and rising | 1.91 V (well XW to source/drain) | 29 min |
| ff_hot | 1.735 V | 4.61 us | (not read) | 1.718 V | 1.56 V (well XW to source/drain) | 29 min |

What happens (tt): the rail rises at up to 2 V/us; the rate limiter fires at about 1 V/us and arms the
level shunt, which holds the rail at 1.69 V (1.85 V at ss_cold) while the bias starts; OK rises at 5.4 us
(7.1 us at ss_cold), clears the hold over a few us, and the referenced shunt holds the rail at 1.74 V
while the loop raises VT (0.37 V at 8 us, about 0.17 V/us). The rail's settling at the 1.6 V setpoint,
once VT reaches its operating value (0.80 V at 0 dBm, tt, loop bench's operating point), lies beyond the
8 us run: the rail is at 1.74 V, under 1.8 V, from OK on. The clamp's devices all sit between VOUT and
GND, so their worst voltage is the peak rail. The pump's diodes and every other device: the stress
bench (benches/stress.py).

## -10 to 0 dBm step at 1 us (overdrive, plo = -10), 8 us

| corner | peak VOUT | rail at the end | run time |
|---|---|---|---|
| tt | 1.777 V (OK at 6.51 us) | 1.736 V, VT 0.22 V and rising | 29 min |
| ss_cold, ff_hot | not run | | |

At -10 dBm the rail was 2 mV at 1 us (tt; the -10 dBm state is the empty store, design review L1), so the
step is a cold start delayed by 1 us.

## Power drop from regulation at 0 dBm (drop)

The lowest input power at which the rail settles at 1.0 V or more, from the harvest bench at tt
(`signoff sim signoff/boarec.toml harvest --corner tt --at pin_dbm=P`): -3 dBm (rail 1.595 V); at -4 dBm
the rail settles at 0.671 V, at -7 dBm at 0.02 V. Not searched at ss_cold and ff_hot.

| corner | drop | operating point before | lowest rail after | rail at the end | VT under 0.1 V after | run time |
|---|---|---|---|---|---|---|
| tt | 0 to -3 dBm | 1.600 V, VT 1.005 V (loop bench's root) | 0.087 V: fails | 0.094 V | 0.9 us, with the rail at 0.75 V | 25 min |
| ss_cold, ff_hot | not run | | | | | |

The drop run fails, and does not yet measure the discharge: (1) the rail already fell at about 1.2 V/us
from the operating point before the drop (t = 0 to 0.5 us), so that state, solved by the loop bench on
200-cycle runs with the rail held, is not an equilibrium of the free-running circuit; (2) the discharge,
which trips in 160 to 290 ns on its own bench (tsw, three corners), acted only at 0.9 us with the rail
at 0.75 V, and railok's short no sooner: on a rail falling at 1.2 V/us the bias's VBP lags the rail, the
bias's currents stop and every comparator fed from it freezes (read from VT, VA and the rail; the bias
nodes were not saved); (3) at -3 dBm the rail, once under about 0.7 V, does not recover (0.094 V at 4 us),
while the harvest bench's upward search finds 1.595 V there: the -3 dBm state depends on where the rail
comes from. A trip that does not need the bias (a falling-rate sensor on the rail, as the clamp's rate
limiter senses a rising one) is the next attempt; not built.

## A short version for CI

The cold start's first 2 us hold the rail's peak at tt (1.76 V at 2.0 us) but not at ss_cold (the hold at
1.85 V lasts until OK at 7.1 us; the 1.906 V peak is at 2.0 us), at about 7 minutes a corner on one core:
a row `overdrive_cold_2us` (peak VOUT at most 1.95 V over 0 to 2 us, every corner) would cost about 21
core-minutes of CI. It is proposed, not added.
