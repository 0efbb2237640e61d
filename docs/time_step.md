# Boarec: the RF benches' time step

The harvest and loop benches judge the net current into a forced rail from 200 RF cycles on the whole
circuit (benches/harvest.py, rf_run). Up to commit 8ca7a91 their transients ran at a maximum step of
1/16 of the 2.4 GHz period; since ccb0cd7 they run at 1/32 (harvest.STEP_DIV). This page records why.

## The pump current against the step

The `timestep` bench (benches/timestep.py, outside CI: `signoff sim transients/boarec_transients.toml
timestep --corner tt --at pin_dbm=0`, about 5 minutes) runs the harvest bench's RF deck at 1/16, 1/32 and
1/64 of a period in two states at 0 dBm: the loop bench's operating point (found at 1/16 in this run:
rail 1.5995 V, VT 0.9432 V) and a 1.0 V rail with the control path settled (VT 0). The trapezoidal rule
is of second order; the limit is extrapolated from the last two differences (Richardson, with their
measured ratio). Run at tt on the working tree of 8ca7a91 (schematic control path):

| state | 1/16 | 1/32 | 1/64 | limit (ratio) |
|---|---|---|---|---|
| operating point, 0 dBm | 0.044 uA | 2.689 uA | 3.549 uA | 3.964 uA (3.07) |
| 1.0 V rail, VT 0, 0 dBm | 41.528 uA | 43.660 uA | 44.289 uA | 44.553 uA (3.39) |

Scratch copies of CI's own decks (the clean-clone run of 618fba3, tt; the tran line's maximum step
changed, nothing else), net current averaged over the last 100 cycles, one ngspice run each:

| deck | 1/16 | 1/32 | 1/64 | run time at 1/16, 1/32, 1/64 |
|---|---|---|---|---|
| loop, 0 dBm, rail 1.5995 V, VT 0.9432 V | 0.044 uA | 2.689 uA | 3.549 uA | 10.8, 15.8, 32.7 s |
| loop, -5 dBm, rail 1.0 V | 0.133 uA | 1.462 uA | 1.878 uA | 15.1, 22.9, 47.7 s |
| loop, -5 dBm, rail 1.55 V | -4.397 uA | -3.053 uA | -2.748 uA | 12.8, 25.6, 37.7 s |
| harvest, -10 dBm, rail 1.0 V | -11.431 uA | -11.376 uA | -11.361 uA | 10.5, 21.3, 31.1 s |
| loop, 0 dBm, operating point, Gear's rule | -10.914 uA | -0.779 uA | not run | 10.5, 16.5 s |

At 1/16 the pump's current read 1.3 to 4 uA low from -5 to 0 dBm, where the RF swing is large; at
-10 dBm the step changes it by 0.07 uA, so the out-of-reach rows there do not move. Gear's rule
approaches the same limit from further below.

## What it did to the loop

The error depends on the rail, so it entered the plant's rail conductance G: at 1/16, G at tt read
0.07 uA/V, and -0.31 uA/V at one mismatch seed (docs/failures.md, 57 and 58). Loop bench at 0 dBm
(`signoff sim signoff/boarec.toml loop --corner C --at pin_dbm=0 --samples 0`, schematic control path,
the step changed in a scratch copy of the working tree of 8ca7a91):

| corner, step | VT_op | K at VT_op | G | margin (crossover) | bench run time |
|---|---|---|---|---|---|
| tt, 1/16 (the CI run of 618fba3) | 0.943 V | 57.9 uA/V | 0.07 uA/V | 58.3 deg (110 kHz) | about 4 min |
| tt, 1/32 | 0.991 V | 51.5 uA/V | 4.21 uA/V | 96.9 deg (55 kHz) | about 8 min |
| tt, 1/64 | 1.009 V | 51.9 uA/V | 4.83 uA/V | 98.4 deg (48 kHz) | about 14 min |
| ss_cold, 1/32 | 0.813 V | 50.2 uA/V | 6.56 uA/V | 102.2 deg (28 kHz) | about 8 min |
| ff_hot, 1/32 | 1.221 V | 41.1 uA/V | 9.74 uA/V | 94.8 deg (25 kHz) | about 8 min |

From 1/32 to 1/64 the margin moves by 1.5 deg and VT_op by 18 mV; 1/64 doubles the RF benches' time
again, beyond what CI can spend. The benches that CI runs now take 1/32: harvest and loop (rf_run),
stress (already 1/32), pump and varbank (10 ps, about 1/42).

## Not changed

The whole-circuit transients outside CI (benches/overdrive.sp, benches/drop.py) keep 1/16: their runs
of microseconds would double. Their pump currents near equilibrium read some uA low (the table above):
the drop's rail is then pessimistic, and the cold start's pump current (hundreds of uA) moves by about
1 %. The drop powers were found with the harvest bench at 1/16.
