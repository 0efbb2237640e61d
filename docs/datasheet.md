# Boarec datasheet

2.4 GHz RF energy-harvesting front end with a self-detuning input match, SKY130.

Every figure is from one run unless another is named: `.ci/run` on a clean clone of commit 83c79e9
(2026-12-21, 8 cores, nothing else running, exit 0, 1238 s wall), which builds everything, runs pytest and
`signoff run` on both configurations (the same figures as the run of d83655a, whose fault stage failed on
the model bench before its mend). In it the drawn core is simulated from its extracted layout (C only)
and every other block from its schematic with estimated wire loads ("extracted" below), the test register
also in Icarus and through OpenROAD, and the Python model (model/boarec_model.py, docs/model.md) runs
from block tables that its bench simulates at the same corner ("model" below).

Corners: tt (typical, 27 C, 1.2 V where a bench forces the rail), ss_cold (slow, 0 C, 1.0 V, resistors and
capacitors high), ff_hot (fast, 70 C, 1.8 V, resistors and capacitors low).

## 1. Description

Boarec rectifies a 2.4 GHz input into a 10 pF on-chip store, the rail VOUT, which feeds the user's 100 kOhm
load and every block of the IP. A four-stage Dickson charge pump of diode-connected nfet_01v8_lvt devices,
each in its own p-well in a deep n-well, does the rectifying. The rail is regulated by detuning the input
match: above a 1.6 V setpoint an error amplifier raises the bias VT of a shunt accumulation-mode varactor
bank at RFIN, the series-L match moves off 2.4 GHz and the excess power is reflected instead of burnt. A
clamp holds the rail while the loop is slower than the store's charging (a cold start or a step to 0 dBm):
a referenced shunt, working from the first volt of a start, regulates the rail linearly at about 1.73 V
for as long as the pump gives more than the loop has yet detuned, and a fast dump and bias-free rate
limiter catch a jump. A power-drop discharge retunes the match at once; it fires when the input falls,
and at 0 dBm on each cycle of the unstable loop. A serial test register opens the loop, forces VT from a
tester pin and routes one of four internal nodes to a sense pin, so wafer sort runs without RF.

```
 50 Ohm port --L (20 nH, Q 10, off chip)--+-- RFIN (pad 50 fF) ------------------+
                                          |                                      |
          [varbank] series MIM -- XW (n-well of an accumulation   [pump] 4 stages, 8 lvt diodes, each in
          pfet; gate on VT, S/D on GND; XW biased from the         its own p-well in a deep n-well --> VOUT
          pump's node n4, peak clamped into n6)                                                       |
 VA --Riso--+--------------------------+ VT (MIM bypass)      VOUT --+-- Cstore 10 pF (MIM), 100 kOhm load (user)
 VFORCE --[force TG]--+                |                             +-- [clamp] rate limiter, armed level shunt,
            Rpd, the railok pull-down and the fast drop discharge    |   referenced shunt, linear and fast (off in test)
            hold VT at 0 V                                           +-- [divider] res_high_po: VFB 3/8, VCL 11/32, VOK 18/32
 [erramp] VFB vs VREF -> VA; output stage off unless OK              +-- [bias] beta multiplier + start-up
          and not OPEN                                               +-- [railok] VOK vs VREF, bias running, hysteresis
 [sensemux] VT | VFB | VBN (replica) | VA --> SENSE                  +-- [testreg] kit cells; [pin_pulldown] res_high_po
```

## 2. Pins

The top subcircuit is `boarec` (ip/boarec.spice); its pins are these.

