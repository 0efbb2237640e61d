#!/usr/bin/env python3
# ==================================================================================================
# sweep -- gm/ID tables of the kit's core devices
# ==================================================================================================
"""gm/ID tables of the kit's core devices, swept in ngspice.

For each device and channel length, a DC sweep of VGS at |VDS| = 0.6 V (body on source), W = 1 um,
typical corner, 27 C and 0 C. Writes one CSV per device to the output folder with the columns
device, corner, temp_c, l_um, vgs, id_per_w (A/um), gm_id (1/V), gm_gds, vth (V), cgg_per_w (F/um).
Block sizes in ip/ cite these tables. The kit's model files are read from $PDK_ROOT (sky130A).
"""
import argparse
import os
import subprocess
import sys
import tempfile

DEVICES = {
    # name: (polarity, lengths in um)
    "nfet_01v8": (+1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": (+1, [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0, 4.0]),
}
CORNERS = [("tt", 27.0), ("tt", 0.0)]
VDS = 0.6
W = 1.0


# ---- Deck of one sweep ---------------------------------------------------------------------------
def header(pdk, process):
    c = os.path.join(pdk, "libs.tech", "combined")
    parts = [f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {c}/continuous/{p}.spice" for p in parts]
    lines += [f".include {c}/corners/{process}.spice"]
    return "\n".join(lines)


def deck(pdk, process, temp, dev, pol, l, out):
    inst = f"m.xm1.msky130_fd_pr__{dev}"
    s = pol
    return f"""* gm/ID sweep {dev} L={l}
{header(pdk, process)}
.option scale=1e-6
.temp {temp}
vd d 0 {s * VDS}
vg g 0 0
xm1 d g 0 0 sky130_fd_pr__{dev} w={W} l={l} ad={W*0.29} as={W*0.29} pd={2*W+0.58} ps={2*W+0.58}
.control
set num_threads=1
save @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[vth] @{inst}[cgg]
dc vg 0 {s * 1.8} {s * 0.01}
wrdata {out} @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[vth] @{inst}[cgg]
.endc
.end
"""


# ---- Runs and tables -----------------------------------------------------------------------------
def run(pdk, outdir):
    os.makedirs(outdir, exist_ok=True)
    for dev, (pol, lengths) in DEVICES.items():
        rows = []
        for process, temp in CORNERS:
            for l in lengths:
                with tempfile.TemporaryDirectory() as tmp:
                    data = os.path.join(tmp, "out.txt")
                    path = os.path.join(tmp, "sweep.sp")
                    with open(path, "w") as f:
                        f.write(deck(pdk, process, temp, dev, pol, l, data))
                    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
                    if r.returncode != 0 or not os.path.exists(data):
                        sys.exit(f"gmid: ngspice failed for {dev} L={l}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
                    for line in open(data):
                        v = [float(x) for x in line.split()]
                        if len(v) != 10:
                            sys.exit(f"gmid: unexpected line in ngspice output for {dev} L={l}: {line!r}")
                        vgs, i_d, _, gm, _, gds, _, vth, _, cgg = v
                        i_d = abs(i_d)
                        if i_d <= 0 or gds <= 0:
                            continue
                        rows.append((dev, process, temp, l, abs(vgs), i_d / W, gm / i_d, gm / gds,
                                     abs(vth), abs(cgg) / W))
        if not rows:
            sys.exit(f"gmid: no points for {dev}")
        with open(os.path.join(outdir, f"{dev}.csv"), "w") as f:
            f.write("device,corner,temp_c,l_um,vgs,id_per_w,gm_id,gm_gds,vth,cgg_per_w\n")
            for r in rows:
                f.write("%s,%s,%.0f,%.2f,%.3f,%.4e,%.3f,%.2f,%.4f,%.4e\n" % r)
        print(f"gmid: {dev}: {len(rows)} points", file=sys.stderr)


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gmid")
    a = ap.parse_args()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    run(pdk, a.out)
