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
| DR7 | CI time. | Equilibrium by regula falsi of at most four rails that the bench brackets itself (benches/measure.py, tested); RF runs of 200 cycles (time step at most 1/32 of a period since commit ccb0cd7, 1/16 before; docs/time_step.md; KLU); the RF-off settle is a ramped transient, then (once railok is high) an operating point from the ramped node values, which gives the amplifier's DC output without waiting on its 40 Hz pole; VT, VA and the bias nodes are preset in the RF run. CI prints its wall time: 922 s for `.ci/run` on a clean clone of commit 0787fb2 (8 cores), 56 whole-circuit RF runs in the harvest bench and 48 in the loop bench, counted from the RF data files in that run's folders. | Covered. |
| DR8 | Overdrive: no limit on VOUT. | ip/clamp.spice (active shunt set by VREF and a divider tap, with a bias-free backstop); `clamp_iv` bench at every corner; `clamp_fast` bench (peak rail under 0.2 and 0.5 mA of pump current into the store). The transistor 0 dBm cold-start transient is a make target not built yet. | Partly covered (signoff/pending: overdrive_transient). |
| DR9 | Cold start pulls VT up. | ip/railok.spice and the OK terms in erramp, tune_switch and clamp; `coldstart` bench at every corner with VREF fixed and rising with the rail (highest VT while OK is low, the rail at which OK rises, the register's idle outputs). | Covered. |
| DR10 | Transmission-gate gap. | No series switch in the loop (erramp's output stage is disabled instead); lvt TGs in tune_switch and sensemux; `sense` bench sweeps VFORCE 0 to 1.8 V in 50 mV steps at 70 C at every corner. | Covered. |
| DR11 | Start-up never releases; the row cannot see it. | bias_core and bias_start as two leaf cells; `startup` bench: reference is bias_core alone with a forced start; prints istart_na (the start-up's settled current). bias_startup row. | Covered. |
| DR12 | Loop bench on a saturated amplifier. | `loop` bench: servo of the amplifier's DC input until VT equals the operating VT, checks of VA (off the rails) and the bias (VBN against the settled value) before the .ac, no crossover is a failure; pytest of the phase-margin code on transfer functions with known margins and a swapped sign. | Covered. |
| DR13 | Test pins float in the field. | ip/pin_pulldown.spice; every normal-mode bench leaves TEST, SCK, SDI, VFORCE and SENSE unconnected; `coldstart` prints the register's and mux's idle outputs. | Covered. |

## Cases of the second review

| id | case | covered by | status |
|---|---|---|---|
| C1 | A start or step to 0 dBm takes the rail above 1.8 V before the loop detunes; a bias-free clamp cannot both stay under 0.2 uA at 1.6 V (ff_hot) and sink 0.5 mA by 2.0 V (ss_cold). | The clamp's threshold is set by VREF and a divider tap (VCL = 11/32 VOUT: 1.745 V nominal), with the bias-free stack kept only as a backstop; `clamp_iv` and `clamp_fast` benches. The 0 dBm step on the whole circuit is not built yet. | Held for the plan. Second round: see L3 below (clamp rebuilt; whole-circuit cold starts and the step recorded in docs/transients.md; clamp_fast rows still open). |
| C2 | A drop from 0 to -10 dBm collapses the rail before the match retunes: the amplifier slews VT at tens of mV/us while the rail falls at about 1.8 V/us. | Not built: needs a fast VT discharge that trips just below the setpoint, with a set delay, and a whole-circuit step bench. | Held for the plan. Second round: see L10 below (discharge built and met on its bench; the whole-circuit drop still open). |
| C3 | Selecting VBN in test mode loads the bias with the tester's 10 MOhm. | sensemux senses a replica of VBN (a 1 uA copy of the bias branch, on only while VBN is selected); the `sense` bench selects VBN after the VFORCE sweep and prints vbn_shift_mv (how far the bias's own VBN moves) and sense_vbn_err_mv; project row sense_vbn_load. | Held for the plan; fixed by the replica. Second round: the residual was the replica's switching kick (L6); 0.03 to 0.06 mV now, met. |

## Findings of the review of the first landing (L1 to L11)

Status words: "met" where the named bench's row holds at tt, ss_cold and ff_hot in the run named in the
README's results table; "open" where a row or record stays in signoff/pending, with its figure there.

| id | finding | covered by | status |
|---|---|---|---|
| L1 | The -10 dBm function is out of reach with the fixed rectifier and inductor; the "ceiling of about 5 uA" was the load line at the landed pump's own amplitude. | Locked out_of_reach on function_typ, function, pump_margin, efficiency, model_rail_min; the records of the three attempts in docs/rf_attempts/; the idealised-pump bound bench `make bound` (benches/bound.sp: 8.70 uA at tt, 7.49 uA at ss 0 C, 7.65 uA at tt with 94 fF at RFIN), restated in docs/rf_budget.md; harvest and pump benches print the best figures. | Open, out of reach (signoff/pending). signoff reads out_of_reach as paths to three attempt records; the locked entries are prose, so those rows end as "can't run" rather than as out-of-reach notes (signoff/pending). |
| L2 | Phase margin read off the operating point. | `loop` bench: rail from harvest's search, VT solved at that rail with RF on until the net current is under 0.5 uA (residual printed), K by central difference at VT_op and 20 mV either side, margin at the steepest; pytest of the root search (tests/test_measure.py: known root, both slopes, no convergence). Compensation 30 pF / 220 kOhm. The plant's rail conductance may be negative (an open-loop right half-plane pole, one mismatch seed): the sweep starts at 1 mHz and Nyquist's criterion decides stability (tests/test_measure.py, a known right half-plane plant). | Open at 0 dBm: the loop is unstable; past the hand-over it cycles between the power-drop discharge and the clamp, and on some mismatch samples its peaks pass 1.8 V (signoff/pending, phase_margin). Open at -5 dBm: the rail no longer reaches the setpoint there with the stress-safe varactor (L4), so there is no loop to measure (signoff/pending, phase_margin). |
| L3 | The clamp's backstop cannot conduct; the referenced shunt is off until OK and too slow. | ip/clamp.spice: bias-free rate limiter (fires above about 1 V/us), an armed level shunt latched while OK is low and released by a copy of the bias current after OK, a referenced shunt with a compensated tap and a kicked tail, no boost tail on its gate (it relaxed with 45 to 100 uA left to it, docs/failures.md 60); TEST holds the latch disarmed (row clamp_tester); `clamp_iv`, `clamp_fast` (1 ns maximum step; 0.5 and 0.2 mA warm and cold, 70 uA warm; rows overdrive_peak, overdrive_peak_cold, overdrive_stress); `make transients` (whole-circuit 0 dBm cold start and -10 to 0 dBm step, 30 us, docs/transients.md). | Partly met: clamp_idle, clamp_sink, clamp_tester, overdrive_peak_cold and overdrive_stress met (worst span 1.858 to 1.913 V at four crossing corners); overdrive_peak (warm, 0.5 mA) about 1.87 to 1.88 V open against 1.8 V after three recorded attempts; the 30 us whole-circuit step at ff_hot swung to 1.880 V on the clamp before its fix, and the step and cold start were not rerun on the final clamp (signoff/pending, overdrive_transient). |
| L4 | The varactor's gate oxide is overstressed. | Accumulation-mode varactor behind a series MIM, its well biased from n4 through 40 um of res_high_po with a peak clamp into n6 (ip/varbank.spice, ip/pump.spice); rows core_stress, core_stress_od (varbank bench, extracted core, up to a 1.95 V rail) and stress_mos, stress_mim (`stress` bench: every MOSFET's Vgs, Vgd, Vgb, Vds and every MIM of the whole circuit over the RF cycle, in regulation at 0 dBm and with the rail forced at 1.8 V; tests/test_stress.py); the crossings (docs/crossings.md). | Met, at the crossings too (1.974 V at sf 0 C before the well's bias moved to n4, 1.897 V after). Cost: C at VT 0 doubles and the -10 and -5 dBm match moves off (docs/rf_budget.md, attempts 4 to 6); the n4 bias left the plant's rail conductance near zero, negative at one mismatch seed, which the loop holds (docs/failures.md, 57 and 58). |
| L5 | The SCK edge failure was a bench artefact. | `sense` bench: a breakpoint source holds the step at most 0.1 ns around every SCK edge (0.053 ns printed), 5 ns and 1 ns edges through 50 Ohm, 15 bits read back on SDO; row sense_readback; the datasheet's edge limit removed. | Met. |
| L6 | sense_vbn_load read inside the replica's switching kick. | sensemux: the mirror's gate stays on VBP, a PMOS switch in its drain; `sense` reads the shift 9 to 10 us after the change with VT at 1.75 V and 0.05 V, and prints the drift. | Met. |
| L7 | TEST floats while the rail is low. | pin_pulldown: res_high_po strings of 4.25 MOhm on every test pad (hold at any rail); `pins` bench (row pin_pulldown_current); `coldstart` (row coldstart_idle). | Met. |
| L8 | The control path is off at 1.2 V. | Divider's VOK tap at 18/32 (OK rises near 1.1 V); rows railok_rise (1.0 to 1.2 V), railok_rise_mismatch (five seeds), railok_low_rail (OK low at any rail under 1.0 V); `ictrl` prints OK and OPEN and no figure if OK is low. | Met on the slow ramp; on a 1.8 V/us ramp OK rises at 1.37 to 1.47 V (signoff/pending, railok_fast_ramp). |
| L9 | The equilibrium search can print a false rail. | benches/measure.py: converge (bracket at most 10 mV or net current under 0.2 uA) or raise; search downward below the lowest rail; pytest with the review's pattern (+2.6 uA at 1.6195 V, -1922 uA at 1.8 V, budget spent: must raise). | Met. |
| L10 | A power drop is not simulated. | tune_switch: a comparator on the bias with a rate lead on its VFB input and hysteresis discharges VT and VA when VFB falls 38 to 62 mV under VREF or the rail falls fast; rows vt_drop_trip, vt_drop_time, vt_fall_time, vt_reg_ratio (`tsw`); whole-circuit drop bench benches/drop.py (`make transients`, docs/transients.md). | The discharge is met at every corner (VT under 0.1 V within 90 to 128 ns, final design); the rail stays at 1.0 V or more at the next 0.5 dB step above the edge at every corner, but not at the harvest bench's own edge power (0.971 V at tt, -5 dBm; 0.511 V at ss_cold, -4.5 dBm at 1/32), whose 200-cycle margin reads 0.4 to 0.75 uA high: open in signoff/pending (power_drop_step, harvest_settling). |
| L11 | Control-path blocks carry no estimated wire loads. | Estimates (metal2 from the kit's Magic tech file, drawn as kit MIMs) on the nets between blocks (ip/boarec.spice) and inside erramp, sensemux, clamp, railok, tune_switch; the core's come from its extraction. | Met (estimates, until the top level is drawn). |

## Findings of the review of the drawn core

Status as of the CI run of commit 83c79e9 (.ci/run on a clean clone, 8 cores, nothing else running: exit 0, 1238 s wall; signoff/boarec.toml SIGNOFF OPEN, 48 of 59 spec items, faults 3 of 3 caught; signoff/core.toml SIGNOFF OPEN, DRC, LVS, pex and its fault pass) and the items' own runs named.

| id | finding | covered by | status |
|---|---|---|---|
| M1 | The locked out_of_reach entries were prose. | The lock copied (signoff lock: LOCK PASS); the pending row that called it a tool fault dropped. | Met: function_typ, function, pump_margin (both configurations), efficiency and model_rail_min print as unmet and recorded as out of reach (CI run of d88355d). |
| M2 | The stress-safe varactor cost the low-power match. | harvest at -10 and 0 dBm; the model's rail against power and its lowest power for a 1.0 V rail at each corner (p_1v0_dbm, `model` bench). | Open (the match's tuning range is the next design step); figures in the datasheet. |
| M3 | A cold start at moderate current overshoots 1.8 V. | The referenced shunt acts before OK (its tail from VBN with no OK gate, and a small tail from VREF while OK is low); bench clamp_cold (15 to 500 uA from an empty store, 30 us each), rows clamp_coldstart_peak and clamp_coldstart_stress. | Met: worst peak 1.765 / 1.749 / 1.735 V at tt / ss_cold / ff_hot (signoff sim, one corner each, commit 6b9f572; 22 uA at ss_cold 1.738 V, 1.840 V before). |
| M4 | The referenced shunt relaxes with the loop attached. | A linear shunt (MPR, MNRD, MSR) whose loop has the rail's store as its dominant pole and CO as its integrator, beside the fast dump; bench clamp_handover (amplifier, tune_switch and core attached, 60 to 100 uA left to the clamp from a warm 1.65 V rail), rows clamp_handover_peak and clamp_handover_swing. | Met: peak 1.783 / 1.794 / 1.759 V, the rail steady at 1.72 to 1.73 V (span 0.001 mV over the last 10 us; signoff sim, commit 6b9f572). The whole-circuit transients on this clamp: docs/transients.md. |
| M5 | The clamp's trip has a 30 mV sigma and no row. | The comparator's mirror at four times its area (the pair at four times too slowed the fast dump: docs/failures.md 72); bench clamp_trip (trip on a slow ramp and the same seed's regulated rail), rows clamp_trip_mismatch and clamp_trip_margin, 30 fixed seeds. | Met: trip 1.709 to 1.769 V at tt (sigma 16 mV), margin 101.5 to 167.5 mV; 1.716 to 1.775 V at ss_cold and 1.700 to 1.761 V at ff_hot (signoff sim, commit 6b9f572). |
| M6 | The core has no substrate guard. | layout/core.py: a p+ ring round the varactor's well and substrate taps along the pump's deep n-well, on the core's own port SUB, tied to GND at the top (on GND they were extracted as the varactor's junction: docs/failures.md 73); bench well_junction (0 dBm, rail 1.6 V, VT 0, the kit's n-well diode added to the bench). | Met: DRC, LVS, pex pass (signoff run signoff/core.toml, commit b95cc6b; core.area_um2 7962); XW's trough -0.130 / -0.115 / -0.129 V, the junction's peak current 0.2 / 0.1 / 10.5 pA. |
| M7 | The layout fault is a switch in the product. | layout/core.py's diode() has no tie parameter; tests/faults/pump_gate_drain.patch deletes the tie's rectangle in a copy (signoff run signoff/core.toml: faults PASS, LVS fails on the copy). | Met. |
| M8 | phase_margin at -5 dBm called unmeasurable where the loop is active. | loop bench: where VT stays under 0.1 V at every rail of the bracket or railok is low, it prints rail_op_v and vt_op_v, states that there is no loop and fails (the row unmet, not unmeasurable); at the edge of regulation K is the one-sided difference. | Open: with settled RF runs no corner regulates at -5 dBm (1.115 / 0.070 / 1.538 V, VT 0; .ci/run of d83655a): the one-sided K is unit-tested only (scratch runs at ff_hot, -4.9 dBm: 92.9 deg). With VT held in its plant runs the bench now finds the loop at 0 dBm unstable (signoff/pending, phase_margin, phase_margin_mismatch; docs/failures.md 77). |
| M9 | The harvest bench reads its margin before the preset settles. | harvest bench: each RF run runs until its margin has settled (Aitken's rule on three 40-cycle windows, at most 800 cycles), from the settled state of the nearest earlier run; the clamp's latch and shunt nodes preset from the ramp and the start current checked (the -194 uA was the latch armed in the run's start state: docs/failures.md 74); tests/test_harvest.py. | Met for the bench; the lowest power for 1.0 V and the power-drop runs at it are not rerun (signoff/pending, power_drop_step). |
| M10 | model_agreement at -10 dBm compares two rails near 0 V. | model bench: the transistors' equilibrium by its own harvest search at -10, -5 and 0 dBm (tt), rows model_agreement_m5 and model_agreement_0dbm. | 0 dBm met (1.4 mV); -5 dBm unmet: 115.7 mV (model 1.230 V, transistors 1.115 V once the harvest search reads settled margins; 29 mV before), cause not found (signoff/pending, model_agreement_m5); figures of the CI run in the datasheet. |
| M11 | CI takes 44 minutes on a quiet machine. | The sense bench's fine step only at its edges (4 to 4.5 times less CPU); the harvest search at 0 dBm from a bracket about the setpoint and with settled, shorter RF runs; the model's agreement searches beside its block runs; .ci/run prints its wall time and each bench's CPU time from its runs' logs (benches/cputime.py). No row, corner or seed dropped; rows were added (clamp_cold, clamp_handover, clamp_trip with 30 seeds, well_junction). | Met: 1238 s wall, 6609 s of CPU over 123 runs (CI run of 83c79e9; 1261 s on d83655a). |
