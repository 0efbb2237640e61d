# Boarec design notes

The design history, the runs behind the sizes and the derivations of each block, kept out of the
netlists and benches, which carry each device's role and sizing reason. The notes were moved from the
source comments of commit 2d71f7f; no figure here was rerun for this document. Figures come from the
benches named (run through `signoff sim`, schematic blocks with the extracted core) or from runs
outside the benches, named so; each belongs to the design of its time, which the note states where it
differs from the present one.

## Wire-load estimates

Until a block is drawn, each long net is a metal2 line 0.3 um wide to substrate: 17.5 aF/um2 x 0.3 um
+ 37.76 aF/um x 2 edges = 5.25 + 75.5 = 80.8 aF/um, about 81 aF/um (the kit's Magic tech file). Each
estimate is drawn as one kit MIM to GND of the same capacitance, C = 2 fF/um2 x (w + 0.15)(l + 0.15),
or 2 fF/um2 plus 0.19 fF/um of perimeter:

| length | C | MIM side |
|---|---|---|
| 35 um | 2.8 fF | 1.0 um |
| 50 um | 4 fF | 1.23 um |
| 75 um | 6 fF | 1.56 um |
| 100 um | 8 to 8.1 fF | 1.82 um (top level) or 1.86 um (erramp, sensemux) |
| 150 um | 12 to 12.1 fF | 2.27 um (top level) or 2.31 um (erramp) |
| 200 um | 16 to 16.2 fF | 2.65 um (top level) or 2.70 um (sensemux) |
| 250 um | 20 fF | 2.98 um |

The top level's floor plan is about 250 x 250 um (store, Miller C, core and control blocks). The stress
bench prints these estimates apart (instance names starting xw) and does not judge them against the MIM
rating.

## bias_core

- Branch current. The hand estimate, I = n UT ln(K) / R with K = 8, is about 70 mV over 0.7 MOhm, about
  100 nA a branch. The startup bench (forced-start reference) read 180 nA at tt, 142 nA at ss_cold and
  251 nA at ff_hot in the CI run of commit 07e2f80, larger than the hand estimate; the cause was not
  analysed. The control current row still held there (1.08 uA at tt).
- PMOS mirror (lvt W 4 L 4) at 173 nA (tt): 43 nA/um, gm/ID 14, gm/gds 201, VSG 0.48 V (gmid table
  pfet_01v8_lvt, L 4). W/L 1 gives 140 to 250 nA over the corners, weak to moderate inversion at every
  corner.
- NMOS diode M1 (lvt W 8 L 2, W/L 4) at 173 nA (tt): 21.6 nA/um, gm/ID 25.5, VGS 0.38 V (gmid table
  nfet_01v8_lvt, L 2).
- VBN decoupling: a 100 fF MIM on VBN slowed the start (every fF of VBN is charged by the start-up's
  injection) and was left out; the NMOS gates of M1, M2 and the mirrors outside (about 0.4 pF to GND)
  hold VBN instead.

## bias_start

- Injection: about 22 nA at ss_cold and 1.0 V, at most about 120 nA at 1.8 V (startup bench, and
  start-time runs outside the benches at ff_hot with a 1.0 us ramp). MPX's current, which the injection
  follows only in its log, spreads about 17x from ss_cold at 1.0 V to ff_hot at 1.8 V.
- CW, 200 fF: MPW copies the core PMOS's share of the displacement current while the rail ramps (VBP
  lags VOUT by about 0.18 V). With 50 fF, W rose to 0.26 V on a 5 us ramp at ss_cold and starved MPX,
  and the start took 13 us.
- MNX: two core NMOS units (32 um2) in an earlier version; a quarter unit (W 2 L 2) adds less gate to
  VBN.

## erramp

- Input pair: at W 10 L 2, gm/ID 18, gm/gds 82, VSG 0.36 V (gmid table pfet_01v8_lvt, L 2, tt 27 C,
  |VDS| 0.6 V); L 4 keeps the density and raises gm/gds.
