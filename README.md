# Boarec

Boarec is a 2.4 GHz RF energy-harvesting front end for a power-management chip on SKY130. A four-stage
Dickson charge pump of diode-connected nfet_01v8_lvt devices rectifies the input into a 10 pF on-chip
store, the rail VOUT, which feeds a 100 kOhm load and every block of the IP. The rail is regulated by
detuning the input match: above a 1.6 V setpoint an error amplifier raises the bias VT of a shunt MOS
varactor bank at the rectifier input, the match moves off 2.4 GHz and the excess power is reflected
instead of being burnt. A test mode (TEST high, a serial register on SCK and SDI) opens the loop, forces
VT from a tester pin and brings one of four internal nodes to a sense pin, so wafer sort runs without RF.

The RF core (pump and varactor bank) is drawn by a short gdstk script (layout/core.py), passes DRC and
LVS, and its extracted netlist is what every whole-circuit bench simulates; every other block is a
hand-written schematic with estimated wire loads. A Python model (model/) gives the rail, efficiency,
ripple and start-up against input power from block tables that its bench simulates at each corner. The
test register is SystemVerilog, checked by a self-checking bench and a reset test in Icarus and taken
through the kit's OpenROAD flow. The datasheet is docs/datasheet.md.

The main function at -10 dBm is out of reach with the specification's fixed rectifier and inductor
(three recorded attempts, docs/rf_attempts/), and with the stress-safe varactor the rail reaches 1.0 V
only from -5.4 dBm (tt), -4.3 dBm (ss_cold) and -6.3 dBm (ff_hot) in the model. At 0 dBm the rail's
equilibrium with the control path's DC state is 1.602 to 1.603 V (transistors), but the loop bench finds
that loop unstable once VT is held in its plant runs (an open-loop pole in the right half-plane; open in
signoff/pending); the whole-circuit 0 dBm start and step stay at 1.73 V or less through 30 us, held by the
clamp's linear shunt while VT rises. Past the hand-over the loop does not hold the rail. It cycles between
the power-drop discharge and the clamp, and on some mismatch samples its peaks pass 1.8 V. In the clamp's
cold-start sweep (constant 15, 22, 30, 50, 70, 100, 200 and 500 uA into an empty store) every peak is
under 1.8 V at every corner.

## Block diagram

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

Ports of the top subcircuit `boarec` (ip/boarec.spice): RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE.

## Results

Figures from `.ci/run` on a clean clone of commit 83c79e9 (2026-12-21, 8 cores, nothing else running:
exit 0, 1238 s wall; the same figures as the run of d83655a, 1261 s, whose fault stage failed on the
model bench before the mend); rows that run outside CI name their own runs. Worst over the three
corners (tt 27 C 1.2 V; ss_cold 0 C 1.0 V, res and cap high; ff_hot 70 C 1.8 V, res and cap low) unless
a corner is named. "extracted" means the drawn core from its layout with every other block a schematic;
"model" the Python model. Every figure of the run is in build/signoff/boarec/spec/values.csv after
`make check`.

