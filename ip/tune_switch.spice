* ==================================================================================================
* tune_switch -- VT network: Riso, pull-down, cold-start short, force, drop discharge
* ==================================================================================================
* The network between the error amplifier's output VA and the varactor node VT:
*   VA --Riso-- VT --Rpd-- GND; an NMOS shorts VT to GND while OK is low (cold start: VT held at the
*   tuned 0 V whatever the half-powered amplifier does); a force TG puts the tester's VFORCE on VT while
*   FORCE is high (test mode; the amplifier's output stage is then off through OPEN).
*   No switch sits in series in the loop path VA-Riso-VT (a series TG has a conduction gap at mid-rail).
*   Power drop: a comparator on the bias trips once VFB falls about 40 mV under VREF (the rail about
*   0.1 V under the 1.6 V setpoint) while OK is high, and pulls VT and VA to GND in tens of ns, so the
*   match retunes before the rail falls under 1.0 V (the amplifier alone slews VA at about 36 mV/us while
*   the rail falls at about 1.6 V/us); pulling VA too resets the amplifier's Miller integrator, so VT does
*   not return high once the comparator lets go.
* Ports: VA, VFORCE, VT, FORCE, OK, VFB, VREF, VBN, VOUT, GND.
* Resistors: one res_high_po unit, W 0.35 um, L 250 um: 250 kOhm at tt, 235 kOhm at ff 0 C, 304 kOhm at
* ss 70 C. Riso is two units in parallel (125 kOhm), Rpd 25 units in series from the same unit, so
* Rpd/Riso = 50 at every corner (at least 20 needed) and Rpd is at least 5.9 MOhm at the low-resistance
* corner (at least 5 MOhm needed). Units in one array for matching of the ratio. About 0.3 uA in Rpd at
* VT = 1.5 V; 0 in the tuned state.
* All devices from VOUT; every MOSFET with junction areas (diffusion 0.29 um long).
* Design history and the runs behind the sizes: design notes, tune_switch.
.subckt tune_switch VA VFORCE VT FORCE OK VFB VREF VBN VOUT GND

* ---- Riso: VA to VT, two units in parallel -------------------------------------------------------
* with the VT bypass (3.3 pF with the core's 40 x 40 um MIM) Riso is a pole in the loop: 125 kOhm puts
* it near 380 kHz, above the crossover; the OK short then holds VT against VA through half the
* resistance of one unit (vt_hold row)
XRISO  VA VT GND sky130_fd_pr__res_high_po w=0.35 l=250
XRISO2 VA VT GND sky130_fd_pr__res_high_po w=0.35 l=250

* ---- Rpd: VT to GND, 25 units in series ----------------------------------------------------------
XRP1  VT  p1  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP2  p1  p2  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP3  p2  p3  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP4  p3  p4  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP5  p4  p5  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP6  p5  p6  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP7  p6  p7  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP8  p7  p8  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP9  p8  p9  GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP10 p9  p10 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP11 p10 p11 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP12 p11 p12 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP13 p12 p13 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP14 p13 p14 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP15 p14 p15 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP16 p15 p16 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP17 p16 p17 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP18 p17 p18 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP19 p18 p19 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP20 p19 p20 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP21 p20 p21 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP22 p21 p22 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP23 p22 p23 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP24 p23 p24 GND sky130_fd_pr__res_high_po w=0.35 l=250
XRP25 p24 GND GND sky130_fd_pr__res_high_po w=0.35 l=250

* ---- VT short while OK is low --------------------------------------------------------------------
* Inverter OK -> OKB. Regular devices (an lvt PMOS here leaks tens of nA when off at ff). During cold
* start OK is low, the NMOS is off at VGS 0, and the PMOS at VSG = VOUT (even below its threshold)
* out-leaks it by decades, so OKB follows VOUT from a low rail; minimum width: it drives one gate.
XOKP OKB OK  VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOKN OKB OK  GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Short: lvt so that it conducts from a low rail; a few kOhm on against Riso, so VT stays within a few
* per cent of VA's pull (tsw bench). L 0.5 um cuts its off leakage out of VT in regulation.
XSH  VT  OKB GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---- Force TG: VFORCE to VT while FORCE is high --------------------------------------------------
* lvt pair: no conduction gap over 0..1.8 V at 70 C. Same devices as the sense TG (at most 5.0 kOhm at
* ss 70 C, pfet L 1 for low leakage out of VT when off): its on-resistance only sets how fast and how
* closely VT follows VFORCE against Rpd and a VA still pulling (tsw bench), not the sense error (VT is
* sensed where it is forced).
XFN  VFORCE FORCE  VT   GND  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XFP  VFORCE FORCEB VT   VOUT sky130_fd_pr__pfet_01v8_lvt w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58
* Inverter FORCE -> FORCEB (PMOS gate); regular devices, lowest leakage.
XFIP FORCEB FORCE  VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XFIN FORCEB FORCE  GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---- Fast VT discharge on a power drop -----------------------------------------------------------
* Comparator: lvt NMOS pair, tail one bias NMOS unit (w 8 l 2). The VFB side is four times as wide as
* the VREF side (whose current the mirror copies onto DO), so DO rises only once VFBL < VREF - n UT ln 4,
* about 48 mV at 27 C: the rail 0.10 to 0.16 V under the setpoint, clear of the regulated rail's offset
* (27 mV, 3 sigma) and its RF ripple. Separate L 2 devices for matching.
* Speed: on a drop the rail falls at up to 1.6 V/us and the bias that feeds the tail collapses within a
* few hundred ns (VBP, with its GND-referenced gate and wire loads, cannot follow the rail, and VBN falls
* with it). Hence:
*  - the tail is a whole unit: DO (about 9 fF) slews at the tail current, and DOB's inverter has an lvt
*    NMOS (threshold near 0.35 V against about 0.55 V), so DO swings less from its resting 0.2 V; the
*    mirror is L 1 (less gate on DD);
*  - a lead on the VFB input: the pair sees VFBL, VFB through RX (500 kOhm) with CX (about 0.43 pF) from
*    the rail, so a falling rail pulls VFBL under VFB by up to RX CX (1 - 3/8) dVOUT/dt, about 190 mV at
*    1.4 V/us once the fall has lasted a few RX CX: the trip follows the rail's rate at once, before the
*    bias fades, and its level at DC. At the slow drifts of regulation (tens of mV/us at most) the lead is
*    a few mV; a rising rail pulls VFBL up (no trip). The RF ripple on the rail (about 12 mV) reaches VFBL
*    as about 9 mV at 2.4 GHz, which the pair averages.
XDT  DTS VBN  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XD1  DO  VFBL DTS  GND  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XD2  DD  VREF DTS  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
* hysteresis: while DIS is high a second VREF device (as XD2) joins XD2, so the pair releases only once
* VFBL is within n UT ln 2, about 24 mV (tt), of VREF: the rail back near 1.54 V. Without it the release
* level lies where the rail settles at VT 0 at a low input power, and DIS and the amplifier relax
* against each other.
XDH1 DD  VREF DHS  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
XDH2 DHS DIS  DTS  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XDP2 DD  DD   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
XDP1 DO  DD   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
* lead network: two res_high_po units (as Riso, 250 kOhm each) and a 14 x 14 um MIM (about 0.43 pF):
* RX CX about 0.2 us, enough to trip on a 0.2 V fall at 1.5 V/us with VFB held at VREF at every corner,
* at the cost of some tens of ns on a step of VFB alone
XRX1 VFB  VFBX GND sky130_fd_pr__res_high_po w=0.35 l=250
XRX2 VFBX VFBL GND sky130_fd_pr__res_high_po w=0.35 l=250
XCX VOUT VFBL sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* DOB = not DO (regular PMOS, lvt NMOS for the low threshold; its leakage at DO's resting 0.2 V is under
* a nA against the regular PMOS fully on); DIS = NOR(DOB, OKB) = DO and OK: no discharge while OK is low
* (the OK short holds VT then, and the bias may not run), none in regulation (DO sits low).
XDIP DOB DO  VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XDIN DOB DO  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP1 DN1 DOB VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNP2 DIS OKB DN1  VOUT sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN1 DIS DOB GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNN2 DIS OKB GND  GND  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* discharge devices: VT (about 3.3 pF with the varactor's 40 x 40 um bypass) and VA (the Miller C,
* 30 pF, and the second stage's 0.5 uA) within about 20 ns of DIS crossing half the rail, on a 1.4 V
* rail. Regular Vt, L 0.5: off leakage out of VT and VA in regulation far below Rpd's current.
XDV  VT  DIS GND  GND  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XDA  VA  DIS GND  GND  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- Estimated wire loads ------------------------------------------------------------------------
* Until the block is drawn: each long net a metal2 line 0.3 um wide, 81 aF/um to substrate (design
* notes, wire-load estimates), drawn as a kit MIM of the same capacitance: 35 um = 2.8 fF (1.0 um
* square), 50 um = 4 fF (1.23 um), 75 um = 6 fF (1.56 um).
* OKB (from its inverter to the VT short and the NOR, 50 um) and DIS (to the VT and VA discharge
* devices, 50 um); VT and VA between blocks are carried at the top level. VFBX, VFBL and DHS are local
* (under 10 um, beside the pair): no estimate.
xwokb OKB GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
xwdis DIS GND sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23
.ends tune_switch
