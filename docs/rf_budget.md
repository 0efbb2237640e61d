# RF budget: -10 dBm chain, three attempts, and the bound

Every figure here is from the schematic (no extracted layout), from the `pump` bench (benches/pump.sp, -10 dBm,
rail forced at 0.2 to 1.2 V, VT = 0, pump nodes precharged, 300 RF cycles, averages over the last 100) or the
`varbank` bench (benches/varbank.sp), run with `signoff sim ... --corner C`, or from scratch sweeps of the same
harness, which are marked as such. Hand estimates are marked as such. No mismatch run and none of the crossings
were run. The main function needs 12.5 uA at a 1.0 V rail (100 kOhm plus about 2.5 uA of control current).

## Result

The main function at -10 dBm is out of reach with the specification's fixed choices: a four-stage Dickson of
diode-connected nfet_01v8_lvt, the 50 Ohm port, a Q 10 series inductor, the 50 fF pad and the varactor
that the 0 dBm detune needs. Attempt 3 (below) gave 4.46 uA at a 1.0 V rail at tt and 2.33 uA at ss_cold,
against 12.5 uA, with a varactor whose gate oxide was overstressed (design review L4). The varactor that
keeps every device within 1.95 V (attempt 4, drawn and extracted) gives 0.06, -0.01 and 0.53 uA at a
1.0 V rail (tt, ss_cold, ff_hot): the stress rule costs the -10 dBm current (section "The stress fix").
Attempt 5 (the varactor's well biased from n6 with a peak clamp, a smaller gate behind a larger series
MIM) gives 0.14, 0.00 and 0.63 uA there, still about 1% of the need. Attempt 6 (a 2 x 12 um gate and a
20 nH inductor, for the -5 dBm match) gives 0.39, 0.04 and 1.08 uA on the pump bench. The design now is
attempt 6 with the well's bias resistor moved to n4 (section "Crossings stress"): 0.14, 0.007 and 1.02 uA
on the pump bench, whose well precharge moved with the tap, and 0.19, 0.033 and 0.85 uA after 1 us of
settling, where attempt 6 gives 0.14, 0.032 and 0.58 uA. The bound below shows why no sizing of this pump reaches 1.0 V: an idealised pump with ideal
capacitors reaches 8.7 uA at tt. It also gives the specification changes that would: an inductor Q near
55 to 100, or a rectifier with at most 0.41 V of drop at 12.5 uA.

## Derivation table (attempt 3, schematic; pump bench, tt and ss_cold)

Columns: Vp is the RFIN peak (vrfin_v), Vd = Vp - V/8 is the peak forward drop per diode, P is the RF power
into RFIN (prf_uw), Rp = Vp^2/(2P) is the pump's large-signal input resistance, Q = sqrt(Rp/50 - 1) is the
network Q a conjugate match to Rp would need, and 1/(1 + Q/10) is that match's efficiency with the Q 10
inductor. P/Pav is the power actually delivered (the pump is far from matched, so this is lower), the pump
efficiency is V x Iout / P, and DC out is V x Iout over the 100 uW available. Run: pump bench, tt and ss_cold,
25 nH.

tt:

| rail V | Iout uA | needed uA | Vp V | Vd V | P uW | Rp kOhm | Q | 1/(1+Q/10) | P/Pav | pump eff | DC out |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 2.92 | 4.5 | 0.572 | 0.547 | 19.0 | 8.6 | 13.1 | 43% | 19% | 3.1% | 0.6% |
| 0.4 | 4.74 | 6.5 | 0.641 | 0.591 | 27.5 | 7.5 | 12.2 | 45% | 27% | 6.9% | 1.9% |
| 0.6 | 5.21 | 8.5 | 0.685 | 0.610 | 30.2 | 7.8 | 12.4 | 45% | 30% | 10.4% | 3.1% |
| 0.8 | 4.98 | 10.5 | 0.715 | 0.615 | 29.4 | 8.7 | 13.1 | 43% | 29% | 13.5% | 4.0% |
| 1.0 | 4.46 | 12.5 | 0.739 | 0.614 | 27.1 | 10.1 | 14.2 | 41% | 27% | 16.5% | 4.5% |
| 1.2 | 3.80 | 14.5 | 0.760 | 0.610 | 23.8 | 12.1 | 15.5 | 39% | 24% | 19.1% | 4.6% |

ss_cold:

| rail V | Iout uA | needed uA | Vp V | Vd V | P uW | Rp kOhm | Q | 1/(1+Q/10) | P/Pav | pump eff | DC out |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.2 | 0.15 | 4.5 | 0.510 | 0.485 | 6.1 | 21.4 | 20.6 | 33% | 6% | 0.5% | 0.03% |
| 0.4 | 1.09 | 6.5 | 0.603 | 0.553 | 9.9 | 18.4 | 19.1 | 34% | 10% | 4.4% | 0.4% |
| 0.6 | 1.97 | 8.5 | 0.664 | 0.589 | 14.0 | 15.8 | 17.7 | 36% | 14% | 8.5% | 1.2% |
| 0.8 | 2.32 | 10.5 | 0.706 | 0.606 | 15.9 | 15.7 | 17.7 | 36% | 16% | 11.7% | 1.9% |
| 1.0 | 2.33 | 12.5 | 0.737 | 0.612 | 16.0 | 16.9 | 18.4 | 35% | 16% | 14.5% | 2.3% |
| 1.2 | 2.14 | 14.5 | 0.762 | 0.612 | 15.2 | 19.1 | 19.5 | 34% | 15% | 16.9% | 2.6% |