- Mirror load: at W 1.5 L 4, 90 nA/um, gm/ID 21, gm/gds 133 (gmid table nfet_01v8_lvt, L 4).
- Offset: the pair and mirror are at four times the area of the first cut (W 20 L 4 and W 3 L 8, the same
  W/L). Over five fixed mismatch seeds (erramp_dc, tt, 1.6 V) the input offset spread from -4.9 to
  +9.7 mV, sigma 6.3 mV, with W 10 L 2 and W 1.5 L 4, against the architecture's 10 mV at 3 sigma;
  -2.4 to +4.9 mV, sigma 3.2 mV, at this size.
- Compensation, history (loop bench, operating point solved to a net current under 0.5 uA unless
  named):
  - 5 pF, Rz 100 kOhm: 33 deg at tt, 0 dBm (first cut, the operating point interpolated);
  - 15 pF, 100 kOhm: 53.8 deg at ss_cold, 0 dBm (first varactor);
  - 15 pF, 160 kOhm: 54.6 deg at tt, 0 dBm (accumulation varactor, drawn core, G 5.6 uA/V);
  - 20 pF, 220 kOhm: 55.6 deg at tt, 0 dBm (G 1.6 uA/V by central difference);
  - 30 pF, 220 kOhm: the present cut. With the plant near an integrator (the drawn core's rail
    conductance at fixed VT is 1.6 to 12 uA/V: its varactor well follows VOUT/2), the crossover is set
    by K gm1 Rz / Cout and not by Cc, while the zero falls as Cc rises: the tt run's amplifier .ac re-run
    with its K and G gave 66.4 deg with 30 pF against 55.6 deg with 20 pF, and 61.2 deg with G at
    1 uA/V.
- The Riso-Cbyp pole near 380 kHz is with Riso at 125 kOhm (tune_switch).

## pin_pulldown

- The first cut's pull-downs were nfet stacks with their gates on the rail; they were barely on at
  1.0 V, ss, 0 C: the register's gate capacitance lifted TEST, and OPEN reached 0.40 V (coldstart
  bench, ss_cold). Resistor strings replaced them.
- String length: 17 units draw 0.42 uA at tt, 0.39 at ss_cold and 0.47 at ff_hot with the pin and the
  rail at 1.8 V (pins bench); 16 units drew 0.499 uA at ff_hot, too close to the 0.5 uA limit.

## pump

- Well tie. Against the mixed tie of the first cut (even diodes' wells two nodes below, a quarter of the
  rail of reverse bias, no well on an RF node), with the same RFIN loads, an 18-finger varactor and the
  inductor retuned for each, the -10 dBm equilibrium rose from 0.30 V (mixed, W 5 um) to 0.40 V (this
  tie, W 3.5 um) at tt (sweeps outside the benches and the pump bench; RF budget). With the 24-finger
  varactor that the 0 dBm detune needs, the tie gives 0.35 to 0.5 uA more at tt and 0.1 uA less at
  ss_cold (sweeps outside the benches, each near its lowest inductor that keeps the detune).
- Diode length: L 0.25 um, constant-current Vt 0.515 V (tt) against 0.539 V at 0.15 um (reverse
  short-channel effect); 0.4 um gave less current at the same RFIN load (Vt falls, but the current per
  capacitance falls). Vth at |VDS| 0.6 V: 0.619 / 0.584 / 0.531 V at L 0.15 / 0.25 / 0.5 um, 27 C;
  0.645 / 0.608 / 0.555 V at 0 C (gmid table nfet_01v8_lvt, tt).
- Diode width: W 3.5 um; 3.0 and 5 um gave less current; 8 um clearly less (its capacitance detunes
  more than it adds current).
- Coupling MIM, 12 x 12 um: 10 x 10 um gave less current (a lower coupling ratio costs more than its
  smaller bottom plate saves).
- Storage MIM, 16 x 16 um: a little more current than 12 x 12 um at low rails (less ripple on the even
  nodes); the charge per RF cycle at 15 uA is 6 fC, 12 mV of ripple.
- n6's storage unit, 32 x 16 um: with 16 x 16 um, n6's ripple at the 0 dBm peaks (the pump's 60 uA
  there) put the clamped peak of XW 44 mV above n6's mean at sf, 0 C and a 1.95 V rail; with a second
  16 x 16 um unit the peak fell 27 mV (a run on the extracted netlist edited by hand).
