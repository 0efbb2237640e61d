# ==================================================================================================
# core -- layout script of the drawn RF core (gdstk)
# ==================================================================================================
"""core: the drawn RF core of Boarec (pump and varactor bank), written as GDS with gdstk.

    python3 layout/core.py build/core.gds

One top cell `core`, ports labelled on metal: RFIN (metal4 trunk), VT (metal4, the bypass top plate),
VOUT, GND and SUB (metal1). SUB is the substrate tie alone (the p+ taps and guard ring), joined to GND by
the level above. The netlist it must match is ip/core.spice (pump and varbank, their real devices).

Floorplan (x to the right, y up, um):
- the pump's eight diodes in one row, stage order left to right (GND -> n1 -> ... -> n7 -> VOUT), each
  nfet_01v8_lvt (W 3.5 / L 0.25) in its own p-well tub, the tubs holes in one n-well ring over a deep n-well
  on VOUT, p+ substrate taps on SUB along the ring's bottom and left; each tub's p-tap, the drain and the
  gate tied on li (the body on the gate-drain, as in the schematic);
- the pump's MIM units above: the coupling row (12 x 12 um, n1 n3 n5 n7 on their bottom plates, RFIN on
  top) and over it the storage row (16 x 16 um for n2 and n4, 32 x 16 um for n6, GND on top); node straps
  on metal2 with metal1 jogs;
- right of the pump, the varactor well's bias resistor (res_high_po, 0.35 um wide, two 20 um segments in
  series) from n4 to XW, and right of it the well's peak clamp (pfet_01v8_lvt, 2 fingers 10 / 0.35 um,
  source on XW in the middle, drains, gates and its own n-well on n6), then the varactor: two pfet_01v8
  fingers (12 / 2 um) in their own n-well (XW) inside an n-tap guard ring (the well's contact all round),
  a p+ guard ring on SUB round that well, the series MIM (16 x 16 um, RFIN to XW) at the end of the RFIN
  trunk and the VT bypass MIM (40 x 40 um) beside;
- RFIN: one metal4 trunk, 2 um wide, between the two MIM rows from the coupling units to the series MIM;
- SUB: metal1 over the taps, broken where a GND column crosses them (the taps' li runs on under it), and
  one metal2 line over the GND bus from the pump's taps to the varactor's ring.
Every dimension is on the 5 nm grid; the kit rules behind the main spacings are named beside them. Checked by
`signoff run signoff/core.toml` (Magic and KLayout DRC, LVS against ip/core.spice, C-only extraction).
"""
import sys
import gdstk

# ---- Kit layers (GDS layer, datatype) ------------------------------------------------------------
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP = (65, 20), (65, 44)
POLY, LICON, POLYRES = (66, 20), (66, 44), (66, 13)
NPC, RPM = (95, 20), (86, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET4: (71, 5)}

# ---- Drawing primitives on the 5 nm grid ---------------------------------------------------------
G = 0.005


def snap(v):
    return round(round(v / G) * G, 3)


class Cell:
    def __init__(self, name):
        self.c = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        ll, lt = LABEL[layer]
        self.c.add(gdstk.Label(text, (snap(x), snap(y)), layer=ll, texttype=lt))

    # contacts: a column of square cuts between y0 and y1 centred on x
    def cuts(self, layer, size, space, x, y0, y1):
        n = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        used = n * size + (n - 1) * space
        yb = y0 + (y1 - y0 - used) / 2
        for i in range(n):
            y = yb + i * (size + space)
            self.rect(layer, x - size / 2, y, x + size / 2, y + size)

    def licons(self, x, y0, y1):
        self.cuts(LICON, 0.17, 0.19, x, y0, y1)

    def mcon(self, x, y):
        """li to metal1: one mcon with a metal1 pad."""
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via(self, x, y):
        """metal1 to metal2."""
        self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, x, y):
        """metal2 to metal3."""
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        """metal3 to metal4 (not on a MIM)."""
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# ---- Drawn sizes (um) ----------------------------------------------------------------------------
W_D, L_D = 3.5, 0.25                  # pump diode: nfet_01v8_lvt W / L
VAR_NF, VAR_WF, VAR_L = 2, 12.0, 2.0  # varactor fingers, finger width and length (um)
SER_W = 16.0                          # series MIM (RFIN to XW), um a side
TUB_W, TUB_H = 3.3, 5.1               # p-well hole in the n-well ring
PITCH = TUB_W + 1.0                   # nwell strip between tubs: 1.0 um (nwell.1 0.84)


