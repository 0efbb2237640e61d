# -10 dBm function, attempt 1 (first cut): record

Record of one of the three attempts behind the out-of-reach rows (function_typ, function, pump_margin,
efficiency, model_rail_min); the whole budget, the bound and the later stress fix are in docs/rf_budget.md.

- Design: four-stage Dickson of diode-connected nfet_01v8_lvt, W 5 / L 0.25 um, mixed well tie (odd
  diodes body on anode, even diodes body two nodes below); coupling and storage MIM 12 x 12 um; RFIN
  wiring estimate 20 fF; varactor 18 fingers 2 / 0.5 um (gate on RFIN, overstressed, replaced since);
  inductor 30 nH, Q 10.
- Run: pump bench (benches/pump.sp), -10 dBm, rail forced, VT 0, schematic; figures from the first cut's
  design notes (kit well diodes, no bottom-plate estimate).
- Pump current at 0.2 / 0.4 / 0.6 / 0.8 / 1.0 / 1.2 V: tt 2.60 / 4.39 / 5.18 / 5.22 / 4.52 / 4.22 uA;
  ss_cold 0.31 / 1.70 / 3.00 / 3.14 / 3.44 / 3.05 uA; ff_hot 5.96 / 6.99 / 7.05 / 6.76 / 5.28 / 4.93 uA.
- Needed at 1.0 V: 12.5 uA (100 kOhm plus 2.5 uA of control current). Equilibrium: none at or above
  0.2 V at tt and ss_cold; 0.450 V (2.03%) at ff_hot.