- Well and plate loads in the extraction (signoff extract signoff/core.toml core): each p-well to the
  deep n-well 2.5 to 3.0 fF a tub, against the 9.1 fF hand estimate of the first cut; the deep n-well to
  the substrate 45 fF on VOUT; each coupling unit's bottom plate 3.7 to 4.8 fF to GND. The kit's pw2dn
  and ps2dn cards (rs = 900e-12 against areas in um2) stall ngspice's transient on a pump, which is a
  further reason they are not simulated.
- XW's DC at -10 dBm: in settled runs of 1 us (-10 dBm, 1.0 V rail, VT 0) XW sat at 0.51 V at tt, and
  at 0.57 V with the former 280 kOhm resistor from n6.
- Why the tap moved from n6 (280 kOhm) to n4: with the rail at the 1.95 V overdrive limit the clamp had
  to return the resistor's pull-up, (n6 - XW's DC) / R, about 1.7 uA at each peak, and n6 + Vf reached
  1.974 V at sf, 0 C (crossings; RF budget, "Crossings stress"). From n4 that current is near zero at the
  rail of 1.95 V; at a 1.6 V rail and 0 dBm, VT 1.45 V (the detuned state) XW's DC is lower, the
  varactor nearer accumulation, and the detune larger. Cost: at ss_cold, where the clamp is weakest, XW
  sits lower at -5 and -10 dBm than from n6, and so does the pump current there (RF budget).
- Resistor length: settled runs of -5 dBm at a 1.0 V rail, tt, on the extracted netlist edited by hand
  with n6's unit at 16 x 16 um: 11.50 uA at 40 um, 11.07 at 80, 10.61 at 150, 10.04 at 300 um from n4;
  10.91 from n6.
- Clamp width: at ss_cold (the coldest, the highest Vt) with a 1.95 V rail (the overdrive limit), with
  attempt 4's gate and series MIM, the gate-to-well peak is 1.965 V at W 10 um (over the rating),
  1.946 V at 16 um and 1.937 V at 20 um (the baseline, no clamp and the tap on n4: 1.988 V). Each um of
  W adds junction and overlap C on XW: with the gate and series MIM of attempt 4 the -10 dBm pump
  current at a 1.0 V rail, tt, is 0.133 uA at W 10 um and 0.098 uA at 16 um (baseline 0.058). With the
  gate of attempt 5 (2 x 7 / 2 um) and its series MIM (16 um) the peak at ss_cold and 1.95 V is 1.956 V
  at W 16 and 1.948 V at W 20 (kept: 0.136 uA at -10 dBm, tt). Varbank and pump benches on the
  extracted core (W 10, 16 and the kept W 20 drawn, the rest the extraction edited by hand; RF budget,
  attempt 5).

## varbank

- Why the varactor is in accumulation mode (design review L4): the first cut had the gate on RFIN,
  source and drain on VT and the well on VOUT. RFIN swings down to -1.1 V at 0 dBm with VT = 0 (a tuned
  match, before the loop detunes it), so the gate saw 2.7 V to its well (rail 1.6 V) and 2.27 to 2.52 V
  to its channel in regulation: over the 1.95 V rating.
- The cost: at VT = 0 the depletion is shallower than in the first cut (whose gate sat up to 2.7 V below
  its well, the overstress itself), so C rises only 2.2 to 2.4x over the VT range (first cut 4.1x). With
  the present gate C is 90 to 100 fF at VT 0 and 202 to 230 fF at VT 1.45 V at the -10 dBm amplitude
  (varbank bench, part 2, three corners), and the detune needs a larger gate and a smaller inductor than
  the first cut's (RF budget, the stress fix and attempt 6). The RF amplitude a on XW reaches about
  1.05 V at 0 dBm, VT = 0, rail 1.8 V.
- Gate size (varbank and pump benches on the extracted core, three corners; RF budget, attempts 4 to
  6): attempt 5 had 2 x 7 um at 25 nH, where the match at VT 0 was far off (at -5 dBm the pump gave
  7 uA at a 1.0 V rail, tt). The larger gate (2 x 12 / 2 um) gives the change of C that lets the
  inductor fall to 20 nH and still leave the 0 dBm current at VT 1.45 V, 1.6 V rail under 18.5 uA
  (13.4 uA at ff_hot); the -5 dBm current at a 1.6 V rail is 13.6 uA at tt (still under the 18 uA the
  loop needs).
