# ==================================================================================================
# boarec_model.py -- Boarec's behavioural model: match, pump, loop, rail
# ==================================================================================================
"""The Boarec model: the rail, efficiency, ripple and start-up against input power, from block tables.

The circuit, as equations (architecture, "Model"):

    source      V_s = sqrt(8 R_s P_av)                    50 Ohm port of available power P_av
    inductor    Z_L = j w L + w L / Q                     off-chip series inductor, Q 10
    RFIN        Y(V_a, V, VT) = j w C_pad + Y_core(V_a, V, VT)
    amplitude   V_a = | V_s Z_sh / (R_s + Z_L + Z_sh) |,  Z_sh = 1 / Y      (solved self-consistently)
    pump        I_pump(V_a, V, VT)                        (core table: forced sine at RFIN, rail forced)
    rail        C dV/dt = I_pump - V / R_L - I_ctrl(V)    (I_ctrl: the control path and clamp, static)
    loop        dVT/dt  = SR tanh(k (V - V_hold(VT)) / V_in) - SR_dis [k (V_set - V) > V_drop]
                          (the Miller amplifier's input pair: its tail over the Miller C at full drive,
                          SR from a rail step; V_hold(VT) the rail at which the control path holds VT
                          statically, so k (V - V_hold) is the pair's input, and V_set = V_hold(0); the
                          power-drop discharge pulls VT down at SR_dis once VFB is V_drop under VREF)
    equilibrium V where I_pump = V / R_L + I_ctrl(V) with VT = VT_dc(V): the lowest falling crossing,
                the rail that a store charging from empty stops at.

Y_core and I_pump come from the drawn core driven at RFIN by a sine through a small real resistance,
with the rail and VT forced: a grid of amplitude and rail at VT = 0, and a grid of amplitude and VT at
the setpoint rail, whose change from VT = 0 is added at any rail (VT leaves 0 only in regulation, where
the rail sits at the setpoint). V_a is the amplitude of RFIN's fundamental; the pump's harmonics are not
modelled. Tables are read strictly: a missing, short or garbled table is an error, never a default.
"""
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

# ---- Constants of the specification -------------------------------------------------------------
F_RF   = 2.4e9        # carrier (Hz)
R_S    = 50.0         # port resistance (Ohm)
L_SER  = 20e-9        # off-chip series inductor (H), benches/rfport.inc
Q_IND  = 10.0         # its quality factor
C_PAD  = 50e-15       # bond pad estimate (F), benches/rfport.inc
R_LOAD = 100e3        # the user's load (Ohm)
C_STORE = 10e-12      # the on-chip store (F)
K_FB   = 12.0 / 32.0  # the divider's feedback ratio (ip/divider.spice): rail to amplifier input
V_IN   = 0.07         # the input pair's full-drive input, 2 n U_T (weak inversion, n 1.35): a model
                      # constant, not fitted
V_DROP = 0.05         # VFB under VREF at which the power-drop discharge trips (the row vt_drop_trip
                      # holds it to 20 to 80 mV): a model constant, not fitted
VT_FLOOR = 1e-3       # VT under this is the amplifier at its low rail: V_hold is that of VT_FLOOR
I_TRIP = 100e-6       # control current over this is the clamp's shunt tripped (the control path draws
                      # under 5 uA otherwise)


class ModelError(ValueError):
    """The model cannot give the figure asked for (a bad table, or no solution in the table's range)."""


# ---- Tables ---------------------------------------------------------------------------------------
def read_table(path, columns):
    """Rows of a whitespace table whose first line is '# ' and the column names, in this order.

    Every later line holds exactly len(columns) finite numbers; anything else is an error."""
    try:
        fh = open(path)
    except OSError as e:
        raise ModelError("cannot read table %s: %s" % (path, e))
    with fh:
        lines = [l for l in fh.read().splitlines() if l.strip()]
    if not lines:
        raise ModelError("table %s is empty" % path)
    head = lines[0].split()
    if head[:1] != ["#"] or head[1:] != list(columns):
        raise ModelError("table %s: header %r, expected '# %s'" % (path, lines[0], " ".join(columns)))
    rows = []
    for n, line in enumerate(lines[1:], 2):
        s = line.split()
        if len(s) != len(columns):
            raise ModelError("table %s line %d: %d fields, expected %d" % (path, n, len(s), len(columns)))
        try:
            row = [float(x) for x in s]
        except ValueError:
            raise ModelError("table %s line %d: not a number: %r" % (path, n, line))
        if not all(math.isfinite(x) for x in row):
            raise ModelError("table %s line %d: a value is not finite" % (path, n))
        rows.append(row)
    if not rows:
        raise ModelError("table %s holds no rows" % path)
    return np.array(rows)


