# ==================================================================================================
# test_stress -- the stress bench's flattener and peak computation
# ==================================================================================================
"""Cases for the stress bench's netlist flattener and peak computation, each with a known answer."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import netlist as nl  # noqa: E402

LEAF = """* two leaf blocks
.subckt inv A Y VDD GND
* an inverter, the pfet on two lines
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends inv
.subckt cap P N
xc P mid sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xr mid N GND sky130_fd_pr__res_high_po w=0.35 l=10
.ends cap
"""
TOP = """.subckt top IN OUT VDD GND
x1 IN n1 VDD GND inv
x2 n1 OUT VDD GND inv
xk OUT GND cap
.ends top
"""


def test_flatten_names_models_and_nets():
    devs = nl.flatten(nl.parse_subckts([LEAF, TOP]), "Xdut in out vdd 0 top")
    byname = {d["name"]: d for d in devs}
    assert sorted(byname) == ["xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp", "xdut.xk.xc", "xdut.xk.xr"]
    # ports take the parent's nets; internal nets carry the instance path; GND on node 0 stays 0
    assert byname["xdut.x1.xp"]["nets"] == dict(d="xdut.n1", g="in", s="vdd", b="vdd")
    assert byname["xdut.x2.xn"]["nets"] == dict(d="out", g="xdut.n1", s="0", b="0")
    assert byname["xdut.xk.xc"]["nets"] == dict(c0="out", c1="xdut.xk.mid")
    assert byname["xdut.xk.xc"]["kind"] == "mim" and byname["xdut.x1.xp"]["kind"] == "mos"
    assert byname["xdut.x1.xp"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert nl.nets_of(devs) == ["in", "out", "vdd", "xdut.n1", "xdut.xk.mid"]


def test_flatten_refuses_what_it_cannot_place():
    defs = nl.parse_subckts([LEAF, TOP])
    with pytest.raises(nl.NetlistError):  # a subcircuit that is not defined
        nl.flatten(defs, "xdut in out vdd 0 nosuch")
    with pytest.raises(nl.NetlistError):  # a port count that does not match
        nl.flatten(defs, "xdut in out 0 top")
    bad = TOP.replace("x2 n1 OUT VDD GND inv", "x2 n1 OUT VDD GND invx")
    with pytest.raises(nl.NetlistError):  # a child that is not defined
        nl.flatten(nl.parse_subckts([LEAF, bad]), "xdut in out vdd 0 top")
    odd = LEAF.replace("xn Y A GND GND", "mn Y A GND GND")
    with pytest.raises(nl.NetlistError):  # an element that is not a kit device instance
        nl.flatten(nl.parse_subckts([odd, TOP]), "xdut in out vdd 0 top")
    with pytest.raises(nl.NetlistError):  # no .ends
        nl.parse_subckts([".subckt a x\nxc x 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n"])


def waves_known():
    # a 1 V, 1 GHz sine on the inverters' input around 0.9 V, VDD 1.8 V
    t = np.linspace(0, 2e-9, 401)
    vin = 0.9 + 1.0 * np.sin(2 * np.pi * 1e9 * t)
    return {"in": vin, "vdd": np.full_like(t, 1.8), "xdut.n1": 1.8 - vin,
            "out": np.full_like(t, 0.3), "xdut.xk.mid": np.full_like(t, 0.1)}


def test_peaks_known_answers():
    devs = nl.flatten(nl.parse_subckts([LEAF, TOP]), "xdut in out vdd 0 top")
    w = waves_known()
    pk = m.device_peaks(devs, w)
    # x1.xp: g = in (-0.1 to 1.9 V), s = b = vdd, d = n1 = 1.8 - in: |Vgs| peaks at 1.9 V, and Vgd =
    # 2 in - 1.8 at 2.0 V: the worst pair is gd
    assert pk["xdut.x1.xp"] == (pytest.approx(2.0, abs=2e-3), "gd")
    assert pk["xdut.x1.xn"] == (pytest.approx(2.0, abs=2e-3), "gd")
    # x2.xn: g = n1, d = out (0.3 V), s = b = 0: |Vgs| = |Vgb| peaks at 1.9 V, Vgd at 1.6 V
    assert pk["xdut.x2.xn"][0] == pytest.approx(1.9, abs=2e-3) and pk["xdut.x2.xn"][1] in ("gs", "gb")
    # the MIM: out - mid = 0.2 V exactly; a factor of 2 or a swapped terminal would show
    assert pk["xdut.xk.xc"] == (pytest.approx(0.2, abs=1e-12), "c")
    assert "xdut.xk.xr" not in pk  # resistors are not judged


def test_peak_picks_ds_and_the_worst_in_both_orders():
    dev = [dict(name="a", kind="mos", nets=dict(d="d", g="g", s="0", b="0")),
           dict(name="b", kind="mos", nets=dict(d="g", g="g", s="0", b="0"))]
    w = {"d": np.array([0.0, 2.1, 0.0]), "g": np.array([0.0, 0.5, 1.0])}
    pk = m.device_peaks(dev, w)
    assert pk["a"] == (pytest.approx(2.1), "ds")
    assert m.worst(pk, ["a", "b"])[:2] == ("a", pytest.approx(2.1))
    assert m.worst(pk, ["b", "a"])[:2] == ("a", pytest.approx(2.1))
    # a negative swing counts: d at -2.1 V against g at 0.5 V is 2.6 V across gate and drain
    w2 = {"d": -w["d"], "g": w["g"]}
    assert m.device_peaks(dev, w2)["a"] == (pytest.approx(2.6), "gd")


def test_peaks_refuse_missing_or_garbled_nets():
    devs = nl.flatten(nl.parse_subckts([LEAF, TOP]), "xdut in out vdd 0 top")
    w = waves_known()
    del w["xdut.n1"]
    with pytest.raises(m.MeasureError):
        m.device_peaks(devs, w)
    w = waves_known()
    w["out"] = w["out"][:-1]
    with pytest.raises(m.MeasureError):
        m.device_peaks(devs, w)
    w = waves_known()
    w["vdd"][3] = float("nan")
    with pytest.raises(m.MeasureError):
        m.device_peaks(devs, w)
    with pytest.raises(m.MeasureError):
        m.device_peaks(devs, {})
    with pytest.raises(m.MeasureError):
        m.worst({"a": (1.0, "gs")}, ["a", "zz"])


def test_numbers_and_parasitics():
    assert nl.number("2.08") == pytest.approx(2.08)
    assert nl.number("420000u") == pytest.approx(0.42)
    assert nl.number("1.5f") == pytest.approx(1.5e-15)
    assert nl.number("3meg") == pytest.approx(3e6)
    assert nl.number("w") is None
    ext = """.subckt core RFIN VT VOUT GND
