# Whole-circuit transients (outside CI)

`make transients` runs them (transients/boarec_transients.toml; benches/overdrive.sp and benches/drop.py):
the whole circuit on transistors with the drawn core's extracted netlist, the RF port written out as in
benches/rfport.inc (50 Ohm, 20 nH of Q 10, 50 fF pad; the earlier runs below had 25 nH), time step at
most 1/16 of an RF period. Each run takes 15 to 30 minutes on one core, beyond CI's budget. Failures are recorded as figures too.

## Latched level shunt (clamp of commit 9f83657, core of 2af0260)

With the clamp's armed level shunt latched (docs/failures.md, 51 to 55) the level shunt holds the rail
from the first microsecond until some 15 to 20 us after OK, below the setpoint, while the referenced
shunt winds up; settling at 1.6 V lies beyond 20 us. Runs, `signoff sim transients/boarec_transients.toml
overdrive --corner C --at plo=0`, -j 1, on the work tree as it stood when each started (the clamp final,
tune_switch's discharge in its first lead version):

| run | peak VOUT | OK high at | rail at the end | run time |
|---|---|---|---|---|
| 0 dBm cold start, tt, 8 us | 1.442 V | 6.42 us | 1.439 V | 28 min |
| 0 dBm cold start, ss_cold, 8 us | 1.545 V (held) | not within 8 us | 1.545 V | about 29 min |
| 0 dBm cold start, ss_cold, 12 us (a scratch copy of the deck run longer) | 1.548 V | 8.22 us | 1.512 V at 12 us | 38 min |
| -10 to 0 dBm step, every corner, 30 us | in the next section | | | |
| 0 dBm cold start, tt, 30 us (`--at tstop_us=30`, commit 5d47a74) | 1.746 V | 6.42 us | 1.744 V (highest in the last us 1.746 V) | about 2 h |
| 0 dBm cold start, ss_cold, 30 us (same) | 1.739 V | 8.14 us | 1.738 V (1.739 V) | about 2 h |
| 0 dBm cold start, ff_hot, 30 us (same) | 1.885 V | 5.91 us | 1.778 V (1.883 V) | about 2 h |

Every peak is under 1.95 V (the largest, 1.885 V at ff_hot, after the hand-over; the varactor's gate to
well at most 1.601 V). The 30 us runs (Riso 250 kOhm and the 10 x 10 um lead MIM of commit 5d47a74, not
the final values) end with the rail at 1.74 to 1.78 V, under 1.8 V on average, with the loop still
raising VT: settling at the 1.6 V setpoint lies beyond 30 us; at ff_hot the rail still swings to 1.883 V
within the last microsecond: a relaxation of the referenced shunt (next section, "The rail's sawtooth
at ff_hot"). The -10 to 0 dBm step on this clamp and the final Riso and lead MIM: next section.

## The clamp's second version: 0 dBm cold start and -10 to 0 dBm step, 30 us, every corner

Runs: the six overdrive runs of `make transients` (`signoff sim transients/boarec_transients.toml
overdrive --corner C --at plo=0|-10 --at tstop_us=30 -j 1 --samples 0`), started together on one machine,
on the circuits of commit 6b9f572 (the clamp's second version: the referenced shunt before OK, the linear
shunt beside the fast dump; the core with its guard ring and substrate taps on SUB; every other block
schematic; 1/16 of an RF period). About 70 minutes each. Figures as the bench prints them.

| run | corner | peak VOUT | OK high at | rail at 30 us | highest rail in the last us | varactor: well / gate to well / gate | clamp's worst pair |
|---|---|---|---|---|---|---|---|
| 0 dBm cold start | tt | 1.727 V | 6.33 us | 1.725 V | 1.727 V | 1.650 / 1.534 / 0.517 V | 1.727 V |
| 0 dBm cold start | ss_cold | 1.730 V | 8.16 us | 1.722 V | 1.724 V | 1.715 / 1.599 / 0.526 V | 1.730 V |
| 0 dBm cold start | ff_hot | 1.737 V | 5.95 us | 1.728 V | 1.730 V | 1.569 / 1.426 / 0.526 V | 1.737 V |
| -10 to 0 dBm step at 1 us | tt | 1.727 V | 7.26 us | 1.725 V | 1.727 V | 1.650 / 1.534 / 0.515 V | 1.727 V |
| -10 to 0 dBm step at 1 us | ss_cold | 1.730 V | 9.20 us | 1.722 V | 1.724 V | 1.715 / 1.599 / 0.527 V | 1.730 V |
| -10 to 0 dBm step at 1 us | ff_hot | 1.736 V | 6.91 us | 1.728 V | 1.730 V | 1.568 / 1.425 / 0.522 V | 1.736 V |

Every peak is under 1.8 V and every pair the bench probes under 1.95 V; the clamp's devices, all between
VOUT and GND, see at most the peak rail. The ff_hot sawtooth of the first version (1.613 to 1.880 V from
13.6 us on) is gone: the linear shunt holds the rail steady at 1.72 to 1.73 V (the last microsecond within
2 to 3 mV) while VT rises. No run fails. Not captured: these runs end at 30 us, with VT still rising, before
the loop takes the rail from the clamp. Past the hand-over the loop does not hold the rail: it cycles
between the power-drop discharge and the clamp, and on some mismatch samples its peaks pass 1.8 V
(signoff/pending, phase_margin).
The step is a cold start delayed by 1 us, as before: the -10 dBm rail at 1 us is a few mV.

## -10 to 0 dBm step, 30 us, final design

Runs: `signoff sim transients/boarec_transients.toml overdrive --corner C --at plo=-10 --at tstop_us=30
-j 1 --samples 0`, one corner each, the three at once, on the working tree of 6806166 (its circuits are
those of ccb0cd7: the clamp with MATE, Riso 125 kOhm, the 14 x 14 um lead MIM; the drawn core extracted,
every other block schematic; time step 1/16 of an RF period). The bench now also saves VBN and the
clamp's G, B, NL and H. Figures as the bench prints them.

| corner | peak VOUT | OK high at | rail at the end (29.8 to 30 us) | highest rail in the last us | varactor worst pair | run time |
|---|---|---|---|---|---|---|
| tt | 1.746 V | 7.30 us | 1.744 V | 1.746 V | 1.663 V, well XW to source and drain (gate to well 1.529 V, gate 0.529 V) | 93 min |
| ss_cold | 1.739 V | 9.18 us | 1.737 V | 1.739 V | 1.727 V, well (gate to well 1.601 V, gate 0.523 V) | 89 min |
| ff_hot | 1.882 V | 6.88 us | 1.775 V, the mean of a sawtooth from 1.613 to 1.880 V | 1.880 V | 1.660 V, well (gate to well 1.424 V, gate 0.562 V) | 89 min |

Stress: every peak and every varactor pair is under 1.95 V; the clamp's devices, all between VOUT and
GND, see at most the peak rail (1.882 V, ff_hot). This bench does not probe the pump's diodes or the
other blocks' internal nodes. The rail ends at 1.8 V or less at tt and ss_cold; at ff_hot its mean is
1.775 V but it swings to 1.880 V every 0.1 us to the end: not met there (below).

What happens: at 1 us the -10 dBm rail is at most 2.5 mV (tt), 1.4 mV (ss_cold), 12 mV (ff_hot), so the
step is a cold start delayed by 1 us, as before. The level shunt holds the rail at 1.44 V (tt), 1.55 V
(ss_cold), 1.28 V (ff_hot) until OK; H then falls at 20 to 50 mV/us and the rail rises to the referenced
shunt's 1.74 V. VA and VT creep up by at most 5 mV/us after 16 us (VA 0.49 to 0.53 V at 30 us): settling at
the 1.6 V setpoint lies beyond 30 us at every corner. At ss_cold the hand-over is still under way at
30 us (H 1.11 V, B 0.33 V): whether the sawtooth below appears there later was not run.

### The rail's sawtooth at ff_hot

Seen in the 0 dBm cold start of 5d47a74 (from 12.4 us, 1.616 to 1.882 V) and in this step (from
13.6 us), to the end of each run: the rail ramps at about 3 V/us from 1.61 to 1.88 V and falls back in a
few ns, every 0.1 us. It is not the loop (VA and VT move by a few mV/us), and not the level shunt letting
go: it starts while H is still 0.94 V and goes on after H has dropped to 0 V (21 us). It is a relaxation
of the referenced shunt. Before 13.6 us the rail is held steadily at 1.73 V, partly by MSB (B 0.31 V,
through MH from H) and partly by the direct shunt MNA (G steady near 0.44 V). As H falls, B falls and G
rises to take the current over; from 13.40 to 13.55 us G oscillates with a growing amplitude (0.01 to
0.1 V) and then snaps into the sawtooth: G swings from 0 to 1.69 V, MNA empties the store by 0.26 V in a
few ns, and the falling rail kicks the tail's gate VBK down through CK (to 0.18 V against VBN 0.30 V),
so the starved comparator trips only near 1.85 V on the next ramp. The integrator does not take the
current over: NL stays within 0.3 V of the rail, short of MTL's threshold, because MNL (W/L 0.1) is 76
times weaker than MNA at the same G.

The clamp alone (scratch deck: bias, divider, railok and the clamp, the rail brought to 1.5 V so that
bias and OK are up and H never arms, then a constant current into the 10 pF store and 100 kOhm load;
1 ns maximum step, trtol 0.3; the rail's range from 12 to 16 us after the current starts; `signoff sim`,
one corner each):

| current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 uA | 1.737 V, steady | 1.738 V, steady | 1.737 V, steady |
| 40 uA | 1.744 V, steady | 1.744 V, steady | 1.745 V, steady |
| 45 uA | 1.666 to 1.916 V | 1.644 to 1.908 V | 1.748 V, steady |
| 50 uA | 1.675 to 1.940 V | 1.650 to 1.928 V | 1.679 to 1.917 V |
| 60 uA | 1.696 to 1.986 V | 1.666 to 1.968 V | 1.669 to 1.890 V |
| 70 uA | 1.704 to 2.003 V | 1.682 to 2.003 V | 1.653 to 1.843 V |
| 85 uA | 1.667 to 1.923 V | 1.681 to 2.006 V | 1.637 to 1.795 V |
| 100 uA | 1.647 to 1.860 V | 1.650 to 1.938 V | 1.629 to 1.767 V |
| 200 uA | 1.625 to 1.736 V | 1.623 to 1.758 V | 1.606 to 1.735 V |

It relaxes from 45 uA (tt, ss_cold) or 50 uA (ff_hot) to beyond 100 uA, and at 60 to 85 uA (tt, ss_cold) the rail
reaches 2.00 V, above the 1.95 V rating; at the crossing corner sf, 0 C, 70 uA, 1.776 to 2.078 V. From
an empty store at 0.1 mA (ss_cold, the case of the open clamp_mid_current record) it swings 1.636 to
1.908 V at 26 to 30 us. In the whole circuit at ff_hot G sat at 0.44 V just before the snap, where the clamp alone
carries 45 to 50 uA through MNA (G 0.34 V at 45 uA). At 30 us G sits at 0.27 V at tt (the clamp alone:
0.26 V at 40 uA, and it relaxes at 45 uA) and at 0.14 V at ss_cold (30 uA), where the level shunt still
carries the rest: tt ends within some 5 uA of the band, and the pump current of these runs reads some
uA low at their 1/16 step ("The RF benches' time step", section "Not changed"). A later hand-over at ss_cold, or a power between -10 and
0 dBm that leaves 45 to 100 uA to the clamp, was not run.

Why it snaps: MBG, the boost tail on G, closes a positive loop once the pair is unbalanced toward the
trip (G up, tail up, O pulled down harder, G up). Without MBG the clamp alone holds 50 uA steadily at
every corner (1.749 to 1.753 V) but still relaxes from 60 uA on (1.43 to 1.83 V at tt, the dump deeper
without MBG's speed on O's recovery). With MBG removed and MNA halved (W 4 to 2), the dump is slower
and shallower:

| current | tt | ss_cold | ff_hot |
|---|---|---|---|
| 30 to 55 uA (30, 40, 45, 50, 55) | 1.737 to 1.752 V, steady | 1.738 to 1.752 V, steady | 1.737 to 1.753 V, steady (55 not run) |
| 60 uA | 1.754 V, steady | 1.492 to 1.836 V | 1.758 V, steady |
| 70 uA | 1.660 to 1.816 V | 1.645 to 1.839 V | 1.680 to 1.790 V |
| 85 uA | 1.672 to 1.786 V | 1.663 to 1.809 V | 1.701 to 1.760 V |
| 100 uA | 1.654 to 1.777 V | 1.667 to 1.780 V | 1.719 to 1.734 V |
| 200 uA | 1.698 to 1.716 V | 1.665 to 1.731 V | 1.704 V, steady |

(sf 0 C, 70 uA: 1.642 to 1.838 V against 1.776 to 2.078 V now; fs 70 C, 70 uA: 1.679 to 1.784 V against 1.633 to 1.850 V now; from an
empty store at 0.1 mA, ss_cold: 1.667 to 1.775 V.) The clamp's own benches on that variant (scratch
copies of clamp_fast and clamp_iv with only the clamp changed): overdrive_peak (warm, 0.5 mA) 1.872 /
1.866 / 1.883 V at tt / ss_cold / ff_hot against 1.881 / 1.876 / 1.881 V now; warm 0.2 mA 1.778 / 1.786 /
1.781 V against 1.879 / 1.901 / 1.832 V; cold 0.5 mA 1.690 / 1.705 / 1.679 V against 1.720 / 1.734 /
1.699 V; cold 0.2 mA 1.716 / 1.738 / 1.704 V against 1.753 / 1.762 / 1.735 V; idle at 1.6 V 0.052 /
0.140 uA (ss_cold / ff_hot; 0.140 uA now at ff_hot), sink at 2.0 V 35.1 / 32.9 mA (33.4 mA now at ff_hot),
tester power-up 0.050 / 0.087 uA (the same now). The
fix, applied in commit c566e88: remove MBG and halve MNA. It narrows the relaxation (steady
to 55 uA at tt and ss_cold and to 60 uA at tt and ff_hot) and lowers its peaks under 1.84 V in these runs,
but does not remove it: a shunt with a designed small-signal loop (a dominant pole, MNA's share handed
to the integrator) is still needed.

The whole circuit with the change (scratch configurations equal to signoff/boarec.toml but for the clamp;
`overdrive --corner ff_hot --at plo=-10 --at tstop_us=20`, 20 us only, for time): with MBG removed alone
the step peaks at 1.756 V and the rail holds 1.752 to 1.756 V from 16 to 20 us, no sawtooth (OK at
6.88 us, the varactor's worst pair 1.584 V, 63 min); G sits steady at 0.47 V, but at 20 us H is still
0.69 V and B 0.13 V, so the level shunt has not let go entirely and the clamp alone without MBG
relaxes from 60 uA: past 20 us it was not run. With MBG removed and MNA halved (the proposed fix) the
same run gives the same figures (peak 1.756 V, 1.752 to 1.756 V from 19 to 20 us, G 0.47 V, B 0.15 V,
H 0.71 V at 20 us, 63 min); that clamp alone holds 60 uA at ff_hot and relaxes at 70 uA (1.680 to
1.790 V). Not run with the change: tt, ss_cold, 30 us.

Applied (commit c566e88), with the clamp_fast bench given a 70 uA warm case inside overdrive_stress
(1.833 / 1.839 / 1.822 V at tt / ss_cold / ff_hot), and then (commit 12d0eb8) TEST's gate on the latch
moved from a pfet in series with the arm to a pull-down on H (docs/failures.md, 61). The 30 us runs of
this section's table were made before both changes; the whole-circuit step and cold start on the
clamp of 12d0eb8 were not run.

## Earlier clamp (attempt 6 core, 20 nH, clamp off in test mode)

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

Requirement (architecture, "Power drop"; design review L10): regulating at 0 dBm, the input falls to the
lowest power at which the rail settles at 1.0 V or more, and the rail stays at 1.0 V or more. The drop
powers used: -4 dBm at tt and ss_cold, -5 dBm at ff_hot, from harvest bench runs made before these
(`signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=P`: at tt -4 dBm holds 1.0 V and -5 dBm
does not; at ss_cold 1.251 V at -4 dBm; at ff_hot -5 dBm holds it). On the core of commit 2af0260 the
harvest bench was run again at ss_cold, -4 dBm (1.198 V) and at tt, -4.5 dBm (1.411 V), and run 11 drops
to -4.5 dBm at tt; the lowest powers were not searched further.

Runs: `signoff sim transients/boarec_transients.toml drop --corner C --at pdrop_dbm=P -j 1 --samples 0`
(3 us; `--at tstop_us=5` where named), schematic control path, extracted core. The bench (benches/drop.py)
finds the loop bench's operating point at 0 dBm, then its own start state (below), runs 0.5 us at 0 dBm,
lets the power fall over 5 RF cycles and prints the start state's drift (hold_slope, over 0.25 to 0.5 us),
the lowest rail after the drop, the rail and its slope at the end, and the time from the drop until VT
is under 0.1 V. Diagnostic runs (marked "scratch") ran the same functions through a scratch
configuration, the loop bench's operating point taken once from the first of them.

### What failed and what changed

1. **Start state not an equilibrium.** The loop bench's operating point leaves the varactor's well XW at
   its DC value (3/4 of the rail); at 0 dBm the well's peak clamp pulls it about 0.35 V lower within
   40 ns, the varactor's C rises, and the pump gives about 2 uA less than the operating point's runs
   said: the free-running rail fell at 0.19 V/us (scratch run, tt, no drop). The pump's stage nodes and
   XW now start where a run at the operating rail ends, and VT is solved again there to a net current
   under 0.1 uA: +0.02 V/us in the scratch run. A further drift of about -0.1 V/us remains in every
   full run: VT creeps up at 50 to 90 mV/us under RF with the trapezoidal rule, with the rail held too
   (scratch runs, tt, step 1/16 and 1/32 of a period); a zero-volt ammeter in series with the varactor's
   gate, which changes no circuit, cut it to 6 mV/us, so it is the integrator's. Gear's rule settles VT,
   but gives a weaker pump (run 6; presumably its numerical damping of the Q 10 port at 16 steps a
   period, not checked): the bench keeps the trapezoidal rule of the harvest and loop benches. Not
   mended: the hold is flat within a few mV/us only in the scratch run.
2. **The discharge fired late because its comparator was slow, and the bias fades on a falling rail.**
   With the bias nodes saved (run 2): on a rail falling at 1.4 V/us VBP, with GND-referenced gate and
   wire loads about equal to its 100 fF MIM to the rail, cannot follow the rail; the bias current falls
   and VBN with it (0.355 to 0.17 V in 0.5 us), and the comparator (tail a quarter unit, L 4 mirror),
   already 196 ns slow on a 150 mV step with a steady rail (tsw, tt), tripped 0.7 us after the drop, the
   rail at 0.85 V. Fix in ip/tune_switch.spice: a lead on the comparator's VFB input (VFB through 500 kOhm,
   0.21 pF from the rail: about 90 mV at 1.4 V/us), so the trip follows the rail's rate at once, before
   the bias fades; tail one bias unit; lvt NMOS in DO's inverter; L 1 mirror. VT now falls under 0.1 V
   110 to 143 ns after the drop (runs 8 to 10) with the rail at 1.36 to 1.39 V and VBN 36 to 51 mV under
   its start value. The bias itself is not changed (ip/bias_core.spice untouched): the trip needs it only
   for that first 100 ns; it still sags on any fast fall of the rail, which the rest of the control path
   (amplifier, railok, clamp) also feels.
3. **A relaxation cycle at -4 dBm, tt** (run 3). With VT at 0 the rail settled at 1.50 V, at the
   comparator's release level: DIS let go, the amplifier, its Miller integrator left with N low by the
   pull on VA, raised VT at about 0.2 V/us, the rail fell and DIS fired again, about once a microsecond
   (rail 1.47 to 1.50 V). Fix: hysteresis while DIS is high (a second VREF device joins the pair), so
   the discharge lets go only with VFB within about 24 mV of VREF (the rail near 1.54 V at tt). The
   amplifier's reset state (N low after VA is pulled down) is the erramp's and is not changed here.

### Runs

Core "2af0260" is the core of that commit (the varactor well biased from n4, VT bypass 40 x 40 um);
"earlier core" is that of commit d2576d2; each run with the clamp as it stood in the work tree when it
started. Figures as the bench printed them (run 2: read from its saved waves; runs 3 to 5 predate the
end-slope figure, whose value here is the bench's function on their saved waves). Run times on one
core, the operating-point and start-state searches included (about 4 minutes each).

| # | run | circuit and bench | start: rail, VT, XW, residual | hold slope | lowest rail after the drop | rail at the end (slope) | VT < 0.1 V after the drop | time |
|---|---|---|---|---|---|---|---|---|
| 1 | tt, 0 to -3 dBm, 4 us (earlier round) | first comparator; loop bench's point | 1.600 V, 1.005 V, not preset | about -1.2 V/us | 0.087 V: fails | 0.094 V | 0.9 us, rail 0.75 V | 25 min |
| 2 | scratch, tt, 0 to -4 dBm, 1.6 us | first comparator; loop bench's point; earlier core | 1.600 V, 1.005 V, not preset | -0.38 V/us | 0.801 V: fails | 0.894 V, rising | 855 ns, rail 0.81 V | 5 min |
| 3 | tt, -4 dBm | lead comparator, no hysteresis; start state; earlier core | 1.600 V, 0.937 V, 0.807 V, -0.064 uA | -0.089 V/us | 1.395 V | 1.488 V (relaxation cycle, 1.47 to 1.50 V) | 123 ns | 12 min |
| 4 | ss_cold, -4 dBm | with hysteresis; earlier core | 1.604 V, 0.810 V, 0.864 V, -0.066 uA | -0.205 V/us | 1.194 V (at the end) | 1.199 V (-0.045 V/us) | 146 ns | 11 min |
| 5 | ff_hot, -5 dBm | with hysteresis; earlier core | 1.604 V, 1.169 V, 0.807 V, +0.012 uA | -0.123 V/us | 1.352 V | 1.355 V (-0.018 V/us) | 103 ns | 12 min |
| 6 | tt, -4 dBm | as 5, Gear's rule; core 2af0260 | 1.600 V, 0.692 V, 0.754 V, -0.026 uA | -0.039 V/us | 0.883 V: under 1.0 V 1.6 us after the drop | 0.884 V (-0.116 V/us) | 132 ns | 11 min |
| 7 | ss_cold, -4 dBm, 5 us | as 6 | 1.604 V, 0.527 V, 0.778 V, -0.023 uA | stopped after run 6 | | | | |
| 8 | tt, -4 dBm | as 5 (trapezoidal); core 2af0260 | 1.600 V, 0.930 V, 0.768 V, -0.020 uA | -0.111 V/us | 1.389 V | 1.523 V (+0.153 V/us) | 126 ns | 12 min |
| 9 | ss_cold, -4 dBm, 5 us | as 8 | 1.604 V, 0.755 V, 0.787 V, +0.053 uA | -0.223 V/us | 1.219 V (at the end) | 1.223 V (-0.022 V/us): not settled | 143 ns | 17 min |
| 10 | ff_hot, -5 dBm | as 8 | 1.603 V, 1.145 V, 0.762 V, +0.067 uA | -0.095 V/us | 1.393 V | 1.476 V (+0.003 V/us) | 110 ns | 11 min |
| 11 | tt, -4.5 dBm | as 8 | as run 8 | -0.111 V/us | 1.386 V | 1.395 V (-0.006 V/us) | 126 ns | 11 min |
| 12 | ss_cold, -4 dBm, 9 us | as 8 | as run 9 | -0.223 V/us | 1.141 V (at the end) | 1.144 V (-0.016 V/us): not settled | 143 ns | 28 min |
| 13 | ss_cold, -4 dBm, 20 us (`--at tstop_us=20`) | as 8 | 1.604 V, 0.755 V, 0.787 V, +0.053 uA | -0.223 V/us | 1.094 V | 1.097 V (+0.0004 V/us): settled | 143 ns | about 60 min |
| 14 | tt, -5 dBm, 8 us | final design (the rate lead's MIM 14 x 14 um, Riso 125 kOhm, core 2af0260), working tree of 6806166 | 1.600 V, 0.930 V, 0.768 V, -0.021 uA | -0.097 V/us | 1.006 V | 1.009 V (-0.011 V/us): not settled | 113 ns | 22 min |
| 15 | ss_cold, -4 dBm, 20 us | as 14 | 1.604 V, 0.754 V, 0.787 V, +0.073 uA | -0.237 V/us | 1.092 V (at 13.7 us) | 1.102 V (+0.002 V/us): settled | 115 ns | 52 min |
| 16 | ff_hot, -5.5 dBm, 5 us | as 14 | 1.603 V, 1.146 V, 0.763 V, -0.063 uA | -0.111 V/us | 1.211 V (at the end) | 1.214 V (-0.017 V/us): not settled | 96 ns | 14 min |
| 17 | ff_hot, -5.5 dBm, 12 us | final design, working tree of ccb0cd7 (the circuits as in 14) | 1.604 V, 1.146 V, 0.764 V, -0.078 uA | -0.149 V/us | 1.186 V (at 9.6 us) | 1.190 V (-0.002 V/us): settled | 91 ns | 35 min |
| 18 | tt, -5 dBm, 16 us | as 17 | 1.600 V, 0.928 V, 0.768 V, +0.068 uA | -0.104 V/us | 0.968 V at 15.2 us: fails (under 1.0 V from 9.1 us) | 0.971 V (+0.003 V/us): settled | 113 ns | 44 min |
| 19 | tt, -4.5 dBm | as 17 | as run 18 | -0.104 V/us | 1.395 V | 1.397 V (-0.009 V/us) | 113 ns | 12 min |
| 20 | tt, -4.5 dBm, 8 us | as 17 | as run 18 | -0.104 V/us | 1.369 V (at 7.6 us) | 1.370 V (+0.001 V/us): settled | 113 ns | 24 min |

Run 6 (Gear) is not a test of the requirement: at the same power its pump gives less (its start state
needed VT 0.69 V against 0.94 V with the trapezoidal rule), and with VT at 0 its rail fell through
1.0 V at -4 dBm, where the trapezoidal runs and the harvest bench hold it. Which rule is nearer the
circuit at 16 steps a period was not settled (a time-step study of both was not run); every RF bench of
the project uses the trapezoidal rule.

Result on the core of commit 2af0260 (runs 8 to 13): the rail stays at 1.0 V or more at every corner:
lowest 1.389 V (tt, -4 dBm), 1.386 V (tt, -4.5 dBm), 1.393 V (ff_hot, -5 dBm) and 1.094 V (ss_cold,
-4 dBm, 20 us); VT is under 0.1 V 110 to 143 ns after the power starts to fall, with the rail at 1.36 to
1.39 V. At tt and ff_hot the rail recovers or settles (1.52 V rising at -4 dBm, 1.395 V at -4.5 dBm
against the harvest bench's 1.411 V, 1.48 V flat at ff_hot). At ss_cold it falls at 43 mV/us after the
discharge, then 20 mV/us from 5 to 9 us while VBN recovers (0.324 V at 1 us, 0.380 V at 9 us, 0.392 V
before the drop: the control current returns as the bias does), and settles at 1.097 V from about 15 us
(run 13: +0.4 mV/us over the end), 0.10 V under the harvest bench's 1.198 V for -4 dBm: the state
reached from above is not the one the harvest bench's upward search finds; the cause was not isolated.
Open: the start state's drift before the drop (-0.10 to -0.22 V/us, item 1), so each drop starts from a
rail already falling. These runs had the lead's MIM at 10 x 10 um; it is 14 x 14 um now (below), which
trips sooner on a falling rail; the whole-circuit drop was not run again with it except where the table
says so.

The comparator's own bench (tsw, `signoff sim signoff/boarec.toml tsw --corner C`, schematic) with the
new rail-fall case: trip 50.1 / 61.0 / 37.4 mV, 150 mV step 147 / 219 / 105 ns, rail falling at
1.5 V/us with VFB held (the lead alone) 164 / 343 / 129 ns (tt / ss_cold / ff_hot); the rail there is
the corner's supply (1.0 V at ss_cold), slower than from 1.6 V. With that 10 x 10 um lead MIM the
rail-fall case did not trip at all at ss, 0 C with typical or low passives (make crossings); with the
14 x 14 um MIM now in ip/tune_switch.spice: trip 50.6 / 61.5 / 37.8 mV, step 204 / 300 / 144 ns, rail
fall 140 / 298 / 112 ns (tt / ss_cold / ff_hot), and 288 ns at both ss 0 C crossings (tsw bench, one
corner each).

### Final design (runs 14 to 20)

The drop powers were searched again on the final design (the rate lead's MIM 14 x 14 um, Riso 125 kOhm,
the core of commit 2af0260 extracted with its well biased from n4, schematic control path; working tree
of 6806166), in 0.5 dB steps, with the harvest bench as it then stood (maximum step 1/16 of an RF period,
as in the drop bench): `signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=P -j 1 --samples
0`, about 4 minutes a run. The rail_v printed:

| corner | -4 dBm | -4.5 dBm | -5 dBm | -5.5 dBm | -6 dBm | lowest power at 1.0 V or more |
|---|---|---|---|---|---|---|
| tt | 1.597 V | 1.410 V | 1.000 V (net current +0.134 uA at 1.0 V, inside the bench's 0.2 uA) | 0.600 V | not run | -5 dBm |
| ss_cold | 1.198 V | 0.394 V | not run | not run | not run | -4 dBm |
| ff_hot | not run | not run | not run | 1.224 V | 0.926 V | -5.5 dBm |

Runs 14 to 18 dropped to these powers, runs 19 and 20 to -4.5 dBm at tt (`signoff sim
transients/boarec_transients.toml drop --corner C --at pdrop_dbm=P --at tstop_us=T -j 1 --samples 0`);
from run 17 on, the loop bench that gives the first operating point ran at 1/32 of a period (the start
state and the drop itself stay at 1/16, and the start state came out within 4 mV of VT of run 14's).

Result on the final design. The fast discharge works at every corner: VT is under 0.1 V 91 to 115 ns
after the power starts to fall (110 to 143 ns with the 10 x 10 um MIM), with the rail at 1.39 to 1.41 V,
and stays there: DIS holds it, then the OK short once railok's OK falls. At ss_cold (-4 dBm) and ff_hot
(-5.5 dBm) the rail stays at 1.0 V or more and settles: lowest 1.092 V, 1.102 V at 20 us rising at 2
mV/us (run 15); lowest 1.186 V, 1.190 V at 12 us (run 17). At tt the drop to -5 dBm, the power the
harvest bench gives, does not meet the requirement: with VT at 0 the rail falls on through 1.0 V at 9.1
us and settles at 0.971 V, lowest 0.968 V (run 18); railok's OK falls near 1.02 V at about 6 us. At -4.5
dBm, the next step up, the rail stays at 1.369 V or more and settles at 1.370 V by 8 us (runs 19 and 20):
the requirement holds at tt at -4.5 dBm. The discharge comparator is not the cause (VT was under 0.1 V
from 113 ns on, with the rail at 1.41 V), so ip/tune_switch.spice was not changed: with VT at 0, the
whole circuit's own equilibrium at -5 dBm lies under 1.0 V at tt. Why the harvest bench said 1.000 V
(scratch runs of the harvest bench's settle and RF run at a held rail, run for 2400 or 1200 cycles
instead of 200, step 1/16): at tt, -5 dBm, 1.0 V the net current over cycles 100 to 200 is +0.134 uA, as
the bench printed, and falls to -0.41 uA by cycle 400 and -0.46 uA by cycle 2400, while the pump's stage
nodes (preset at k/8 of the rail; n4 from 0.496 to 0.485 V) and the varactor's well XW (started at its DC
value; 0.443 to 0.420 V) settle over some 400 cycles. At ss_cold, -4 dBm, 1.1976 V (the bench's
equilibrium) it is +0.059 uA over cycles 100 to 200 and -0.35 uA from cycle 600 on. So near equilibrium
the harvest bench's 200-cycle margin reads 0.4 to 0.6 uA high: enough at tt, -5 dBm to move the
equilibrium from just over 1.0 V to under it (the drop settles 29 mV under it), and some 60 mV of the
0.10 V between the harvest bench's 1.198 V and the drop's 1.10 V at ss_cold, -4 dBm (the rest not
isolated). The lowest power found with the harvest bench is then not a power that the whole circuit holds
at 1.0 V when the harvest bench's equilibrium sits within some 50 mV of 1.0 V, as at tt, -5 dBm. The same
held-rail runs at the 1/32 step that the harvest and loop benches now take (the RF benches' time-step
record) show the same start error: at tt, -5 dBm, 1.0 V +1.462 uA over cycles 100 to 200 and +0.81 to
+0.84 uA from cycle 600 on (still positive: the pump reads 1.3 uA more at 1/32 than at 1/16); at ss_cold,
-4.5 dBm, 1.0 V +0.050 uA, then -0.70 uA from cycle 600 on, so a harvest equilibrium near 1.0 V at 1/32
there would not hold in the whole circuit either. Not run in runs 14 to 20: the harvest search and the
drops at 1/32, and a drop at tt between -5 and -4.5 dBm.

### At the 1/32 step (runs 21 to 23)

The harvest bench at 1/32 (commit ccb0cd7; `signoff sim signoff/boarec.toml harvest --corner C --at
pin_dbm=P -j 1 --samples 0`, one run each, schematic core) gives rail_v 1.226 V (tt, -5 dBm), 0.858 V
(tt, -5.5 dBm), 0.460 V (tt, -6 dBm), 1.000 V (ss_cold, -4.5 dBm: net current +0.050 uA at 1.0 V, OK
low), 1.016 V (ff_hot, -6 dBm), 1.574 V (ff_hot, -5 dBm). The drops to those lowest powers ran with
the drop bench at 1/32 (start state and drop; a scratch worktree of commit ccb0cd7 whose drop.py took
harvest.STEP_DIV, as drop.py now does; the circuits of ccb0cd7, so the clamp before c566e88, which does
not act in these runs):

| run | corner, power, length | start drift | lowest rail | rail at the end (slope) | VT < 0.1 V after | run time |
|---|---|---|---|---|---|---|
| 21 | tt, -5 dBm, 3 us | -0.070 V/us | 1.269 V (at the end) | 1.274 V (-0.036 V/us): not settled | 118 ns | 18 min |
| 22 | ff_hot, -6 dBm, 5 us | -0.158 V/us | 1.071 V (at the end) | 1.074 V (-0.021 V/us): not settled | 90 ns | 27 min |
| 23 | ss_cold, -4.5 dBm, 20 us | -0.192 V/us | 0.511 V: fails | 0.519 V (-0.063 V/us), still falling | 128 ns | 91 min |

Run 23 is the case that the held-rail runs above foretold: at ss_cold, -4.5 dBm the harvest bench's
1.000 V rests on +0.05 uA read over cycles 100 to 200, and the settled pump gives -0.70 uA there, so the
whole circuit's own equilibrium lies far under 1.0 V and the rail falls to it. Runs 21 and 22 end above
1.0 V but still falling, at 1/32 too. So at the power the harvest bench names the requirement fails
wherever the bench's equilibrium sits near 1.0 V, and the cause is the bench's 200-cycle margin, not the
discharge (VT under 0.1 V within 90 to 128 ns in every run); the next 0.5 dB step up held at every corner
at 1/16 (runs 15, 17, 20). Open (signoff/pending, power_drop_step): the harvest bench's settling, then
the search and the drops again.



## A short version for CI

The cold start's first 2 us hold the rail's peak at tt (1.76 V at 2.0 us) but not at ss_cold (the hold at
1.85 V lasts until OK at 7.1 us; the 1.906 V peak is at 2.0 us), at about 7 minutes a corner on one core:
a row `overdrive_cold_2us` (peak VOUT at most 1.95 V over 0 to 2 us, every corner) would cost about 21
core-minutes of CI. It is proposed, not added.
