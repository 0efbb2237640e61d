* varbank: shunt MOS-varactor bank at the rectifier input (RFIN VT XW GND), accumulation mode.
* The RF reaches the varactor through a series MIM (RFIN to XW); XW is the varactor's n-well, held at DC
* by the pump's bias resistor from its mid node n4 (VOUT/2; ip/pump.spice); the gate is on VT, which the
* 35 x 35 um MIM holds at RF ground; source and drain sit on GND.
* Why (design review L4): the first cut had the gate on RFIN, source and drain on VT and the well on VOUT.
* RFIN swings down to -1.1 V at 0 dBm with VT = 0 (a tuned match, before the loop detunes it), so the gate
* saw 2.7 V to its well (rail 1.6 V) and 2.27 to 2.52 V to its channel in regulation: over the 1.95 V
* rating. Here every terminal pair stays within 1.95 V (varbank bench, vmax_var_v, three corners):
*   gate to well  VT - XW: XW = VOUT/2 +- a (a, the RF amplitude on XW, up to 1.05 V at 0 dBm, VT = 0,
*                 rail 1.8 V), so -(VOUT/2 + a) at VT = 0 and VT - VOUT/2 + a (about 0.8 V) at VT max;
*   gate to source and drain: VT (DC) alone;  well to source and drain: XW, 0 to VOUT/2 + a.
* C against VT: the gate is never below its source and drain (VT >= 0 = GND), so the channel never inverts;
* the surface under the gate goes from depletion (VT = 0, gate VOUT/2 below the well) to accumulation as VT
* rises, so C rises monotonically over VT = 0 to 1.45 V at every amplitude (no accumulation-to-inversion
* reversal, design review DR2).
* The cost: at VT = 0 the depletion here is shallower than in the first cut (whose gate sat up to 2.7 V
* below its well, the overstress itself), so C rises only about 2.5x over the VT range (first cut 4.1x)
* and C(0) is 54 to 68 fF against 34 fF (varbank bench): at the 25 nH that the 0 dBm detune at ff_hot
* needs, the -10 dBm match is far off (docs/rf_budget.md, the stress fix).
* Sizes (varbank and pump benches on the extracted core, three corners, 25 nH; docs/rf_budget.md):
*   gate 32 um2, 2 fingers of 8 / 2 um: 20 um2 (2 x 5 / 2) left 27.8 uA of 0 dBm pump current at VT 1.45 V
*   and a 1.6 V rail at ff_hot against 18.5 uA; 32 um2 leaves 9.5 uA. Few, long fingers keep the p+
*   source/drain junction on XW small (3 strips of 8 x 0.5 um): it loads RFIN like the gate does.
*   series MIM 14 x 14 um (about 0.42 pF): at 16 um more of the RFIN swing reached XW and the gate-to-well
*   voltage was 1.96 to 1.98 V at ss_cold (1.8 V rail, VT 0, 0 dBm); at 13 um the ff_hot detune was lost
*   (28 uA left at VT 1.45 V with 24 um2 of gate).
* Loads on XW in the extracted core (signoff extract signoff/core.toml core): 22 fF to GND (the n-well and
* its n-tap ring to the substrate, the series MIM's bottom plate) and 17 fF of wiring beside the series
* MIM; the schematic carries none of them (only the extracted core is simulated).
* Bypass: MIM 35 x 35 um, about 2.5 pF, VT to GND, 15x the largest varactor C (165 fF).
* Junction areas: 3 diffusion strips of 8 x 0.5 um on GND, split between ad and as.
.subckt varbank RFIN VT XW GND
xcs  RFIN XW sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xv   GND VT GND XW sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=6.0 as=6.0 pd=25.5 ps=25.5
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends varbank
