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
hand-written schematic with estimated wire loads. No device sees more than 1.95 V in the sign-off
benches (CI run named below) nor in the blocks' own benches at the crossings of the specification's
ranges (docs/crossings.md, a run on an earlier commit; the clamp's bench rerun at four crossing corners
on the final clamp, 1.913 V at most); the whole-circuit stress bench was not run at the crossings. Before
its last fix the clamp let the rail reach 2.0 V with 60 to 85 uA left to it (docs/failures.md, 60), and
the whole-circuit overdrive transients have not been rerun on the final clamp (signoff/pending). The main function at
-10 dBm is out of reach with the specification's fixed rectifier and inductor, and with the stress-safe
varactor the rail does not reach the setpoint at -5 dBm either: see "Status" below.

## Block diagram

```
 50 Ohm port --L (20 nH, Q 10, off chip)--+-- RFIN (pad 50 fF) ------------------+
                                          |                                      |
          [varbank] series MIM -- XW (n-well of an accumulation   [pump] 4 stages, 8 lvt diodes, each in
          pfet; gate on VT, S/D on GND; XW biased from the         its own p-well in a deep n-well --> VOUT
          pump's node n4, peak clamped into n6)                                                       |
 VA --Riso--+--------------------------+ VT (MIM bypass)      VOUT --+-- Cstore 10 pF (MIM), 100 kOhm load (user)
 VFORCE --[force TG]--+                |                             +-- [clamp] rate limiter, armed level shunt,
            Rpd, the railok pull-down and the fast drop discharge    |   referenced shunt (off in test mode)
            hold VT at 0 V                                           +-- [divider] res_high_po: VFB 3/8, VCL 11/32, VOK 18/32
 [erramp] VFB vs VREF -> VA; output stage off unless OK              +-- [bias] beta multiplier + start-up
          and not OPEN                                               +-- [railok] VOK vs VREF, bias running, hysteresis
 [sensemux] VT | VFB | VBN (replica) | VA --> SENSE                  +-- [testreg] kit cells; [pin_pulldown] res_high_po
```

Ports of the top subcircuit `boarec` (ip/boarec.spice): RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE.

## Two commands

    make harvest    # the main job: the whole circuit at -10 dBm, typical corner; prints rail_v and eff_pct
    make check      # the tests: builds from source, runs pytest and `signoff run` on each configuration

`make check` is what CI (`.ci/run`) calls, after installing the Python packages of requirements.txt.
Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's ranges,
docs/crossings.md), `make transients` (whole-circuit cold start, power step and power drop,
docs/transients.md), `make bound` (the idealised-pump bound of docs/rf_budget.md), `make mismatch`
(20 fixed seeds of harvest and loop at tt, docs/mismatch.md; not yet run to the end), `make core-plot`
(docs/core_layout.png).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges
the benches against the specification's locked limits: signoff/boarec.toml (kind models, every row of
the specification and the project's own rows) and signoff/core.toml (kind analog: the drawn core's DRC,
LVS, extraction and its one row). Its last line is the verdict, and only SIGNOFF PASS is signed off.
Today both verdicts are SIGNOFF OPEN: every item that fails stands in signoff/pending, with its figure
and reason, and CI prints that list.

## Status and results

Figures from `.ci/run` on a clean clone of commit 12d0eb8 (2026-12-21, 1179 s of CI wall time on 8 cores;
whole-circuit RF runs as the benches print them (rf_runs): harvest 69, loop 111 in the runs that printed
figures (the -5 dBm runs, which print none, not counted), stress 29; the harvest and loop benches' RF
runs at 1/32 of a period, docs/time_step.md). The drawn core is simulated from its extracted netlist (C only) in every
bench; every other block is a schematic. No figure is from the model, which is not built yet. Worst value
over the three corners (tt 27 C 1.2 V; ss_cold 0 C 1.0 V, res and cap high; ff_hot 70 C 1.8 V, res and
cap low) unless a corner is named. Every figure of every run is in build/signoff/boarec/spec/values.csv
after `make check`.