| pin | direction | function |
|---|---|---|
| RFIN | in | RF input, after the off-chip series inductor (20 nH, Q 10 in the benches) |
| VOUT | out / supply | the harvested rail: supply of every block; 100 kOhm user load |
| GND | supply | ground |
| VREF | in | 0.6 V reference, fed through about 10 kOhm |
| TEST | in | test mode when high (the tester supplies VOUT; the clamp's referenced shunt is off); on-chip pull-down |
| SCK, SDI | in | test register clock and data; on-chip pull-downs |
| SDO | out | test register's last bit, low unless TEST |
| VFORCE | in | tester voltage forced onto the varactor bias VT in test mode; on-chip pull-down |
| SENSE | out | one of VT, VFB, a replica of VBN, VA in test mode, into the tester's 10 MOhm; open in normal mode |

## 3. Operating conditions

The specification's ranges, which the corners span, are these.

| condition | range |
|---|---|
| available input power | -10 to 0 dBm at 2.4 GHz from a 50 Ohm port |
| rail | 1.0 to 1.8 V (at 0 dBm the loop cycles, and its peaks can pass 1.8 V) |
| load | 100 kOhm |
| temperature | 0 to 70 C |
| reference | 0.6 V through about 10 kOhm |
| test mode | TEST high, the tester supplying the rail at 1.8 V, SCK at up to 25 MHz |
| devices | 1.8 V devices of sky130: at most 1.95 V across any two terminals in every mode |

## 4. Electrical characteristics

Each row at each corner; the source says whether the figure is the model's, a schematic's or from the
extracted core. Rows marked "spec" are the specification's; the others the project's own.

| parameter | condition | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| equilibrium rail (spec: function, function_typ) | -10 dBm, 100 kOhm, loop closed | 0.0022 V | 0.001 V | 0.045 V | extracted |
| pump margin, worst rail to 1.0 V (spec: pump_margin) | -10 dBm | -11.17 uA | -11.01 uA | -11.08 uA | extracted |
| efficiency (spec: efficiency, efficiency_stretch) | -10 dBm | 0.000% | | | extracted |
| equilibrium rail (spec: rail_0dbm) | 0 dBm, the control path's DC state at each rail | 1.602 V | 1.602 V | 1.603 V | extracted |
| equilibrium rail, five mismatch seeds (spec: rail_0dbm_mismatch) | 0 dBm | 1.602 to 1.612 V | | | extracted |
| efficiency | 0 dBm | 2.56% | 2.57% | 2.57% | extracted |
| loop phase margin (spec: phase_margin) | 0 dBm | no figure: unstable (G -7.3 uA/V with VT held) | no figure: unstable (G -13.2 uA/V) | no figure: unstable (G -17.8 uA/V) | extracted |
| loop crossover | 0 dBm | 55 kHz | 28 kHz | 25 kHz (the loop bench of 4522cdd, with VT drifting in its plant runs) | extracted |
| loop phase margin, five seeds (spec: phase_margin_mismatch) | 0 dBm | no figure: every seed unstable | | | extracted |
| loop phase margin (spec: phase_margin) | -5 dBm | no figure: no loop, rail 1.115 V, VT 0 | no figure: rail 0.070 V, railok low | no figure: rail 1.538 V, VT 0 | extracted |
| control current (spec: control_current) | 1.2 V rail, OK high | 1.68 uA | | | schematic |
| sense error (spec: sense_error) | test mode, 70 C, 1.8 V, 10 MOhm | 0.46 mV | 0.60 mV | 0.39 mV | schematic |
| bias start-up ratio (spec: bias_startup) | fast and slow ramps | 1.0000 | 1.0000 | 1.0017 | schematic |
| lowest rail, -10 to 0 dBm (spec: model_rail_min) | 1 dB steps | 0.0107 V | 0.0019 V | 0.0585 V | model |
| highest rail, -10 to 0 dBm (spec: model_rail_max) | 1 dB steps | 1.6008 V | 1.6006 V | 1.6011 V | model |
| model against transistors (spec: model_agreement) | -10 dBm | 8.5 mV | | | model and extracted |
| model against transistors (model_agreement_m5, _0dbm; at most 50 mV) | -5 / 0 dBm | 115.7 mV (1.230 against 1.115 V) / 1.4 mV | | | model and extracted |
| start-up to 1.0 V (spec: startup_stretch) | -10 dBm, empty store | never: settles at 0.011 V | never: 0.002 V | never: 0.059 V | model |
| regulated rail (model_reg_rail, 1.55 to 1.65 V) | 0 dBm | 1.6008 V | 1.6006 V | 1.6011 V | model |
| peak rail, cold start | 0 dBm, empty store | 1.710 V | 1.710 V | 1.670 V | model |
| register bench and reset test (spec: logic_bench) | Icarus, RTL and gate netlist | 0 failures in 153,200 checks | | | Icarus |
| register slack (spec: logic_slack_slow, _fast) | 25 MHz SCK, 5% derate | slow (ss -40 C 1.60 V) 0.70 ns | | fast (ff -40 C 1.95 V) 0.17 ns | OpenROAD |
| register routing (spec: logic_route) | routed, sky130hd | 0 violations | | | OpenROAD |
| detune (detune_0dbm, at least 9 dB) | 0 dBm, 1.6 V, VT 0 to 1.45 V | 9.47 dB | 10.62 dB | 6.78 dB | extracted |
| core, largest device voltage (core_stress, _od) | 0 dBm, rails 1.6 and 1.8 V / rail at 1.95 V | 1.745 / 1.895 V | 1.795 / 1.900 V | 1.753 / 1.904 V | extracted |
| whole circuit, largest MOSFET / MIM voltage (stress_mos, stress_mim) | 0 dBm, regulation and rail at 1.8 V | 1.771 / 1.771 V | 1.771 / 1.771 V | 1.773 / 1.772 V | extracted |
| error amplifier DC gain (erramp_gain) | 1.6 V rail | 67.4 dB | 66.0 dB | 68.7 dB | schematic |
| error amplifier offset, five seeds (erramp_offset) | 1.6 V rail | -2.43 to 4.91 mV | | | schematic |
| railok rising threshold (railok_rise; five seeds) | slow ramp | 1.099 V (1.099 to 1.124 V) | 1.097 V | 1.107 V | schematic |
| OK with the rail under 1.0 V (railok_low_rail) | slow ramp | 0.008 V | 0.012 V | 0.004 V | schematic |
| VT while OK is low (coldstart_vt) | cold start | 3.8 mV | 4.1 mV | 4.0 mV | schematic |
| test pad pull-down (pin_pulldown_current) | pin and rail at 1.8 V | 0.42 uA | 0.39 uA | 0.47 uA | schematic |
| register outputs, pins open (coldstart_idle) | cold start | 0.02 mV | 0.03 mV | 0.03 mV | schematic |
| bias start-up current once running (startup_release) | | 0.012 nA | 0.009 nA | 0.54 nA | schematic |
| clamp current (clamp_idle) | 1.6 V, bias running | 0.092 uA | 0.076 uA | 0.194 uA | schematic |
| clamp sink (clamp_sink) | 2.0 V, bias running | 37.3 mA | 37.7 mA | 35.6 mA | schematic |
| clamp, tester power-up (clamp_tester) | TEST high, 0 to 1.8 V in 1 us | 0.029 uA | 0.038 uA | 0.138 uA | schematic |
| overdrive peak (overdrive_peak, at most 1.8 V) | 0.5 mA into 10 pF from 1.5 V | 1.884 V | 1.883 V | 1.890 V | schematic |
| overdrive peak, empty store (overdrive_peak_cold) | 0.5 mA from 0 V | 1.694 V | 1.720 V | 1.676 V | schematic |
| cold-start peak (clamp_coldstart_peak, at most 1.8 V) | 15 to 500 uA from 0 V, worst | 1.765 V | 1.749 V | 1.735 V | schematic |
| hand-over peak (clamp_handover_peak, at most 1.8 V) | 60 to 100 uA left to the clamp, loop attached | 1.783 V | 1.794 V | 1.759 V | schematic |
| hand-over, rail's span (clamp_handover_swing, at most 10 mV) | last 10 us of 38 | 0.001 mV | 0.001 mV | 0.001 mV | schematic |
| clamp trip, 30 seeds (clamp_trip_mismatch, at most 1.8 V) | 10 uA on a 10 mV/us ramp | 1.709 to 1.769 V | 1.716 to 1.775 V | 1.700 to 1.761 V | schematic |
| trip over the regulated rail, 30 seeds (clamp_trip_margin, at least 50 mV) | same seed | 101.5 to 167.5 mV | 108.5 to 172.5 mV | 92.5 to 159.5 mV | schematic |
| varactor well's trough and junction current (well_junction; well_junction_current at most 0.1 uA) | 0 dBm, rail 1.6 V, VT 0 | -0.130 V, 0.18 pA | -0.115 V, 0.12 pA | -0.129 V, 10.5 pA | extracted (troughs: signoff sim on b95cc6b) |
| power-drop discharge (vt_drop_trip, _time, vt_fall_time) | trip / VFB step / 1.5 V/us rail fall | 50.2 mV / 205 ns / 140 ns | 61.1 mV / 300 ns / 318 ns | 37.8 mV / 144 ns / 112 ns | schematic |
| VT held while OK is low (vt_hold) | VA driven high | 25.0 mV | 27.4 mV | 28.4 mV | schematic |
| VBN shift when sensed (sense_vbn_load) | 70 C, 1.8 V | 0.020 mV | 0.007 mV | 0.085 mV | schematic |
| register read-back errors (sense_readback) | 5 and 1 ns edges | 0 | 0 | 0 | schematic |
| core alone, pump current (pump_current) | -10 dBm, 1.0 V rail, VT 0 | 0.127 uA | 0.003 uA | 0.954 uA | extracted |

The equilibrium rail is found by a search on precharged rails that converges (bracket at most 10 mV, or
net current under 0.2 uA at the printed rail) or fails. Efficiency at 0 dBm is low by design: the detuned
match reflects the excess power. The model's start-up (section 9) shows its loop settling within a few
tens of mV about the regulated rail at tt and ss_cold after 1 ms, and swinging 1.559 to 1.670 V at ff_hot.
The transistors' loop is unstable at 0 dBm (loop phase margin above): past the hand-over it cycles
between the power-drop discharge and the clamp. The model's loop dynamics after the hand-over are not
trusted (docs/model.md, section 3; signoff/pending, model_loop_dynamics).

## 5. Rows out of reach

With the specification's fixed rectifier (a four-stage pump of lvt diodes) and its Q 10 inductor, the
-10 dBm function is out of reach: through a Q 10 inductor the port's load line gives 12.5 uA (100 kOhm at
1.0 V plus control current) only at an RFIN peak of at most 0.536 V, which leaves each diode a peak drop of
at most 0.41 V, below the lvt diode's constant-current threshold of 0.515 V at tt (docs/rf_budget.md;
three recorded attempts, docs/rf_attempts/). The stress-safe varactor (design review L4) then costs the
low-power match more. These rows are run and printed with their best figures:

