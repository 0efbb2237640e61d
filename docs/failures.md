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

## RF core, second round (stress, drawn core)

17. **The varactor's gate oxide saw 2.3 to 2.7 V** (design review L4; the first cut's varactor, pfet_01v8
    with its gate on RFIN, source and drain on VT, n-well on VOUT: 2.7 V gate to well at VT 0 with the
    tuned 0 dBm swing on a 1.6 V rail, 2.27 to 2.52 V gate to channel in regulation). Cause: an
    inversion-mode varactor needs more than |Vth| of gate bias plus the RF swing. Fix: an accumulation-
    mode varactor (gate on VT, source and drain on GND) whose n-well is driven from RFIN through a series
    MIM and biased from the pump's node n6, its peak held by an lvt clamp: largest device voltage 1.73 to
    1.83 V (varbank bench, extracted core, three corners), 1.88 to 1.948 V with the rail at 1.95 V. Cost:
    C at VT 0 rises from 34 to about 63 fF and the -10 dBm pump current at a 1.0 V rail falls from 4.46
    to 0.14 uA at tt (docs/rf_budget.md, attempts 4 and 5).
18. **LVS short between pump nodes n4 and n5** (signoff run signoff/core.toml). Cause: a MIM strap column
    of the layout script landed on another node's metal2. Fix: the script searches for a clear column.
19. **Magic folded a p+ guard ring on GND into the varactor's source** (extraction: 37.7 um2 of source
    area, ps 168 um, about 30 fF of false load on the well XW). Fix: an n-tap guard ring on XW and one
    small substrate tap.
20. **Gate to well reached 1.98 V at ss_cold once the well's loads shrank** (varbank bench, extracted
    core, attempt 4). Cause: with less load on XW the series MIM coupled more of the RF swing. Fix: series
    MIM from 16 to 14 um (attempt 4); in attempt 5 the peak clamp holds it instead.
21. **Too narrow a well clamp overstressed the varactor** (scratch varbank, ss_cold: 2.04 V with a 1 um
    clamp; drawn, 1.965 V at a 1.95 V rail with 10 um). Cause: the clamp's forward drop at 0 C on ss
    devices puts n6 plus Vf too high. Fix: a 20 um clamp (1.948 V at a 1.95 V rail, ss_cold).
22. **A stale well precharge read as a negative pump current** (scratch pump deck: -0.68 uA against
    +0.39 uA). Cause: with the well bias moved to n6, an .ic of XW at VR/2 left XW charging through
    280 kOhm for the whole 125 ns window. Fix: the benches precharge XW to its DC, 3 VR/4.
23. **A precharge on a node that the extracted core no longer has is silently dropped** (ngspice warns
    "IC on non-existent node ... ignored"). Cause: the extracted core is flat, so xpump.n1 became xpump_n1.
    Fix: the benches use the extracted names.

## Figures and the loop, second round

24. **The loop's phase margin was read at a point the loop never holds** (design review L2: +1.9 to
    +7.1 uA of net current at the interpolated VT). Fix: the loop bench solves VT at the operating rail
    with RF on until the net current is under 0.5 uA, takes K by central difference at that VT and 20 mV
    either side, and judges the margin at the steepest.
25. **The margin fell to 53.8 to 55.6 deg with the drawn core** (loop bench at 0 dBm; 15 pF / 100 kOhm at
    ss_cold, 15 pF / 160 kOhm and 20 pF / 220 kOhm at tt). Cause: with the varactor's well following the
    rail, the rail's own conductance G at fixed VT is small (1.6 uA/V at tt), so the plant is close to an
    integrator. Fix: Miller C 30 pF and nulling resistor 220 kOhm (66.4, 85.1 and 92.1 deg at tt, ss_cold
    and ff_hot; loop bench on a copy of the tree with the first drawn core).
26. **The amplifier's offset spread was twice its budget** (erramp_dc, five seeds at tt: sigma 6.3 mV
    against a 3-sigma budget of 10 mV). Fix: input pair W 20 / L 4 and mirror W 3 / L 8, four times the
    area at the same W/L: sigma 3.2 mV.
27. **The equilibrium search printed a bound, or a rail across a 180 mV bracket** (design review L9).
    Fix: the search converges (bracket at most 10 mV or net current under 0.2 uA) or raises, and searches
    downward when the net current is negative at the lowest rail; pytest holds the review's pattern.
