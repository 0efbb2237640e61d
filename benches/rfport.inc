* ==================================================================================================
* rfport -- the 50 Ohm RF test port of the benches
* ==================================================================================================
* Bench only, not IP. Reads .param pin_dbm (available power, dBm). Port RFIN; ground is node 0.
* Parameters:
*   lser, the off-chip series inductor (H), 20 nH: one value for every corner, set with the varactor's
*         gate (2 x 12 / 2 um behind the 16 x 16 um series MIM) so that the 0 dBm detune holds the pump
*         under 18.5 uA at ff_hot with margin (varbank bench, VT 1.45 V, 1.6 V rail) while the -5 dBm
*         current at VT 0 is as high as the 1.95 V device rating allows (RF budget, attempt 6);
*   ton,  the turn-on time of the envelope (s);
*   on,   1 for the source on, 0 for the port terminated with its source at 0 V (RF off).
.subckt rfport RFIN lser=20n ton=2.08333n on=1
.param frf=2.4e9 qind=10 w0={6.283185307179586*frf}
* open-circuit peak amplitude of a 50 Ohm source of available power P: sqrt(8*50*P)
.param pav={1e-3*pwr(10, pin_dbm/10)} vsrc={sqrt(8*50*pav)}
* raised-cosine envelope over ton (5 RF cycles), then a steady sine at 2.4 GHz
brf src 0 v = {on*vsrc} * (time < {ton} ? 0.5*(1 - cos(3.141592653589793*time/{ton})) : 1) * sin({w0}*time)
rsrc src nl 50
* off-chip series inductor, Q = 10 at 2.4 GHz: series resistance wL/Q
lser nl nr {lser}
rser nr npad {w0*lser/qind}
* bond pad estimate 50 fF
cpad npad 0 50f
* ammeter: current into RFIN
vin npad RFIN 0
.ends rfport