| row | bound | best figure |
|---|---|---|
| function_typ | at least 1.0 V at -10 dBm, tt | 0.0022 V |
| function | at least 1.0 V at -10 dBm, every corner | 0.001 V (ss_cold); 0.045 V at ff_hot |
| pump_margin (boarec and core) | at least 0 uA | -11.17 uA (whole circuit, tt); -11.55 uA (core alone, ff_hot) |
| efficiency | at least 15% at -10 dBm, tt | 0.000% |
| model_rail_min | at least 1.0 V, -10 to 0 dBm | 0.0595 V (ff_hot, -10 dBm) |

## 6. Input power for a 1.0 V rail

The lowest input power at which the equilibrium rail reaches 1.0 V (model, bisection to 0.01 dB;
rail against power in section 9):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| lowest power for 1.0 V | -5.38 dBm | -4.35 dBm | -6.28 dBm |
| rail at -5 dBm | 1.230 V | 0.127 V | 1.576 V |
| efficiency at -5 dBm | 4.79% | 0.05% | 7.85% |

Against the transistors: at -5 dBm the harvest search with settled RF runs gives 1.115 V at tt (the model
bench's own search and the loop bench), 0.070 V at ss_cold and 1.538 V at ff_hot (loop bench); the model gives
1.230 V at tt, 115.7 mV over (model_agreement_m5, unmet; before the margins were read settled, 1.226 V). The harvest bench's 0.5 dB search on commit ccb0cd7
(docs/transients.md, power drop) put the edge near -5 dBm (tt), -4.5 dBm (ss_cold) and -6 dBm (ff_hot).

## 7. Test mode

The register is five bits shifted in on SCK's rising edge, first bit first. After five edges:

| bit (shift order) | name | effect with TEST high |
|---|---|---|
| 1st (ends in r[4]) | open | OPEN: the error amplifier's output stage off; SDO reads this bit |
| 2nd (r[3]) | force | FORCE (with open): VFORCE onto VT through the force transmission gate |
| 3rd (r[2]) | sense | the sense mux on |
| 4th, 5th (r[1:0]) | sel | 0 VT, 1 VFB, 2 VBN (replica), 3 VA onto SENSE, one-hot |

With TEST low the register is held cleared and every output is low, so the loop is closed whatever the
register held; every output is gated by TEST as well, so it reads 0 even before the first clear event
(reset test). A tester's sequence:

1. Hold TEST high, then raise VOUT to 1.8 V (the clamp's level shunt does not arm while TEST is high:
   0.024 / 0.050 / 0.127 uA at tt / ss_cold / ff_hot 4 us after a 1 us ramp, row clamp_tester).
2. Shift five bits on SDI with SCK (25 MHz or slower). SDI and TEST may change up to 16 ns (0.4 of the
   period) after a rising edge of SCK at the pins and then hold until the next one (the flow's
   constraints, flow/constraint.sdc).
3. Read SDO before each of the next edges to check the load (0 read-back errors with 5 and 1 ns edges,
   SDO into 5 pF, SCK at 1 MHz; read-back at 25 MHz or into a heavier tester channel was not run).
4. Force VT through VFORCE (open and force set) and read SENSE into 10 MOhm: within 0.60 mV of VT at
   70 C (row sense_error). VT itself sits some mV under the VFORCE pin (the force gate works against VT's
   pull-down), so SENSE compared with the forced voltage, rather than with VT, can miss the 5 mV limit on
   a good part.
5. Drop TEST: the register clears and the loop closes.

## 8. Area

The drawn core's area is what `signoff run signoff/core.toml` prints (core.area_um2); the blocks
still schematic are estimates from their devices, as docs/area.py states (`python3 docs/area.py 7962`):

| block | source | area (um2) |
|---|---|---|
| core (pump and varactor bank) | drawn | 7962 |
| divider | estimate (devices 709 um2) | 1418 |
| bias | estimate (devices 1196 um2) | 2783 |
| erramp (30 pF Miller MIM) | estimate (devices 15409 um2) | 19559 |
| tune_switch | estimate (devices 2777 um2) | 5474 |
| railok | estimate (devices 113 um2) | 239 |
| clamp | estimate (devices 2004 um2) | 3419 |
| sensemux | estimate (devices 368 um2) | 1411 |
| pin_pulldown | estimate (devices 5950 um2) | 11900 |
| store, 10 pF (four MIM units) | estimate (plates 4956 um2) | 5947 |
| testreg (kit cells) | cells 181 um2 at 70 % utilisation | 259 |
| whole IP (sum, no routing) | | 60372 (0.0604 mm2) |

The core is under the architecture's 0.02 mm2 (its guard ring and substrate taps drawn within the same
outline); the whole IP's estimate is 0.0604 mm2 against the 0.06 mm2 budget before routing, 0.4k um2 over
since the clamp's linear shunt, its mirror and the integrator's resistor came in (signoff/pending,
area_budget), so the top level's floor plan is the next place to look for area (the Miller MIM and the
pads' pull-down resistors are a half of it).

## 9. Curves

Drawn by docs/plots.py from the run named above (`python3 docs/plots.py` after it).

Rail and efficiency against input power: the model at each corner (lines) and the harvest bench's
equilibria on transistors at -10 and 0 dBm (points).

![rail and efficiency](rail_efficiency.png)

Loop gain and phase at 0 dBm: the amplifier's transistor .ac response with its real load, times the plant
K / (G + s C) that the loop bench measures on transistors. At -5 dBm the loop bench finds no regulation at
any corner, so there is no curve.

![loop gain](loop_gain.png)

The model's start-up from an empty 10 pF store at 0 dBm (rail and VT: the clamp holds the rail while VT
slews, about 5 mV/us) and at -10 dBm (the rail settles at a few mV).

![start-up](startup.png)

The harvest bench's margin (pump current less load and control current) against the precharged rail at
-10 and 0 dBm, and the varactor bank's large-signal C against VT at the -10 and 0 dBm amplitudes.

![harvest margin](harvest_margin.png)
![varactor C](varactor_c.png)

The drawn core (layout/plot.py from build/core.gds).

![core layout](core_layout.png)