28. **The VBN replica was read inside its own switching kick** (design review L6: VBP jumped 159 mV when
    the mirror's gate was switched onto it). Fix: the mirror's gate stays on VBP and a PMOS switch sits in
    its drain; the shift is read 9 to 10 us after the change (0.06 to 0.36 mV, sense bench).
29. **The harvest bench called railok high on a 0.1 V rail at ff_hot** (OK floated at 0.062 V, the
    half-rail test read it as high and the operating point then failed). Fix: below a 0.6 V rail the
    ramped state stands.
30. **Swapped amplifier inputs pass rail_0dbm** (planted fault on a copy, harvest at tt: 1.480 V, held
    below the setpoint by positive feedback and railok's threshold). Cause: the row only bounds the rail
    from above. Fix: the fault is aimed at erramp_polarity, the sign of dVA/dVFB on the erramp_dc bench.

## Protection, second round (clamp, railok, power drop, test pads)

31. **A strong shunt switched by the 45 nA comparator swung the rail between 1.05 and 2.5 V**
    (clamp_fast, tt, from 1.5 V). Cause: bang-bang on the comparator's delay. Fix: the comparator
    integrates onto the rate limiter's node and the direct shunt is small (W 4).
32. **A weak pull-down on the shunt's gate (W/L 0.04) held the shunt on** (clamp_fast, tt: rail pinned at
    1.08 V, then ran to 2.2 V). Fix: W/L 0.42.
33. **A separate fast arm sensor never fired** (clamp_fast, ss_cold, from 0 V: 2.6 V before the bias
    ran). Cause: the rate limiter had already slowed the rail under the sensor's rate. Fix: arm from the
    rate limiter's own node.
34. **The level shunt let go too fast when OK rose** (clamp_fast, from 0 V: 2.02 V at ss_cold, 1.89 V at
    tt). Fix: a 0.85 pF hold node cleared through six L 16 devices.
35. **The clamp's VCL tap lagged the rail by about 30 ns** (clamp_fast, ss_cold, from 1.5 V: 1.95 V).
    Fix: a compensating MIM from VOUT onto VCL (1.81 V). overdrive_peak still misses 1.8 V by up to
    35 mV after three recorded attempts (2.44, 2.02, 1.81 to 1.84 V); open in signoff/pending.
36. **The clamp loaded the tester's 1.8 V supply in test mode** (stress bench with the rail source at
    1.8 V through 1 Ohm: 27 to 28 mA; sense bench, rail 1.78 to 1.79 V). Cause: the referenced shunt
    trips at 1.70 V, under the tester's 1.8 V. Fix: TEST high holds the comparator's output high (a
    switch in series with its tail slowed it: 1.863 V against 1.835 V on clamp_fast, tt).
37. **OK rose at 1.37 to 1.43 V, so the control path was off at 1.2 V** (design review L8). Fix: the
    divider's VOK tap at 18/32 (threshold 1.067 V nominal): 1.097 to 1.107 V on a slow ramp. Open: on a
    1.8 V/us ramp OK rises at 1.36 to 1.46 V (signoff/pending, railok_fast_ramp).
38. **The power-drop trip was only 17 mV at ff_hot** (tsw). Cause: short-channel effects of the
    comparator at 1.8 V. Fix: an L 2 pair at ratio 4 with an L 4 mirror (47.6 mV).
39. **The whole-circuit power drop lost the rail** (make transients, drop from 0 to -3 dBm at tt, earlier
    core: 0.087 V). Cause (inferred from VT, VA and the rail; the bias nodes were not saved): on a rail
    falling at 1.2 V/us the bias's currents stop and the discharge, fed from the bias, acts only at
    0.9 us. Third round: the start state and a slow comparator were the larger part, and a rate lead
    on the comparator's input now trips it within 150 ns (47 to 49 below).