def _grid(rows, ia, ib, values):
    """A full rectangular grid over columns ia, ib of rows: (axis a, axis b, [arrays of values])."""
    a = np.unique(rows[:, ia])
    b = np.unique(rows[:, ib])
    if a.size < 2 or b.size < 2:
        raise ModelError("a grid needs at least two values on each axis")
    out = [np.full((a.size, b.size), np.nan) for _ in values]
    for r in rows:
        i = int(np.searchsorted(a, r[ia]))
        j = int(np.searchsorted(b, r[ib]))
        for arr, col in zip(out, values):
            if not math.isnan(arr[i, j]):
                raise ModelError("grid point (%g, %g) given twice" % (r[ia], r[ib]))
            arr[i, j] = r[col]
    if any(np.isnan(arr).any() for arr in out):
        raise ModelError("the grid is not complete: %d x %d points expected, %d given"
                         % (a.size, b.size, len(rows)))
    return a, b, out


class Bilinear:
    """z(x, y) linear between the points of a rectangular grid; x may be an array (y a scalar)."""

    def __init__(self, x, y, z):
        self.x, self.y, self.z = np.asarray(x, float), np.asarray(y, float), np.asarray(z)

    def __call__(self, x, y):
        xs, ys = self.x, self.y
        j = min(max(int(np.searchsorted(ys, y, side="right")) - 1, 0), ys.size - 2)
        u = (y - ys[j]) / (ys[j + 1] - ys[j])
        col = self.z[:, j] * (1.0 - u) + self.z[:, j + 1] * u
        return np.interp(x, xs, col.real) + (1j * np.interp(x, xs, col.imag) if np.iscomplexobj(col) else 0.0)


CORE_COLUMNS = ("va_v", "rail_v", "vt_v", "iout_a", "y_re_s", "y_im_s")
CONTROL_COLUMNS = ("rail_v", "vt_v", "ictrl_a")


class CoreTable:
    """The drawn core behind a forced sine: I_pump and Y_core against amplitude, rail and VT.

    Rows at VT = 0 form a full grid of amplitude and rail; rows at VT > 0 a full grid of amplitude and
    VT at one rail (the setpoint's), which must be on the first grid too."""

    def __init__(self, rows):
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != len(CORE_COLUMNS):
            raise ModelError("core table: %d columns expected" % len(CORE_COLUMNS))
        base = rows[rows[:, 2] == 0.0]
        tuned = rows[rows[:, 2] != 0.0]
        if len(base) == 0 or len(tuned) == 0:
            raise ModelError("core table: rows at VT = 0 and at VT > 0 are both needed")
        if np.any(rows[:, 0] <= 0) or np.any(rows[:, 1] < 0) or np.any(rows[:, 2] < 0):
            raise ModelError("core table: amplitudes must be positive, rails and VT not negative")
        rails = np.unique(tuned[:, 1])
        if rails.size != 1:
            raise ModelError("core table: the VT grid must lie at one rail, found %s" % rails)
        self.v_reg = float(rails[0])
        self.va, self.rail, (i0, g0, b0) = _grid(base, 0, 1, (3, 4, 5))
        if not np.any(np.isclose(self.rail, self.v_reg)):
            raise ModelError("core table: the VT grid's rail %.3f V is not on the VT = 0 grid" % self.v_reg)
        va_t, self.vt, (it, gt, bt) = _grid(tuned, 0, 2, (3, 4, 5))
        if va_t.size != self.va.size or not np.allclose(va_t, self.va):
            raise ModelError("core table: the two grids need the same amplitudes")
        k = int(np.argmin(np.abs(self.rail - self.v_reg)))
        # VT = 0 is the first column of the tuned grid: its change from VT = 0 is added at any rail
        self.vt = np.concatenate(([0.0], self.vt))
        d = [np.column_stack((np.zeros(self.va.size), x - ref[:, k:k + 1]))
             for x, ref in ((it, i0), (gt, g0), (bt, b0))]
        self._i0 = Bilinear(self.va, self.rail, i0)
        self._y0 = Bilinear(self.va, self.rail, g0 + 1j * b0)
        self._di = Bilinear(self.va, self.vt, d[0])
        self._dy = Bilinear(self.va, self.vt, d[1] + 1j * d[2])

    @classmethod
    def read(cls, path):
        return cls(read_table(path, CORE_COLUMNS))

    def _check(self, va, v, vt):
        va = np.asarray(va)
        if np.any(va < self.va[0]) or np.any(va > self.va[-1]):
            raise ModelError("amplitude %.3f V outside the core table (%.3f to %.3f V)"
                             % (va.max() if np.any(va > self.va[-1]) else va.min(), self.va[0], self.va[-1]))
        if not (self.rail[0] <= v <= self.rail[-1]):
            raise ModelError("rail %.3f V outside the core table" % v)
        if not (0.0 <= vt <= self.vt[-1]):
            raise ModelError("VT %.3f V outside the core table" % vt)

    def current(self, va, v, vt):
        """Pump output current into the rail (A); va may be an array."""
        self._check(va, v, vt)
        return self._i0(va, v) + self._di(va, vt)

    def admittance(self, va, v, vt):
        """Admittance of the core at RFIN at the carrier (S); va may be an array."""
        self._check(va, v, vt)
        return self._y0(va, v) + self._dy(va, vt)