- Series MIM: 16 um is kept although a larger one passes more of the varactor's change to RFIN (the best
  trade of the sweep): more of the RFIN swing reaches XW, whose peak at VT 0 and the 1.95 V rail passes
  1.95 V at ss_cold above about 17 um (2.06 V at 32 um; runs on the extracted core edited by hand).
- Well clamp: with the well on n4 and no clamp (attempt 4) the 16 um MIM put 1.96 to 1.98 V from gate to
  well at ss_cold; the well's peak clamp (pump) holds it at n6 + Vf instead. With this gate and a 1.95 V
  rail the largest device voltage (vmax_dev_v_od) was 1.942 V at ss_cold and 1.974 V at sf, 0 C with a
  280 kOhm tap on n6; it is 1.901 V and 1.897 V with the 40 um tap on n4, n6's wider storage unit and the
  40 um bypass (pump; RF budget, "Crossings stress").
- Loads on XW in the extracted core (signoff extract signoff/core.toml core): 28 fF to GND (the n-well
  and its n-tap ring to the substrate, the series MIM's bottom plate), 22 fF of wiring to RFIN beside the
  series MIM and 2 fF to n6 (the clamp's wiring); the schematic carries none of them (only the extracted
  core is simulated).
- Bypass: the RF on XW reaches VT through the varactor, most at VT near its top, where the gate sits in
  accumulation. With the rail at 1.95 V and VT 1.85 V, VT's peak (gate to source and drain, and the
  bypass itself) was 1.920 V at ff_hot with 35 x 35 um (the tap on n4) and 1.904 V with 40 x 40 um
  (varbank bench, vmax_dev_v_od, both drawn).

## clamp

Figures of the sizes below come from `signoff sim signoff/boarec.toml` clamp_fast and clamp_iv,
schematic, three corners, unless a note names another run (runs outside the benches are named so).

- Armed level shunt, held rail: at 0.5 mA at DC with H at the rail, 1.45 V at ff_hot to 1.71 V at ss and
  0 C; in clamp_fast (cold, 0.5 mA, 3 to 5 us) 1.61 V at tt to 1.71 V at ss_cold (runs outside the
  benches at a 5 ns step). At 25 uA, ff_hot, the latch arms and holds 1.18 V, and OK rises; at 15 uA it
  does not arm.
- Before the latch: H was charged only while the rail slewed and stopped where the slew ended (1.36 V at
  sf, 0 C), and MH, a follower from H, then held B a threshold under H: the rail ran to 2.03 V
  (clamp_fast, crossing corner sf, 0 C). With the latch, 0.5 mA from an empty store peaks at 1.690 V
  (tt), 1.705 V (ss_cold), 1.679 V (ff_hot) and 1.689, 1.705, 1.705 and 1.685 V at the crossing corners
  sf 0 C, ss with low passives, ss 0 C and fs 70 C (clamp_fast, schematic, signoff sim, one corner
  each), the peak after the hand-over.
- Idle at 1.6 V, bias running, OK high, rail static: 0.05 to 0.14 uA (clamp_iv, tt, ss_cold, ff_hot).
- Test mode: the referenced shunt, left on with TEST high, would sink 27 to 28 mA at 1.77 V (stress bench
  with the rail source at 1.8 V through 1 Ohm). A tester ramping the rail 0 to 1.8 V in 1 us with OK low
  then sees 0.024 / 0.050 / 0.127 uA 4 us later, against 2.5 / 1.3 / 4.5 mA with TEST low (clamp_iv,
  it_ua and itl_ua, tt / ss_cold / ff_hot).
- Rail kick CK: with 7 x 7 um the warm peak was 2.02 V, with 12 x 12 um 1.99 V, before CFF (clamp_fast,
  tt).
- TB: a switch in series with the tail instead slowed the comparator: overdrive peak 1.863 V against
  1.839 V (clamp_fast, tt).
- CFF: without it, at 50 V/us VCL lagged the rail by over 1 V and the comparator turned the shunt on
  only at 1.95 to 2.0 V (clamp_fast, ss_cold, warm).