40. **Test-pad pull-downs of 16 units drew 0.499 uA at ff_hot** (pins). Fix: 17 units (0.469 uA).
41. **A transient started with uic emptied the store** (drop bench: the clamp's nodes started at 0 V).
    Fix: an operating point with the .ic values held.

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

## Third round (crossings mended, power drop)

42. **railok's OK followed a low rail at fs, 70 C** (make crossings, railok at x_fs_70c: OK at 77% of a
    0.13 V rail, 0.23 V at a 0.3 V rail, so rise_slow_v read 0.131 V). Cause: the output inverter's
    regular pfet at L 0.15, off with OKB at the rail, leaked as much as its lvt nfet passed at a Vgs of
    0.3 V (fast pfet, slow nfet, 70 C). Fix: that pfet at L 0.35; OK stays under 8 mV below a 1.0 V rail
    there and at tt, ss_cold, ff_hot (railok bench); rising threshold 1.097 to 1.125 V. The case is now
    the row railok_low_rail.
43. **The varactor's well passed 1.95 V at the crossings** (make crossings, varbank at x_sf_0c, rail forced
    at the 1.95 V overdrive limit: 1.974 V well to source and drain, 1.955 V at ss with low passives).
    Cause: the well's peak is n6 plus the peak clamp's drop, and the clamp returned at each RF peak the
    1.6 to 1.7 uA that the 280 kOhm bias resistor pulled up from n6; n6's own ripple added 44 mV. Fix:
    the bias resistor from n4 (VOUT/2), 40 um, so that it carries almost nothing at that rail, and n6's
    storage unit doubled (32 x 16 um): 1.897 V at x_sf_0c, 1.901 / 1.896 / 1.901 / 1.904 V at
    x_ss_res_low / tt / ss_cold / ff_hot (varbank bench, drawn core extracted; docs/rf_budget.md,
    "Crossings stress").
44. **A filtered reference for the well clamp peaked at 2.23 V** (scratch varbank, x_sf_0c: the clamp on its
    own node, 280 kOhm and a 12 x 12 um MIM). Cause: the clamp's charge at start-up lifted its own
    reference. Rejected; the clamp stays on n6.
45. **VT's ripple rose once the well sat lower** (varbank, ff_hot, VT 1.85 V, 1.95 V rail: 1.920 V on VT's
    peak). Cause: with the well nearer n4 the gate sits deeper in accumulation and passes more of XW's
    swing to VT. Fix: the VT bypass 40 x 40 um (3.2 pF): 1.904 V.
46. **The pump bench read a -10 dBm current that the circuit does not settle to** (pump bench, tt: 0.39 uA
    against 0.14 uA after 1 us). Cause: the bench started XW at 3/4 of the rail and, through 280 kOhm, XW
    settled in about 0.15 us, longer than the 125 ns run. Fix: the bench starts XW at the tap's DC (half
    the rail); with the 40 um tap it settles in about 22 ns.
47. **The drop bench started from a state that was not an equilibrium** (scratch drop run from the loop
    bench's operating point, tt: the free-running rail fell at 0.19 V/us before any drop). Cause: the
    loop bench's runs leave the varactor's well at its DC value; at 0 dBm the well's peak clamp pulls it
    about 0.35 V lower within 40 ns and the pump gives about 2 uA less. Fix: the drop bench presets the
    well and the pump's stage nodes from the end of a held-rail RF run and solves VT again there
    (residual under 0.1 uA). A drift of -0.09 to -0.22 V/us remains in the full runs: VT creeps up under
    RF with the trapezoidal rule (a zero-volt ammeter in series with the varactor's gate, no circuit
    change, cut it to 6 mV/us); open (docs/transients.md).
48. **The discharge fired 0.7 us after the drop, on a 0.85 V rail** (scratch drop, tt, 0 to -4 dBm).
    Cause: the comparator (a quarter-unit tail, L 4 mirror) needed about 200 ns on a steady rail, and on a
    rail falling at 1.4 V/us the bias sags (VBN 0.355 to 0.17 V in 0.5 us). Fix: a rate lead on the
    comparator's VFB input (500 kOhm, 0.21 pF from the rail), a full bias-unit tail, an L 1 mirror and an
    lvt nfet in the next inverter: VT under 0.1 V 110 to 143 ns after the drop, the rail at 1.36 to 1.39 V.
49. **A relaxation cycle after the discharge** (drop, tt, -4 dBm: the rail between 1.47 and 1.50 V, about
    once a microsecond). Cause: the rail settled at the comparator's release level, and the amplifier,
    its Miller node left low by the pull on VA, raised VT again at about 0.2 V/us. Fix: hysteresis while
    the discharge is on (it lets go with VFB within about 24 mV of VREF). The amplifier's state after the
    pull is not mended (signoff/pending).
50. **Gear's rule gave a weaker pump** (drop, tt: VT 0.69 V at the start state against 0.94 V with the
    trapezoidal rule; at -4 dBm the rail fell through 1.0 V). Cause not settled (no time-step study);
    every RF bench keeps the trapezoidal rule.
