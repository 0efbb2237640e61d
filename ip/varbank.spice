* varbank: shunt MOS-varactor bank at the rectifier input (RFIN VT XW GND), accumulation mode.
* The RF reaches the varactor through a series MIM (RFIN to XW); XW is the varactor's n-well, held at DC
* by the pump's bias resistor from its storage node n4 (VOUT/2), with a peak clamp from XW into n6 (3/4 of
* VOUT) that holds XW's peak near n6 + 0.45 V when the swing is large (ip/pump.spice); the gate is on VT, which
* the 40 x 40 um MIM holds at RF ground; source and drain sit on GND.
* Why (design review L4): the first cut had the gate on RFIN, source and drain on VT and the well on VOUT.
* RFIN swings down to -1.1 V at 0 dBm with VT = 0 (a tuned match, before the loop detunes it), so the gate
* saw 2.7 V to its well (rail 1.6 V) and 2.27 to 2.52 V to its channel in regulation: over the 1.95 V
* rating. Here every terminal pair stays within 1.95 V (varbank bench, vmax_var_v, three corners):
*   gate to well  VT - XW: XW swings +- a (the RF amplitude on XW, up to about 1.05 V at 0 dBm, VT = 0,
*                 rail 1.8 V) about its DC, near n4 (VOUT/2) while a is small and n6 + Vf - a once the clamp
*                 holds its peak at n6 + Vf: so at most -(n6 + Vf) at VT = 0 and VT - (XW's trough) at
*                 VT max, where the match is detuned and a small;
*   gate to source and drain: VT with the ripple that XW passes through the gate (largest near VT max);
*   well to source and drain: XW, up to n6 + Vf.
* C against VT: the gate is never below its source and drain (VT >= 0 = GND), so the channel never inverts;
* the surface under the gate goes from depletion (VT = 0, gate about VOUT/2 below the well) to accumulation as VT
* rises, so C rises monotonically over VT = 0 to 1.45 V at every amplitude (no accumulation-to-inversion
* reversal, design review DR2).
* The cost: at VT = 0 the depletion here is shallower than in the first cut (whose gate sat up to 2.7 V
* below its well, the overstress itself), so C rises only 2.2 to 2.4x over the VT range (first cut 4.1x):
* with the kept gate C is 90 to 100 fF at VT 0 and 202 to 230 fF at VT 1.45 V at the -10 dBm amplitude
* (varbank bench, part 2, three corners), and the detune needs a larger gate and a smaller inductor than
* the first cut's (docs/rf_budget.md, the stress fix and attempt 6).
* Sizes (varbank and pump benches on the extracted core, three corners; docs/rf_budget.md, attempts 4 to 6):
*   gate 48 um2, 2 fingers of 12 / 2 um, behind a 16 x 16 um series MIM (about 0.52 pF), with the 20 nH
*   inductor (benches/rfport.inc). Attempt 5 had 2 x 7 um at 25 nH, where the match at VT 0 was far off
*   (at -5 dBm the pump gave 7 uA at a 1.0 V rail, tt). The larger gate gives the change of C that lets the
*   inductor fall to 20 nH and still leave the 0 dBm current at VT 1.45 V, 1.6 V rail under 18.5 uA (13.4 uA
*   at ff_hot); -5 dBm current at a 1.6 V rail 13.6 uA at tt (still under the 18 uA the loop needs).
*   The series MIM stays at 16 um: a larger one passes more of the varactor's change to RFIN (the best
*   trade of the sweep) but more of the RFIN swing to XW, whose peak at VT 0 and the 1.95 V rail passes
*   1.95 V at ss_cold above about 17 um (2.06 V at 32 um; scratch runs, the extracted core edited by hand).
*   With the well on n4 and no clamp (attempt 4) the 16 um MIM put 1.96 to 1.98 V from gate to well at ss_cold; the
*   well's peak clamp (ip/pump.spice) holds it at n6 + Vf instead: with this gate and a 1.95 V rail the
*   largest device voltage (vmax_dev_v_od) was 1.942 V at ss_cold and 1.974 V at sf, 0 C with a 280 kOhm
*   tap on n6; it is 1.901 V and 1.897 V with the 40 um tap on n4, n6's wider storage unit and the 40 um
*   bypass (ip/pump.spice; docs/rf_budget.md, "Crossings stress").
*   Few, long fingers keep the p+ source/drain junction on XW small (3 strips of 12 x 0.5 um): it loads
*   RFIN like the gate does.
* Loads on XW in the extracted core (signoff extract signoff/core.toml core): 28 fF to GND (the n-well and
* its n-tap ring to the substrate, the series MIM's bottom plate), 22 fF of wiring to RFIN beside the
* series MIM and 2 fF to n6 (the clamp's wiring); the schematic carries none of them (only the extracted
* core is simulated).
* Bypass: MIM 40 x 40 um, about 3.2 pF, VT to GND, 14x the largest varactor C (230 fF, ss_cold). The RF on
* XW reaches VT through the varactor, most at VT near its top, where the gate sits in accumulation: with the
* rail at 1.95 V and VT 1.85 V, VT's peak (gate to source and drain, and the bypass itself) was 1.920 V at
* ff_hot with 35 x 35 um (the tap on n4), 1.904 V with 40 x 40 um (varbank bench, vmax_dev_v_od, both drawn).
* Junction areas: 3 diffusion strips of 12 x 0.5 um on GND, split between ad and as.
.subckt varbank RFIN VT XW GND
xcs  RFIN XW sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xv   GND VT GND XW sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=9 as=9 pd=37.5 ps=37.5
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends varbank
