#!/usr/bin/env python3
# ==================================================================================================
# stress -- peak voltage across every device of the whole circuit
# ==================================================================================================
"""Bench `stress`: peak voltage across every device of the whole Boarec circuit over the RF cycle
(design review L4), on transistors, at one input power (pin_dbm; the rows take 0 dBm).

Devices are enumerated from the netlists themselves (benches/netlist.py flattens the sign-off netlist
of the leaf blocks, the parent levels and the register's kit cells under the bench's top instance):
every MOSFET (Vgs, Vgd, Vgb, Vds) and every MIM (the voltage across it). Resistors are not judged, nor
the small kit MIMs named xw* that stand for estimated wire loads (printed apart, see mim_class).
Two states, each an RF run of 200 cycles as in `harvest` (control path preset, pump nodes precharged),
of which the last 20 cycles are saved (only the nets the devices touch) at a step of at most 1/32 of a
period (a peak read at most 0.5% low):
  reg: in regulation: the rail at its equilibrium and VT solved there, as the `loop` bench finds them
       (loop.operating_point: net current into the rail under 0.5 uA);
  1p8: the rail source at 1.8 V (behind harvest's 1 Ohm), the control path at its own DC state there
       (VT at the amplifier's ceiling); VOUT sits lower by the clamp's current, and is printed.
Prints the worst per class, vmax_mos_v and vmax_mim_v (over both states), the same per state, the
operating point, the device counts and rf_runs; the worst devices' names go to the log. A device net
that was not saved, an unreadable result or a failed run is a failure, never a figure. Last line:
cpu_s, the bench's CPU time (this process and every simulation it waited for), a colon and not a figure.
"""
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import harvest as hv  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun as sr  # noqa: E402

# ---- Devices -------------------------------------------------------------------------------------
SAVE_CYCLES = 20
CHUNK = 80            # nets a wrdata file


def devices():
    files = [sr.env("SIGNOFF_NETLIST")] + [os.path.join(sr.ROOT, p) for p in sr.PARENTS]
    texts = []
    for p in files:
        try:
            texts.append(open(p).read())
        except OSError as e:
            raise sr.SimError("stress: cannot read %s: %s" % (p, e))
    top = [l for l in hv.harness("", 0.0).splitlines() if l.lower().startswith("xdut ")]
    if len(top) != 1:
        raise sr.SimError("stress: no single top instance in the harvest harness")
    try:
        devs = netlist.flatten(netlist.parse_subckts(texts), top[0])
    except netlist.NetlistError as e:
        raise sr.SimError("stress: %s" % e)
    out = []
    for d in devs:
        if d["kind"] == "mim":
            d = dict(d, kind=mim_class(d))
        if d["kind"] in ("mos", "mim", "est"):
            out.append(d)
    return out


def mim_class(d):
    """'mim' for a MIM capacitor of the design, 'est' for a kit MIM that stands for an estimated load.

    The schematics carry their estimated wire loads as small kit MIMs whose instance names start with
    "xw" (ip/boarec.spice and the blocks' "wire loads" sections); every other MIM, however small (the
    speed-up and preset capacitors of the clamp, railok and bias, 25 to 49 um2), is a capacitor of the
    design and is judged. The voltage on an estimate is a wire's to substrate, not across a MIM's
    dielectric: it is printed (vmax_est_v) and not judged against the MIM rating."""
    leaf = d["name"].split(".")[-1].lower()
    if not leaf:
        raise sr.SimError("stress: MIM without a name")
    return "est" if leaf.startswith("xw") else "mim"


# ---- RF runs and judgement -----------------------------------------------------------------------
def rf_stress(v, node, tag, nets):
    """An RF run as harvest.rf_run, saving the nets over the last SAVE_CYCLES cycles: {net: samples}."""
    ics = ["v(xdut.%s)=%.6f" % (n, x) for n, x in node.items()]
    ics += ["v(%s)=%.6f" % (n, x) for n, x in hv.pump_precharge(v).items()]
    text = sr.head("stress RF, rail %.4f V" % v) + hv.harness("Vrail VS 0 DC %.6f" % v, 1.0)
    text += ".ic " + " ".join(ics) + "\n"
    tstop = hv.CYCLES * hv.PERIOD
    tstart = (hv.CYCLES - SAVE_CYCLES) * hv.PERIOD
    chunks = [nets[k:k + CHUNK] for k in range(0, len(nets), CHUNK)]
    text += "\n.control\nset num_threads=1\n"
    for c in chunks:
        text += "save " + " ".join("v(%s)" % n for n in c) + "\n"
    text += "tran %g %g %g %g\n" % (hv.PERIOD / 64, tstop, tstart, hv.PERIOD / 32)
    for k, c in enumerate(chunks):
        text += "wrdata stress_%s_%d.txt %s\n" % (tag, k, " ".join("v(%s)" % n for n in c))
    text += ".endc\n.end\n"
    sr.run("stress_" + tag, text)
    hv.RF_RUNS[0] += 1
    waves = {}
    t0 = None
    for k, c in enumerate(chunks):
        d = measure.read_columns(os.path.join(sr.env("SIGNOFF_DIR"), "stress_%s_%d.txt" % (tag, k)), 2 * len(c))
        if t0 is None:
            t0 = d[:, 0]
        elif d.shape[0] != t0.size:
            raise measure.MeasureError("stress %s: files of unequal length" % tag)
        if d[-1, 0] < tstop * (1 - 1e-6) or d[0, 0] > tstart + hv.PERIOD:
            raise measure.MeasureError("stress %s: the run covers %.3g to %.3g s, not the last %d cycles"
                                       % (tag, d[0, 0], d[-1, 0], SAVE_CYCLES))
        for j, n in enumerate(c):
            waves[n] = d[:, 2 * j + 1]
    return waves