51. **The clamp's armed level shunt let the rail run to 2.03 V at sf, 0 C** (make crossings, clamp_fast,
    cold, 0.5 mA). Cause: the hold node H charged only while the rail slewed and stopped where the slew
    ended (1.36 V at sf, 0 C); the shunt's gate followed H a threshold lower, so H, not the device sum,
    set the knee. Fix: H latched to the rail once armed: 1.70 to 1.74 V at every locked and crossing
    corner (clamp_fast).
52. **The first latch powered up armed at fast pfets and 70 C** (clamp_iv on a slow ramp, crossings fs and
    ff at 70 C: 1.3 to 1.8 mA through the unbiased copy at 1.6 V). Fix: a long nfet that holds H low by
    channel current while HB is high, a low-trip inverter and an 8 fF preset of HB to the rail.
53. **The OK switch under the arming device kept the latch from arming at ss and sf, 0 C** (clamp_fast: the
    rail ran to 2.9 and 4.2 V). Cause: body effect in the series pfet (its well on the rail) held H at
    0.38 V, under the trip. Fix: the switch on the rail side.
54. **A fast reset of H left the referenced shunt's integrator unwound at the hand-over** (clamp_fast, cold,
    0.2 mA, sf 0 C: 1.96 V with H falling at 0.7 V/us). Fix: H cleared by a 22 nA copy of the bias
    current, about 25 mV/us.
55. **The clamp_fast bench read the warm peak about 50 mV low, and its 3 us cold window hid the hand-over**
    (sf 0 C: 1.827 V at a 5 ns step against 1.878 to 1.889 V at 0.5 to 0.1 ns; the old clamp at 0.2 mA,
    ss_cold, reached 1.983 V at 5.5 us). Fix: a 1 ns maximum step with trtol 0.3 (within 1 mV of a 0.2 ns
    run) and a 30 us cold window. overdrive_peak now reads 1.876 to 1.882 V, unmet as before.
56. **The sense bench read one register bit back wrong after an unrelated change** (CI, sense at tt,
    70 C: 1 of 15 bits, after tune_switch's rate-lead MIM grew from 10 x 10 to 14 x 14 um; the same deck
    passed with 10 x 10 um, and with the clamp of either version). Cause: the bench's 20 ns maximum step
    between the SCK edge windows; the register's flip-flops are sensitive to the integration (failures 10
    and 11). A 5 ns maximum step cured tt and broke ff_hot (CI: the first load wrong, sense error
    1330 mV); at 2 ns every corner loads and reads back without error (sense bench, one corner each), at
    about two minutes more a corner. Kept: 2 ns. The cause inside the flip-flops was not found. At the
    six crossing corners (signoff sim crossings/boarec_crossings.toml sense, one run each, commit
    6806166) every corner loads and reads back without error at 2 ns: sense error 0.38 to 0.62 mV;
    docs/crossings.md, written by make crossings on ed97b73 at 5 ns, still shows the old miss.
57. **The loop's margin fell to 53.5 deg at tt once the core's well bias moved to n4** (CI, loop at 0 dBm:
    the plant's rail conductance G fell from about 5.7 to 0.4 uA/V, and one of five mismatch seeds gave
    G -0.27 uA/V, which the loop bench cannot judge: an open-loop pole in the right half-plane). Cause:
    with the well tied to n4 through 37 kOhm the varactor's well follows the rail, and the match's
    response to the rail nearly cancels the load's 10 uA/V; the plant became nearly an integrator and the
    crossover moved from 30 to about 90 kHz, where the Riso-bypass pole (190 kHz with the larger bypass)
    takes its phase. Fix, in part: Riso halved (two units in parallel, pole near 380 kHz): 58.3, 76.9 and
    94.2 deg at tt, ss_cold, ff_hot (loop bench, one corner each). The plant's G near zero is not mended.