| row | limit | figure | source | status |
|---|---|---|---|---|
| function_typ: rail at -10 dBm, tt | at least 1.0 V | 0.0022 V | extracted | unmet, recorded out of reach |
| function: rail at -10 dBm | at least 1.0 V | 0.001 V (ss_cold); 0.0022 tt, 0.045 ff_hot | extracted | unmet, recorded out of reach |
| pump_margin: -10 dBm, worst rail up to 1.0 V | at least 0 uA | -11.17 uA (tt); -11.01 ss_cold, -11.08 ff_hot | extracted | unmet, recorded out of reach |
| efficiency at -10 dBm, tt | at least 15% | 0.000% | extracted | unmet, recorded out of reach |
| efficiency_stretch | 25% (stretch) | 0.000% | extracted | printed |
| rail_0dbm: static equilibrium at 0 dBm | at most 1.8 V | 1.603 V (ff_hot); 1.602 tt, 1.602 ss_cold | extracted | met |
| rail_0dbm_mismatch: static equilibrium, five seeds, tt | at most 1.8 V | 1.612 V (1.602 to 1.612) | extracted | met |
| phase_margin at 0 dBm | at least 55 deg | no figure: unstable. With VT held in the plant runs the net current rises with the rail (G -7.3 uA/V at tt): an open-loop pole in the right half-plane; five seeds the same | extracted | unmet (pending; 94.8 to 102.2 deg before, on plant runs in which VT drifted) |
| phase_margin at -5 dBm | at least 55 deg | no figure: no loop, the rail settles at 1.115 V (tt) with VT at 0 | extracted | unmet (pending) |
| control_current, tt, 1.2 V | at most 4 uA | 1.68 uA | schematic | met |
| sense_error, 70 C, 1.8 V | at most 5 mV | 0.60 mV (ss_cold) | schematic | met |
| bias_startup | 0.9 to 1.1 | 1.0000 to 1.0017 | schematic | met |
| model_rail_min: -10 to 0 dBm | at least 1.0 V | 0.0019 V (ss_cold, -10 dBm); 0.011 tt, 0.059 ff_hot | model | unmet, recorded out of reach |
| model_rail_max: -10 to 0 dBm | at most 1.8 V | 1.6011 V (ff_hot) | model | met |
| model_agreement: -10 dBm, tt | at most 50 mV | 8.5 mV (model 0.0107 V, transistors 0.0022 V) | model and extracted | met |
| model_agreement_m5: -5 dBm, tt (project row) | at most 50 mV | 115.7 mV (model 1.230 V, transistors 1.115 V) | model and extracted | unmet (pending) |
| model_agreement_0dbm: 0 dBm, tt (project row) | at most 50 mV | 1.4 mV | model and extracted | met |
| startup_stretch: to 1.0 V at -10 dBm | 5 us (stretch) | no figure: the rail settles at 0.011 V (tt) and never reaches 1.0 V | model | printed as not measured |
| logic_bench | 0 failures | 0 of 153,200 checks (RTL and gate netlist) | Icarus | met |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.70 ns (ss -40 C 1.60 V), 0.17 ns (ff -40 C 1.95 V), 5% derate, 25 MHz SCK | OpenROAD | met |
| logic_route | 0 violations | 0 | OpenROAD | met |
| core DRC, LVS, extraction (signoff/core.toml) | zero errors, match | 0 errors, match, 7962 um2 | drawn | met |
| core pump_margin (signoff/core.toml) | at least 0 uA | -12.50 uA (ss_cold) | extracted | unmet, recorded out of reach |

The project's own rows, and the planted faults:

| row | limit | figure | status |
|---|---|---|---|
| model_reg_rail: the model's regulated rail at 0 dBm | 1.55 to 1.65 V | 1.6006 to 1.6011 V | met |
| clamp_coldstart_peak: 15 to 500 uA from an empty store | at most 1.8 V | 1.765 V (tt); 1.749 ss_cold, 1.735 ff_hot | met |
| clamp_handover_peak and _swing: 60 to 100 uA left to the clamp, loop attached | at most 1.8 V; at most 10 mV | 1.794 V (ss_cold); span 0.001 mV | met |
| clamp_trip_mismatch and _margin: 30 seeds, tt | trip at most 1.8 V; at least 50 mV over the regulated rail | 1.709 to 1.769 V; 101.5 to 167.5 mV | met |
| well_junction_current: the varactor well's junction at 0 dBm | at most 0.1 uA | 10.5 pA (ff_hot) | met |
| detune_0dbm (the architecture's budget) | at least 9 dB | 6.78 dB (ff_hot); 9.47 tt, 10.62 ss_cold | unmet at ff_hot |
| overdrive_peak: 0.5 mA into the store from 1.5 V | at most 1.8 V | 1.890 V (ff_hot) | unmet |
| pump_current: core alone at -10 dBm, 1.0 V | at least 12.5 uA | 0.003 uA (ss_cold); 0.127 tt, 0.954 ff_hot | unmet, out of reach |
| core_stress, core_stress_od, stress_mos, stress_mim, overdrive_stress | at most 1.95 V | 1.904 V worst (core with the rail forced at 1.95 V, ff_hot) | met |
| every other project row (varactor, amplifier, railok, cold start, pads, clamp, sense, power drop) | | see docs/datasheet.md | met |
| fault: amplifier inputs swapped (tests/faults/amp_inputs_swapped.patch) | must fail erramp_polarity | -1 at every corner | caught |
| fault: divider tap one unit high (tests/faults/divider_tap_wrong_node.patch) | must fail model_reg_rail | 1.478 V at every corner | caught |
| fault: TEST gating inverted on FORCE (tests/faults/force_gating_inverted.patch) | must fail logic_bench | 9748 failures | caught |
| fault: the pump diode's gate-drain tie deleted from the layout script (tests/faults/pump_gate_drain.patch) | must fail LVS | LVS mismatch | caught |

What is open, with its figure and reason, is in signoff/pending, which CI prints; the reviews' findings
and their status are in docs/review.md, design failures in docs/failures.md.

## Two commands

    make harvest    # the main job: the whole circuit at -10 dBm, typical corner; prints rail_v and eff_pct
    make check      # the tests: builds from source, runs pytest and `signoff run` on each configuration

`make check` is what CI (`.ci/run`) calls, after installing the Python packages of requirements.txt.
Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's ranges,
docs/crossings.md), `make transients` (whole-circuit cold start, power step and power drop,
docs/transients.md), `make bound` (the idealised-pump bound of docs/rf_budget.md), `make mismatch`
(20 fixed seeds of harvest and loop at tt, docs/mismatch.md; not yet run to the end), `make core-plot`
(docs/core_layout.png). The datasheet's curves are redrawn from a finished sign-off run by
`python3 docs/plots.py`, and its area table by `python3 docs/area.py CORE_AREA_UM2`.

The whole-circuit benches simulate the test register as build/testreg.spice: yosys's netlist of
rtl/testreg.sv on sky130_fd_sc_hd cells (rtl/synth.ys, written out by rtl/spice.py, `make testreg`). The
flow bench (flow/run.py) takes the same RTL through OpenROAD and proves its routed netlist equal to that
one; the logic bench runs its benches on the RTL and on that netlist.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges
the benches against the specification's locked limits: signoff/boarec.toml (kind models, every row of
the specification, the project's own rows and three planted faults) and signoff/core.toml (kind analog:
the drawn core's DRC, LVS, extraction, its one row and the layout fault). Its last line is the verdict,
and only SIGNOFF PASS is signed off. Today both verdicts are SIGNOFF OPEN: every item that fails stands
in signoff/pending, with its figure and reason, and CI prints that list.

## Repository

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE; ip/boarec.spice is the top, ip/core.spice the drawn cell |
| layout/ | layout/core.py (gdstk) draws the core into build/core.gds; layout/plot.py draws docs/core_layout.png |
| rtl/ | rtl/testreg.sv (the test register), its yosys script and the script that writes its SPICE |
| flow/ | the test register's OpenROAD configuration, constraints and the flow bench (flow/run.py) |
| model/ | the Python model (model/boarec_model.py; its notes in docs/model.md) |
| benches/ | ngspice decks, the command benches (harvest, loop, stress, drop, model, logic) and their measurement code; benches/logic/ the register's SystemVerilog benches |
| gmid/ | gm/ID table generator (`make gmid`, tables in build/gmid/) |
| signoff/ | the sign-off configurations (boarec, core), the locked limits and the pending list |
| crossings/, transients/ | configurations and runner of the records made outside CI |
| tests/ | pytest cases of the measurement code, the model and the logic bench; tests/cases/ their inputs; tests/faults/ the planted faults |
| docs/ | datasheet, review table, failures, design notes, the model's notes, RF budget and attempt records, crossings, transients, plots and their scripts |