# ---- Pump diode: gate, drain and p-well tap tied on li -------------------------------------------
def diode(c, x, y):
    """One diode in the tub whose lower-left corner is (x, y). Returns the li x of drain and source and
    the y span of the li (the anode and cathode columns)."""
    yd0, yd1 = y + 0.6, y + 0.6 + W_D
    # p-tap (body): psdm encloses tap by 0.125
    c.rect(TAP, x + 0.45, yd0, x + 0.86, yd1)
    c.rect(PSDM, x + 0.325, yd0 - 0.125, x + 0.985, yd1 + 0.125)
    c.licons(x + 0.655, yd0 + 0.1, yd1 - 0.1)
    # n+ diffusion: drain 0.6, gate 0.25, source 0.6 (licon 0.215 from the gate, licon.11)
    xd, xg, xs = x + 1.35, x + 1.95, x + 2.2
    c.rect(DIFF, xd, yd0, xs + 0.6, yd1)
    c.rect(NSDM, xd - 0.125, yd0 - 0.125, xs + 0.725, yd1 + 0.125)
    c.rect(LVTN, xd - 0.18, yd0 - 0.18, xs + 0.78, yd1 + 0.18)
    c.licons(xd + 0.3, yd0 + 0.1, yd1 - 0.1)
    c.licons(xs + 0.3, yd0 + 0.1, yd1 - 0.1)
    # gate poly with its contact pad 0.3 above the diffusion (poly licon to diff 0.19, licon.14)
    c.rect(POLY, xg, yd0 - 0.13, xg + L_D, yd1 + 0.55)
    xc = xg + L_D / 2
    c.rect(POLY, xc - 0.165, yd1 + 0.22, xc + 0.165, yd1 + 0.55)
    c.rect(LICON, xc - 0.085, yd1 + 0.3, xc + 0.085, yd1 + 0.47)
    c.rect(NPC, xc - 0.185, yd1 + 0.2, xc + 0.185, yd1 + 0.57)
    # li: tap, drain and source columns; the gate pad
    top = yd1 + 0.55
    c.rect(LI, x + 0.57, yd0 + 0.02, x + 0.74, top)          # tap
    c.rect(LI, xd + 0.215, yd0 + 0.02, xd + 0.385, top)       # drain
    c.rect(LI, xs + 0.215, yd0 + 0.02, xs + 0.385, yd1 - 0.02)  # source
    c.rect(LI, xc - 0.165, yd1 + 0.22, xc + 0.165, top)        # gate pad
    # body to drain
    c.rect(LI, x + 0.57, yd1 + 0.22, xd + 0.385, top)
    # gate to drain: the diode connection
    c.rect(LI, xd + 0.215, yd1 + 0.22, xc, top)
    return xd + 0.3, xs + 0.3