58. **The loop bench could not judge a plant whose rail conductance is negative** (CI on 618fba3,
    phase_margin_mismatch: seed 1 has G = -0.31 uA/V, and the bench stopped there). Cause: the bench
    refused any G that is not positive, as if a negative G made the loop unstable; it is an open-loop
    pole in the right half-plane at |G| / (2 pi Cout), about 4.5 kHz, which the loop, crossing over near
    100 kHz with some 80 dB of gain at DC, holds. Fix in the bench, not the circuit: the amplifier's .ac
    sweep starts at 1 mHz, under its dominant pole, so L(0) is read on the real axis; the margin is read
    from -180 deg when G < 0, and Nyquist's criterion (counter-clockwise encirclements of -1 equal to
    the open loop's right half-plane poles) decides stability for either sign of G, with pytest cases of
    a known right half-plane plant (stable, too little DC gain, too much gain for its second pole).
    Seed 1 now reads 57.83 deg, stable, 81.8 dB of loop gain at 1 mHz (loop bench, tt, 0 dBm, samples 2).
59. **The RF benches' time step read the pump's current up to 4 uA low and the plant's G near zero**
    (timestep bench and scratch copies of CI's decks, tt, docs/time_step.md). Cause: the harvest and
    loop benches' 1/16-period maximum step; the trapezoidal rule's error there grows with the RF swing
    (3.9 uA at the 0 dBm operating point, 1.3 to 1.9 uA at -5 dBm, 0.07 uA at -10 dBm) and with the
    rail, so it cancelled most of the rail conductance G (0.07 against 4.2 uA/V at 1/32 and 4.8 uA/V at
    1/64, tt) and with it most of the loop's margin (58.3 against 96.9 and 98.4 deg). Failures 57 and
    58 were read through it: the Riso halving mended a margin loss that was mostly numerical. Fix: the
    harvest and loop benches at 1/32 (within 1.3 uA of the extrapolated limit at the operating point,
    1.5 deg of margin from 1/64), about twice their RF time.
60. **The referenced shunt relaxed with 45 to 100 uA left to it, the rail up to 2.00 V** (whole-circuit
    -10 to 0 dBm step and 0 dBm cold start at ff_hot: a sawtooth of 1.61 to 1.88 V every 0.1 us after
    the hand-over, to the end of the 30 us runs; the clamp alone with a constant current from a 1.5 V
    rail: 1.70 to 2.00 V at 60 to 85 uA at tt and ss_cold, 2.08 V at sf 0 C and 70 uA; docs/transients.md).
    Cause: the boost tail on G (a tail device driven from the shunt's own gate) closed a positive loop
    once the pair leant toward the trip, and the direct shunt MNA (W 4) then emptied the store by about
    0.26 V in a few ns; the falling rail kicked the tail's gate down through CK, so the next trip came
    late. Fix: no boost tail on G and MNA at W 2: the 70 uA warm case (new in clamp_fast, inside
    overdrive_stress) peaks at 1.833 / 1.839 / 1.822 V (tt / ss_cold / ff_hot), the 0.5 mA warm peak
    1.872 / 1.866 / 1.883 V (was 1.881 / 1.876 / 1.881 V), cold 1.690 / 1.705 / 1.679 V. The shunt still
    relaxes between about 60 and 100 uA (clamp alone), with smaller swings: it has no designed
    small-signal loop.
61. **The TEST gate in series with the clamp's arm let the rail run to 1.964 V from an empty store**
    (clamp_fast, crossing corner ss with low passives, cold, 0.2 mA; 1.817 V at ss 0 C). Cause: the pfet
    on TEST added above MAOK (commit 6806166) made the arm a stack of three pfets, too weak at the low
    rail where the rate limiter first fires; the rail stalled near 0.45 V for 5 us with B stranded high,
    then ran up faster than the latch armed. Fix: no switch in the arm's path; an nfet on TEST holds H
    low instead (MTH): 1.792 V there, and the tester's ramp with TEST high still leaves the latch
    disarmed (clamp_tester 0.024 / 0.050 / 0.127 uA). The clamp's rows at the locked corners and four
    crossing corners: worst span 1.866 to 1.913 V (clamp_fast, one run each, commit of this fix).

## Test register and its netlist

62. **SDO left undriven in the register's SPICE netlist** (model bench, ff_hot: the control path's
    settle at a 0.1 V rail ended in "timestep too small" at its operating point). Cause: with SDO
    gated by TEST like every other output (so that the reset test reads 0, not X, on SDO with TEST low
    from time 0), SDO and OPEN are the same function; yosys merged their two AND gates and both ports
    sat on one net, which rtl/spice.py named once, leaving SDO with no driver in build/testreg.spice
    (only its wire load to ground: a floating node). Fix: rtl/synth.ys buffers every further port on a
    shared net (insbuf, buf_2 on SDO), and rtl/spice.py fails when two ports share a net.

## The model

63. **The model's VT fell at the discharge's rate on any error under the setpoint** (model bench, tt,
    commit 14a1ac5: the 0 dBm start's rail wandered 1.61 to 1.63 V with VT drifting down). Cause: the
    model took its down slew from a rail step 100 mV under the setpoint, which trips the power-drop
    discharge (67 V/us), and used it for every negative error, so VT slid at the edge of the amplifier's
    band. Fix (997b94a): the amplifier's own slew both ways, tanh of its input, and the discharge only
    once VFB is 50 mV under VREF.
64. **The model's start-up solver returned a wrong trace on the clamp** (ff_hot, commit 997b94a: VT fell
    while the rail sat over the setpoint). Causes: the control path's DC sweep toggles the clamp's
    latched shunt between 25 mA and 16 uA at neighbouring rails, so the rail's equation was discontinuous,
    and BDF at a relative tolerance of 1e-4 stepped over it. Fix (3b2517a): the tripped branch held from
    the first rail over 100 uA, and LSODA at 1e-6 (BDF and LSODA then agree). The model's loop still
    swings after the hand-over (signoff/pending, model_loop_dynamics).
65. **The slew run read no slew** (ff_hot: "VT moved only 0.016 V after the rail step"). Cause: after the
    rail steps over the setpoint the amplifier's first stage leaves its rail for 100 to 150 us before VT
    moves; the run lasted 60 us. Fix: 400 us, and the steps placed about the setpoint that the sweep
    shows, so that a moved setpoint (the divider fault) moves them too.

## The clamp's second version (design review M3 to M5) and the core's substrate (M6)

66. **The referenced shunt relaxed with the loop attached** (the hand-over harness on the first version,
    a current step from a warm rail: 70 uA at ss_cold, the rail 1.62 to 1.83 V at about 12 MHz; 70 and
    80 uA at ff_hot, 122 and 81 mV of swing). Cause: a comparator driving a bang-bang dump (MNA) and an integrator that leaks to the rail in
    1 us: each late trip dumped the store by 0.2 V. Fix: a linear shunt (MPR, MNRD, MSR) with the rail's
    store as the dominant pole and CO as the integrator, regulating before the dump's threshold.
67. **A slow cold start passed 1.8 V before OK** (clamp_cold, 22 uA at ss_cold, 1.84 V; 70 uA at tt,
    1.85 V). Cause: the referenced shunt's tail was gated by OK, and railok's bias flag rises 2.7 us after
    the rail passes its threshold at ss_cold, too slowly a rise to fire the rate limiter's latch. Fix:
    the tail from VBN with no OK gate, and a small tail from VREF while OK is low.
68. **The linear shunt sank 40 uA at a 0.7 V rail** (scratch, ss_cold, 50 uA cold: the rail stalled at
    0.7 V for 3.5 us, then ran to 2.4 V). Cause: before any tail, O floated low and opened MPR. Fix: the
    tail from VREF before OK, which defines O (high while VCL is under VREF) from about 0.7 V.
69. **The linear shunt's pfet leaked into its 20-fold mirror** (clamp_iv, ff_hot: clamp_idle 2.33 uA).
    Cause: at rest O sits 35 mV under the rail, where an lvt MPR conducts 0.1 uA at 70 C. Fix: regular
    MPR, MNRD and MSR (0.19 uA).
70. **The pre-OK tail drew from a tester** (clamp_iv, ff_hot: clamp_tester 1.88 uA with TEST high and OK
    low). Fix: the tail also switched by TB (0.14 uA).
71. **A DC sweep put the clamp's latch in its other state** (clamp_trip, tt: trip 1.662 V under
    signoff, 1.70 V when the same deck ran in plain ngspice). Cause: with ngspice's HSPICE-compatible mode
    the sweep's operating point had the level shunt sinking 25 mA; a latch has two DC solutions. Fix: the
    trip read on a slow ramp (10 mV/us), as clamp_iv; the regulated rail from a DC sweep of the amplifier,
    which has one.