| row | limit | figure | status |
|---|---|---|---|
| function_typ: rail at -10 dBm, tt | at least 1.0 V | 0.003 V | unmet, out of reach |
| function: rail at -10 dBm | at least 1.0 V | 0.001 V (ss_cold); 0.003 tt, 0.050 ff_hot | unmet, out of reach |
| pump_margin: -10 dBm, worst rail up to 1.0 V | at least 0 uA | -11.40 uA (ff_hot); -11.38 tt, -10.84 ss_cold | unmet, out of reach |
| efficiency at -10 dBm, tt | at least 15% | 0.000% | unmet, out of reach |
| efficiency_stretch | 25% (stretch) | 0.000% | printed |
| rail_0dbm: rail at 0 dBm, loop closed | at most 1.8 V | 1.604 V (ss_cold); 1.600 tt, 1.603 ff_hot | met |
| rail_0dbm_mismatch: five seeds, tt | at most 1.8 V | 1.613 V (1.600 to 1.613) | met |
| phase_margin at -5 and 0 dBm | at least 55 deg | 0 dBm: 96.9 (tt), 102.2 (ss_cold), 94.8 (ff_hot) deg; -5 dBm: not measurable, the rail does not reach the setpoint (1.226 V at tt, 0.200 V at ss_cold; 1.580 V at ff_hot with VT at 0.013 V, where the bench's central difference in VT has no lower side) | open (pending) |
| control_current, tt, 1.2 V, OK high | at most 4 uA | 1.66 uA | met |
| sense_error, 70 C, 1.8 V | at most 5 mV | 0.60 mV (ss_cold) | met |
| bias_startup | 0.9 to 1.1 | 1.0000 to 1.0017 | met |
| core pump_margin (signoff/core.toml) | at least 0 uA | -12.49 uA (ss_cold); -12.36 tt, -11.48 ff_hot | unmet, out of reach |
| core DRC, LVS, extraction (signoff/core.toml) | zero errors, match | 0 errors, match, 7962 um2 | met |
| model_rail_min, model_rail_max, model_agreement, startup_stretch | | the model is not built | pending |
| logic_bench, logic_slack_slow, logic_slack_fast, logic_route | | the logic bench and flow are not built | pending |

The locked out_of_reach entries are prose, while signoff reads them as the paths of three attempt records,
so the out-of-reach rows end in "can't run" rather than in an out-of-reach note (signoff/pending,
lock_out_of_reach); the records are docs/rf_attempts/.

The project's own rows (the reviews' findings and cases):