# ---- MIM unit, via stack, poly resistor ----------------------------------------------------------
def mim(c, x, y, w, h=None):
    """MIM unit: capm w x h (h = w unless given) at (x, y), metal3 bottom plate 0.14 larger (capm.3), via3
    grid on the capm (0.14 inside, capm.4; 0.4 pitch) under a metal4 top plate."""
    h = w if h is None else h
    c.rect(CAPM, x, y, x + w, y + h)
    c.rect(MET3, x - 0.14, y - 0.14, x + w + 0.14, y + h + 0.14)
    nx, ny = (int((d - 0.28 - 0.2) // 0.6) + 1 for d in (w, h))
    ox, oy = ((d - ((k - 1) * 0.6 + 0.2)) / 2 for d, k in ((w, nx), (h, ny)))
    for i in range(nx):
        for j in range(ny):
            vx, vy = x + ox + i * 0.6, y + oy + j * 0.6
            c.rect(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    c.rect(MET4, x + 0.1, y + 0.1, x + w - 0.1, y + h - 0.1)


def stack(c, x, y):
    """metal1 up to metal4 at one point (away from any capm: metal3 1.34 from a capm)."""
    c.via(x, y)
    c.via2(x, y)
    c.via3(x, y)


def resistor(c, x0, y0, seg, n):
    """res_high_po, 0.35 um wide: n horizontal segments of body length seg, pitch 1.0 um, joined on li
    at alternate ends (a serpentine of n resistors in series). Each end is a 2.16 um poly head with a
    0.19 x 2.0 um licon (licon.1c) under li. RPM, PSDM and NPC cover the whole array, POLYRES the bodies.
    Returns the li centres of the first segment's left head and the last segment's free head."""
    head = 2.16
    xa, xb = x0, x0 + head + seg + head
    ys = [y0 + i * 1.0 for i in range(n)]
    for i, y in enumerate(ys):
        c.rect(POLY, xa, y, xb, y + 0.35)
        for hx in (xa, xb - head):
            c.rect(LICON, hx + 0.08, y + 0.08, hx + 0.08 + 2.0, y + 0.27)
            c.rect(LI, hx, y, hx + head, y + 0.35)
    c.rect(POLYRES, xa + head, ys[0], xb - head, ys[-1] + 0.35)
    c.rect(RPM, xa - 0.2, ys[0] - 0.2, xb + 0.2, ys[-1] + 0.55)
    c.rect(PSDM, xa - 0.2, ys[0] - 0.2, xb + 0.2, ys[-1] + 0.55)
    c.rect(NPC, xa - 0.2, ys[0] - 0.2, xb + 0.2, ys[-1] + 0.55)
    # li jumpers between heads: right ends of 0-1, 2-3, ...; left ends of 1-2, 3-4, ...
    for i in range(n - 1):
        hx = xb - head if i % 2 == 0 else xa
        c.rect(LI, hx, ys[i], hx + head, ys[i + 1] + 0.35)
    last = xb - head if (n - 1) % 2 == 1 else xa
    # the free heads: left of segment 0, and the other end of the last segment
    lx = xa + head / 2
    fx = (xa if last == xb - head else xb - head) + head / 2
    return [(lx, ys[0] + 0.175), (fx, ys[-1] + 0.175)]


# ---- Varactor ------------------------------------------------------------------------------------
def varactor(c, vx, vy):
    """pfet_01v8, VAR_NF fingers of VAR_WF / VAR_L, source and drain strips (0.5 um) on GND, gates on VT,
    in an n-well (XW) with an n-tap column on each side. Returns the XW tap points (metal1), the VT point
    (metal1) and the source/drain metal1 x."""
    nf, wf, lg, sd = VAR_NF, VAR_WF, VAR_L, 0.5
    xs = [vx + k * (sd + lg) for k in range(nf + 1)]
    c.rect(DIFF, vx, vy, xs[-1] + sd, vy + wf)
    c.rect(PSDM, vx - 0.125, vy - 0.125, xs[-1] + sd + 0.125, vy + wf + 0.125)
    gnd = []
    for x in xs:
        c.licons(x + 0.25, vy + 0.1, vy + wf - 0.1)
        c.rect(LI, x + 0.165, vy - 0.9, x + 0.335, vy + wf - 0.02)
        c.mcon(x + 0.25, vy - 0.7)
        gnd.append(x + 0.25)
    for k in range(nf):
        xg = xs[k] + sd
        c.rect(POLY, xg, vy - 0.13, xg + lg, vy + wf + 0.8)
    # poly bar over the fingers' tops, contacts 0.45 above the diffusion (licon.14)
    xg0, xg1 = xs[0] + sd, xs[nf - 1] + sd + lg
    yb = vy + wf + 0.3
    c.rect(POLY, xg0, yb, xg1, yb + 0.5)
    c.rect(NPC, xg0 - 0.1, yb - 0.1, xg1 + 0.1, yb + 0.6)
    xx = xg0 + 0.2
    while xx + 0.17 <= xg1 - 0.2:
        c.rect(LICON, xx, yb + 0.165, xx + 0.17, yb + 0.335)
        xx += 0.5
    c.rect(LI, xg0, yb + 0.08, xg1, yb + 0.42)
    c.mcon(xg1 - 0.3, yb + 0.25)
    # guard ring: an n-tap ring (XW) round the fingers, 0.4 from the p+ diffusion (difftap.3: 0.27) and
    # round the gate contacts; it is also the well's contact all round (less well resistance under the
    # gates); the n-well 0.3 beyond it (nwell.5: 0.18)
    t = 0.29
    x0, y0 = vx - 0.4 - t, vy - 0.4 - t
    x1, y1 = xs[-1] + sd + 0.4 + t, yb + 0.5 + 0.4 + t
    for (a, b, cc, d) in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        c.rect(TAP, a, b, cc, d)
    c.rect(LI, x0 + 0.06, y0, x0 + t - 0.06, y1)
    c.rect(LI, x1 - t + 0.06, y0, x1 - 0.06, y1)
    for (a, b, cc, d) in ((x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)):
        c.rect(NSDM, a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
    for xx in (x0 + t / 2, x1 - t / 2):
        c.licons(xx, y0 + 0.4, y1 - 0.4)
    taps = []
    for xx in (x0 + t / 2, x1 - t / 2):
        c.mcon(xx, vy + wf / 2)
        taps.append((xx, vy + wf / 2))
    nw = (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    c.rect(NWELL, *nw)
    return taps, (xg1 - 0.3, yb + 0.25), gnd, nw


# ---- Well clamp and substrate taps ---------------------------------------------------------------
CL_WF, CL_L = 10.0, 0.35              # well clamp: finger width and length (um), two fingers


def clamp(c, x, y):
    """Peak clamp of XW: pfet_01v8_lvt, two fingers CL_WF / CL_L, drain (n6) | gate | source (XW) | gate |
    drain (n6), gates and drains tied on li over the top, an n-tap column (n6) on the left; its own n-well
    from (x, y). Returns the n6 point (li column of the n-tap, metal1) and the XW point (metal1)."""
    yd0, yd1 = y + 1.0, y + 1.0 + CL_WF
    xt = x + 0.4                                   # n-tap 0.41 wide, 0.4 inside the well (0.18)
    c.rect(TAP, xt, yd0, xt + 0.41, yd1)
    c.rect(NSDM, xt - 0.125, yd0 - 0.125, xt + 0.535, yd1 + 0.125)
    c.licons(xt + 0.205, yd0 + 0.1, yd1 - 0.1)
    xd1 = xt + 0.41 + 0.54                         # p+ 0.54 from the n-tap (difftap.3 0.27)
    xg1 = xd1 + 0.6
    xsrc = xg1 + CL_L
    xg2 = xsrc + 0.6
    xd2 = xg2 + CL_L
    xe = xd2 + 0.6
    c.rect(DIFF, xd1, yd0, xe, yd1)
    c.rect(PSDM, xd1 - 0.125, yd0 - 0.125, xe + 0.125, yd1 + 0.125)
    c.rect(LVTN, xd1 - 0.18, yd0 - 0.18, xe + 0.18, yd1 + 0.18)
    for xx in (xd1, xsrc, xd2):
        c.licons(xx + 0.3, yd0 + 0.1, yd1 - 0.1)
    top = yd1 + 0.55
    for xg in (xg1, xg2):
        c.rect(POLY, xg, yd0 - 0.13, xg + CL_L, top)
        xc = xg + CL_L / 2
        c.rect(LICON, xc - 0.085, yd1 + 0.3, xc + 0.085, yd1 + 0.47)
        c.rect(NPC, xc - 0.185, yd1 + 0.2, xc + 0.185, yd1 + 0.57)
        c.rect(LI, xc - 0.165, yd1 + 0.22, xc + 0.165, top)
    # li: n-tap and drain columns up to the top bar (n6); the source column (XW) down below the diffusion
    c.rect(LI, xt + 0.12, yd0 + 0.02, xt + 0.29, top)
    for xx in (xd1, xd2):
        c.rect(LI, xx + 0.215, yd0 + 0.02, xx + 0.385, top)
    c.rect(LI, xt + 0.12, yd1 + 0.22, xd2 + 0.385, top)
    c.rect(LI, xsrc + 0.215, yd0 - 0.9, xsrc + 0.385, yd1 - 0.02)
    c.mcon(xsrc + 0.3, yd0 - 0.6)
    c.mcon(xt + 0.205, yd0 + 0.3)
    c.rect(NWELL, x, y, xe + 0.4, top + 0.4)
    return (xt + 0.205, yd0 + 0.3), (xsrc + 0.3, yd0 - 0.6)


def strip(c, layer, x0, y0, x1, y1):
    """A row of 0.17 um cuts (licon or mcon), 0.19 apart, centred in the strip x0..x1, y0..y1 along
    its longer side; the first cut's corner on the grid, so that every cut is 0.17 wide."""
    along = x1 - x0 >= y1 - y0
    a0, a1, b = (x0, x1, (y0 + y1) / 2) if along else (y0, y1, (x0 + x1) / 2)
    n = int((a1 - a0 - 0.17) // 0.36) + 1
    ab = snap((a0 + a1 - n * 0.36 + 0.19) / 2)
    for i in range(n):
        a = ab + i * 0.36
        if along:
            c.rect(layer, a, snap(b - 0.085), a + 0.17, snap(b - 0.085) + 0.17)
        else:
            c.rect(layer, snap(b - 0.085), a, snap(b - 0.085) + 0.17, a + 0.17)


def sides(x0, y0, x1, y1, t=0.29):
    """The sides (bottom, top, left, right) of a ring t wide whose outer edge is the box."""
    return [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]


def ptap(c, boxes):
    """p+ substrate tap (SUB) on each box, 0.29 wide as the wells' n-tap rings: psdm 0.125 beyond it
    (psd.5a), li 0.17 over it, a row of licons 0.4 clear of its ends (so of a crossing side's row)."""
    for (a, b, cc, d) in boxes:
        c.rect(TAP, a, b, cc, d)
        c.rect(PSDM, a - 0.125, b - 0.125, cc + 0.125, d + 0.125)
        c.rect(LI, a + 0.06, b + 0.06, cc - 0.06, d - 0.06)
        if cc - a >= d - b:
            strip(c, LICON, a + 0.4, b, cc - 0.4, d)
        else:
            strip(c, LICON, a, b + 0.4, cc, d - 0.4)


def m1strap(c, x0, y0, x1, y1):
    """metal1 (0.32 wide) over a tap's li, tied to it by a row of mcons 0.4 clear of its ends (so of
    a crossing side's row)."""
    if x1 - x0 >= y1 - y0:
        ym = (y0 + y1) / 2
        c.rect(MET1, x0, ym - 0.16, x1, ym + 0.16)
        strip(c, MCON, x0 + 0.4, ym - 0.085, x1 - 0.4, ym + 0.085)
    else:
        xm = (x0 + x1) / 2
        c.rect(MET1, xm - 0.16, y0, xm + 0.16, y1)
        strip(c, MCON, xm - 0.085, y0 + 0.4, xm + 0.085, y1 - 0.4)


# ---- The core cell -------------------------------------------------------------------------------
def build():
    c = Cell("core")
    # ---- Pump diodes -----------------------------------------------------------------------------
    X0, Y0 = 3.0, 3.0                      # lower-left of the first tub
    tubs = [(X0 + k * PITCH, Y0) for k in range(8)]
    anode, cathode = [], []
    for k, (x, y) in enumerate(tubs):
        xa, xk = diode(c, x, y)
        anode.append(xa)
        cathode.append(xk)
    row_x1 = tubs[-1][0] + TUB_W
    # deep n-well 1.5 beyond the holes (nwell.6: 1.03), n-well 0.5 beyond the deep n-well, holes cut out
    dn = (X0 - 1.5, Y0 - 1.5, row_x1 + 1.5, Y0 + TUB_H + 1.5)
    c.rect(DNWELL, *dn)
    ring = gdstk.rectangle((dn[0] - 0.5, dn[1] - 0.5), (dn[2] + 0.5, dn[3] + 0.5))
    holes = [gdstk.rectangle((x, y), (x + TUB_W, y + TUB_H)) for x, y in tubs]
    for p in gdstk.boolean(ring, holes, "not", layer=NWELL[0], datatype=NWELL[1]):
        c.c.add(p)
    # n-tap of the ring (deep n-well on VOUT) above the holes
    yt = Y0 + TUB_H + 0.55
    c.rect(TAP, X0, yt, row_x1, yt + 0.41)
    c.rect(NSDM, X0 - 0.125, yt - 0.125, row_x1 + 0.125, yt + 0.535)
    xs = X0 + 0.3
    while xs + 0.17 < row_x1 - 0.1:
        c.rect(LICON, xs, yt + 0.12, xs + 0.17, yt + 0.29)
        xs += 0.5
    c.rect(LI, X0, yt + 0.04, row_x1, yt + 0.37)
    ymid = Y0 + 0.6 + W_D / 2              # node bars: metal1 at the middle of the diodes
    # chain: cathode of diode k to anode of diode k+1 (node n(k+1)) on metal1
    nodes = {}
    for k in range(7):
        c.mcon(cathode[k], ymid)
        c.mcon(anode[k + 1], ymid)
        c.rect(MET1, cathode[k] - 0.16, ymid - 0.16, anode[k + 1] + 0.16, ymid + 0.16)
        nodes["n%d" % (k + 1)] = (cathode[k] + anode[k + 1]) / 2
    # GND on the first anode, VOUT on the last cathode and the ring's n-tap
    c.mcon(anode[0], ymid)
    c.rect(MET1, anode[0] - 0.16, ymid - 0.16, anode[0] + 0.16, Y0 - 2.5)
    c.mcon(cathode[7], ymid)
    c.rect(MET1, cathode[7] - 0.16, ymid - 0.16, row_x1 + 3.0, ymid + 0.16)
    xv = row_x1 - 0.4
    c.mcon(xv, yt + 0.205)
    c.rect(MET1, xv - 0.16, yt + 0.205, row_x1 + 3.0, yt + 0.525)
    c.rect(MET1, row_x1 + 2.68, ymid - 0.16, row_x1 + 3.0, yt + 0.525)
    c.label(MET1, "VOUT", row_x1 + 2.84, ymid)

    # ---- Pump MIM units --------------------------------------------------------------------------
    CW, SW = 12.0, 16.0
    SW6 = 32.0                            # n6's storage unit: 32 x 16 um, twice the others (the well clamp's
    #                                       reference: half the ripple at the 0 dBm peaks)
    yc = dn[3] + 0.5 + 9.0                # coupling row, above the routing channel
    ys = yc + CW + 6.0                    # storage row: n6's wide unit reaches over the series MIM, its plate
    #                                       1.86 from that capm (a plate is 1.34 from another capm)
    gap_c, gap_s = 2.0, 2.0               # capm to capm (a plate is 1.34 from another capm)
    cx = [X0 + i * (CW + gap_c) for i in range(4)]
    sx = [X0 + i * (SW + gap_s) for i in range(3)]
    for x in cx:
        mim(c, x, yc, CW)
    for i, x in enumerate(sx):
        mim(c, x, ys, SW6 if i == 2 else SW, SW)
    # node straps: metal2 up from the node bar to a metal1 jog, metal1 across, metal2 up to the plate's
    # lower tab (via2 0.5 below the plate's edge, 0.1 from the capm)
    plate = {"n1": (cx[0], yc), "n3": (cx[1], yc), "n5": (cx[2], yc), "n7": (cx[3], yc),
             "n2": (sx[0], ys), "n4": (sx[1], ys), "n6": (sx[2], ys)}
    order = ["n1", "n2", "n3", "n4", "n5", "n6", "n7"]
    jog0 = dn[3] + 0.5 + 0.8
    for i, n in enumerate(order):
        xn = nodes[n]
        px, py = plate[n]
        xt = px + 1.0 + 0.8 * i            # the strap's column under its plate, clear of the other
        while any(abs(xt - nodes[m]) < 0.9 for m in order if m != n):   # nodes' first metal2 columns
            xt += 0.9
        yj = jog0 + 0.9 * i
        c.via(xn, ymid)
        c.rect(MET2, xn - 0.15, ymid, xn + 0.15, yj)
        c.via(xn, yj)
        c.rect(MET1, min(xn, xt) - 0.15, yj - 0.15, max(xn, xt) + 0.15, yj + 0.15)
        c.via(xt, yj)
        ytab = py - 0.14 - 0.6
        c.rect(MET2, xt - 0.15, yj, xt + 0.15, ytab)
        c.via2(xt, ytab)
        c.rect(MET3, xt - 0.25, ytab, xt + 0.25, py)
    # storage tops (GND) and coupling tops (RFIN) on metal4
    c.rect(MET4, sx[0] + 0.1, ys + SW + 0.5, sx[2] + SW6 - 0.1, ys + SW + 2.5)
    for x in sx:
        c.rect(MET4, x + 4.0, ys + SW - 0.2, x + 6.0, ys + SW + 0.6)
    ytr = yc + CW + 0.5                   # RFIN trunk between the rows, 2 um wide
    c.rect(MET4, cx[0] + 0.1, ytr, cx[3] + CW + 20.0, ytr + 2.0)
    for x in cx:
        c.rect(MET4, x + 4.0, yc + CW - 0.2, x + 6.0, ytr + 0.1)
    c.label(MET4, "RFIN", cx[0] + 1.0, ytr + 1.0)

    # ---- GND bus (metal1, along the bottom) ------------------------------------------------------
    c.rect(MET1, anode[0] - 0.16, -1.5, anode[0] + 0.16, ymid)
    c.label(MET1, "GND", 0.0, -1.5)
    # storage tops (GND): a metal4 strap down the left edge to a via stack on the bus
    c.rect(MET4, -0.5, -1.75, 1.5, ys + SW + 2.5)
    c.rect(MET4, -0.5, ys + SW + 0.5, sx[0] + 1.0, ys + SW + 2.5)
    stack(c, 0.5, -1.5)
    # substrate taps (SUB) along the pump's n-well ring, 0.3 outside it (p+ tap to n-well 0.13): its
    # bottom and its left, under metal1; none on the top and right, which metal1 can't reach (strap
    # vias, VOUT). SUB, not GND: Magic counts every p+ area of a node into the first junction on it, so
    # taps on GND would load the varactor's source (p+ on GND in XW) as a false junction on XW
    pr = sides(dn[0] - 1.09, dn[1] - 1.09, dn[2] + 1.09, dn[3] + 1.09)
    ptap(c, [pr[0], pr[2]])
    xa0 = anode[0]                        # the first anode's GND column crosses the bottom side: metal1
    m1strap(c, pr[0][0], pr[0][1], xa0 - 0.36, pr[0][3])    # 0.2 clear of it (met1.2 0.14)
    m1strap(c, xa0 + 0.36, pr[0][1], pr[0][2], pr[0][3])
    m1strap(c, *pr[2])
    c.label(MET1, "SUB", (pr[2][0] + pr[2][2]) / 2, (pr[2][1] + pr[2][3]) / 2)

    # ---- Varactor well bias resistor (XW to n4) and the well's peak clamp ------------------------
    xr0, yr0, seg, nseg = 41.0, 3.0, 20.0, 2
    ends = resistor(c, xr0, yr0, seg, nseg)
    # clamp right of the resistor: its n-well 1.5 from the resistor's implants, 2 from the varactor's well
    # (nwell.2a 1.27)
    cl_n6, cl_xw = clamp(c, 77.0, 1.5)
    # first end to n4: metal1 down and along under the pump's ring (below the n6 line), metal2 up to the n4
    # node bar (its strap's via)
    xl, yl = ends[0]
    c.mcon(xl, yl)
    xn4, xn6 = nodes["n4"], nodes["n6"]
    yb4 = -0.45
    c.rect(MET1, xl - 0.16, yb4 - 0.15, xl + 0.16, yl)
    c.rect(MET1, xn4 - 0.2, yb4 - 0.15, xl + 0.16, yb4 + 0.15)
    c.via(xn4, yb4)
    c.rect(MET2, xn4 - 0.15, yb4, xn4 + 0.15, ymid)
    # n6 to the clamp's n-tap: metal2 under the pump's ring
    c.rect(MET2, xn6 - 0.15, 0.0, cl_n6[0] + 0.15, 0.3)
    c.rect(MET2, xn6 - 0.15, 0.0, xn6 + 0.15, ymid)
    c.via(cl_n6[0], 0.15)
    c.rect(MET1, cl_n6[0] - 0.16, 0.15, cl_n6[0] + 0.16, cl_n6[1])

    # ---- Varactor: pfet_01v8, VAR_NF fingers VAR_WF / VAR_L, in its n-well XW --------------------
    vx, vy = 84.0, 4.0
    xw_pts, vt_pt, gnd_pts, nw = varactor(c, vx, vy)
    # guard ring: p+ substrate tap on SUB round the varactor's well (XW), 0.31 outside it, under metal1
    # all round but where VT leaves and where the source and drain columns (GND) cross its bottom on
    # their way to the bus (metal1 0.2 clear of each)
    g = (nw[0] - 0.6, nw[1] - 0.6, nw[2] + 0.6, nw[3] + 0.6)
    gr = sides(*g)
    ptap(c, gr)
    cuts = [g[0]] + [v for x in gnd_pts for v in (x - 0.36, x + 0.36)] + [g[2]]
    for a, b in zip(cuts[::2], cuts[1::2]):
        m1strap(c, a, gr[0][1], b, gr[0][3])
    for side in gr[1:3]:
        m1strap(c, *side)
    m1strap(c, gr[3][0], gr[3][1], gr[3][2], vt_pt[1] - 0.5)
    m1strap(c, gr[3][0], vt_pt[1] + 0.5, gr[3][2], gr[3][3])
    for x in gnd_pts:
        c.rect(MET1, x - 0.16, -1.5, x + 0.16, vy)
    # SUB from the pump's taps to this ring: metal2 down from the pump's bottom side under n2, along over
    # the GND bus (clear of n4's and n6's lines, which it would load), up to the ring's left side
    xsub, ysub = nodes["n2"], -1.75
    xgl = (gr[2][0] + gr[2][2]) / 2
    c.via(xsub, (pr[0][1] + pr[0][3]) / 2)
    c.rect(MET2, xsub - 0.15, ysub - 0.15, xsub + 0.15, (pr[0][1] + pr[0][3]) / 2)
    c.rect(MET2, xsub - 0.15, ysub - 0.15, xgl + 0.15, ysub + 0.15)
    c.rect(MET2, xgl - 0.15, ysub - 0.15, xgl + 0.15, g[1] + 0.9)
    c.via(xgl, g[1] + 0.9)
    # XW: the n-taps, the resistor's right end and the series MIM's bottom plate, on metal2
    xr, yr = ends[1]
    c.mcon(xr, yr)
    c.via(xr, yr)
    yx = max(g[3] + 1.0, yr + 0.8)
    for (x, y) in xw_pts:
        c.via(x, y)
        c.rect(MET2, x - 0.15, y, x + 0.15, yx + 0.3)
    c.rect(MET2, xr - 0.15, yr - 0.15, xw_pts[0][0] + 0.15, yr + 0.15)
    # the clamp's source (XW) up to that line on metal2
    c.via(*cl_xw)
    c.rect(MET2, cl_xw[0] - 0.15, cl_xw[1], cl_xw[0] + 0.15, yr)
    c.rect(MET2, xw_pts[0][0] - 0.15, min(yr, xw_pts[0][1]) - 0.15, xw_pts[0][0] + 0.15, yx + 0.3)
    # series MIM (RFIN top, XW bottom) at the end of the RFIN trunk
    xsm = cx[3] + CW + 4.0
    mim(c, xsm, yc, SER_W)
    ytab = yc - 0.14 - 0.6
    c.via2(xsm + 1.0, ytab)
    c.rect(MET3, xsm + 0.75, ytab, xsm + 1.25, yc)
    c.rect(MET2, xsm + 0.85, yx, xsm + 1.15, ytab)
    c.rect(MET2, min(xw_pts[0][0], xsm + 0.85) - 0.15, yx, max(xw_pts[1][0], xsm + 1.15) + 0.15, yx + 0.3)
    # VT bypass MIM (VT top, GND bottom), 40 x 40 um, right of the varactor
    xb, yb = g[2] + 6.0, 0.0
    mim(c, xb, yb, 40.0)
    c.label(MET4, "VT", xb + 20.0, yb + 20.0)
    c.via2(xb + 1.0, yb - 0.74)
    c.rect(MET3, xb + 0.75, yb - 0.74, xb + 1.25, yb)
    c.via(xb + 1.0, -1.5)
    c.rect(MET2, xb + 0.85, -1.5, xb + 1.15, yb - 0.74)
    # gates (VT) up to the top plate: metal1 -> metal4 stack beside the varactor, metal4 to the plate
    gx, gy = vt_pt
    xs_ = g[2] + 2.5
    c.rect(MET1, gx - 0.16, gy - 0.16, xs_, gy + 0.16)
    stack(c, xs_, gy)
    c.rect(MET4, xs_ - 0.25, gy - 0.25, xb + 0.5, gy + 0.25)
    # the GND bus itself, from the left edge to the bypass MIM's tab
    c.rect(MET1, -1.0, -2.0, xb + 1.5, -1.0)
    return c, dict(row_x1=row_x1, nodes=nodes, ymid=ymid, ys=ys, sx=sx, SW=SW, yc=yc, cx=cx, CW=CW,
                   ytr=ytr, dn=dn, X0=X0, Y0=Y0)


# ---- Main ----------------------------------------------------------------------------------------
def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/core.gds"
    c, _ = build()
    lib = gdstk.Library("boarec_core", unit=1e-6, precision=5e-9)
    lib.add(c.c)
    lib.write_gds(out)


if __name__ == "__main__":
    main()