72. **Matching the pair slowed the fast dump** (clamp_fast, tt: pair W 12 / 8 L 2 and mirror W 2 L 4, warm
    0.5 mA peak 2.09 V, above the 1.95 V rating; a relaxation of 190 mV at ff_hot). Cause: the larger
    pair's and mirror's capacitance on O and DP against a 45 to 70 nA tail. Fix: the mirror alone at
    four times its area (it dominated the spread: sigma 25 to 16 mV), and CO through 750 kOhm so that it
    weighs on O only below some 10 MHz (warm peak 1.93 to 1.88 V).
73. **The guard ring's taps were extracted as the varactor's source junction** (signoff/core.toml with
    the p+ ring on GND: the varactor's source 47.5 um2 and 277 um against 19.7 um2 and 85 um; the pump's
    -10 dBm current at a 1.0 V rail 0.145 to 0.005 uA at tt). Cause: as in entry 19, Magic gives all p+
    area on a node to the one device with p+ terminals there. Fix: the ring and the substrate taps on
    their own port SUB, tied to GND at the top (source 19.4 um2, 83 um; 0.127 uA, the ring's own 1.9 fF
    on XW the rest).

## The harvest and loop benches (design review M8, M9)

74. **The harvest RF run started with the clamp's level shunt armed** (ff_hot, -5 dBm, 1.37 V with OK low:
    239 uA drawn at the start against 16 uA settled, the -194 uA margin of the review; 0.49 uA at tt,
    1.0 V). Cause: the RF run's operating point picked the latch's other state. Fix: the clamp's latch and
    shunt nodes preset from the ramp, and a run fails when its start current differs from the settled
    state's by more than 0.1 uA.
