# Boarec

Boarec is a 2.4 GHz RF energy-harvesting front end for a power-management chip on SKY130. A four-stage
Dickson charge pump of diode-connected nfet_01v8_lvt devices rectifies the input into a 10 pF on-chip
store, the rail VOUT, which feeds a 100 kOhm load and every block of the IP. The rail is regulated by
detuning the input match: above a 1.6 V setpoint an error amplifier raises the bias VT of a shunt MOS
varactor bank at the rectifier input, the match moves off 2.4 GHz and the excess power is reflected
instead of being burnt. A test mode (TEST high, a serial register on SCK and SDI) opens the loop, forces
VT from a tester pin and brings one of four internal nodes to a sense pin, so wafer sort runs without RF.

This is the first cut: every block is a hand-written SPICE subcircuit on transistors, simulated as a
schematic (no block is drawn yet). The main function at -10 dBm is not met: see "Status" below.

## Block diagram

```
 50 Ohm port --L (Q 10, off chip)--+-- RFIN (pad 50 fF) ----------------+
                                   |                                    |
                          [varbank] pfet gates on RFIN            [pump] 4 stages, 8 lvt diodes, each in
                                   | S/D on VT, well on VOUT            its own p-well in a deep n-well --> VOUT
 VA --Riso--+----------------------+ VT (MIM bypass)                                                    |
 VFORCE --[force TG]--+            |                   VOUT --+-- Cstore 10 pF (MIM), 100 kOhm load (user)
            Rpd and the railok pull-down hold VT at 0 V       +-- [clamp] shunt set by VREF and a divider tap
                                                              +-- [divider] res_high_po: VFB 3/8, VCL 11/32, VOK 14/32
 [erramp] VFB vs VREF -> VA; output stage off unless OK       +-- [bias] beta multiplier + start-up
          and not OPEN                                        +-- [railok] VOK vs VREF, bias running, hysteresis
 [sensemux] VT | VFB | VBN (replica) | VA --> SENSE           +-- [testreg] kit cells; [pin_pulldown]
```

Ports of the top subcircuit `boarec` (ip/boarec.spice): RFIN VOUT GND VREF TEST SCK SDI SDO VFORCE SENSE.

## Two commands

    make harvest    # the main job: the whole circuit at -10 dBm, typical corner; prints rail_v and eff_pct
    make check      # the tests: builds from source, runs pytest and `signoff run` on each configuration

`make check` is what CI (`.ci/run`) calls, after installing the Python packages of requirements.txt.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges
the benches against the specification's locked limits (signoff/boarec.limits.toml, included by
signoff/boarec.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the
verdict is SIGNOFF OPEN: every item that fails stands in signoff/pending, with its figure and reason,
and CI prints that list.

## Status and results

Figures from `.ci/run` on a clean clone of commit 0787fb2 (2026-12-20; `signoff run
signoff/boarec.toml`, 15 min of CI wall time on 8 cores), all on the schematic: no block is drawn, so no
figure is from an extracted layout, and none is from the model, which is not built yet. Worst value over
the three corners (tt 27 C 1.2 V; ss_cold 0 C 1.0 V; ff_hot 70 C 1.8 V) unless a corner is named. Every
figure of every run is in build/signoff/boarec/spec/values.csv after `make check`.

