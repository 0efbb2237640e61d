well_junction -- varactor well's junction to the substrate at 0 dBm
* ==================================================================================================
* Never uses {vdd}: the rail is forced. Sets its own pin_dbm (0 dBm, no `at` parameter).
* The extracted core (signoff supplies it) is C only: Magic writes the varactor's n-well XW to the
* p-substrate as a fixed capacitance (0.12 fF/um2, inside XW's capacitance to SUB) and leaves the
* junction's conduction out. At 0 dBm with VT at 0 V, XW's RF trough falls below ground (design review
* M6), so the junction is added here, from the substrate (SUB, on ground) to XW, as the kit's n-well
* diode card of the model set that signoff loads (sky130_fd_pr__model__parasitic__diode_pd2nw, "converted from
* nwdiode", the kit's ps2nw), with the area and perimeter of the drawn well (layout/core.py: 7.48 x
* 14.78 um, 110.55 um2, 44.52 um). The copy below changes two of the card's values:
*   cj = cjsw = 0: the extraction already holds the well's capacitance, and without the card's own
*   (some 27 fF at XW's 0.8 V) the ammeter reads the conduction current alone;
*   rs = 900 Ohm um2 (8.1 Ohm for this well), the kit's figure in its ngspice ps2nw card, in place of
*   900e-12 (about 1e-11 Ohm here: the form that stalled transients on the kit's pw2dn and ps2dn cards,
*   known traps). The layout's sheet resistances (substrate from the guard ring, the well from its own
*   tap ring) add some tens of Ohm: the current printed is the higher.
* The guard ring and the substrate taps are on the core's own port SUB (on ground here), so that Magic
* does not count their p+ into the varactor's source junction (p+ on GND in XW), a false load on XW.
* Harness: rfport (50 Ohm port, 20 nH of Q 10, 50 fF pad), the core, the rail held at the regulated
* 1.6 V by a source through 10 Ohm onto the 10 pF store, VT forced to 0 V (the tuned state, the deepest
* XW swing), pump nodes precharged to k*VR/8 and XW to VR/2 (n4, the end of its bias resistor); 300 RF
* cycles (125 ns) at a step of at most 1/32 of a period, figures over the last 20 (116.667 to 125 ns),
* by when XW's mean, held by its peak clamp into n6, is within a few mV of its settled value.
* Prints: xw_trough_v (lowest XW), xw_mean_v (XW's mean), ij_pk_ua (the junction's peak forward
* current), ij_mean_ua (its mean; in reverse it is the simulator's gmin, 1e-12 S), iout_ua (the pump's
* mean current into the rail).

* ---- Harness -------------------------------------------------------------------------------------
.param pin_dbm=0 vr=1.6
.include $ROOT/benches/rfport.inc
xport rfin rfport
xdut  rfin vt vout 0 0 core
vvt   vt 0 0
vrail vs 0 {vr}
rrail vs vout 10
cst   vout 0 10p
* the well's junction: substrate (anode, SUB on ground) to XW (cathode) through an ammeter
dnw   0 jx dnwsub area=110.55 pj=44.52
vjx   jx xdut.xw 0
.model dnwsub d (level=3 tlevc=1 area=1e12 cj=0 cjsw=0 js=4.21e-18 jsw=4.94e-18 n=1.0791 rs=900
+ bv=16.848 ibv=0.00106 eg=1.17 xti=5.2 tref=30 gap1=0.000473 gap2=1110)
.ic v(vout)={vr} v(xdut.xw)={vr/2}
+ v(xdut.xpump_n1)={vr/8} v(xdut.xpump_n2)={2*vr/8} v(xdut.xpump_n3)={3*vr/8} v(xdut.xpump_n4)={4*vr/8}
+ v(xdut.xpump_n5)={5*vr/8} v(xdut.xpump_n6)={6*vr/8} v(xdut.xpump_n7)={7*vr/8}

* ---- Run -----------------------------------------------------------------------------------------
.control
set num_threads=1
save v(xdut.xw) i(vjx) i(vrail)
tran 6.51042p 125n 116.667n 13.0208p
let x = vecmin(v(xdut.xw))
echo "xw_trough_v = $&x"
let x = vecmax(i(vjx))*1e6
echo "ij_pk_ua = $&x"
linearize v(xdut.xw) i(vjx) i(vrail)
let x = mean(v(xdut.xw))
echo "xw_mean_v = $&x"
let x = mean(i(vjx))*1e6
echo "ij_mean_ua = $&x"
let x = mean(i(vrail))*1e6
echo "iout_ua = $&x"
* the run's CPU time for CI's log, a colon and not a figure: user and system time of this ngspice
* ($$) in /proc's ticks of 1/100 s
set cpu = ( `cat /proc/$$/stat` )
let cpu_s = ($cpu[14] + $cpu[15]) / 100
echo "cpu_s: $&cpu_s"
.endc
.end