The architecture's budget assumed Vd 0.3 V, Vp 0.46 V, Rp 2 kOhm, Q 6, a 62% match and a 35% pump. At a 1.0 V
rail, the bench shows Vd 0.61 V, Vp 0.74 V, Rp 10 to 17 kOhm, and a required Q of 14 to 18. Only 16 to 27% of
the available power reaches RFIN, and the pump converts 15 to 17% of it. The rail that this chain supports is
below 0.2 V at tt and ss_cold (no equilibrium in the bench's range).

## The three attempts

Figures are from the pump bench (Iout at each rail, equilibrium rail and efficiency, RFIN peak and RF power at a
1.0 V rail) and the varbank bench (pump current at 0 dBm, a 1.6 V rail and VT = 1.45 V; it must be below 18.5 uA).

| | attempt 1 (first cut) | attempt 2 | attempt 3 (overstressed varactor, replaced by attempt 4) |
|---|---|---|---|
| diodes | W 5 / L 0.25, mixed tie (odd: body on anode; even: body two nodes below) | W 3.5 / L 0.25, every body on gate-drain | as 2 |
| RF well loads | none (no well on an RF node) | 4 x 7.7 fF (even diodes' wells on n1 n3 n5 n7) | as 2 |
| coupling / storage MIM | 12 / 12 um | 12 / 16 um, plus a 3.9 fF bottom-plate estimate on each coupling unit | as 2 |
| RFIN wiring estimate | 20 fF | 10 fF (100 um metal5 trunk) | as 2 |
| varactor | 18 fingers 2 / 0.5 um | 18 fingers | 24 fingers |
| inductor | 30 nH | 25 nH | 25 nH |
| tt Iout at 0.2 / 0.4 / 0.6 / 0.8 / 1.0 / 1.2 V, uA | 2.60 / 4.39 / 5.18 / 5.22 / 4.52 / 4.22 | 5.97 / 6.51 / 6.00 / 5.15 / 4.22 / 3.29 | 2.92 / 4.74 / 5.21 / 4.98 / 4.46 / 3.80 |
| ss_cold Iout, same rails | 0.31 / 1.70 / 3.00 / 3.14 / 3.44 / 3.05 | 1.87 / 3.47 / 4.03 / 3.90 / 3.50 / 2.98 | 0.15 / 1.09 / 1.97 / 2.32 / 2.33 / 2.14 |
| ff_hot Iout, same rails | 5.96 / 6.99 / 7.05 / 6.76 / 5.28 / 4.93 | 8.53 / 7.50 / 6.11 / 4.73 / 3.47 / 2.36 | 7.07 / 7.51 / 6.93 / 5.98 / 4.92 / 3.85 |
| equilibrium rail, efficiency: tt | none >= 0.2 V | 0.401 V, 1.61% | none >= 0.2 V |
| ss_cold | none >= 0.2 V | none >= 0.2 V | none >= 0.2 V |
| ff_hot | 0.450 V, 2.03% | 0.459 V, 2.11% | 0.478 V, 2.29% |
| RFIN peak at 1.0 V, tt / ss_cold / ff_hot | 0.81 / 0.83 / 0.79 V | 0.74 / 0.76 / 0.69 V | 0.74 / 0.74 / 0.71 V |
| RF power into RFIN at 1.0 V, tt / ss_cold / ff_hot | 27.9 / 20.8 / 31.5 uW | 24.6 / 21.9 / 18.7 uW | 27.1 / 16.0 / 27.7 uW |
| 0 dBm pump current at VT 1.45 V, tt / ss_cold / ff_hot | 10.4 / 6.3 / 14.8 uA | 31.9 / 21.6 / 40.4 uA (fails) | 7.1 / 1.6 / 14.2 uA |
| 0 dBm detune, dB | 8.06 / 10.11 / 6.83 | 3.61 / 5.24 / 2.64 | 10.34 / 15.54 / 7.49 |

Attempt 1 figures are from the first cut's design notes. They were taken with the kit's well diodes, not
MIM estimates, and without the bottom-plate estimate. The same netlist with MIM well estimates, rerun on the
pump bench at tt, gave 2.65 / 4.45 / 5.06 / 4.93 / 4.48 / 3.89 uA, and its 0 dBm figures were not rerun.
Attempt 2 ss_cold and ff_hot RFIN and power figures are from its pump bench runs at those corners.

### Attempt 2: stronger diodes, fewer RFIN parasitics, inductor retuned
What changed, and why:
- Every diode's p-well is tied to its gate-drain. This gives forward body bias of up to the diode's own drop
  while it conducts, and reverse bias while it blocks. The even diodes' wells then sit on the odd (RF) nodes.
  Their well-to-DNW junctions (9.1 fF at zero bias, about 7.7 fF at the reverse bias of a 1.0 V rail) are
  counted as MIM loads from the odd nodes to VOUT. The kit's pw2dn card still stalls ngspice, so it is not
  used.
- A load that the first cut left out is now counted: the coupling MIMs' metal3 bottom plate to substrate,
  about 3.9 fF per unit (from the kit's Magic tech file).
- The RFIN wiring estimate is 10 fF (a 3 x 100 um metal5 trunk, with the core beside the pad) instead of 20 fF.
- The storage MIMs are 16 um on a side (a little more current at low rails in the scratch sweeps).
- W was set by sweeps at tt with the inductor retuned for each point. W 3.5 um gave the highest
  equilibrium; 3.0, 5 and 8 um gave less. L 0.25 um was kept: W 4 / L 0.4 gave less. Coupling 10 um instead
  of 12 um gave less, because the lower coupling ratio costs more than its smaller bottom plate saves.
- Inductor: 25 nH, the best for the low-rail equilibrium at tt.

Scratch comparison at tt, same RFIN loads, 18 fingers, each at its best inductor: mixed tie with W 5 gave an
equilibrium of 0.30 V (26 nH); the gate-drain tie with W 3.5 gave 0.40 V (25 nH).

Outcome: the equilibrium at tt rose to 0.40 V (1.6%). At ss_cold there is still none. The 0 dBm detune is
lost at every corner: the varbank bench left 32, 22 and 40 uA at VT 1.45 V against 18.5 uA. Two causes:
- The pump is stronger at 0 dBm.
- The tuned node now carries about 176 fF at VT = 0, so the varactor's 95 fF of dC is a smaller fraction.

Attempt 2 is therefore not kept.

### Attempt 3: restore the 0 dBm detune at the least -10 dBm cost
What changed: the varactor grew from 18 to 24 fingers (C at VT 0 rose from 25 to 34 fF, dC at the -10 dBm
amplitude from 97 to 127 fF). The inductor stayed at 25 nH: with 24 fingers at 24 nH, ff_hot kept 21.5 uA
(fails). Alternatives weighed on the benches and in scratch runs:
- 26 or 28 fingers at 24 nH pass the detune, but give less current at rails of 0.6 V and above (26 fingers,
  tt: 3.03 / 4.81 / 5.14 / 4.77 / 4.11 / 3.34 uA).
- Varactor fingers of L 1.0 um detune more per fF at VT 0, but lose more at -10 dBm.

Outcome: the detune passes at every corner (7.1, 1.6, 14.2 uA). At tt the current is within -0.1 to
+0.3 uA of the first cut's (MIM-well rerun) at every rail, now with the bottom-plate loads counted. At
ss_cold it is 0.2 to 1.1 uA less than the first cut's notes; the likely cause is that the ff_hot detune
keeps the inductor above what the corner's higher capacitance wants (below). At ff_hot it is higher at 0.2
and 0.4 V and lower above. Scratch comparison with the same loads and the 24-finger varactor need:
the first cut's mixed-tie pump at 29 nH (where a scratch detune check with VT on an ideal source passed) gave
0.35 to 0.5 uA less than attempt 3 at tt and 0.1 uA more at ss_cold.

Inductor per corner (one value for all): at tt the -10 dBm current up to a 0.6 V rail and at ss_cold at every rail
rises as L falls to 24 nH (scratch: ss_cold 2.82 uA at 1.0 V with 24 nH against 2.32 at 25 nH). The ff_hot
detune sets the floor at 25 nH.

## The bound

A hand model of the port, calibrated on the bench: the 50 Ohm source of open-circuit peak Vs = 0.2 V (-10 dBm)
drives the series inductor (R = X/10) into RFIN, which is tuned by a total capacitance of reactance X. A
Dickson of N stages delivers Iout = P/(2N Vp), so with N = 4 the port's load line at RFIN is

    Iout = (Vs - Vp/Q - 50 Vp / X) / (16 X).

It predicts 4.66 uA for attempt 3 at tt and a 1.0 V rail (X = 377 Ohm for 25 nH, Vp 0.739 V), against
4.46 uA on the bench.

- Over X, the best is Iout_max = (Vs - Vp/Q)^2 / (64 x 50 x Vp) at X = 100 Vp / (Vs - Vp/Q).
- The rail of 1.0 V needs 12.5 uA. With Q = 10 this requires Vp <= 0.536 V, at X = 366 Ohm (181 fF, which is
  about the present node). That leaves a peak diode drop of at most 0.41 V per diode at 12.5 uA average.
- The kept pump, driven by an ideal sine through 1 Ohm at a 1.0 V rail (scratch), gives 12.5 uA only at
  Vp 0.84 V (tt) and 0.875 V (ss_cold). It takes 75 to 78 uW and shows 66 to 72 fF at RFIN (tt) and 77 to
  82 fF (ss_cold).
- At Vp 0.84 V the load line's best over any X is 4.98 uA with Q 10. That is the load line at the landed
  pump's own amplitude, not a ceiling for any sizing: a pump with less drop at the same current runs at a
  lower Vp, where the load line gives more.
- The bound, from the project's idealised-pump bench (benches/bound.sp, `make bound`, not in CI; a bound
  study, so its capacitors are ideal): eight nfet_01v8_lvt diodes W 20 / L 0.25 um with the body on the
  gate-drain and no wells, 10 pF ideal coupling and storage capacitors, no pad and no varactor, the 50 Ohm
  port and a Q 10 inductor swept in 1 nH steps; rail forced at 1.0 V, 300 cycles, the last 100 averaged.

  | run (make bound) | tt, 27 C | ss, 0 C |
  |---|---|---|
  | bare, best inductor | 8.70 uA (29 nH) | 7.49 uA (28 nH) |
  | bare, 30 nH, rails 0.6 / 0.8 / 1.0 / 1.2 V | 9.78 / 9.23 / 8.64 / 8.01 uA | 7.61 / 7.22 / 6.80 / 6.36 uA |
  | with 94 fF at RFIN (pad 50, varactor 34, wiring 10 fF), W 20, best of 16 to 21 nH | 5.36 uA (18 nH) | 3.28 uA (17 nH) |
  | with 94 fF, W 10, best of 24 to 30 nH | 7.65 uA (25 nH) | 6.47 uA (25 nH) |

  The bound at a 1.0 V rail is therefore about 8.7 uA at tt and 7.5 uA at ss, 0 C, for any sizing of this
  rectifier behind a Q 10 inductor (70% and 60% of the 12.5 uA needed), and about 7.7 uA with the first
  cut's 94 fF of pad, varactor and wiring. The RFIN peak at the bound is 0.64 V (tt): the ideal pump's
  diodes pass 8.6 uA with about 0.5 V of peak drop, above the 0.41 V that 12.5 uA would allow.
- The landed pumps sit well below the bound (4.2 to 4.5 uA at tt for attempts 1 to 3): their MIM coupling
  (about 300 fF against 10 pF ideal), the well and plate loads on the odd nodes and the 0 dBm varactor's
  capacitance take the rest. Closing that gap is still short of 12.5 uA.

Changes of the specification that would reach 1.0 V (hand estimates from the same load line, tt unless said):

| change | estimate |
|---|---|
| threshold-compensated rectifier (or any with Vd at most 0.41 V at 12.5 uA) | With Vd 0.2 V, Vp = 0.125 V + 0.2 V and the present node (X 377 Ohm): Iout = 33.2 - 38.6 Vp uA, equilibrium near 1.55 V, efficiency near 24% (hand estimate; a compensated rectifier's own input capacitance and bias current are not counted). |
| higher-Q inductor | With this pump (Vp 0.84 V at tt, 0.875 V at ss_cold) at the node's present 165 to 176 fF (X 377 to 407 Ohm), 12.5 uA needs Q about 55 to 65 at tt and 90 to 100 at ss_cold; an ideal inductor gives about 14.6 uA at tt. The best X (about 145 fF) is below the node's floor (pump, pad, wiring and varactor). |
| smaller pad | Not enough alone. With no pad at all, the present pump and node less 50 fF (X 526 Ohm) give at most about 4.3 to 6.6 uA at 1.0 V, between the Vp of 0.84 and 0.74 V; the Q 10 ceiling at Vp 0.84 V is 4.98 uA for any C. It helps only together with one of the two changes above. |
| fewer stages | No help: with N = 2 each diode still needs about 0.72 V of drop at 12.5 uA, so Vp would be 0.97 V, and the port's load line gives no current there with Q 10. |
| more available power | About -7 dBm for this pump at the present node with Q 10 (Vs 0.27 V instead of 0.2 V). This is outside the specification. |

## The stress fix (design review L4) and its cost: attempt 4

The varactor of attempts 1 to 3 (pfet_01v8, gate on RFIN, source and drain on VT, n-well on VOUT) put
2.7 V between gate and well at VT = 0 with the tuned 0 dBm swing of RFIN (peak 1.1 V) on a 1.6 V rail,
and 2.27 to 2.52 V between gate and channel in regulation: over the 1.95 V rating. Every terminal pair of
every device of the core now stays within it (varbank bench, vmax_dev_v, on the extracted core: 1.853,
1.891 and 1.795 V at tt, ss_cold and ff_hot, over VT 0 to 1.45 V at a 1.6 V rail and 0 to 1.7 V at 1.8 V,
0 dBm; the largest is the varactor's gate to well at VT = 0 and 1.8 V).

The connection (ip/varbank.spice): a series MIM from RFIN to the varactor's n-well XW, the well held at
VOUT/2 by 280 kOhm of res_high_po from the pump's mid node (no DC current), the gate on VT, source and
drain on GND. The gate is never below its source and drain, so the channel never inverts, and C rises
from depletion to accumulation as VT rises: 0 slope reversals at every amplitude and corner. Ruled out on
the way (scratch runs of the varbank harness): the gate on the series MIM with its DC from a pump node and
the well on VOUT or on n6 (the onset of inversion moves up by the gate's DC, and at 0 dBm, VT 1.45 V the
bank then gives only 54 fF of change; with a 1.1 V swing and a 1.8 V rail no gate bias keeps both gate to
well and gate to channel within 1.95 V); the well on VT (the accumulation branch of DR2 returns); a VT
ceiling alone (the gate-to-well voltage at VT = 0 is the overstress, whatever VT reaches).

The cost. A gate that may not sit more than about 1.95 V less the RF swing from its well cannot be in deep
depletion at VT = 0: the C ratio over the VT range falls from 4.1 to 2.5, and C at VT = 0 rises from 34 to
54 to 68 fF (part 2 of the varbank bench: the varactor alone at the 0 and -10 dBm amplitudes). The ff_hot 0 dBm detune sets the
inductor at 25 nH as before, so the -10 dBm match moves far off: RFIN peak 0.57 V at a 1.0 V rail at tt
(0.74 V in attempt 3), 3.7 uW into RFIN (27 uW).

Sizing, on the extracted core at 25 nH (varbank and pump benches, three corners; each size redrawn and
re-extracted): pump current left at 0 dBm, VT 1.45 V, 1.6 V rail (must be under 18.5 uA), the largest
device voltage, and the -10 dBm pump current at a 1.0 V rail.

| varactor gate, series MIM | 0 dBm current at VT 1.45 V, tt / ss_cold / ff_hot | largest voltage | -10 dBm at 1.0 V, tt / ss_cold / ff_hot |
|---|---|---|---|
| 4 x 8 / 1 um, 16 um (a p+ guard ring on GND, which Magic folds into the varactor's source junction) | 0.11 / 0.00 / 1.36 uA | 1.77 V | -0.01 / -0.01 / 0.00 uA |
| 2 x 5 / 2 um, 16 um (n-tap guard ring, as drawn now) | 17.5 / 9.7 / 27.8 uA (fails) | 1.98 V (fails) | 0.96 / 0.21 / 2.63 uA |
| 2 x 6 / 2 um, 13 um | 17.3 / 8.8 / 28.4 uA (fails) | 1.91 V | 0.74 / 0.13 / 2.38 uA |
| 2 x 7 / 2 um, 15 um | 3.6 / 0.6 / 11.6 uA | 1.93 V | 0.13 / 0.01 / 0.87 uA |
| 2 x 8 / 2 um, 14 um (kept) | 2.4 / 0.3 / 9.5 uA | 1.89 V | 0.06 / -0.01 / 0.53 uA |

The kept size has 9 uA of margin on the 0 dBm detune at ff_hot and 60 mV on the stress rating; the smaller
ones that pass the detune give at most 0.9 uA at -10 dBm, so the margin was preferred. detune_0dbm reads
10.67, 12.29 and 7.41 dB (the 9 dB budget is still missed at ff_hot, as in attempt 3, while the current left
there is half of attempt 3's).

The loop still regulates at 0 dBm with the drawn core: the harvest bench's equilibrium rail is 1.604,
1.601 and 1.601 V at tt, ss_cold and ff_hot (extracted core, the other blocks schematic; a scratch copy of
the harvest bench whose pump precharge uses the extracted core's node names, xpump_n1 .. xpump_n7). VT
at the rail just above the setpoint is 1.47 to 1.52 V there: above the 1.45 V that the varbank bench
assumes at a 1.6 V rail, but its gate-to-well DC (VT - VOUT/2, 0.71 V) is below that of the bench's
1.8 V case (VT 1.7 V, 0.8 V), which the stress figure covers.

## Attempt 5: the varactor's well from n6, its peak clamped

Aim: less C at RFIN at VT = 0 at the -10 dBm amplitude, so more -10 dBm current, with every device within
1.95 V, 0 slope reversals and the 0 dBm current at VT 1.45 V and a 1.6 V rail under 18.5 uA with margin.

Why the well bias. The gate-to-well window is VT - XW -/+ a (a, the RF swing on XW). At VT = 0 the peak is
XW + a, and at 0 dBm with a 1.8 V rail a is about 1.0 V, so from a fixed fraction of the rail XW may not
exceed about VOUT/2: attempt 4's tap on n4 is the highest fraction that a plain tap allows. At -10 dBm (a
about 0.45 V, rail 1.0 V or less) that rule is far from binding, and a higher XW puts the varactor in
deeper depletion. A divider or a clamp to GND draws DC current from the pump, which at -10 dBm has none (a
diode-connected nfet_01v8 from a 1 MOhm feed holds 0.70 V at a 1.0 V rail and 0.84 V at 1.8 V, but takes
0.3 uA at 1.0 V: scratch DC sweep, three corners). So the tap is the storage node n6 (3/4 of VOUT, no DC
current drawn), and a pfet_01v8_lvt from XW into n6 (gate, drain and its own n-well on n6) clamps XW's
peak at n6 + Vf once the swing is large: then the gate-to-well peak at VT = 0 is n6 + Vf whatever the
swing, and the clamp's rectified current returns through the bias resistor. At small swing (-10 dBm, or
0 dBm detuned at VT 1.45 V) the clamp is off and XW sits at n6.

Upper bounds first (scratch, the extracted core of attempt 4 edited by hand, pump bench at tt, 1.0 V
rail, the well precharged to its DC): the resistor from VOUT instead of n4, 0.39 uA; from n6 with no
clamp, 0.18 uA (0.06 uA from n4); the resistor doubled to 560 kOhm, no change (0.058 uA).

Steps (extracted core; "drawn" = redrawn, signoff/core.toml DRC 0, LVS match, extracted by signoff;
"edited" = the previous extraction edited by hand, scratch deck of the same bench). Figures: the -10 dBm
pump current at a 1.0 V rail (pump bench), the largest device voltage (varbank.vmax_dev_v; 1.6 and 1.8 V
rails), the same at a 1.95 V rail (vmax_dev_v_od, VT 0, 0.925 and 1.85 V), the 0 dBm current at VT 1.45 V
and 1.6 V (iout_ua_vtr) and detune_db.

| gate, series MIM, clamp W | -10 dBm at 1.0 V, uA, tt / ss_cold / ff_hot | vmax_dev_v, V, tt / ss_cold / ff_hot | at 1.95 V rail, ss_cold | 0 dBm at VT 1.45 V, uA, tt / ss_cold / ff_hot | detune dB, tt / ff_hot |
|---|---|---|---|---|---|
| attempt 4: 2 x 8, 14 um, no clamp, tap n4 | 0.058 / -0.01 / 0.53 | 1.853 / 1.891 / 1.795 | 1.988 (fails; edited: attempt 4's core under this bench) | 2.43 / 0.33 / 9.50 | 10.67 / 7.41 |
| 2 x 8, 14 um, 1 um (edited) | 0.198 tt | 2.04 at ss_cold (fails) | - | 15.8 at ff_hot | - / 5.5 |
| 2 x 8, 14 um, 4 um (edited) | 0.186 tt | 1.903 at ss_cold | - | 1.88 at ss_cold | - |
| 2 x 8, 14 um, 6 um (edited) | 0.170 tt | 1.879 at ss_cold | - | 5.18 / 1.71 / 12.2 | 8.79 (fails) / 6.35 |
| 2 x 7.5, 14 um, 6 um (edited) | 0.255 tt | 1.880 at ss_cold | - | 6.93 / 2.66 / 14.5 | 8.02 (fails) / 5.77 |
| 2 x 7, 14 um, 6 um (edited) | 0.367 tt | - | - | 17.2 at ff_hot (no margin) | - / 5.20 |
| 2 x 8, 14 um, 10 um (drawn) | 0.133 / 0.003 / 0.642 | 1.747 / 1.849 / 1.728 | 1.965 (fails) | 4.50 / 1.46 / 10.95 | 9.09 / 6.64 |
| 2 x 8, 14 um, 16 um (drawn) | 0.098 / -0.001 / 0.557 | 1.729 / 1.831 / 1.727 | 1.946 | 3.99 / 1.23 / 10.19 | 9.34 / 6.83 |
| 2 x 7, 16 um, 16 um (edited) | 0.171 tt | 1.737 / 1.842 / 1.726 | 1.956 (fails) | 3.26 / 1.17 / 8.22 | 9.86 / 7.58 |
| 2 x 7, 16 um, 20 um (drawn, kept) | 0.136 / 0.001 / 0.631 | 1.729 / 1.833 / 1.726 | 1.948 | 2.90 / 1.05 / 7.40 | 10.07 / 7.85 |

(The edited rows with a 1 to 6 um clamp used a single-finger clamp; "-" is not run. The 2 x 8, 14 um, 20 um
point, edited: 1.937 V at a 1.95 V rail, ss_cold.)

Kept: gate 2 x 7 / 2 um, series MIM 16 x 16 um, clamp pfet_01v8_lvt 2 x 10 / 0.35 um, bias resistor from
n6. Against attempt 4, on the extracted core (signoff sim signoff/boarec.toml pump --at pin_dbm=-10 and
varbank, --samples 0, each corner): the -10 dBm current at a 1.0 V rail 0.136 / 0.001 / 0.631 uA (from
0.058 / -0.01 / 0.53); every device within 1.95 V with more margin (1.729 / 1.833 / 1.726 V, from 1.853 /
1.891 / 1.795), now also at a 1.95 V rail (1.878 / 1.948 / 1.877 V, where attempt 4 gives 1.988 V at
ss_cold: 2 mV of margin at ss_cold, none to spare); 0 slope reversals at every amplitude and corner; the
0 dBm current at VT 1.45 V 2.90 / 1.05 / 7.40 uA (from 2.43 / 0.33 / 9.50), under 18.5 uA with 11 uA of
margin; detune 10.07 / 11.36 / 7.85 dB (from 10.67 / 12.29 / 7.41: ff_hot still under the 9 dB budget,
less so). The pump's own peak (vmax_pump_v) rises from 1.30 to 1.45 V: the clamp's n6 - XW at XW's
trough. The gain is real but small: 1% of the 12.5 uA that the main function needs, the -10 dBm match
still far off at 25 nH (RFIN peak 0.558 V at tt). C at VT 0 at the -10 dBm amplitude (varbank part 2,
with the clamp on the well) is 63.4 / 64.9 / 62.2 fF, about as before: the deeper depletion is offset by
the clamp's junction and overlap on XW. The RF power into RFIN at a 1.0 V rail, tt, is 3.82 uW against
3.71 (3.60 with the 2 x 8 / 14 um / 16 um core, whose current also rose, to 0.098 uA): more of the power
reaches the pump than before; where less is lost was not isolated.

The loop at 0 dBm still regulates with this core (whole circuit, drawn core extracted, the other blocks
schematic; signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=0 -j 2 --samples 0): rail
1.602, 1.600 and 1.600 V at tt, ss_cold and ff_hot (1.604, 1.601 and 1.601 V with attempt 4); VT at the
first rail above the setpoint 1.50 V (tt, 1.605 V), 1.44 V (ss_cold, 1.602 V) and 1.51 V (ff_hot,
1.608 V). About 2 min a corner.

## Attempt 6: a larger gate and a 20 nH inductor, for the -5 dBm match

Aim: with the accumulation-mode varactor of attempts 4 and 5 (C ratio about 2.2 to 2.5 over VT 0 to
1.45 V, C(0) about 63 fF), the 25 nH inductor that the 0 dBm detune needed left the match far off at
VT 0: at -5 dBm the whole circuit's rail settled at 0.69, 0.08 and 1.07 V (tt, ss_cold, ff_hot), so the
loop never regulated there. Targets, each at tt, ss_cold and ff_hot on the extracted core: (1) at -5 dBm
and VT 0 the pump alone gives at least the 16 uA load and 2 uA of control at a 1.6 V rail, with margin;
(2) the 0 dBm pump current at VT 1.45 V and a 1.6 V rail (iout_ua_vtr) stays under 18.5 uA with margin;
(3) every device within 1.95 V (vmax_dev_v, and vmax_dev_v_od at the 1.95 V rail), 0 slope reversals;
(4) the -10 dBm current does not fall. One inductor for every corner.

The trade. A smaller inductor tunes the node at VT 0 (more -5 dBm current) and also brings VT 1.45 V
closer to tune (less detune); a larger varactor gives more change of C (more detune) and more C at VT 0
(the tuned inductor falls). The hard corners pull apart: the -5 dBm current is lowest at ss_cold (weak
diodes, high capacitors) and the 0 dBm current left at VT 1.45 V is highest at ff_hot (strong diodes, low
capacitors). A larger series MIM passes more of the varactor's change to RFIN (the best trade of the
table), but also more of the RFIN swing to the well XW, whose peak (n6 plus the clamp's drop) is the
gate-to-well and well-to-junction voltage at VT 0: at the 1.95 V rail, ss_cold, it passes 1.95 V for every
series MIM above about 17 um at the inductor that suits it.

Scratch sweep (the extracted core of attempt 5 edited by hand: varactor finger width W, series MIM side
M, `lser` set in a scratch copy of each deck; pump bench with rails 1.0 to 1.6 V at -5 dBm, ss_cold;
varbank bench, ff_hot; the XW peak from a scratch deck of the varbank harness at the 1.95 V rail, 0 dBm,
VT 0, 0.925 and 1.85 V, ss_cold, the largest of the three). Figures: -5 dBm pump current at a 1.6 V rail,
ss_cold (needs 18 uA) / iout_ua_vtr, ff_hot (under 18.5 uA) / XW peak at 1.95 V, ss_cold (at most 1.95 V).

| gate W x 2 / 2 um, series MIM | 23 nH | 22 nH | 21 nH | 20 nH | 19 nH | 18 nH | 17 nH |
|---|---|---|---|---|---|---|---|
| 7, 16 um (attempt 5) | 11.9 / 18.3 | 14.7 / 25.5 / 1.946 | 17.0 / 33.5 | - | - | - | - |
| 9, 16 um | 7.4 / 8.1 | 10.5 / 13.5 / 1.945 | 13.5 / 20.4 | - | - | - | - |
| 10, 16 um | 5.5 / 5.2 | 8.5 / 9.4 | 11.6 / 15.4 | - | - | - | - |
| 11, 16 um | 3.8 / 3.4 | 6.6 / 6.5 | 9.8 / 11.4 | 12.8 / 18.2 / 1.943 | - | - | - |
| 12, 16 um (kept) | 2.5 / 2.3 | 4.9 / 4.5 | 7.9 / 8.4 | 11.1 / 14.3 / 1.942 | - | - | - |
| 13, 16 um | - | - | - | 9.4 / 11.2 | - | - | - |
| 12, 17 um | - | - | - | - | 13.1 / 16.6 / 1.946 | - | - |
| 12, 18 um | - | - | - | - | 12.5 / 12.3 / 1.9505 (fails) | - | - |
| 10, 20 um | - | - | - | 12.3 / 8.4 | 14.9 / 14.4 / 1.962 (fails) | - | - |
| 12, 20 um | - | - | 5.5 / 1.8 | 8.4 / 3.4 | 11.4 / 6.7 | 14.0 / 12.1 / 1.960 (fails) | - |
| 10, 24 um | - | - | - | - | 14.0 / 6.9 | 16.1 / 12.2 / 1.993 (fails) | - |
| 10, 28 um | - | - | - | - | - | 16.1 / 7.7 | 17.4 / 13.3 / 2.018 (fails) |
| 10, 32 um | - | - | - | - | - | 16.6 / 5.9 | 18.0 / 10.2 / 2.061 (fails) |

At 16.5 nH the 10 um, 32 um point gives 18.3 / 13.2 uA: the only points that meet (1) at ss_cold with
(2) at ff_hot are those with a series MIM of 28 to 32 um, and there the well's peak reaches 2.02 to
2.06 V at ss_cold and the 1.95 V rail (the varbank bench's vmax_dev_v_od, 2.061 V; vmax_dev_v 1.932 V at
the 1.8 V rail). Tried against that, on the 10 um, 32 um or 24 um point (same scratch harness): the clamp
twice as wide (2.056 V: its drop hardly moves), three times as wide (1.99 V: at VT 1.85 V its rectified
current lifts n6 to 1.56 V, and the peak with it), the bias resistor three times as long (1.985 V); the
clamp's gate and drain on n4 with its well on n6 (XW's peak 1.67 to 1.92 V, but its trough falls to
-0.56 V, which forward-biases the varactor's source and drain junctions, n6 - XW reaches 2.03 V, and the
-5 dBm current at 17 nH falls from 18.0 to 15.3 uA): not pursued.

Kept: gate 2 x 12 / 2 um (2 x 7 before) behind the same 16 x 16 um series MIM, inductor 20 nH (25 nH
before); the clamp, the bias resistor and the pump are unchanged. Drawn (layout/core.py, finger width
only), `signoff run signoff/core.toml`: DRC 0, LVS match, the layout fault caught; extracted by `signoff
extract signoff/core.toml core` (XW to GND 27.6 fF, 21.6 before). On the drawn core (signoff sim
signoff/boarec.toml BENCH --corner C -j 2 --samples 0):

| figure (bench) | tt | ss_cold | ff_hot | attempt 5 (25 nH), tt / ss_cold / ff_hot |
|---|---|---|---|---|
| -5 dBm pump current at VT 0, 1.6 V rail, uA (pump --at pin_dbm=-5) | 13.61 | 10.39 | 17.21 | not run on the bench (scratch: 7.0 uA at 1.0 V, tt) |
| the same at 1.0 V, uA | 11.67 | 8.28 | 16.04 | - |
| harvest at -5 dBm, rail V (harvest --at pin_dbm=-5) | 0.929 | 0.10 | 1.098 | 0.69 / 0.08 / 1.07 |
| harvest at 0 dBm, rail V (harvest --at pin_dbm=0) | 1.600 | 1.604 | 1.604 | 1.602 / 1.600 / 1.600 |
| 0 dBm current at VT 1.45 V, 1.6 V rail, uA (varbank, iout_ua_vtr) | 5.51 | 1.76 | 13.45 | 2.90 / 1.05 / 7.40 |
| detune_db (varbank) | 8.33 | 9.87 | 6.18 | 10.07 / 11.36 / 7.85 |
| vmax_dev_v, V (varbank) | 1.741 | 1.827 | 1.739 | 1.729 / 1.833 / 1.726 |
| vmax_dev_v_od (1.95 V rail), V (varbank) | 1.892 | 1.942 | 1.890 | 1.878 / 1.948 / 1.877 |
| slope reversals, 0 and -10 dBm (varbank) | 0 | 0 | 0 | 0 |
| C at VT 0 / 1.45 V, -10 dBm amplitude, fF (varbank part 2, schematic) | 92.0 / 211.2 | 94.3 / 224.4 | 89.6 / 197.8 | 63.4 / 64.9 / 62.2 at VT 0 |
| -10 dBm pump current at a 1.0 V rail, uA (pump --at pin_dbm=-10) | 0.391 | 0.040 | 1.084 | 0.136 / 0.001 / 0.631 |

Outcome. (2), (3) and (4) hold: the 0 dBm current left at VT 1.45 V is at most 13.4 uA (ff_hot, 5 uA of
margin), every device stays within 1.95 V with a little more margin than attempt 5 (1.942 V at ss_cold and
the 1.95 V rail), and the -10 dBm current rises at every corner. (1) is not met at any corner: the -5 dBm
current at a 1.6 V rail is 13.61, 10.39 and 17.21 uA against 18 uA, and the whole circuit's rail at -5 dBm
rises to 0.929 V at tt (from 0.69) and 1.098 V at ff_hot, but stays at 0.10 V at ss_cold, where the pump
gives less than the load at every rail from 0.1 V up (harvest bench: margin -0.03 uA at 0.1 V, -3.3 uA
at 1.0 V, -7.7 uA at 1.58 V). At ff_hot the whole circuit is short of the setpoint by only 1.3 to 1.7 uA
(margin at 1.55 and 1.58 V, the control path up), but its rail stops at 1.098 V: with the rail-OK signal
low the circuit's margin falls to -8.9 uA at 1.18 V and -194 uA at 1.37 V, far more than the pump bench's
current changes there (16.9 and 17.2 uA at 1.2 and 1.4 V), so some block outside the core draws it in that
state (not isolated here). The detune_0dbm row (9 dB budget) is now missed at tt as well as at
ff_hot (8.33 and 6.18 dB): the current left at VT 1.45 V, which is what the loop needs, has margin.
With this topology the 1.95 V rating of the varactor's well caps the series MIM near 17 um, and then the
best -5 dBm current at ss_cold that keeps 4 uA of detune margin at ff_hot is 10.5 to 11.6 uA (table
above; 10.4 uA drawn):
the -5 dBm regulation at ss_cold needs either a well clamp that holds XW's peak well below n6 + 0.5 V
without a forward junction at its trough, or a varactor with more C ratio than the accumulation-mode
pfet gives within 1.95 V.

A lower inductor does not close it either (scratch copies of the tree with `lser` edited, attempt 6's core,
`signoff sim ... pump --corner ss_cold --at pin_dbm=-5` and `varbank --corner ff_hot`): at 18 nH the
-5 dBm current at a 1.6 V rail is 15.58 uA at ss_cold and the 0 dBm current left at VT 1.45 V is 30.2 uA
at ff_hot; at 16 nH, 16.39 and 50.1 uA. The -5 dBm current at ss_cold stays under the 18 uA needed while
the ff_hot detune is lost, so the inductor stays at 20 nH, and phase_margin at -5 dBm, which needs the
rail at the setpoint, stays unmeasurable (signoff/pending).

## Crossings stress: the well's bias from n4

Aim: `make crossings` (docs/crossings.md) found the drawn core of attempt 6 over the 1.95 V rating with the
rail at the 1.95 V overdrive limit (varbank bench, vmax_dev_v_od): 1.974 V at sf, 0 C (x_sf_0c) and
1.955 V at ss, 0 C with low passives (x_ss_res_low); 1.942 V at ss_cold. Target: at most 1.93 V at those two
crossings and the three locked corners, with 0 slope reversals, the detune no worse, the 0 dBm rail
regulating and the -5 and -10 dBm pump current not lower.

Cause (scratch deck of the varbank harness on attempt 6's extraction, x_sf_0c, 0 dBm, 1.95 V rail, VT 0,
0.925 and 1.85 V). The figure is the well XW's positive peak at VT 0: well to the source and drain on GND
1.974 V, gate (VT, -8 mV) to well 1.961 V; at VT 0.925 V the peak is 1.959 V. Not the negative swing
(XW's trough 0.13 V, no junction forward-biased) and not VT 1.85 V (1.91 V). The peak is n6 at that
instant, 1.504 V (its mean 1.460 V, 3/4 of the rail), plus the clamp's drop, 0.470 V. Two parts to act
on: n6's ripple at the RF peaks (44 mV: the pump carries 64 uA at 0 dBm, VT 0), and the clamp's drop at
the current it returns at each peak, which is the resistor's pull-up of XW's DC (1.02 V) toward n6:
(1.46 - 1.02) V / 280 kOhm = 1.6 uA.

Trials (scratch decks, attempt 6's extraction edited by hand; the XW peak at x_sf_0c as above; the pump
current of the 1.0 V rail, VT 0, after 1 us, tt, "settled"; attempt 6: 1.974 V, 0.140 uA at -10 dBm,
10.91 uA at -5 dBm):

| change | XW peak, V | settled -10 / -5 dBm, uA |
|---|---|---|
| resistor 2x / 3x / 5x (600 / 900 / 1500 um from n6) | 1.953 / 1.944 / 1.937 | 3x: 0.132 / 9.85 |
| clamp 2x wider (W 40) | 1.949 | - |
| n6's storage 2x (a second 16 x 16 um unit) / 24 x 24 um | 1.947 / 1.944 | 2x: 0.150 / 10.62 |
| clamp's gates on n6 through 28 kOhm and a 10 x 10 um MIM (n6's ripple filtered) | 1.949 | 0.140 / 10.53 |
| the same + n6's storage 2x / 3x / 4x | 1.936 / 1.931 / 1.929 | 2x: 0.151 / 10.46 |
| resistor 3x + storage 2x; clamp W 40 + storage 2x | 1.917; 1.917 | 0.142 / 9.52; clamp W 40: bench -10 dBm 0.27 against 0.39 |
| resistor (280 kOhm) from n5 / + gate filter / + gate filter and storage 2x | 1.949 / 1.925 / 1.910 | 0.153 / 9.77; 0.157 / 9.42; 0.160 / 9.30 |
| clamp on its own node, fed from n6 through 280 kOhm, 12 x 12 um MIM to GND | 2.231 | (the clamp's charge at the start lifts its own reference) |
| resistor from n4: 300 / 150 / 80 / 40 um | 1.922 / 1.922 / 1.923 / 1.924 | 0.137 / 10.04; 0.139 / 10.61; 0.139 / 11.07; 0.138 / 11.50 |
| resistor 40 um from n4 + n6's storage 2x | 1.898 | 0.143 / 11.22 |

Every change that lowers the peak through the clamp's current (a longer resistor, a lower tap, a wider
clamp) lowers XW's DC in the -5 dBm state too, where the clamp also sets it, and so the -5 dBm current:
the 1.0 V rail's -5 dBm current follows XW's DC (about 2.5% for 10 mV). The tap on n4 escapes this: the
clamp's current then comes from n4 and goes into n6 (in the pump's own direction), at the 1.95 V rail
XW's clamped DC sits at about n4 and the resistor carries almost nothing, while at -5 dBm a short
resistor holds XW up toward n4 (0.414 V against 0.409 V from n6). The clamp's pfet_01v8_lvt has no
shorter L in the model's bins (L 0.15 um: no model), so its drop is not lowered that way.

Kept and drawn: the bias resistor 40 um (two 20 um segments, about 37 kOhm) from n4 instead of 300 um from
n6; n6's storage MIM 32 x 16 um instead of 16 x 16 um; the VT bypass MIM 40 x 40 um instead of 35 x 35 um
(with the tap on n4, XW sits lower in the detuned state, the varactor nearer accumulation, and more of XW's
swing reaches VT: VT's peak at VT 1.85 V, the gate to the source and drain, was 1.920 V at ff_hot with
35 x 35 um, 1.904 V with 40 x 40 um). The benches' precharge of XW moved with the tap (VR/2). `signoff run
signoff/core.toml --only drc,lvs`: DRC 0, LVS match (20 devices); core area 7962 um2 (7274 before).

On the drawn core (signoff sim signoff/boarec.toml varbank and pump --at pin_dbm=-10 / -5, --corner C -j 1
--samples 0; the crossings with crossings/boarec_crossings.toml); attempt 6 from the same commands on the
committed core:

| figure | tt | ss_cold | ff_hot | x_sf_0c | x_ss_res_low |
|---|---|---|---|---|---|
| core_stress_od (1.95 V rail), V | 1.896 (1.892) | 1.901 (1.942) | 1.904 (1.890) | 1.897 (1.974) | 1.901 (1.955) |
| core_stress (1.6 and 1.8 V rails), V | 1.745 (1.741) | 1.796 (1.827) | 1.753 (1.739) | 1.796 (1.859) | 1.789 (1.839) |
| detune_db | 9.41 (8.33) | 10.60 (9.87) | 6.72 (6.18) | 8.53 (7.06) | 9.21 (7.85) |
| 0 dBm current at VT 1.45 V, 1.6 V rail, uA | 2.88 (5.51) | 0.37 (1.76) | 11.30 (13.45) | 5.43 (10.15) | 3.02 (6.42) |
| slope reversals, -10 / -5 / 0 dBm | 0 | 0 | 0 | 0 | 0 |
| C at VT 0 / 1.45 V, -10 dBm amplitude (part 2, schematic), fF | 94.8 / 216.8 (92.0 / 211.2) | 99.8 / 230.3 (94.3 / 224.4) | 90.2 / 202.2 (89.6 / 197.8) | - | - |
| -5 dBm pump current, 1.0 / 1.6 V rail, uA (pump bench) | 12.85 / 14.27 (11.66 / 13.61) | 8.35 / 10.34 (8.28 / 10.38) | 18.00 / 18.37 (16.04 / 17.21) | - | - |
| -10 dBm pump current, 1.0 V rail, uA (pump bench) | 0.145 (0.390) | 0.0071 (0.040) | 1.017 (1.084) | - | - |
| the same after 1 us (scratch, 1.0 V rail) | 0.192 (0.140) | 0.033 (0.032) | 0.855 (0.583) | - | - |
| -5 dBm after 1 us, 1.0 / 1.6 V rail, uA | 12.55 / 14.18 (10.91 / 13.19) | 7.96 / 10.21 (7.38 / 9.83) | 17.83 / 18.31 (15.60 / 17.00) | - | - |
| core pump_margin (-10 dBm, worst rail to 1.0 V), uA | -12.36 (-12.11) | -12.49 (-12.46) | -11.48 (-11.42) | - | - |

(Attempt 6 in brackets.) The other crossings (varbank, one run each): core_stress_od 1.897 V at x_ss_0c
(1.947), 1.904 V at x_ff_70c_1v0 (1.890), 1.900 V at x_fs_70c (1.884), 1.894 V at x_ff_res_high (1.880);
detune 10.19, 6.72, 9.60 and 9.06 dB (9.07, 6.18, 9.12, 8.43); 0 slope reversals. Where the figure rose
(tt, ff_hot and the fast crossings) it is VT's peak at VT 1.85 V (gate to source and drain) rather than
XW's. The -10 dBm figure of the pump bench falls because of its precharge, not the
circuit: attempt 6's XW was precharged at 3/4 of the rail and settles toward 0.57 V (tt) through 280 kOhm
in about 0.15 us, longer than the bench's 125 ns, so the bench read a deeper depletion than the circuit
holds; with the old precharge the new core reads 0.359 uA at tt. After 1 us both are settled, and the new
core gives more at every corner. The bench's -5 dBm current at ss_cold and a 1.6 V rail is 0.04 uA lower
(10.34 against 10.38 uA; after 1 us 10.21 against 9.83 uA). At -5 dBm the pump bench's equilibrium rail
is 1.588 V at ff_hot (1.472 V before) and 1.065 V at tt (none before).

The loop at 0 dBm with the new core (signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=0 -j 2
--samples 0; the drawn core extracted, the other blocks schematic, as they stood in the work tree that day):
rail 1.5995, 1.6042 and 1.6028 V at tt, ss_cold and ff_hot (attempt 6: 1.600, 1.604 and 1.604 V); VT at the
first rail above the setpoint 1.34 V (tt, 1.6015 V), 1.51 V (ss_cold, 1.6066 V) and 1.50 V (ff_hot,
1.6043 V). About 90 to 110 s a corner. Each of these `signoff sim` runs exits 1: the pump_margin row,
judged on the same bench at -10 dBm, finds no margin_ua line at 0 dBm ("not measured"); rail_0dbm is
printed and met.

At -5 dBm (signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=-5 -j 2 --samples 0, tt and
ff_hot only) the whole circuit's rail settles at 1.00 V at tt (margin +0.13 uA at 1.0 V, -4.4 uA at
1.55 V) and 1.489 V at ff_hot (attempt 6: 0.929 and 1.098 V, table above; 1.417 V at ff_hot in the CI run of 944ac15):
still below the 1.6 V setpoint, so the -5 dBm loop is still not there to measure. ss_cold was not run.

## What was not run
- Attempts 1 to 3 are schematic figures; attempt 4 is on the extracted core. No mismatch and none of the
  crossings were run.
- The 0 dBm detune of attempt 1 with MIM wells was not rerun.
- Attempt 2 was not run on the varbank bench at 24 nH.
- The whole-circuit harvest bench was run with the drawn core at 0 dBm only (three corners, a scratch copy
  with the extracted node names), not at -10 dBm; the loop bench was not run with it.
- With a 24 nH inductor (scratch reruns of the kept core's decks) the -10 dBm current at a 1.0 V rail is
  0.19, 0.02 and 1.18 uA and the ff_hot 0 dBm current at VT 1.45 V 15.7 uA; 23 nH leaves 22.9 uA there
  (fails). The inductor stays at 25 nH.
- The ideal-drive and inductor sweeps are scratch runs of the same harness and are not committed.
- Attempt 5: the "edited" rows are scratch decks of the pump and varbank benches on a hand-edited copy of
  the extracted netlist (device widths, the bias tap, the clamp added), not redrawn; only the rows marked
  drawn went through DRC, LVS and extraction. The clamp's well junctions (n6 well to substrate, the source
  junction) are Magic capacitances, not diodes, as the pump's wells are. The 1.95 V rail case covers VT 0,
  0.925 and 1.85 V only; its 2 mV of margin at ss_cold was not checked against mismatch. The inductor was
  not changed (25 nH; the RF port is a shared bench file); 24 nH with this core was not run. The loop
  bench and the -10 dBm harvest were not run with this core.
- Attempt 6: the sweep is scratch decks on the hand-edited extraction (only the kept point was drawn);
  the XW peaks of the sweep are from a scratch deck, not the varbank bench (except the 10 um, 32 um point
  at 17 nH, run as the varbank bench's scratch copy). The loop bench and the locked phase_margin row were
  not run. The -5 and 0 dBm harvests were run once a corner, about 2 to 3 min each.
- Crossings stress: the trials are scratch decks on attempt 6's extraction edited by hand (only the kept
  point was drawn, DRC, LVS and extraction by signoff); the "settled" figures are scratch 1 us runs of the
  varbank harness (-10 and -5 dBm, VT 0, rail forced), not a bench. `make crossings` was not rerun: the
  other crossing corners' varbank figures are single runs (signoff sim crossings/boarec_crossings.toml
  varbank --corner C). No mismatch run. The whole-circuit stress bench with the new core was run at
  ff_hot and ss_cold only (signoff sim signoff/boarec.toml stress --corner C -j 2 --samples 0: stress_mos
  1.774 and 1.772 V, stress_mim 1.773 and 1.772 V; 187 and 229 s), not at tt; the loop bench and the
  transients were not run with the new core.