def judge(devs, waves, label):
    if "vout" not in waves:
        raise measure.MeasureError("stress %s: the rail VOUT was not saved" % label)
    sr.log("%s: VOUT %.4f V on average over the saved cycles" % (label, float(waves["vout"].mean())))
    peaks = measure.device_peaks([dict(d, kind="mim" if d["kind"] == "est" else d["kind"]) for d in devs], waves)
    res = {"vout": float(waves["vout"].mean())}
    for kind in ("mos", "mim", "est"):
        names = [d["name"] for d in devs if d["kind"] == kind]
        name, peak, pair = measure.worst(peaks, names)
        res[kind] = peak
        top = sorted(names, key=lambda k: -peaks[k][0])[:5]
        sr.log("%s, %s: worst %s %.3f V (%s); next %s" % (
            label, kind, name, peak, pair,
            ", ".join("%s %.3f V (%s)" % (k, peaks[k][0], peaks[k][1]) for k in top[1:])))
    return res


# ---- Main ----------------------------------------------------------------------------------------
def main():
    pin = float(sr.env("SIGNOFF_PIN_DBM"))
    devs = devices()
    nets = netlist.nets_of(devs, kinds=("mos", "mim", "est"))
    n_mos = sum(d["kind"] == "mos" for d in devs)
    n_mim = sum(d["kind"] == "mim" for d in devs)
    n_est = sum(d["kind"] == "est" for d in devs)
    sr.log("stress: %d MOSFETs, %d MIMs, %d estimated loads as MIMs, %d nets saved" % (n_mos, n_mim, n_est, len(nets)))

    op = loop.operating_point(pin)
    reg = judge(devs, rf_stress(op["v"], op["node"], "reg", nets), "regulation at %.4f V" % op["v"])
    node18, ictrl18 = hv.settle(1.8, "s1p8")
    sr.log("rail source at 1.8 V (through 1 Ohm): control and clamp current %.1f uA" % (ictrl18 * 1e6))
    if node18["ok"] < 0.9:
        raise sr.SimError("stress: railok low at a 1.8 V rail")
    hi = judge(devs, rf_stress(1.8, node18, "1p8", nets), "rail forced at 1.8 V")

    print("vmax_mos_v = %.4f" % max(reg["mos"], hi["mos"]))
    print("vmax_mim_v = %.4f" % max(reg["mim"], hi["mim"]))
    print("vmax_mos_reg_v = %.4f" % reg["mos"])
    print("vmax_mim_reg_v = %.4f" % reg["mim"])
    print("vmax_mos_1p8_v = %.4f" % hi["mos"])
    print("vmax_mim_1p8_v = %.4f" % hi["mim"])
    print("vmax_est_v = %.4f" % max(reg["est"], hi["est"]))
    print("rail_reg_v = %.4f" % op["v"])
    print("vt_reg_v = %.4f" % op["node"]["vt"])
    print("residual_reg_ua = %.4f" % (op["i_op"] * 1e6))
    print("vt_1p8_v = %.4f" % node18["vt"])
    print("vout_1p8_v = %.4f" % hi["vout"])
    print("n_mos = %d" % n_mos)
    print("n_mim = %d" % n_mim)
    print("n_est = %d" % n_est)
    print("rf_runs = %d" % hv.RF_RUNS[0])


def cpu_seconds():
    """CPU time (user and system) of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (sr.SimError, measure.MeasureError) as e:
        print("stress: %s" % e, file=sys.stderr)
        status = 1
    print("cpu_s: %.1f" % cpu_seconds())
    sys.exit(status)
