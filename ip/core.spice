* ==================================================================================================
* core -- drawn RF cell: pump and varactor bank at RFIN
* ==================================================================================================
* Ports: RFIN, VT (the varactor bias), VOUT, GND, SUB (the substrate tie: the p+ guard ring round the
* varactor's well and the taps along the pump's deep n-well; no device here). Drawn by layout/core.py and
* checked against this netlist (signoff/core.toml: DRC, LVS, extraction); every simulation of the IP uses
* the extracted netlist (build/extracted/core.spice), whose well, plate and RFIN wiring loads are Magic's
* capacitances, those to the substrate on SUB. XW is the varactor's well, biased by the pump from its
* storage node n4 (VOUT/2) through a resistor, its RF peak held by a clamp into n6 (3/4 of VOUT;
* pump.spice). Nothing else sits in the cell.
* SUB is its own port, joined to GND at the level above, as usual for an RF cell: substrate noise and the
* wells' junction currents reach ground by their own path, not the signal ground's, and no tap's p+
* lands in the varactor's source junction on extraction.
.include pump.spice
.include varbank.spice
.subckt core RFIN VT VOUT GND SUB
* the Dickson pump, which also biases the varactor's well XW
xpump RFIN VOUT GND XW pump
* the shunt varactor bank, gate on VT, well on XW
xvar  RFIN VT XW GND varbank
.ends core
