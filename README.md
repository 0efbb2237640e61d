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

RESULTS_TABLE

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