class ControlTable:
    """The control path with the rail forced: static VT and current (clamp included) against the rail."""

    def __init__(self, rows):
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != len(CONTROL_COLUMNS) or len(rows) < 2:
            raise ModelError("control table: at least two rows of %d columns" % len(CONTROL_COLUMNS))
        order = np.argsort(rows[:, 0], kind="stable")
        rows = rows[order]
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise ModelError("control table: rails must be distinct")
        self.rail, self.vt = rows[:, 0], rows[:, 1]
        # The clamp's latched shunt is bistable: a DC sweep of a rail forced through a small resistance
        # toggles it between its branches above its trip. The model takes the branch it trips onto: from
        # the first rail where the current passes I_TRIP, the running maximum of the current.
        ictrl = rows[:, 2].copy()
        over = np.nonzero(ictrl > I_TRIP)[0]
        if over.size:
            k = int(over[0])
            ictrl[k:] = np.maximum.accumulate(ictrl[k:])
        self.ictrl = ictrl

    @classmethod
    def read(cls, path):
        return cls(read_table(path, CONTROL_COLUMNS))

    def _check(self, v):
        if not (self.rail[0] <= v <= self.rail[-1]):
            raise ModelError("rail %.4f V outside the control table (%.3f to %.3f V)"
                             % (v, self.rail[0], self.rail[-1]))

    def vt_dc(self, v):
        self._check(v)
        return float(np.interp(v, self.rail, self.vt))

    def current(self, v):
        self._check(v)
        return float(np.interp(v, self.rail, self.ictrl))

    def rail_for_vt(self, vt):
        """V_hold: the highest rail at which the static VT is still at most vt from there up (the
        reverse running minimum of VT, inverted); VT under VT_FLOOR counts as VT_FLOOR, and over VT's
        highest value it is the table's top."""
        x = max(vt, VT_FLOOR)
        r = np.minimum.accumulate(self.vt[::-1])[::-1]
        i = int(np.searchsorted(r, x, side="right")) - 1
        if i < 0:
            return float(self.rail[0])
        if i >= self.rail.size - 1:
            return float(self.rail[-1])
        v0, v1, t0, t1 = self.rail[i], self.rail[i + 1], r[i], r[i + 1]
        return float(v0 + (x - t0) * (v1 - v0) / (t1 - t0)) if t1 > t0 else float(v0)


# ---- Source and match ----------------------------------------------------------------------------
def source_amplitude(p_dbm, r_s=R_S):
    """Open-circuit peak amplitude of a source of available power p_dbm: P_av = V_s^2 / (8 R_s)."""
    return math.sqrt(8.0 * r_s * 1e-3 * 10.0 ** (p_dbm / 10.0))


