# Boarec datasheet (drawn core extracted, other blocks schematic)

2.4 GHz RF energy-harvesting front end on SKY130: a four-stage Dickson charge pump of diode-connected
nfet_01v8_lvt devices into a 10 pF on-chip store, regulated by detuning its own input match with a shunt
MOS varactor bank driven by an error amplifier, and a serial test mode for wafer sort without RF.

Every figure below is from the sign-off run named under "Performance": the RF core (pump and varactor
bank) is simulated from its extracted layout (C only), every other block from its schematic with
estimated wire loads; nothing here is from the model, which is not built yet.

## Pins

| pin | direction | function |
|---|---|---|
| RFIN | in | RF input, after the off-chip series inductor (20 nH, Q 10 in the benches) |
| VOUT | out / supply | the harvested rail: supply of every block; 100 kOhm user load |
| GND | supply | ground |
| VREF | in | 0.6 V reference, fed through about 10 kOhm |
| TEST | in | test mode when high (the tester supplies VOUT; the clamp's referenced shunt is off); on-chip pull-down |
| SCK, SDI | in | test register clock and data; on-chip pull-downs |
| SDO | out | test register's last bit (low unless TEST) |
| VFORCE | in | tester voltage forced onto the varactor bias VT in test mode; on-chip pull-down |
| SENSE | out | one of VT, VFB, a replica of VBN, VA in test mode, into the tester's 10 MOhm; open in normal mode |

## Test register

Five bits shifted in on SCK's rising edge, first bit first: open, force, sense, sel1, sel0 (sel 0 VT,
1 VFB, 2 VBN, 3 VA). Cleared while TEST is low; every output low unless TEST. OPEN disables the error
amplifier's output stage; FORCE (with OPEN) connects VFORCE to VT; sense with sel selects one node for
SENSE. With TEST low the loop is closed whatever the register holds.

Power-up in test mode: hold TEST high while the tester raises VOUT. The clamp's level shunt, armed by
the rail's slew (above about 1 V/us) before OK, does not arm while TEST is high: a ramp of 0 to 1.8 V in
1 us with OK low leaves the clamp drawing 0.024 / 0.050 / 0.127 uA (tt / ss_cold / ff_hot) 4 us later
(row clamp_tester, signoff sim signoff/boarec.toml clamp_iv, schematic, one run a corner). With TEST low
the same ramp arms it, and it draws 2.5 / 1.3 / 4.5 mA from the tester until OK rises and its reset
clears it.

## Performance

Run: `.ci/run` on a clean clone of commit 12d0eb8 (2026-12-21), three corners (tt 27 C; ss_cold 0 C,
res and cap high; ff_hot 70 C, res and cap low); drawn core extracted, other blocks schematic. Rows the
CI run does not make name their own run.

| parameter | condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| equilibrium rail | -10 dBm, 100 kOhm | 0.003 V | 0.001 V | 0.050 V |
| equilibrium rail | 0 dBm, 100 kOhm, loop closed | 1.600 V | 1.604 V | 1.604 V |
| efficiency | 0 dBm | 2.56% | 2.57% | 2.57% |
| loop phase margin | 0 dBm | 96.9 deg | 102.2 deg | 94.8 deg |
| loop crossover | 0 dBm | 55 kHz | 28 kHz | 25 kHz |
| loop phase margin | -5 dBm | not measurable: rail 1.226 V, under the setpoint | not measurable: rail 0.200 V | not measurable: rail 1.580 V, VT 0.013 V |
| control current | 1.2 V rail, RF off, OK high | 1.66 uA | | |
| core alone, pump current | -10 dBm, 1.0 V rail, VT 0 | 0.145 uA | 0.007 uA | 1.02 uA |
| detune | 0 dBm, 1.6 V rail, VT 0 to 1.45 V | 9.41 dB | 10.60 dB | 6.72 dB |
| core, largest device voltage | 0 dBm, rails 1.6 and 1.8 V / rail at 1.95 V | 1.745 / 1.896 V | 1.796 / 1.901 V | 1.753 / 1.904 V |
| whole circuit, largest MOSFET voltage | 0 dBm, regulation and rail forced at 1.8 V | 1.773 V | 1.772 V | 1.774 V |
| error amplifier DC gain | 1.6 V rail | 67.4 dB | 66.0 dB | 68.7 dB |
| error amplifier offset | five seeds, tt | -2.43 to 4.91 mV | | |
| railok rising threshold | slow ramp | 1.099 V | 1.097 V | 1.107 V |
| clamp current | 1.6 V, bias running | 0.061 uA | 0.052 uA | 0.140 uA |
| clamp current, tester power-up | TEST high, 0 to 1.8 V in 1 us, OK low, 4 us later | 0.024 uA | 0.050 uA | 0.127 uA |
| clamp sink | 2.0 V, bias running | 34553 uA | 35072 uA | 32888 uA |
| overdrive peak | 0.5 mA into 10 pF from 1.5 V / from 0 V | 1.872 / 1.690 V | 1.866 / 1.705 V | 1.883 / 1.679 V |
| power-drop discharge | trip below VREF / VFB step to VT under 0.1 V / rail fall (1.5 V/us) to VT under 0.1 V | 50.2 mV / 205 ns / 140 ns | 61.1 mV / 300 ns / 318 ns | 37.8 mV / 144 ns / 112 ns |
| sense error | test mode, 70 C, 1.8 V, 10 MOhm | 0.46 mV | 0.60 mV | 0.39 mV |
| test pad pull-down | pin and rail at 1.8 V | 0.42 uA | 0.39 uA | 0.47 uA |
| bias start-up ratio | fast and slow ramps | 1.0000 | 1.0000 | 1.0017 |

