#!/usr/bin/env python3
# ==================================================================================================
# area.py -- the datasheet's area table, block by block
# ==================================================================================================
"""Prints the datasheet's area table (markdown) from the netlists, the drawn core's sign-off figure and
the test register's synthesis.

    python3 docs/area.py CORE_AREA_UM2        (core.area_um2 as `signoff run signoff/core.toml` prints it)

Blocks still schematic are estimated from their devices: the sum of MOS gate areas (W x L), MIM plates
(w x l) and resistor bodies (w x l), and a drawn estimate of 4 x the gate area (diffusions, contacts,
wells and spacing), 1.2 x the MIM plates and 2 x the resistor bodies (spacing between units). The store's four
MIM units (ip/boarec.spice) are counted; the top level's wire-load MIMs stand for routing and are not.
The test register is its cells' Liberty area (yosys's stat, build/testreg/yosys.log)
at 70 % utilisation. An estimate, not a layout.
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import netlist  # noqa: E402

# ---- Factors of the drawn estimate ---------------------------------------------------------------
F_MOS = 4.0
F_MIM = 1.2
F_RES = 2.0
UTIL_LOGIC = 0.7

BLOCKS = [("divider", "ip/divider.spice", "divider VOUT VFB VCL VOK GND"),
          ("bias", "ip/bias.spice", "bias VOUT GND VBP VBN"),
          ("erramp", "ip/erramp.spice", "erramp VFB VREF VA OK OPEN VBP VBN VOUT GND"),
          ("tune_switch", "ip/tune_switch.spice", "tune_switch VA VFORCE VT FORCE OK VFB VREF VBN VOUT GND"),
          ("railok", "ip/railok.spice", "railok VOUT VOK VREF VBP VBN GND OK"),
          ("clamp", "ip/clamp.spice", "clamp VOUT VCL VREF VBN OK TEST GND"),
          ("sensemux", "ip/sensemux.spice",
           "sensemux VT VFB VBN VA VBP SEL_VT SEL_VFB SEL_VBN SEL_VA SENSE VOUT GND"),
          ("pin_pulldown", "ip/pin_pulldown.spice", "pin_pulldown TEST SCK SDI VFORCE VOUT GND")]


def texts():
    out = []
    for name in sorted(os.listdir(os.path.join(ROOT, "ip"))):
        if name.endswith(".spice"):
            out.append(open(os.path.join(ROOT, "ip", name)).read())
    return out


def device_areas(devices):
    mos = mim = res = 0.0
    for d in devices:
        p = {k: netlist.number(v) for k, v in d["params"].items()}
        if d["kind"] == "mos":
            mos += p["w"] * p["l"] * (p.get("m") or 1)
        elif d["kind"] == "mim":
            mim += p["w"] * p["l"]
        elif d["kind"] == "res":
            res += p["w"] * p["l"]
    return mos, mim, res


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    core = float(sys.argv[1])
    defs = netlist.parse_subckts(texts())
    rows = [("core (pump and varactor bank)", "drawn", core)]
    for name, _, line in BLOCKS:
        ports = line.split(None, 1)[1]
        mos, mim, res = device_areas(netlist.flatten(defs, "x%s %s %s" % (name, ports, name)))
        rows.append((name, "estimate (devices %.0f um2)" % (mos + mim + res), F_MOS * mos + F_MIM * mim + F_RES * res))
    store = re.findall(r"^XCS\d+\s+VOUT\s+GND\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)",
                       open(os.path.join(ROOT, "ip", "boarec.spice")).read(), re.M)
    if len(store) != 4:
        sys.exit("area: expected the four store MIMs in ip/boarec.spice, found %d" % len(store))
    mim = sum(float(w) * float(l) for w, l in store)
    rows.append(("store, 10 pF (four MIM units)", "estimate (plates %.0f um2)" % mim, F_MIM * mim))
    log = open(os.path.join(ROOT, "build", "testreg", "yosys.log")).read()
    m = re.search(r"Chip area for module '\\testreg': ([0-9.]+)", log)
    if not m:
        sys.exit("area: no chip area in build/testreg/yosys.log (run make testreg)")
    cells = float(m.group(1))
    rows.append(("testreg (kit cells)", "cells %.0f um2 at %d %% utilisation" % (cells, 100 * UTIL_LOGIC),
                 cells / UTIL_LOGIC))
    print("| block | source | area (um2) |")
    print("|---|---|---|")
    for name, how, a in rows:
        print("| %s | %s | %.0f |" % (name, how, a))
    total = sum(a for _, _, a in rows)
    print("| whole IP (sum, no routing) | | %.0f (%.4f mm2) |" % (total, total * 1e-6))


if __name__ == "__main__":
    main()
