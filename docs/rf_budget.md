# RF budget: -10 dBm chain, three attempts, and the bound

Every figure here is from the schematic (no extracted layout), from the `pump` bench (benches/pump.sp, -10 dBm,
rail forced at 0.2 to 1.2 V, VT = 0, pump nodes precharged, 300 RF cycles, averages over the last 100) or the
`varbank` bench (benches/varbank.sp), run with `signoff sim ... --corner C`, or from scratch sweeps of the same
harness, which are marked as such. Hand estimates are marked as such. No mismatch run and none of the crossings
were run. The main function needs 12.5 uA at a 1.0 V rail (100 kOhm plus about 2.5 uA of control current).

## Result

The main function at -10 dBm is out of reach with the specification's fixed choices: a four-stage Dickson of
diode-connected nfet_01v8_lvt, the 50 Ohm port, a Q 10 series inductor, the 50 fF pad and the varactor
that the 0 dBm detune needs. The kept design (attempt 3) gives 4.46 uA at a 1.0 V rail at tt and 2.33 uA at
ss_cold, against 12.5 uA. It has no equilibrium at or above 0.2 V at tt or ss_cold; at ff_hot the equilibrium
is 0.478 V (2.3%). Without the 0 dBm constraint, the best equilibrium found was 0.40 V at tt (attempt 2). The
bound analysis below shows why no sizing reaches 1.0 V. It also gives the specification changes that would:
an inductor Q near 55 to 100, or a rectifier with at most 0.41 V of drop at 12.5 uA.

## Derivation table (kept design, attempt 3; pump bench, tt and ss_cold)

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

| | attempt 1 (first cut) | attempt 2 | attempt 3 (kept) |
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
- At Vp 0.84 V the load line's best over any X is 4.98 uA with Q 10. That best needs a 91 fF node, less than
  the pump and pad alone.
- So with the fixed choices the ceiling at a 1.0 V rail is about 5 uA at tt (40% of the need), and less at
  ss_cold.
- Sizing cannot move the diode's requirement. In subthreshold the drop falls only 60 to 90 mV per decade of
  width, and each decade of width adds a decade of RFIN capacitance, which lowers X. The attempts above land
  at 4.2 to 4.5 uA at tt.

Changes of the specification that would reach 1.0 V (hand estimates from the same load line, tt unless said):

| change | estimate |
|---|---|
| threshold-compensated rectifier (or any with Vd at most 0.41 V at 12.5 uA) | With Vd 0.2 V, Vp = 0.125 V + 0.2 V and the present node (X 377 Ohm): Iout = 33.2 - 38.6 Vp uA, equilibrium near 1.55 V, efficiency near 24% (hand estimate; a compensated rectifier's own input capacitance and bias current are not counted). |
| higher-Q inductor | With this pump (Vp 0.84 V at tt, 0.875 V at ss_cold) at the node's present 165 to 176 fF (X 377 to 407 Ohm), 12.5 uA needs Q about 55 to 65 at tt and 90 to 100 at ss_cold; an ideal inductor gives about 14.6 uA at tt. The best X (about 145 fF) is below the node's floor (pump, pad, wiring and varactor). |
| smaller pad | Not enough alone. With no pad at all, the present pump and node less 50 fF (X 526 Ohm) give at most about 4.3 to 6.6 uA at 1.0 V, between the Vp of 0.84 and 0.74 V; the Q 10 ceiling at Vp 0.84 V is 4.98 uA for any C. It helps only together with one of the two changes above. |
| fewer stages | No help: with N = 2 each diode still needs about 0.72 V of drop at 12.5 uA, so Vp would be 0.97 V, and the port's load line gives no current there with Q 10. |
| more available power | About -7 dBm for this pump at the present node with Q 10 (Vs 0.27 V instead of 0.2 V). This is outside the specification. |

## What was not run
- No extracted layout, no mismatch, and none of the crossings.
- The 0 dBm detune of attempt 1 with MIM wells was not rerun.
- Attempt 2 was not run on the varbank bench at 24 nH.
- The whole-circuit harvest bench was not run (not my block group).
- The ideal-drive and inductor sweeps are scratch runs of the same harness and are not committed.
