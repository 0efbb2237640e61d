# -10 dBm function, attempt 3: record

Record of one of the three attempts behind the out-of-reach rows (function_typ, function, pump_margin,
efficiency, model_rail_min); the whole budget, the bound and the later stress fix are in docs/rf_budget.md.

- Change from attempt 2: varactor 24 fingers (C at VT 0 from 25 to 34 fF) to restore the 0 dBm detune;
  inductor kept at 25 nH (24 nH left 21.5 uA at ff_hot at 0 dBm).
- Run: pump and varbank benches, -10 dBm, schematic, tt, ss_cold, ff_hot.
- Pump current at 0.2 / 0.4 / 0.6 / 0.8 / 1.0 / 1.2 V: tt 2.92 / 4.74 / 5.21 / 4.98 / 4.46 / 3.80 uA;
  ss_cold 0.15 / 1.09 / 1.97 / 2.32 / 2.33 / 2.14 uA; ff_hot 7.07 / 7.51 / 6.93 / 5.98 / 4.92 / 3.85 uA.
- Equilibrium: none at or above 0.2 V at tt and ss_cold; 0.478 V (2.29%) at ff_hot, against 1.0 V.
- Bound: through a Q 10 inductor the port's load line gives 12.5 uA only at an RFIN peak of at most
  0.536 V, which leaves each diode a peak drop of at most 0.41 V, below the lvt diode's constant-current
  threshold of 0.515 V (tt). An idealised pump (ideal capacitors, no wells, pad or varactor) reaches
  8.70 uA at tt and 7.49 uA at ss 0 C (`make bound`, docs/rf_budget.md).
- The varactor of this attempt overstressed its gate oxide (2.3 to 2.7 V); the stress-safe varactor that
  replaced it (docs/rf_budget.md, attempt 4) lowers the -10 dBm current further.