The equilibrium rail is found by a search on precharged rails that converges (bracket at most 10 mV, or
net current under 0.2 uA at the printed rail) or fails. The -10 dBm rows are out of reach with the
fixed rectifier and inductor (docs/rf_budget.md); with the stress-safe varactor the -5 dBm match is off
too (attempts 4 to 6 there). Efficiency at 0 dBm is low by design: the excess power is reflected by the
detuned match. The loop's margins are those of the RF benches at 1/32 of a period (docs/time_step.md):
at 1/16 the pump's current read up to 4 uA low near the operating point, and with it the plant's rail
conductance G near zero (0.07 uA/V at tt, -0.31 uA/V at one mismatch seed) and the margin at tt 58 deg;
at 1/32 G is 4.2 / 6.6 / 9.8 uA/V (tt / ss_cold / ff_hot). The loop bench decides stability by Nyquist's
criterion, so a negative G (an open-loop pole in the right half-plane) is judged, not refused.

Lowest input power at which the rail settles at 1.0 V or more (harvest bench at its 1/32 step,
`signoff sim signoff/boarec.toml harvest --corner C --at pin_dbm=P`, one run each on commit ccb0cd7,
schematic core, 0.5 dB steps): about -5 dBm at tt (1.226 V; 0.858 V at -5.5 dBm), -4.5 dBm at ss_cold
at the edge (1.000 V with railok's OK low), -6 dBm at ff_hot (1.016 V). The bench's margin over cycles
100 to 200 reads 0.4 to 0.75 uA high near equilibrium, so where the rail it prints lies near 1.0 V the
whole circuit settles lower (power drop below; signoff/pending, harvest_settling): take these powers as
up to 0.5 dB optimistic.

Power drop (make transients; docs/transients.md, power drop): from regulation at 0 dBm the fast
discharge takes VT under 0.1 V within 90 to 128 ns at every corner, with the rail at 1.39 to 1.41 V. At
the next 0.5 dB step above the edge the rail stays at 1.0 V or more and settles: 1.370 V (tt, -4.5 dBm),
lowest 1.092 V (ss_cold, -4 dBm), lowest 1.186 V (ff_hot, -5.5 dBm) (runs 15, 17, 20, 1/16 step). At the
harvest bench's edge powers it does not always: 0.971 V settled (tt, -5 dBm, 1/16), 0.511 V at 20 us and
falling (ss_cold, -4.5 dBm, 1/32).

Area: the drawn core is 7962 um2 (signoff run signoff/core.toml); the whole IP is not drawn.

## Plots

Generated by docs/plots.py from the sign-off run named above:

- docs/harvest_margin.png: pump current less load and control current against the precharged rail, at
  -10 and 0 dBm, three corners (core extracted). At -10 dBm the margin is negative at every rail; at
  0 dBm it falls through zero just above the 1.6 V setpoint, where the loop detunes the match.
- docs/varactor_c.png: the varactor bank alone (schematic, with its series MIM), large-signal
  capacitance against VT at the -10 and 0 dBm amplitudes, three corners.
- docs/core_layout.png: the drawn core (layout/plot.py from build/core.gds).

![harvest margin](harvest_margin.png)
![varactor C](varactor_c.png)
![core layout](core_layout.png)

## Not characterised yet

The whole IP's area (only the core is drawn), the model's rail and start-up figures, the test register's
timing through the flow, mismatch beyond five seeds, noise. See signoff/pending.
