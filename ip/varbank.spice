* varbank: shunt MOS-varactor bank at the rectifier input (RFIN VT XW GND), accumulation mode.
* The RF reaches the varactor through a series MIM (RFIN to XW); XW is the varactor's n-well, held at DC
* by the pump's bias resistor from its storage node n6 (3/4 of VOUT), with a peak clamp from XW into n6
* that holds XW's peak near n6 + 0.45 V when the swing is large (ip/pump.spice); the gate is on VT, which
* the 35 x 35 um MIM holds at RF ground; source and drain sit on GND.
* Why (design review L4): the first cut had the gate on RFIN, source and drain on VT and the well on VOUT.
* RFIN swings down to -1.1 V at 0 dBm with VT = 0 (a tuned match, before the loop detunes it), so the gate
* saw 2.7 V to its well (rail 1.6 V) and 2.27 to 2.52 V to its channel in regulation: over the 1.95 V
* rating. Here every terminal pair stays within 1.95 V (varbank bench, vmax_var_v, three corners):
*   gate to well  VT - XW: XW swings +- a (the RF amplitude on XW, up to about 1.05 V at 0 dBm, VT = 0,
*                 rail 1.8 V) about its DC, 3/4 of VOUT while a is small and n6 + Vf - a once the clamp
*                 holds its peak at n6 + Vf: so at most -(n6 + Vf) at VT = 0 and VT - (XW's trough) at
*                 VT max, where the match is detuned and a small;
*   gate to source and drain: VT (DC) alone;  well to source and drain: XW, up to n6 + Vf.
* C against VT: the gate is never below its source and drain (VT >= 0 = GND), so the channel never inverts;
* the surface under the gate goes from depletion (VT = 0, gate 3/4 VOUT below the well) to accumulation as VT
* rises, so C rises monotonically over VT = 0 to 1.45 V at every amplitude (no accumulation-to-inversion
* reversal, design review DR2).
* The cost: at VT = 0 the depletion here is shallower than in the first cut (whose gate sat up to 2.7 V
* below its well, the overstress itself), so C rises only about 2.5x over the VT range (first cut 4.1x)
* and C(0) is 54 to 68 fF against 34 fF (varbank bench; 62 to 65 fF at the -10 dBm amplitude with the
* sizes and well bias of attempt 5): at the 25 nH that the 0 dBm detune at ff_hot
* needs, the -10 dBm match is far off (docs/rf_budget.md, the stress fix).
* Sizes (varbank and pump benches on the extracted core, three corners, 25 nH; docs/rf_budget.md, attempts
* 4 and 5):
*   gate 28 um2, 2 fingers of 7 / 2 um, behind a 16 x 16 um series MIM (about 0.52 pF). With the well on n4
*   (attempt 4) the 16 um MIM passed so much of the RFIN swing to XW that the gate-to-well voltage reached
*   1.96 to 1.98 V at ss_cold (1.8 V rail, VT 0, 0 dBm), and 2 x 8 / 2 um behind 14 um was kept. With the
*   well's peak clamp (ip/pump.spice) the peak no longer follows the swing, and the larger MIM gives more
*   change of C at RFIN for less gate: -10 dBm current at a 1.0 V rail, tt, 0.136 uA (2 x 8 behind 14 um
*   with the same clamp at W 16: 0.098 uA), 0 dBm current left at VT 1.45 V, 1.6 V rail, ff_hot 7.4 uA
*   (9.5 uA before). With the 14 um MIM, 2 x 7.5 and 2 x 7 um of gate left the detune at tt at 8.0 dB or
*   less and 14.5 and 17.2 uA at ff_hot (scratch runs, the extracted core edited by hand).
*   Few, long fingers keep the p+ source/drain junction on XW small (3 strips of 7 x 0.5 um): it loads
*   RFIN like the gate does.
* Loads on XW in the extracted core (signoff extract signoff/core.toml core): 22 fF to GND (the n-well and
* its n-tap ring to the substrate, the series MIM's bottom plate), 22 fF of wiring to RFIN beside the
* series MIM and 2 fF to n6 (the clamp's wiring); the schematic carries none of them (only the extracted
* core is simulated).
* Bypass: MIM 35 x 35 um, about 2.5 pF, VT to GND, 15x the largest varactor C (165 fF).
* Junction areas: 3 diffusion strips of 7 x 0.5 um on GND, split between ad and as.
.subckt varbank RFIN VT XW GND
xcs  RFIN XW sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xv   GND VT GND XW sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=5.25 as=5.25 pd=22.5 ps=22.5
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends varbank