- Gate driver: with a long pull-down (W/L 0.04) G held the shunt on for 100 ns after the rail had fallen
  to 1.08 V, then the rail ran to 2.2 V again (clamp_fast, tt, warm).
- No boost tail on G: a tail device driven from G (W/L 2) closed a positive loop once the pair leant
  toward the trip (G up, tail up, O pulled down harder, G up), and with 45 to 100 uA left to the
  referenced shunt the rail relaxed in a sawtooth reaching 2.00 V at tt and ss_cold and 2.08 V at sf
  0 C (clamp alone, a constant current from a 1.5 V rail; the whole circuit at ff_hot swung 1.61 to
  1.88 V after the hand-over). The boost on B (MBT) keeps the comparator fast while MSB conducts.
- Integrator on NL: a separate shunt switched by G swung the rail between 1.05 and 2.5 V (bang-bang on
  the comparator's delay, clamp_fast, tt, warm).
- MNA: at W 4 with the boost tail, 60 to 85 uA swung the rail up to 1.99 to 2.00 V (tt); at W 2 without
  it the swing peaks at 1.82 V (70 uA, tt; 1.84 V at ss_cold; clamp alone), and the 0.5 mA warm peak is
  about unchanged (the rate limiter and MSB carry it).
- Arm: with MAOK in series under MTA, with its n-well on the rail, its body effect held H under about
  0.4 V, short of the latch's trip, at sf and 0 C. A separate, faster sensor with tau 150 ns never fired:
  the rate limiter, with the same threshold and the longer tau, had already slowed the rail to under
  1 V/us (clamp_fast, ss_cold, cold: the rail ran on at 0.7 V/us to 2.6 V before the bias ran).
- MHK: without it the latch powered up armed on a 10 mV/us ramp at fast pfets and 70 C (1.3 mA at 1.6 V
  through the unbiased copy; clamp_iv, crossing corners fs and ff, 70 C); with MHK at L 4 it outran MTA
  and nothing armed at ss and sf, 0 C (the rail ran to 2.9 V and 4.2 V).
- Reset of H: with six L 16 nfets on OK (about 0.6 uA at sf, 0 C) H fell at 0.7 V/us and the referenced
  shunt, its integrator unwound, swung the rail to 1.96 V; with a reset of W/L 0.05, 2.02 V (clamp_fast,
  cold, 0.2 mA, crossing corner sf, 0 C, and ss_cold; these three at a 5 ns step). A copy of 45 nA (W 4)
  gave 1.83 V there, 22 nA 1.81 V (5 ns step); 1.77 V at the bench's step.
- MTH: a pfet on TEST in series above MAOK slowed the arm at a low rail, and from an empty store at
  0.2 mA the rail ran to 1.964 V before the latch held (clamp_fast, ss with low passives); 1.792 V with
  the pull-down.

### Second version: the referenced shunt before OK, and a linear shunt (design review M3 to M5)

Runs: scratch decks of the clamp with the control path (the harness of benches/clamp_cold.sp and
benches/clamp_handover.sp, ngspice on the kit's corners, 1 ns maximum step) and `signoff sim
signoff/boarec.toml` clamp_iv, clamp_fast, clamp_cold, clamp_handover and clamp_trip, one corner each;
figures of the final version from commit 6b9f572.

- The relaxation (M4) seen on the first version: with 70 uA left to it from a warm rail, ss_cold, the rail
  swung 1.62 to 1.83 V at about 12 MHz: the comparator fired G late (O slews over a volt on a 45 nA tail),
  MNA dumped the store by 0.2 V in a few ns, the comparator let go, and NL, which relaxes to the rail
  through its 1 MOhm in 1 us, never held MSB on. MNA at W 0.42 gave a 45 mV swing and a 2.18 V warm
  peak; without MNA a 145 mV swing (the integrator on NL alone, driven by a comparator, is bang-bang
  too) and a 2.24 V warm peak; a stronger MNL (W/L 1) collapsed the rail to 0.73 V.
- A linear shunt on B itself (a diode on B mirrored into MSB): steady with 70 uA, but the rate limiter
  and the level shunt then had to feed the diode and the cold start at 50 to 70 uA ran to 2.23 to 2.58 V
  (ss_cold). Hence its own diode and mirror (MNRD, MSR), B left as it was.
- The linear shunt's loop: without a capacitor on O it relaxed (190 to 300 mV at ss_cold); 54 fF on O was
  steady but slowed the fast dump (warm 0.5 mA peak 2.02 V); the boost tail MBT on B, when B carried the
  linear shunt, raised the PI zero to the crossover and the rail rang for 2 us after each step; off B's
  linear use it is harmless. CO through a resistor to O's gate copy (1 MOhm, MPR on the filtered node)
  was steady but caught the hand-over late (1.84 to 1.93 V at ss_cold); CO straight on O, 13 fF, caught it
  at 1.745 V but the warm peak rose to 1.91 to 1.93 V; CO through RC to GND (final) keeps both.
- Before OK: with the tail gated by OK (first version) and O held high by MPOK until OK, 22 uA from an
  empty store at ss_cold peaked at 1.84 V (railok's bias flag rises 2.7 us after the rail passes
  1.07 V at ss_cold, so OK came at 3.6 us); an lvt MPOK of L 4 still held O (4 uA at 1.8 V against the
  tail). Without any hold, an lvt MPR with O floating low sank 40 uA at a 0.7 V rail for 3.5 us, then the
  rail ran to 2.4 V (ss_cold, 50 uA). The final version gives the comparator a small tail from VREF
  while OK is low (MTV), so O is defined from about 0.7 V: 22 uA at ss_cold peaks at 1.74 V.
- Idle: an lvt MPR sat 35 mV into conduction at rest and leaked 0.1 uA, times 20 in MSR: clamp_idle
  2.33 uA at ff_hot; regular MPR, MNRD and MSR: 0.19 uA, of which the tail (W 6) is 0.1 uA; W 8 gave
  0.23 uA. The pre-OK tail drew 1.9 uA from a tester's 1.8 V rail at ff_hot until gated by TB.
- Mismatch (clamp_trip, 30 seeds at tt): mirror W 1 L 1 and pair W 6 / 4 L 1: trip 1.698 to 1.796 V
  (sigma 25 mV, MT W 4); mirror W 2 L 2: 1.704 to 1.763 V (sigma 15.5 mV); pair at four times its area
  as well (W 12 / 8, L 2): warm 0.5 mA peak 2.09 to 2.11 V, relaxation at ff_hot; final (mirror W 2 L 2,
  CO through RC): 1.709 to 1.769 V (sigma 16 mV), margin over the same seed's regulated rail 101.5 to
  167.5 mV; at ss_cold and ff_hot 1.716 to 1.775 V and 1.700 to 1.761 V.
- Final figures (signoff sim, tt / ss_cold / ff_hot): worst cold-start peak over 15 to 500 uA 1.765 /
  1.749 / 1.735 V; hand-over peak 1.783 / 1.794 / 1.759 V with the rail steady (span 0.001 mV over the
  last 10 us); warm 0.5 mA peak 1.884 / 1.883 / 1.890 V (1.872 / 1.866 / 1.883 V before: unmet, pending);
  idle 0.092 / 0.076 / 0.194 uA; tester 0.029 / 0.038 / 0.138 uA.

## railok

- Threshold: with the first cut's 14/32 tap (nominal 1.371 V) the rising threshold measured 1.418 to
  1.431 V on a slow ramp (bench railok, tt, ss_cold, ff_hot): MNX and the comparator's lag add about
  50 mV. The hysteresis measured 81 mV with the lag (bench railok, all three corners).
- Tail: 45 nA gave a 150 ns delay: OK rose at 1.64 V on a 1.8 V/us ramp (bench railok, tt); 3/8 of the
  bias unit (about 68 nA at tt) replaced it.
- CFF: with 50 fF OK rose at 1.54 V on the fast ramp (bench railok, tt); with 100 fF and MNX, 1.72 to
  1.80 V (unmet: the comparator's lag).
- Stage 2: a plain inverter on O1 needed O1 some 0.4 V below the balance point: rising threshold 1.428 V
  at tt. Without MPE, X floated high before R (bench railok, tt).
- MNX: without it OK rose at a 0.69 V rail at ff_hot with VREF rising with the rail (bench railok); two
  of L 8 in series (54 fF on O1) made the rising threshold 1.45 V at tt (bench railok).
- R's pull-down: estimated 14 nA at tt, 6 at ss_cold and 32 at ff_hot, from a run outside the benches of
  W/L 0.05.
- OK's inverter: an lvt pfet at VSG = 0 lifted OK to 60% of the rail below a 0.35 V rail (bench railok,
  tt). At L 0.15 the regular pfet's short-channel leakage still lifted OK to 77% of a 0.13 V rail at
  fs, 70 C (0.23 V at a 0.3 V rail; make crossings); at L 0.35 OK stays under 8 mV there (a run of the
  railok bench at x_fs_70c outside the crossings record).

## sensemux

- TG resistance: a sweep of the pair outside the benches at 1.8 V, 70 C gave at most 5.0 kOhm (ss),
  3.8 (tt), 3.0 (ff), the peak near 1.2 V; 6.3 kOhm at ss 0 C; under the 10 kOhm budget. The off
  leakage of nfet_01v8_lvt at L 0.15 is 0.04 nA/um (ff, 70 C, 1 V across).
- Replica switching: a mirror gate parked at VOUT and switched onto VBP kicked VBP by 159 mV and VBN by
  61 mV; with the gate held on VBP only the drain swings.

## tune_switch

- Resistor unit: 250 kOhm at tt, 235 kOhm at ff 0 C, 304 kOhm at ss 70 C (a run of one unit outside the
  benches).
- Why Riso is two units: Riso with the VT bypass (3.3 pF with the 40 x 40 um bypass of the core) is a
  pole in the loop, 190 kHz with one unit. Once the core's well bias moved to n4 (crossings stress), the
  plant's rail conductance fell from about 5.7 to 0.4 uA/V at tt, the plant became nearly an integrator,
  the crossover moved from 30 to about 90 kHz and the margin fell to 53.5 deg at tt (loop bench in CI);
  with two units (pole near 380 kHz) 58.3 deg at tt (loop bench, tt, 0 dBm). Cost: the OK short holds VT
  against VA through half the resistance (vt_hold 25 to 28 mV, 13 to 15 mV with one unit; limit 50).
- OK inverter: an lvt PMOS there leaked 47 nA (off, OK high) at ff 27 C.
- Drop comparator, trip level: measured 50.1 / 61.0 / 37.4 mV (tsw, tt / ss_cold / ff_hot).
- Drop comparator, speed: in the whole-circuit drop run at tt, VBN fell from 0.355 to 0.17 V in 0.5 us.
  The first cut (tail a quarter unit, mirror L 4) took 196 ns on a 150 mV step with a steady rail (tsw,
  tt) and tripped only 0.7 us after the drop, on a rail at 0.85 V. The tail is now one unit, four times
  the first cut's. On a 150 mV step of VFB alone DO took 80 ns from its trip to DOB's threshold with a
  half-unit tail and the regular inverter (a tsw run outside the benches, tt).
- Hysteresis: without it, at -4 dBm (tt) the rail at VT 0 settled at 1.50 V, at the release level: DIS
  let go, the amplifier (its Miller integrator left with N low by the pull on VA) raised VT at about
  0.2 V/us, the rail fell and DIS fired again, a relaxation cycle of about 1 us (whole-circuit drop, tt,
  rail 1.47 to 1.50 V).
- Lead network CX: 14 x 14 um delays the trip on a step of VFB alone by some tens of ns (drop_ns 204 /
  300 / 144 ns at tt / ss_cold / ff_hot against 147 / 219 / 105 ns with 10 x 10 um). With 10 x 10 um a
  0.2 V fall at 1.5 V/us with VFB held at VREF did not trip at ss, 0 C with typical or low passives
  (crossings); with 14 x 14 um it trips in 288 ns there and 140 / 298 / 112 ns at the three corners (tsw
  bench, one corner each); 18 x 18 um gained 10 to 20 ns more and cost 100 ns on drop_ns at ss_cold.
- Discharge devices: whole-circuit drop, tt and ss_cold: VT from 0.93 V and 0.75 V to under 0.1 V within
  about 20 ns of DIS crossing half the rail.

## rfport (the benches' RF port)

- Series inductor: 25 nH with the 2 x 7 um gate of attempt 5 left the -5 dBm match far off; 20 nH is set
  with the present gate (RF budget, attempt 6).

## Benches

- clamp_fast, time step: the referenced shunt's gate G moves in a few ns. With a 5 ns maximum step the
  warm peak read 1.827 V where 0.5, 0.25, 0.2 and 0.1 ns give 1.878, 1.886, 1.889 and 1.889 V, and G
  undershot to -0.33 V, an artefact of the step (-0.02 V at 0.5 ns, 0 V at 0.25 ns). A 1 ns maximum step
  with a tight truncation-error tolerance (trtol 0.3) gives every figure within 1 mV of the 0.2 ns run
  in about half its time (runs outside the benches at the crossing corner sf, 0 C).
- sense, time step: a 20 ns step loaded the register wrongly with 5 ns edges that load correctly at
  0.1 ns, hence at most 0.1 ns around every SCK edge. Between the edge windows: with 20 ns one bit of 15
  read back wrong at tt, 70 C once a 0.2 pF MIM on unrelated nets (tune_switch's rate lead) grew to
  0.43 pF; with 5 ns the first load went wrong at ff_hot (CI: sense error 1330 mV, one bit back wrong);
  with 2 ns all three corners load and read back without error (the sense deck, one corner each). Now
  (192a4f8) a 20 ns maximum step with breakpoints every 0.1 ns from 0.5 ns before to 7.5 ns after each
  SCK edge, each SDI slot and TEST's edge, and every 2 ns for 40 ns after each VFORCE step: every
  figure as at 2 ns within its noise at the three corners and six crossings, 4 to 4.5 times less CPU.
- sense, integration: with the default trapezoidal rule the kit flip-flops ring (+-10 mV on Q) and one
  flipped back after a clock edge at tt 70 C (register loaded 11110, VBN sensed), also with a 2 ns step
  limit; with gear the same run loads 11100.
- loop, rail conductance G (plant runs with VT left to Riso and its bypass, before 628aa74, which holds VT:
  docs/failures.md 77): 4.2, 6.6 and 9.8 uA/V at tt, ss_cold and ff_hot at the 1/32 step; at the
  former 1/16 step it read 0.07 uA/V at tt and -0.31 uA/V at one mismatch seed (Boarec: the RF benches'
  time step). A single 20 mV rail step read 0.5 uA, within the runs' scatter: hence 30 mV either side.
  The VT search took three to five RF runs in the runs recorded (VT_EVALS caps it at nine).
- drop, time step: 1/16 of a period until commit ccb0cd7, 1/32 since (Boarec: the RF benches' time step).
- drop, run length: the first attempt ran 4 us; tstop_us=5 at ss_cold, where the rail still falls slowly
  at 3 us.
- drop, start: with uic every other node, the clamp's rate-limiter node among them, started at 0 V and
  the clamp emptied the store at once; the run now starts from an operating point with the .ic nodes
  held.
- drop, start state: from the loop bench's operating point the free-running rail drifted down at
  0.19 V/us (tt), because XW settled some 0.35 V lower at 0 dBm. The first start-state run presets XW at
  3/4 of the rail, its DC value with the core of commit d2576d2, whose well was biased from n6; the
  present core biases it from n4 (VOUT/2), and the start-state runs carry XW to its own level.
- drop, integration: with the trapezoidal rule the varactor's gate node VT creeps up at 50 to 90 mV/us
  with the rail held at the operating point (tt, 0 dBm, step 1/16 or 1/32 of a period), which drifts the
  free-running rail down by about 0.1 V/us before the drop; a zero-volt ammeter in series with the
  varactor's gate cut the creep to 6 mV/us (runs outside the benches), so it is the integrator's. Gear's
  rule settles VT but gives a weaker pump (its numerical damping of the Q 10 port at 16 steps a period,
  presumably; not checked): its start state needed VT 0.69 V against 0.94 V, and at -4 dBm with VT at 0
  its rail fell under 1.0 V where the trapezoidal runs (and the harvest bench) hold about 1.5 V
  (Whole-circuit transients, power drop).
