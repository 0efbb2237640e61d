#!/usr/bin/env python3
# ==================================================================================================
# lookup -- gm/ID table look-up at a current density
# ==================================================================================================
"""Looks up the gm/ID tables (build/gmid/DEVICE.csv, from gmid/sweep.py) at a current density.

    python3 gmid/lookup.py DEVICE L_UM ID_PER_W [TEMP_C]

prints VGS, gm/ID, gm/gds, Vth and Cgg/W interpolated (in log current density) at the given density
(A/um), length and temperature (27 or 0 C, typical process).
"""
import csv
import math
import sys


def lookup(device, l_um, id_per_w, temp=27.0, folder="build/gmid"):
    rows = [r for r in csv.DictReader(open("%s/%s.csv" % (folder, device)))
            if abs(float(r["l_um"]) - l_um) < 1e-6 and abs(float(r["temp_c"]) - temp) < 0.5]
    if not rows:
        raise SystemExit("lookup: no rows for %s at L %g um, %g C" % (device, l_um, temp))
    rows.sort(key=lambda r: float(r["id_per_w"]))
    x = math.log(id_per_w)
    for a, b in zip(rows, rows[1:]):
        xa, xb = math.log(float(a["id_per_w"])), math.log(float(b["id_per_w"]))
        if xa <= x <= xb and xb > xa:
            f = (x - xa) / (xb - xa)
            return {k: float(a[k]) + f * (float(b[k]) - float(a[k]))
                    for k in ("vgs", "gm_id", "gm_gds", "vth", "cgg_per_w")}
    raise SystemExit("lookup: %g A/um lies outside the table of %s at L %g um" % (id_per_w, device, l_um))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    t = float(sys.argv[4]) if len(sys.argv) > 4 else 27.0
    r = lookup(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), t)
    print("  ".join("%s %.4g" % (k, v) for k, v in r.items()))
