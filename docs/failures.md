# Design failures met, with cause and fix

Each entry: what failed, in which run, the cause, and the fix (or that it is still open, with its
pending row). Runs are `signoff sim CONFIG BENCH --corner C` on schematics unless named otherwise.

## RF core

1. **The pump gives a third of the current the -10 dBm function needs** (pump bench, every corner;
   harvest bench at tt: equilibrium 0.43 V). Cause: a diode-connected nfet_01v8_lvt passes useful
   current only with 0.55 to 0.65 V of peak forward drop, while 1.0 V from four stages at the 0.47 V
   amplitude that a Q 10 inductor and about 145 fF at RFIN allow needs a drop near 0.37 V. Widths 3 to
   15 um, lengths 0.15 to 0.5 um and four body ties gave 4 to 6 uA at a 1.0 V rail against 12.5 uA
   needed. Open: three recorded attempts and the bound are in docs/rf_budget.md; function_typ, function,
   pump_margin and efficiency stand in signoff/pending with their best figures.
2. **Body on source makes the even diodes conduct backwards** (scratch bench, tt, 0.8 V sine at RFIN,
   1.0 V rail: -23 uA). Cause: on a diode-connected nfet the body-drain junction lies across the diode in
   reverse and sees up to 2 Vp. Fix: every p-well on a storage (DC) node: odd diodes body on the anode,
   even diodes body on the even node two below the cathode.
3. **The kit's well-junction diode cards stall ngspice** (pump alone with the rail ramped and RF off:
   "timestep too small" at xp.n1 after 1.2 us; with RF, any swinging junction). Cause: the
   sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn cards carry rs = 900e-12 with areas in um2,
   about 6e-11 Ohm in series. Fix: the junctions, all reverse-biased on DC nodes, are counted as their
   zero-bias capacitance in estimated MIM loads, which go once the core is drawn and extracted.

## Control path

4. **Bias start-up latch stuck off on a slow ramp** (startup bench, tt: ratio 0.008). Cause: the latch's
   detector copied the core PMOS while VBP lagged VOUT by 0.19 V, so the detector flipped the latch off
   before the core ran. Fix: small MIM presets that start the latch in its injecting state.
5. **Bias start-up injection faded, then flipped the latch early** (startup bench, ss_cold: ratio 0.002).
   Cause: injection into VBN fell as VBN rose, and the injection itself, reflected through the PMOS
   diode, flipped the detector. Fix: inject from VBP to GND at 1/16 of the pull-up's current and set the
   detector's flip point at 1/8.
6. **Clamp comparator held its output high at ff_hot** (clamp_iv, ff_hot: 3.5 uA at 1.8 V instead of
   mA). Cause: an lvt pfet pull-up leaked tens of nA at 70 C. Fix: a regular-Vt pfet.
7. **Bias-free railok threshold spread over corners** (railok bench: rises at 1.355 V at ss_cold, near
   0 V at tt and ff_hot). Cause: the trip point was a sum of a regular pfet and an lvt nfet threshold
   plus the log of a load current, about 0.3 V apart from ss cold to ff hot. Fix: railok compares a
   divider tap (VOK = 14/32 VOUT) with VREF in a comparator biased from the bias, and holds OK low while
   the bias is off or VREF is missing (rises at 1.418 to 1.431 V on a slow ramp, railok bench, three
   corners). On the way: OK sat at 60% of a rail under 0.35 V (an lvt pfet leaked more than the nfet;
   regular pfet now); an inverter on the comparator tripped 0.4 V from balance (a stage that trips at
   balance now); the second stage floated high while the bias started and OK pulsed high at 1.06 to
   1.25 V at tt (enabled only once the bias runs, with a VREF-gated pull-down); with VREF rising with the
   rail, OK rose at 0.69 V at ff_hot (a weak nfet holds the second stage low). Open: on a 1.8 V/us ramp
   OK rises at 1.72 to 1.80 V (the comparator lags by 100 to 250 ns on 50 to 100 nA).
