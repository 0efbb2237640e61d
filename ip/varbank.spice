* ==================================================================================================
* varbank -- accumulation-mode MOS varactor bank at the rectifier input
* ==================================================================================================
* Ports: RFIN; VT, the varactor's gate bias; XW, the varactor's n-well; GND.
* The RF reaches the varactor through a series MIM (RFIN to XW). XW is held at DC by the pump's bias
* resistor from its storage node n4 (VOUT/2), with a peak clamp from XW into n6 (3/4 of VOUT) that holds
* XW's peak near n6 + 0.45 V when the swing is large (pump.spice). The gate is on VT, which the 40 x 40 um
* MIM holds at RF ground; source and drain sit on GND.
* Stress: every terminal pair stays within the 1.95 V rating (varbank bench, vmax_var_v, three corners):
*   gate to well VT - XW: XW swings +- a about its DC (near n4 while a is small, n6 + Vf - a once the
*                 clamp holds its peak at n6 + Vf): at most -(n6 + Vf) at VT = 0 and VT - (XW's
*                 trough) at VT max, where the match is detuned and a small;
*   gate to source and drain: VT with the ripple that XW passes through the gate (largest near VT max);
*   well to source and drain: XW, up to n6 + Vf.
* C against VT: the gate is never below its source and drain (VT >= 0 = GND), so the channel never
* inverts; the surface under the gate goes from depletion (VT = 0, gate about VOUT/2 below the well) to
* accumulation as VT rises, so C rises monotonically over VT = 0 to 1.45 V at every amplitude (design
* review DR2), by 2.2 to 2.4x (varbank bench, part 2). The depletion at VT = 0 is shallow, which is what
* the stress rating costs in tuning range.
* Loads on XW (well, tap ring, plates, wiring) are in the extracted core only. Design history and the
* runs behind the sizes: design notes, varbank.
.subckt varbank RFIN VT XW GND
* series MIM, RFIN to XW: 16 x 16 um (about 0.52 pF); a larger one passes more of the varactor's change
* to RFIN but more of the RFIN swing to XW, whose peak at VT 0 and a 1.95 V rail passes 1.95 V at
* ss_cold above about 17 um
xcs  RFIN XW sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* varactor: pfet_01v8, gate 48 um2 in 2 fingers of 12 / 2 um: with the 20 nH inductor
* (benches/rfport.inc) the change of C that holds the 0 dBm current at VT 1.45 V and a 1.6 V rail under
* 18.5 uA; few, long fingers keep the p+ source/drain junction on XW small (it loads RFIN like the gate
* does). Junction areas: 3 diffusion strips of 12 x 0.5 um on GND, split between ad and as.
xv   GND VT GND XW sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=9 as=9 pd=37.5 ps=37.5
* VT bypass: MIM 40 x 40 um, about 3.2 pF to GND, 14x the largest varactor C (230 fF, ss_cold); it holds
* the RF that XW passes through the gate, so VT's peak stays under the rating near VT's top (varbank
* bench, vmax_dev_v_od)
xcb  VT GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends varbank