| row | limit | figure | status |
|---|---|---|---|
| varactor_monotonic, _m10 | 0 slope reversals | 0 at every corner | met |
| core_stress: core at 0 dBm, rails 1.6 and 1.8 V | at most 1.95 V | 1.796 V (ss_cold) | met |
| core_stress_od: core with the rail at 1.95 V | at most 1.95 V | 1.904 V (ff_hot) | met |
| stress_mos, stress_mim: whole circuit, 0 dBm, regulation and 1.8 V | at most 1.95 V | 1.774 V, 1.773 V (ff_hot) | met |
| detune_0dbm (architecture's budget) | at least 9 dB | 6.72 dB (ff_hot); 9.41 tt, 10.60 ss_cold | unmet at ff_hot |
| erramp_gain at 1.6 V | at least 60 dB | 66.0 dB (ss_cold) | met |
| erramp_offset, five seeds | -10 to 10 mV | -2.43 to 4.91 mV | met |
| erramp_polarity | 1 | 1 | met |
| railok_rise, slow ramp | 1.0 to 1.2 V | 1.097 to 1.107 V | met |
| railok_rise_mismatch, five seeds | 1.0 to 1.2 V | 1.099 to 1.124 V | met |
| railok_low_rail: OK with the rail under 1.0 V | at most 0.1 V | 0.012 V (ss_cold) | met |
| coldstart_vt: VT while OK is low | at most 50 mV | 4.1 mV (ss_cold) | met |
| coldstart_idle: register outputs, pins open | at most 0.1 V | 0.00003 V | met |
| pin_pulldown_current | at most 0.5 uA | 0.469 uA (ff_hot) | met |
| startup_release | at most 10 nA | 0.54 nA (ff_hot) | met |
| clamp_idle at 1.6 V | at most 0.2 uA | 0.140 uA (ff_hot) | met |
| clamp_sink at 2.0 V | at least 500 uA | 32888 uA (ff_hot) | met |
| clamp_tester: TEST high, tester ramp 0 to 1.8 V in 1 us, OK low | at most 0.2 uA | 0.127 uA (ff_hot); 0.024 tt, 0.050 ss_cold | met |
| overdrive_peak: 0.5 mA into the store from 1.5 V | at most 1.8 V | 1.883 V (ff_hot); 1.872 tt, 1.866 ss_cold | unmet |
| overdrive_peak_cold: 0.5 mA from an empty store | at most 1.8 V | 1.705 V (ss_cold); 1.690 tt, 1.679 ff_hot | met |
| overdrive_stress: clamp, any two nodes, five overdrive runs (incl. 70 uA warm) | at most 1.95 V | 1.883 V (ff_hot) | met |
| phase_margin_mismatch: 0 dBm, five seeds | at least 55 deg | 89.68 deg (89.68 to 105.63) | met |
| sense_vbn_load | at most 1 mV | 0.085 mV (ff_hot) | met |
| sense_readback: 5 ns and 1 ns SCK edges | 0 errors | 0 | met |
| vt_drop_trip, vt_drop_time, vt_fall_time, vt_reg_ratio (power drop) | 20 to 80 mV; 500 ns; 400 ns; 0.9 | 37.8 to 61.1 mV; 300 ns, 318 ns (ss_cold); 0.980 | met |
| vt_hold | at most 50 mV | 28.4 mV (ff_hot) | met |
| pump_current: core alone at -10 dBm, 1.0 V | at least 12.5 uA | 0.007 uA (ss_cold); 0.145 tt, 1.02 ff_hot | unmet, out of reach |

Planted faults: the amplifier's inputs swapped (tests/faults/amp_inputs_swapped.patch) fails
erramp_polarity; a pump diode's gate-drain tie left out of the layout script
(tests/faults/pump_gate_drain.patch) fails LVS. Both are caught in the CI run above.

**What the stress fix cost.** The first cut's varactor put 2.3 to 2.7 V on its gate oxide. The
accumulation-mode varactor that replaced it stays within 1.95 V, but its capacitance ratio within that
voltage is about 2.5 instead of 4, so the input match cannot be both tuned at VT 0 for low power and
detuned enough at 0 dBm: -10 dBm gives almost nothing (out of reach already, design review L1) and
-5 dBm no longer reaches the setpoint (docs/rf_budget.md, attempts 4 to 6). At 0 dBm the loop regulates
the rail at 1.600 to 1.604 V by detuning, as designed. Whole-circuit transients (make targets) and the
crossings are in docs/transients.md and docs/crossings.md; design failures in docs/failures.md; the
reviews' findings and their status in docs/review.md; the datasheet is docs/datasheet.md.

## Repository

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE; ip/boarec.spice is the top, ip/core.spice the drawn cell |
| layout/ | layout/core.py (gdstk) draws the core into build/core.gds; layout/plot.py draws docs/core_layout.png |
| rtl/ | rtl/testreg.sv (the test register), its yosys script and the script that writes its SPICE |
| benches/ | ngspice decks, the command benches (harvest, loop, stress, drop) and their measurement code |
| gmid/ | gm/ID table generator (`make gmid`, tables in build/gmid/) |
| signoff/ | the sign-off configurations (boarec, core), the locked limits and the pending list |
| crossings/, transients/ | configurations and runner of the records made outside CI |
| tests/ | pytest cases of the measurement code; tests/faults/ the planted faults |
| docs/ | datasheet, review table, failures, RF budget and attempt records, crossings, transients, plots |
