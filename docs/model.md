# The Boarec model

model/boarec_model.py is a behavioural model of the whole front end: rail, efficiency, ripple and
start-up against input power, at one corner, from tables that the `model` bench (benches/model.py)
simulates at that corner in the same sign-off run. It never reads another bench's result and keeps no
cache: every run of the bench simulates its blocks again.

## 1. Equations

| part | equation | source of its numbers |
|---|---|---|
| source | V_s = sqrt(8 R_s P_av), R_s = 50 Ohm | the specification's port |
| inductor | Z_L = j w L + w L / Q, L = 20 nH, Q = 10 | benches/rfport.inc |
| RFIN node | Y = j w C_pad + Y_core(V_a, V, VT), C_pad = 50 fF | pad: benches/rfport.inc; Y_core: core table |
| amplitude | V_a = \|V_s / (1 + (R_s + Z_L) Y)\|, solved for V_a (lowest root) | |
| pump | I_pump(V_a, V, VT) | core table |
| rail | C dV/dt = I_pump - V / R_L - I_ctrl(V), C = 10 pF, R_L = 100 kOhm | I_ctrl: control table (clamp included) |
| loop | dVT/dt = SR tanh(k (V - V_hold(VT)) / V_in) | V_hold: control table; SR up and down: slew runs |
| equilibrium | I_pump = V / R_L + I_ctrl(V) with VT = VT_dc(V): the lowest falling crossing | |
| efficiency | V^2 / R_L / P_av | |
| ripple | (V / R_L + I_ctrl) / (f C): the store drained between two refills of the last diode | |

The loop line is the Miller amplifier's large-signal law: its output moves at the tail current over
the Miller capacitance (SR) times tanh of its input over the pair's full-drive input (V_in = 2 n U_T,
70 mV for a weak-inversion pair with n about 1.35), and its input is k (V - V_hold(VT)), k = 12/32 the
divider's ratio, V_hold(VT) the rail at which the control path holds VT statically. That keeps the
amplifier's finite gain and its output's saturation (both in the static curve) without another
parameter. k and V_in are model constants, not fitted; SR is read from the control path's own step
response and divided by the drive at mid-travel.

## 2. Block runs (benches/model.py)

- Core table: the drawn core (extracted, C only) alone, RFIN driven by a sine through 1 Ohm, the rail and
  VT forced; 300 RF cycles, averaged over the last 100. Amplitude 0.05 to 1.5 V x rail 0 to 2.0 V at VT 0
  (121 points), and amplitude x VT 0.2 to 1.9 V at the 1.6 V setpoint (99 points), whose change from
  VT 0 is added at any rail: VT leaves 0 only in regulation, where the rail sits at the setpoint.
- Control table: the whole IP with its RF port off and its rail forced: the harvest bench's settle at
  0.1 V and up until railok is high, then DC sweeps of the rail to 2.0 V (10 mV, and 0.2 mV across VT's
  rise).
- Slew runs: the rail stepped 150 mV over the setpoint that the sweep shows (400 us) and 100 mV under it
  (20 us).

The core table's grid reaches past what the circuit meets in use (an amplitude of 1.5 V on an empty rail,
VT 1.9 V at the setpoint), so that the model never extrapolates; device voltages at those points are not
judged, and the stress rows (core_stress, stress_mos, stress_mim) hold the operating states.

## 3. What the model leaves out

- The pump's harmonics: V_a is RFIN's fundamental, and Y_core the fundamental's admittance.
- The clamp's dynamics: its rate limiter and latched level shunt act on the rail's slew before railok
  (design review M3); the model has only the static current with railok high. Its peak rail at 0 dBm is
  therefore the static clamp's hold, not the transistor start's overshoot.
- The amplifier's recovery from saturation: in the slew run VT barely moves for the first 100 to 150 us
  while the first stage's output leaves its rail; the model's VT starts to slew at once.
- railok's hysteresis and its lag on a fast ramp: the control table is the rising branch.
- The clamp's bistable branches: the DC sweep through the rail's 1 Ohm toggles the latched shunt between
  them above its trip, and the model takes the tripped branch from the first rail over 100 uA (1.734,
  1.733 and 1.676 V at tt, ss_cold and ff_hot, against the clamp_iv bench's 1.738 to 1.740 V).
- The loop's small-signal detail: the model's loop is an integrator on the rail's near-neutral plant,
  without the amplifier's second stage, its nulling zero or the VT network's pole. After a 0 dBm start
  its rail swings about the setpoint (1.584 to 1.619 V at tt, 1.559 to 1.670 V at ff_hot over the last
  200 us of 1 ms), while the transistors' loop at 0 dBm is unstable and, past the hand-over, cycles
  between the power-drop discharge and the clamp: the model's dynamics after the hand-over are not
  trusted; its equilibria are static and stand.
- The pump's own settling (the stage nodes and XW): the tables hold settled currents.

## 4. Agreement with the transistors

At tt the bench runs the harvest bench's own equilibrium search (settle, settled RF runs, converged
search) at -10, -5 and 0 dBm, in forked children beside its block runs (two simulations at most), and
prints agree_mv, agree_mv_m5 and agree_mv_0, the model's rail less the transistors' (rows
model_agreement, model_agreement_m5 and model_agreement_0dbm, at most 50 mV). At -10 dBm both rails sit at
a few mV (the main function is out of reach), so that figure says little; at -5 dBm the rail is
pump-limited in the window, at 0 dBm regulated. At 0 dBm VT is the amplifier's DC output at each rail of
the search, and the model's VT the control table's. Figures: the datasheet, from the run it names.
