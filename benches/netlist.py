# ==================================================================================================
# netlist.py -- flattener of the project's SPICE netlists
# ==================================================================================================
"""A small hierarchical flattener of the project's SPICE netlists, for the stress bench.

Reads .subckt definitions from netlist text (the sign-off netlist of the leaf blocks, the parent levels
and the test register's kit cells), expands one top instance through every level, and returns each
primitive device of the kit with its flat instance name, model and terminal nets, named as ngspice
names them (xdut.xcore.xpump.n1; a port takes its parent's net; node 0 stays 0).

Plain C and R lines (an extracted netlist's parasitics) are kept as kind 'parasitic' and not judged.
Anything else it cannot place fails (NetlistError): an instance of a subcircuit that is not defined, a
device model it does not know, a port count that does not match, an element line of another kind.
"""
import re


class NetlistError(ValueError):
    """The netlist cannot be flattened."""


# Kit devices and their terminals, in the order of the instance line.
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
              "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
              "sky130_fd_pr__special_nfet_01v8")   # the last in the kit's flip-flops
KIT_DEVICES = {m: ("mos", ("d", "g", "s", "b")) for m in MOS_MODELS}
KIT_DEVICES["sky130_fd_pr__cap_mim_m3_1"] = ("mim", ("c0", "c1"))
KIT_DEVICES["sky130_fd_pr__res_high_po"] = ("res", ("r0", "r1", "b"))


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        s = re.split(r"\s[$;]", raw)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing to continue: %r" % raw)
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(texts):
    """{name: (ports, body lines)} from every .subckt ... .ends block of the texts (lower case)."""
    defs = {}
    for text in texts:
        cur = None
        for line in logical_lines(text):
            low = line.lower()
            tok = low.split()
            if tok[0] == ".subckt":
                if cur is not None:
                    raise NetlistError("nested .subckt %s inside %s" % (tok[1], cur[0]))
                ports = [t for t in tok[2:] if "=" not in t]
                cur = (tok[1], ports, [])
            elif tok[0] == ".ends":
                if cur is None:
                    raise NetlistError(".ends without .subckt")
                name, ports, body = cur
                if name in defs and defs[name] != (ports, body):
                    raise NetlistError("subcircuit %s defined twice, differently" % name)
                defs[name] = (ports, body)
                cur = None
            elif cur is not None:
                cur[2].append(low)
        if cur is not None:
            raise NetlistError("subcircuit %s has no .ends" % cur[0])
    return defs


def split_instance(line):
    """(name, nets, model, params) of an X line: the model is the last token that is not key=value."""
    tok = re.sub(r"\s*=\s*", "=", line).split()
    pos = [t for t in tok if "=" not in t]
    if len(pos) < 3:
        raise NetlistError("instance line too short: %r" % line)
    params = dict(t.split("=", 1) for t in tok if "=" in t)
    return pos[0], pos[1:-1], pos[-1], params


def number(text):
    """A SPICE number with an optional scale suffix (1.5u, 2.08, 420000u), or None."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not m:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def flatten(defs, top_line):
    """Devices under the top instance line (as the bench writes it, e.g. 'Xdut RFIN VOUT 0 ... boarec').

    Returns a list of dicts: name (flat, ngspice's), model, kind ('mos', 'mim', 'res') and nets
    (terminal -> flat net name)."""
    name, nets, model, params = split_instance(top_line.lower())
    devices = []
    _expand(defs, name, model, nets, params, "", devices, [])
    return devices


def _expand(defs, inst, model, nets, params, prefix, devices, stack):
    path = (prefix + "." if prefix else "") + inst
    if model.startswith("sky130_fd_pr__res_") and model not in defs:
        # the kit's resistors, as extraction names them too (res_high_po_0p35): never judged
        if len(nets) not in (2, 3):
            raise NetlistError("%s: resistor %s with %d nets" % (path, model, len(nets)))
        devices.append(dict(name=path, model=model, kind="res", nets=dict(zip(("r0", "r1", "b"), nets)),
                            params=params))
        return
    if model in KIT_DEVICES:
        kind, terms = KIT_DEVICES[model]
        if len(nets) != len(terms):
            raise NetlistError("%s: %s takes %d nets, the line gives %d" % (path, model, len(terms), len(nets)))
        devices.append(dict(name=path, model=model, kind=kind, nets=dict(zip(terms, nets)), params=params))
        return
    if model not in defs:
        raise NetlistError("%s: subcircuit or device %s is not defined" % (path, model))
    if model in stack:
        raise NetlistError("%s: %s instantiates itself" % (path, model))
    ports, body = defs[model]
    if len(ports) != len(nets):
        raise NetlistError("%s: %s has %d ports, the line gives %d" % (path, model, len(ports), len(nets)))
    bind = dict(zip(ports, nets))

    def net(n):
        if n in bind:
            return bind[n]
        if n == "0":
            return "0"
        return path + "." + n

    for line in body:
        if line.startswith("."):
            if line.split()[0] in (".param",):
                continue
            raise NetlistError("%s: control line inside a subcircuit: %r" % (path, line))
        if line[0] in "cr":
            # a plain capacitor or resistor (an extracted netlist's parasitics): kept, never judged
            tok = line.split()
            if len(tok) < 4:
                raise NetlistError("%s: element line too short: %r" % (path, line))
            devices.append(dict(name=path + "." + tok[0], model=tok[0][0], kind="parasitic",
                                nets=dict(a=net(tok[1]), b=net(tok[2])), params={}))
            continue
        if not line.startswith("x"):
            raise NetlistError("%s: element %r is not a kit device or subcircuit instance" % (path, line.split()[0]))
        cname, cnets, cmodel, cparams = split_instance(line)
        _expand(defs, cname, cmodel, [net(n) for n in cnets], cparams, path, devices, stack + [model])


def nets_of(devices, kinds=("mos", "mim")):
    """Every net that a device of the given kinds touches, node 0 left out, sorted."""
    out = set()
    for d in devices:
        if d["kind"] in kinds:
            out.update(n for n in d["nets"].values() if n != "0")
    return sorted(out)
