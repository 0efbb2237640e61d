* railok: bias-free rail detector with hysteresis. OK goes high once the rail passes about 1.35 V.
* A stack of a regular-Vt pfet diode and an lvt nfet diode (MPD, MND) passes a current that grows
* exponentially with VOUT (about 170 mV a decade over the two devices); MNDET mirrors it against a weak
* pfet load (MPL); when the mirror wins, D falls and OK (= not D) rises. With OK high, MNH adds to the
* mirror, so OK falls only some tens of mV lower (hysteresis).
* The load's current rises at ff_hot, where the diodes' thresholds fall: the two partly cancel.
.subckt railok VOUT GND OK
xmpd S1 S1 VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
xmnd S1 S1 GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
* mirror: 4 x the stack's current into D
xmndet D S1 GND GND sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.49 as=0.49 pd=3.2 ps=3.2
* hysteresis: one more unit while OK is high
xmnh D S1 H GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.41 ps=1.41
xmnhs H OK GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* load: two long regular-Vt pfets in series, gate on GND (a few nA at 1.0 V, tens of nA at 1.35 V)
xmpl1 L1 GND VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.41 ps=1.41
xmpl2 D GND L1 VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.41 ps=1.41
* output inverter: OK is a full logic level on the rail
xmpo OK D VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
xmno OK D GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
.ends railok