| row | limit | figure | status |
|---|---|---|---|
| function_typ: rail at -10 dBm, tt | at least 1.0 V | below 0.2 V (0.2 V printed as the bound) | unmet, out of reach |
| function: rail at -10 dBm | at least 1.0 V | below 0.2 V at tt and ss_cold, 0.61 V at ff_hot | unmet, out of reach |
| pump_margin (extracted core; schematic here) | at least 0 uA | -8.9 uA at ss_cold (-6.4 tt, -5.8 ff_hot) | unmet, out of reach |
| efficiency at -10 dBm, tt (extracted core; schematic here) | at least 15% | 0.4% (at the 0.2 V bound) | unmet, out of reach |
| efficiency_stretch | 25% (stretch) | 0.4% | printed |
| rail_0dbm: rail at 0 dBm, loop closed | at most 1.8 V | 1.607 V (ff_hot); 1.606 tt, 1.605 ss_cold | met |
| rail_0dbm_mismatch: five seeds, tt | at most 1.8 V | 1.624 V (1.591 to 1.624) | met |
| phase_margin at -5 and 0 dBm | at least 55 deg | 59.2 deg at tt, 0 dBm (64.7 ss_cold, 60.3 ff_hot; 88.8 to 89.6 at -5 dBm) | met |
| control_current, tt, 1.2 V | at most 4 uA | 1.08 uA | met |
| sense_error, 70 C, 1.8 V | at most 5 mV | 0.57 mV (ss_cold) | met |
| bias_startup | 0.9 to 1.1 | 1.0000 to 1.0017 | met |
| model_rail_min, model_rail_max, model_agreement, startup_stretch | | the model is not built | pending |
| logic_bench, logic_slack_slow, logic_slack_fast, logic_route | | the logic bench and flow are not built | pending |

The project's own rows (the review's findings and cases):

| row | limit | figure | status |
|---|---|---|---|
| varactor_monotonic (0 and -10 dBm amplitudes) | 0 slope reversals | 0 at every corner | met |
| detune_0dbm (architecture's budget) | at least 9 dB | 7.5 dB at ff_hot (10.3 tt, 15.5 ss_cold) | unmet |
| erramp_gain at 1.6 V | at least 60 dB | 63.4 dB (ss_cold) | met |
| railok_rise, slow ramp | 1.25 to 1.45 V | 1.418 to 1.431 V | met |
| coldstart_vt: VT while OK is low | at most 50 mV | 11.6 mV (ss_cold) | met |
| coldstart_idle: register outputs, pins open | at most 0.1 V | 0.40 V at ss_cold (0.0005 V tt) | unmet |
| startup_release: start-up's settled current | at most 10 nA | 0.54 nA (ff_hot) | met |
| clamp_idle at 1.6 V | at most 0.2 uA | 0.114 uA (ff_hot) | met |
| clamp_sink at 2.0 V | at least 500 uA | 2744 uA (ff_hot) | met |
| overdrive_peak: 0.5 mA into the store from 1.5 V | at most 1.8 V | 2.77 V (ss_cold) | unmet |
| overdrive_peak_cold: 0.5 mA from an empty store | at most 1.8 V | 11.8 V (ss_cold) | unmet |
| sense_vbn_load: VBN shift when VBN is sensed | at most 1 mV | 2.98 mV at ss_cold (0.79 tt) | unmet |
| vt_hold: VT while OK is low | at most 50 mV | 14.8 mV (ff_hot) | met |
| pump_current: pump alone at -10 dBm, 1.0 V | at least 12.5 uA | 2.3 uA at ss_cold (4.5 tt, 4.9 ff_hot) | unmet, out of reach |

**The main function is out of reach with the specification's fixed choices.** A four-stage Dickson of
diode-connected nfet_01v8_lvt behind a Q 10 series inductor and a 50 fF pad gives at most about 5 uA at a
1.0 V rail at -10 dBm (tt), against the 12.5 uA that 100 kOhm and the control current need: the lvt
diodes need 0.55 to 0.65 V of peak forward drop, and the lossy match cannot deliver the amplitude that
implies. Three recorded attempts, the derivation table and the bound are in docs/rf_budget.md, with the
changes of the specification that would reach 1.0 V (a threshold-compensated rectifier, or an inductor
Q of about 55 to 100). At 0 dBm the loop regulates the rail at 1.605 to 1.607 V by detuning the match, as
designed. What stays open is listed in signoff/pending; design failures met are in docs/failures.md and
the review's findings in docs/review.md. The datasheet is docs/datasheet.md.

## Repository

| folder | what |
|---|---|
| ip/ | one block a file, hand-written SPICE; ip/boarec.spice is the top |
| rtl/ | rtl/testreg.sv (the test register), its yosys script and the script that writes its SPICE |
| benches/ | ngspice decks, the command benches (harvest, loop) and their measurement code |
| gmid/ | gm/ID table generator (`make gmid`, tables in build/gmid/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases of the measurement code |
| docs/ | review table, failures, RF budget |
