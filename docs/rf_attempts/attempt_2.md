# -10 dBm function, attempt 2: record

Record of one of the three attempts behind the out-of-reach rows (function_typ, function, pump_margin,
efficiency, model_rail_min); the whole budget, the bound and the later stress fix are in docs/rf_budget.md.

- Change from attempt 1: diodes W 3.5 / L 0.25 um, every p-well on its diode's gate-drain; the coupling
  MIMs' bottom-plate load counted (3.9 fF a unit); RFIN wiring estimate 10 fF; storage MIM 16 x 16 um;
  inductor retuned to 25 nH (best low-rail equilibrium at tt); varactor 18 fingers.
- Run: pump and varbank benches, -10 dBm, schematic, tt, ss_cold, ff_hot.
- Pump current at 0.2 / 0.4 / 0.6 / 0.8 / 1.0 / 1.2 V: tt 5.97 / 6.51 / 6.00 / 5.15 / 4.22 / 3.29 uA;
  ss_cold 1.87 / 3.47 / 4.03 / 3.90 / 3.50 / 2.98 uA; ff_hot 8.53 / 7.50 / 6.11 / 4.73 / 3.47 / 2.36 uA.
- Equilibrium 0.401 V (1.61%) at tt, none at or above 0.2 V at ss_cold, 0.459 V at ff_hot, against 1.0 V.
- Not kept: the 0 dBm detune was lost (32, 22 and 40 uA of pump current left at VT 1.45 V against 18.5 uA).