12. **The bias started 34 to 87 us after a ramp to 1.0 V** (scratch bstart bench: 90% of VBN at 34 us at
    tt, 87 us at ss_cold; the harvest bench's DC state found VBN 0.350 V against 0.057 V after a 25 us
    ramp and hold). Cause: the start-up pulled VBP down with about 2.5 nA at ss_cold, and the charge
    reached VBN's 0.5 pF only through the PMOS mirror; while the rail ramped, the detector copied VBP's
    displacement current and starved the pull-up. Fix: inject straight into VBN through a Widlar copy
    (the source resistor narrows the injection's spread over corners), drop the VBN MIM, shrink the
    pull-down copy, a 200 fF hold on the detector: 90% within 8.8 us of the ramp's end at every corner
    (startup bench and scratch runs). Open: the injection peaks at 121 nA at ff_hot on a 1 us ramp to
    1.8 V, against about 100 nA planned.
13. **The clamp cannot hold the rail in overdrive** (clamp_fast bench: 0.5 mA into the store from a
    1.5 V rail peaks at 2.51 to 2.80 V; from an empty store the rail runs past 5 V). Cause: at 20 to
    50 V/us the rail passes the trip point in 6 to 14 ns, while the comparator on about 45 nA of tail
    needs hundreds of ns; from an empty store nothing referenced acts before the bias runs, and the
    bias-free backstop passes nA at 2.0 V. Open: signoff/pending (overdrive_peak, overdrive_peak_cold).
14. **The loop had 33 deg of phase margin** (loop bench, tt, 0 dBm, Miller C 5 pF: crossover 88 kHz).
    Cause: the crossover sat beside the plant pole (G/Cout, about 250 kHz) and the Riso-Cbyp pole (about
    240 kHz). Fix: Miller C 15 pF: 59.2 deg at tt and 0 dBm, 60.3 and 64.7 deg at ff_hot and ss_cold
    (loop bench in `.ci/run` on a clean clone of commit 0787fb2).
15. **A first attempt at a stronger pump lost the 0 dBm detune** (RF attempt 2: 32, 22 and 40 uA left at
    VT 1.45 V against 18.5 uA). Cause: a stronger pump and a larger capacitance at RFIN outran the
    varactor. Fix: 24 varactor fingers and the inductor held at 25 nH (docs/rf_budget.md).
16. **The harvest bench's RF-off settle could not give VT near the setpoint** (harvest, tt, 0 dBm: VT
    0.43 V after 45 us at a 1.6 V rail, still integrating). Cause: against a forced rail the amplifier is
    open-loop and integrates on its 40 Hz pole (DR7). Fix: after the ramped settle, an operating point
    with every control node set to its ramped value gives the DC VT and VA; the bench fails if the bias
    or railok moved in it.

## Test path

8. **Off lvt pfets leaked into the bias in normal mode** (scratch idle bench, ff_hot, 1.2 V: 245 nA, 21 nA
   of it into VBP). Cause: pfet_01v8_lvt at L 0.35 leaks 160 nA/um at ff and 70 C. Fix: TG pfets at L 1,
   regular pfets in the local inverters and the replica's gate switch (3 nA).
9. **The kit's nfet_01v8 model gives NaN at W 0.42, L 20** (sense, ss: no operating point). Cause: a model
   bin edge at ss and small drain voltage. Fix: pull-downs as ten devices of L 16 in series.
10. **A kit flip-flop flipped back after a clock edge under trapezoidal integration** (sense, tt, 70 C:
    register loaded 11110, error 1352 mV). Cause: the integrator rang on the flip-flop's internal nodes.
    Fix: the sense bench runs with `.option method=gear`.
11. **SCK edges of 5 ns load the register wrongly** (sense, tt, 70 C). Cause not found: a flip-flop output
    moved at SCK's falling edge while its buffered clock was still high; a kit clock buffer on SCK did
    not help. Open: the bench uses 1 ns edges; the edge limit stands in signoff/pending (sck_edge).
