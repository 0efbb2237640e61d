# Boarec review table

One row for each finding of the design review held before design (DR1 to DR13) and for each case of the
second review of the plan (C1 to C3): the bench, test or run that covers it, and its status. "Covered"
means the bench exists, runs in CI (`make check`) and prints the figure; whether the figure meets its
limit is in signoff/pending and the README's results table. Figures quoted here name their run.

## Findings of the first review

| id | finding | covered by | status |
|---|---|---|---|
| DR1 | Tuning range: the varactor must give the detune at the VT the amplifier reaches at the setpoint (about 1.45 V), not at 1.8 V. | `varbank` bench (large-signal C at the -10, -5 and 0 dBm amplitudes, tuning ratio and dC at VT = 1.45 V, detune in dB at 0 dBm with the rail at 1.6 V); rows rail_0dbm, rail_0dbm_mismatch. | Covered. The 9 dB detune is not reached at every corner (see the README and signoff/pending); the pump current at VT = 1.45 V still falls below load plus control at a 1.6 V rail at every corner. |
| DR2 | Varactor slope reverses with source, drain and well on VT. | `varbank` prints the slope reversals over 0 to 1.45 V (0 at every corner and amplitude); well on VOUT with source and drain on VT (ip/varbank.spice). The `loop` bench reads the plant's sign at its operating point (K must be positive, or the bench fails). | Covered. |
| DR3 | Efficiency chain from the diode drop upward. | docs/rf_budget.md (derivation table from the pump bench at tt and ss_cold); rows efficiency, function, function_typ. | Covered; the rows are unmet (signoff/pending), and the budget shows why. |
| DR4 | Body effect in the pump. | ip/pump.spice: every diode in its own p-well in a deep n-well on VOUT, wells on the storage nodes; the tie comparison (body on source, on gate-drain, substrate, the chosen tie) is recorded in docs/rf_budget.md. LVS of the body nets comes with the drawn core. | Covered on the schematic; the layout part waits for the drawn core (signoff/pending: core_layout). |
| DR5 | Amplifier headroom at a 0.6 V input. | ip/erramp.spice (pfet_01v8_lvt pair, well on the common source); `erramp_dc` bench (gain and swing at 1.2 and 1.6 V rails, every corner); control_current row. | Covered. |
| DR6 | Pump allowance at ss_cold. | function and pump_margin rows at ss_cold (`harvest`). | Covered; unmet (signoff/pending). |
| DR7 | CI time. | Equilibrium by regula falsi of at most four rails that the bench brackets itself (benches/measure.py, tested); RF runs of 200 cycles (time step at most 1/16 of a period, KLU); the RF-off settle is a ramped transient, then (once railok is high) an operating point from the ramped node values, which gives the amplifier's DC output without waiting on its 40 Hz pole; VT, VA and the bias nodes are preset in the RF run. CI prints its wall time: 922 s for `.ci/run` on a clean clone of commit 0787fb2 (8 cores), 56 whole-circuit RF runs in the harvest bench and 48 in the loop bench, counted from the RF data files in that run's folders. | Covered. |
| DR8 | Overdrive: no limit on VOUT. | ip/clamp.spice (active shunt set by VREF and a divider tap, with a bias-free backstop); `clamp_iv` bench at every corner; `clamp_fast` bench (peak rail under 0.2 and 0.5 mA of pump current into the store). The transistor 0 dBm cold-start transient is a make target not built yet. | Partly covered (signoff/pending: overdrive_transient). |
| DR9 | Cold start pulls VT up. | ip/railok.spice and the OK terms in erramp, tune_switch and clamp; `coldstart` bench at every corner with VREF fixed and rising with the rail (highest VT while OK is low, the rail at which OK rises, the register's idle outputs). | Covered. |
| DR10 | Transmission-gate gap. | No series switch in the loop (erramp's output stage is disabled instead); lvt TGs in tune_switch and sensemux; `sense` bench sweeps VFORCE 0 to 1.8 V in 50 mV steps at 70 C at every corner. | Covered. |
| DR11 | Start-up never releases; the row cannot see it. | bias_core and bias_start as two leaf cells; `startup` bench: reference is bias_core alone with a forced start; prints istart_na (the start-up's settled current). bias_startup row. | Covered. |
| DR12 | Loop bench on a saturated amplifier. | `loop` bench: servo of the amplifier's DC input until VT equals the operating VT, checks of VA (off the rails) and the bias (VBN against the settled value) before the .ac, no crossover is a failure; pytest of the phase-margin code on transfer functions with known margins and a swapped sign. | Covered. |
| DR13 | Test pins float in the field. | ip/pin_pulldown.spice; every normal-mode bench leaves TEST, SCK, SDI, VFORCE and SENSE unconnected; `coldstart` prints the register's and mux's idle outputs. | Covered. |

## Cases of the second review

| id | case | covered by | status |
|---|---|---|---|
| C1 | A start or step to 0 dBm takes the rail above 1.8 V before the loop detunes; a bias-free clamp cannot both stay under 0.2 uA at 1.6 V (ff_hot) and sink 0.5 mA by 2.0 V (ss_cold). | The clamp's threshold is set by VREF and a divider tap (VCL = 11/32 VOUT: 1.745 V nominal), with the bias-free stack kept only as a backstop; `clamp_iv` and `clamp_fast` benches. The 0 dBm step on the whole circuit is not built yet. | Held for the plan. Still open: signoff/pending (overdrive_transient). |
| C2 | A drop from 0 to -10 dBm collapses the rail before the match retunes: the amplifier slews VT at tens of mV/us while the rail falls at about 1.8 V/us. | Not built: needs a fast VT discharge that trips just below the setpoint, with a set delay, and a whole-circuit step bench. | Held for the plan. Still open: signoff/pending (power_drop_step). |
| C3 | Selecting VBN in test mode loads the bias with the tester's 10 MOhm. | sensemux senses a replica of VBN (a 1 uA copy of the bias branch, on only while VBN is selected); the `sense` bench selects VBN after the VFORCE sweep and prints vbn_shift_mv (how far the bias's own VBN moves) and sense_vbn_err_mv; project row sense_vbn_load. | Held for the plan; fixed by the replica. A residual shift of 2.98 mV at ss_cold (0.79 mV at tt) against the row's 1 mV stays listed in signoff/pending. |