X0 VOUT n1 n1 n1 sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=1 ps=1 w=3.5 l=0.25
C0 RFIN GND 1.2f
R1 n1 a 5
X1 n1 n2 GND sky130_fd_pr__res_high_po_0p35 l=30
.ends core
"""
    devs = nl.flatten(nl.parse_subckts([ext]), "xdut in vt vout 0 core")
    kinds = sorted((d["name"], d["kind"]) for d in devs)
    assert kinds == [("xdut.c0", "parasitic"), ("xdut.r1", "parasitic"), ("xdut.x0", "mos"), ("xdut.x1", "res")]
    assert [d for d in devs if d["kind"] == "mos"][0]["params"]["w"] == "3.5"


def test_mim_class_judges_small_design_capacitors_and_only_skips_wire_estimates():
    import stress as st
    # a 5 x 5 um speed-up capacitor of the clamp is a design MIM: judged
    assert st.mim_class({"name": "xdut.xclamp.xcff", "params": {"w": "5", "l": "5"}}) == "mim"
    # a wire-load estimate (named xw...) is printed apart, whatever its size, at any level
    assert st.mim_class({"name": "xdut.xwvfb", "params": {"w": "2.27", "l": "2.27"}}) == "est"
    assert st.mim_class({"name": "xdut.xclamp.xwb", "params": {}}) == "est"
    # the store is a design MIM
    assert st.mim_class({"name": "xdut.xcs1", "params": {"w": "35.2", "l": "35.2"}}) == "mim"
