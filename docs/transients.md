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
| -10 to 0 dBm step at any corner | not run on this clamp | | | |
| 0 dBm cold start, tt, 30 us (`--at tstop_us=30`, commit 5d47a74) | 1.746 V | 6.42 us | 1.744 V (highest in the last us 1.746 V) | about 2 h |
| 0 dBm cold start, ss_cold, 30 us (same) | 1.739 V | 8.14 us | 1.738 V (1.739 V) | about 2 h |
| 0 dBm cold start, ff_hot, 30 us (same) | 1.885 V | 5.91 us | 1.778 V (1.883 V) | about 2 h |

Every peak is under 1.95 V (the largest, 1.885 V at ff_hot, after the hand-over; the varactor's gate to
well at most 1.601 V). The 30 us runs (Riso 250 kOhm and the 10 x 10 um lead MIM of commit 5d47a74, not
the final values) end with the rail at 1.74 to 1.78 V, under 1.8 V on average, with the loop still
raising VT: settling at the 1.6 V setpoint lies beyond 30 us; at ff_hot the rail still swings to 1.883 V
within the last microsecond (cause not analysed). Not run: the -10 to 0 dBm step on this clamp (on the
earlier clamp a cold start delayed by 1 us, since the -10 dBm state is an empty store).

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

## A short version for CI

The cold start's first 2 us hold the rail's peak at tt (1.76 V at 2.0 us) but not at ss_cold (the hold at
1.85 V lasts until OK at 7.1 us; the 1.906 V peak is at 2.0 us), at about 7 minutes a corner on one core:
a row `overdrive_cold_2us` (peak VOUT at most 1.95 V over 0 to 2 us, every corner) would cost about 21
core-minutes of CI. It is proposed, not added.