class Match:
    """The port, the series inductor with its loss, and the pad: the network in front of the core."""

    def __init__(self, l_ser=L_SER, q=Q_IND, c_pad=C_PAD, r_s=R_S, f=F_RF):
        self.w = 2.0 * math.pi * f
        self.r_s = r_s
        self.c_pad = c_pad
        # a lossless inductor is q = inf
        self.z_series = r_s + 1j * self.w * l_ser + (self.w * l_ser / q if math.isfinite(q) else 0.0)

    def rfin(self, vs, y_core):
        """Complex RFIN amplitude for a source of open-circuit amplitude vs and a core admittance."""
        y = 1j * self.w * self.c_pad + y_core
        return vs / (1.0 + self.z_series * y)


# ---- The harvester ------------------------------------------------------------------------------
class Harvester:
    """The whole front end: match, core, control path and store, as the equations above."""

    def __init__(self, core, control, match=None, r_load=R_LOAD, c_store=C_STORE,
                 slew=None, discharge=None, k_fb=K_FB, v_in=V_IN, v_drop=V_DROP, f=F_RF):
        self.core, self.control = core, control
        self.match = match or Match(f=f)
        self.r_load, self.c_store, self.f = r_load, c_store, f
        self.slew, self.discharge = slew, discharge
        self.k_fb, self.v_in, self.v_drop = k_fb, v_in, v_drop
        self.v_hi = min(core.rail[-1], control.rail[-1])

    def amplitude(self, p_dbm, v, vt, n_scan=60):
        """RFIN amplitude V_a that satisfies V_a = |V_s Z_sh(V_a) / (R_s + Z_L + Z_sh(V_a))|: the lowest
        root, found by scanning the core table's amplitudes and refining by brentq."""
        vs = source_amplitude(p_dbm)
        lo, hi = self.core.va[0], self.core.va[-1]

        def h(va):
            return va - np.abs(self.match.rfin(vs, self.core.admittance(va, v, vt)))

        grid = np.linspace(lo, hi, n_scan)
        hg = h(grid)
        if hg[0] >= 0:
            raise ModelError("RFIN amplitude at %.1f dBm lies under the core table's lowest (%.3f V)"
                             % (p_dbm, lo))
        up = np.nonzero((hg[:-1] < 0) & (hg[1:] >= 0))[0]
        if up.size == 0:
            raise ModelError("RFIN amplitude at %.1f dBm lies over the core table's highest (%.3f V)"
                             % (p_dbm, hi))
        k = int(up[0])
        return brentq(lambda x: float(h(x)), grid[k], grid[k + 1], xtol=1e-6)

    def pump_current(self, p_dbm, v, vt):
        return float(self.core.current(self.amplitude(p_dbm, v, vt), v, vt))

    def net_current(self, p_dbm, v, vt=None):
        """I_pump - V / R_L - I_ctrl at rail v; VT the control path's static value unless given."""
        if vt is None:
            vt = self.control.vt_dc(v)
        return self.pump_current(p_dbm, v, vt) - v / self.r_load - self.control.current(v)

    def equilibrium(self, p_dbm, dv=0.005):
        """The lowest rail where the net current falls through zero (V): scanned in dv steps from 0,
        then brentq in the first falling bracket. None of the rails in the tables: an error."""
        v0 = max(self.core.rail[0], self.control.rail[0])
        f0 = self.net_current(p_dbm, v0)
        if f0 <= 0:
            return v0 if f0 == 0 else self._below_table(p_dbm, v0, f0)
        grid = np.arange(v0, self.v_hi + 1e-12, dv)
        prev_v, prev_f = v0, f0
        for v in grid[1:]:
            fv = self.net_current(p_dbm, v)
            if prev_f > 0 >= fv:
                return brentq(lambda x: self.net_current(p_dbm, x), prev_v, v, xtol=1e-5)
            prev_v, prev_f = v, fv
        raise ModelError("at %.1f dBm the net current is positive up to %.3f V, the tables' top"
                         % (p_dbm, self.v_hi))

    def _below_table(self, p_dbm, v0, f0):
        raise ModelError("at %.1f dBm the net current is already negative at the tables' lowest rail "
                         "%.4f V (%.3g A)" % (p_dbm, v0, f0))

    def operating_point(self, p_dbm):
        """Rail, VT, RFIN amplitude, pump current, efficiency (%) and ripple (V) at p_dbm."""
        v = self.equilibrium(p_dbm)
        vt = self.control.vt_dc(v)
        va = self.amplitude(p_dbm, v, vt)
        i_load = v / self.r_load + self.control.current(v)
        p_av = 1e-3 * 10.0 ** (p_dbm / 10.0)
        return dict(rail=v, vt=vt, va=va, ipump=float(self.core.current(va, v, vt)),
                    eff_pct=100.0 * v * v / self.r_load / p_av,
                    ripple=self.ripple(i_load))

    def ripple(self, i_load):
        """Peak-to-peak rail ripple (V): the pump's last diode refills the store once a period, and the
        load and control current drain it in between: dV = I / (f C)."""
        return i_load / (self.f * self.c_store)

    def power_for_rail(self, v_target, p_lo, p_hi, tol=0.01):
        """Lowest input power (dBm) in [p_lo, p_hi] at which the equilibrium rail reaches v_target:
        bisection on the rail's rise with power (the rail must be under v_target at p_lo and at or over
        it at p_hi)."""
        r_lo = self.equilibrium(p_lo)
        r_hi = self.equilibrium(p_hi)
        if r_lo >= v_target:
            raise ModelError("the rail is already %.3f V at %.1f dBm" % (r_lo, p_lo))
        if r_hi < v_target:
            raise ModelError("the rail is only %.3f V at %.1f dBm" % (r_hi, p_hi))
        while p_hi - p_lo > tol:
            p = 0.5 * (p_lo + p_hi)
            if self.equilibrium(p) >= v_target:
                p_hi = p
            else:
                p_lo = p
        return p_hi

    def vt_drive(self, v, vt):
        """tanh of the amplifier's input over its full-drive input: -1 to 1."""
        return math.tanh(self.k_fb * (v - self.control.rail_for_vt(vt)) / self.v_in)

    def vt_rate(self, v, vt):
        """dVT/dt (V/s) at rail v and VT vt: the amplifier's slew, and the power-drop discharge once the
        rail has fallen V_drop / k under the setpoint."""
        rate = self.slew * self.vt_drive(v, vt)
        if vt > 0 and self.k_fb * (self.control.rail_for_vt(0.0) - v) > self.v_drop:
            rate -= self.discharge
        return rate

    def startup(self, p_dbm, t_end, v0=0.0, vt0=0.0, max_step=None):
        """Rail and VT from (v0, vt0) over t_end at p_dbm: (t, V, VT) arrays.

        C dV/dt = I_pump - V/R_L - I_ctrl(V);  dVT/dt as vt_rate. The clamp's
        static current makes the rail's equation stiff (milliamperes within millivolts): LSODA, which
        switches to an implicit method there, with tight tolerances (BDF and LSODA at 1e-6 agreed on the
        0 dBm start at ff_hot; at 1e-4 they did not)."""
        if self.slew is None or self.discharge is None:
            raise ModelError("start-up needs the loop's slew and discharge rates")
        v_lo = max(self.core.rail[0], self.control.rail[0])
        vt_hi = self.core.vt[-1]

        def rhs(t, y):
            v = min(max(y[0], v_lo), self.v_hi)
            vt = min(max(y[1], 0.0), vt_hi)
            dv = self.net_current(p_dbm, v, vt) / self.c_store
            dvt = self.vt_rate(v, vt)
            if (vt <= 0.0 and dvt < 0) or (vt >= vt_hi and dvt > 0):
                dvt = 0.0
            return [dv, dvt]

        sol = solve_ivp(rhs, (0.0, t_end), [v0, vt0], method="LSODA", first_step=1e-10,
                        max_step=max_step or 0.2e-6, rtol=1e-6, atol=[1e-7, 1e-7])
        if not sol.success:
            raise ModelError("start-up at %.1f dBm: %s" % (p_dbm, sol.message))
        if np.any(sol.y[0] > self.v_hi + 1e-3) or np.any(sol.y[0] < v_lo - 1e-3):
            raise ModelError("start-up at %.1f dBm left the tables' rails (%.3f to %.3f V)"
                             % (p_dbm, sol.y[0].min(), sol.y[0].max()))
        return sol.t, sol.y[0], sol.y[1]


def time_to(t, y, level):
    """First time at which y reaches level (linear between samples), or None if it never does."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(y >= level)[0]
    if above.size == 0:
        return None
    k = int(above[0])
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


def extremes(values):
    """(lowest, highest) of a sequence of (key, value) pairs, with their keys: ((k, lo), (k, hi))."""
    items = list(values)
    if not items:
        raise ModelError("no values to take extremes of")
    lo = min(items, key=lambda kv: kv[1])
    hi = max(items, key=lambda kv: kv[1])
    return lo, hi
