* core: the drawn cell of Boarec, pump and varactor bank at RFIN (RFIN VT VOUT GND).
* Drawn by layout/core.py and checked against this netlist (signoff/core.toml: DRC, LVS, extraction); every
* simulation of the IP uses the extracted netlist (build/extracted/core.spice), where the well, plate and
* RFIN wiring loads that this schematic once estimated are Magic's capacitances (RFIN to GND 10.6 fF).
* pump and varbank are its two parts (pump.spice, varbank.spice beside this file); XW is the varactor's
* well, biased by the pump from its storage node n4 (VOUT/2) through a resistor, its RF peak held by a
* clamp into n6 (3/4 of VOUT; pump.spice). Nothing else sits in the cell.
.include pump.spice
.include varbank.spice
.subckt core RFIN VT VOUT GND
xpump RFIN VOUT GND XW pump
xvar  RFIN VT XW GND varbank
.ends core