75. **ngspice's `meas avg` misread window means by tens of nA, and `stop when time` paused past the
    time.** Cause: no interpolation at the windows' edges, and a paused run lacks its last point. Fix:
    windows end on time points forced by a bench source, means from the running integral, the bench's
    own check authoritative.
76. **A two-window drift rule passed slow settles** (420 cycles at tt, -5 dBm, 1.0 V; 450 cycles after a
    0.77 V preset shift). Fix: Aitken's rule on three windows (settled after 160 to 180 cycles, within
    0.015 to 0.035 uA of 800-cycle runs near equilibrium).
77. **The loop bench's plant runs did not settle, and VT moved in them** (VT crept about 1 mV every 40
    cycles; G at 0 dBm +4.2 uA/V at tt, which the 96.9 deg margin rested on). Cause: VT was left to Riso
    and its bypass, so the amplifier's own slew and the RF's rectified current on the varactor's gate
    moved it. Fix: VT held by a 1 nF bench capacitor in the plant runs, each run from its own rail's
    settled state. Result, open: G -7.3 / -13.2 / -17.8 uA/V at tt / ss_cold / ff_hot (CI of d83655a), an open-loop pole
    in the right half-plane, and the loop unstable at 0 dBm by the Nyquist count (signoff/pending,
    phase_margin).
78. **The 0 dBm loop does not hold the rail past the hand-over.** Closed-loop runs of the whole circuit at
    0 dBm that last beyond the 30 us of `make transients` (their decks are not among the project's
    benches) leave the static equilibrium and cycle: the rail falls, the power-drop discharge snaps VT to
    0 V, the fully tuned pump drives the warm rail into the clamp, and the clamp holds it while VT climbs
    back. With the control path's mismatch some samples peak over 1.8 V, always inside the cycle; the
    start and the first hand-over stay under. Cause: the open-loop right half-plane pole of entry 77 (with
    VT held, the pump's current rises with the rail; likely XW biased from n4). The project's runs missed
    it because its whole-circuit transients end at 30 us, before the loop takes the rail from the clamp,
    and the model's loop is an integrator on the plant. Fix: none yet (signoff/pending, phase_margin and
    overdrive_transient).
