# ==================================================================================================
# measure.py -- measurement code: averages, equilibrium, efficiency, margins
# ==================================================================================================
"""Measurement code of the Boarec benches: cycle averages, equilibrium search and interpolation,
efficiency, phase margin.

Every function refuses input that it cannot measure (too short, not monotonic, not finite, no sign
change, no crossover) by raising MeasureError: a figure that cannot be measured is never printed.
"""
import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def dbm_to_watt(p_dbm):
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def source_amplitude(p_dbm, r_source=50.0):
    """Open-circuit peak amplitude of a source of resistance r_source with available power p_dbm:
    P_av = Vs^2 / (8 Rs)."""
    return math.sqrt(8.0 * r_source * dbm_to_watt(p_dbm))


def efficiency_pct(v_rail, r_load, p_dbm):
    """DC power into the load over the available RF power, in percent."""
    if not (math.isfinite(v_rail) and r_load > 0):
        raise MeasureError("efficiency needs a finite rail and a positive load")
    return 100.0 * v_rail ** 2 / r_load / dbm_to_watt(p_dbm)


def _check_series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value need the same length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly rising")
    return t, y


def window_average(t, y, t0, t1):
    """Exact average of the piecewise-linear y(t) over [t0, t1] (trapezoids, ends interpolated)."""
    t, y = _check_series(t, y)
    if not (t0 < t1):
        raise MeasureError("empty averaging window")
    if t0 < t[0] - 1e-18 or t1 > t[-1] + 1e-18:
        raise MeasureError("averaging window [%g, %g] lies outside the data [%g, %g]" % (t0, t1, t[0], t[-1]))
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def cycle_average(t, y, period, cycles):
    """Average of y over the last `cycles` whole periods that end at the last sample."""
    if not (period > 0 and cycles >= 1):
        raise MeasureError("period and cycle count must be positive")
    t, y = _check_series(t, y)
    t1 = t[-1]
    t0 = t1 - cycles * period
    if t0 < t[0] - 1e-18:
        raise MeasureError("the run holds %.1f periods, fewer than the %d asked for"
                           % ((t1 - t[0]) / period, cycles))
    return window_average(t, y, t0, t1)


def interpolate_root(points):
    """Zero crossing of f(v), falling through zero as v rises, from sampled (v, f) points.

    Takes the closest pair of neighbouring samples (in v) whose f changes sign from positive to
    not positive, and interpolates linearly between them. Raises MeasureError if no such pair exists.
    """
    pts = sorted((float(v), float(f)) for v, f in points)
    if len(pts) < 2:
        raise MeasureError("need at least two points to place a crossing")
    for v, f in pts:
        if not (math.isfinite(v) and math.isfinite(f)):
            raise MeasureError("a point is not finite")
    best = None
    for (va, fa), (vb, fb) in zip(pts, pts[1:]):
        if fa > 0 >= fb:
            if best is None or vb - va < best[1][0] - best[0][0]:
                best = ((va, fa), (vb, fb))
    if best is None:
        raise MeasureError("no falling sign change among the points")
    (va, fa), (vb, fb) = best
    return va + fa * (vb - va) / (fa - fb)


def bracket_falling(points):
    """The neighbouring pair (in v) around the lowest falling sign change, or None."""
    pts = sorted(points)
    for (va, fa), (vb, fb) in zip(pts, pts[1:]):
        if fa > 0 >= fb:
            return (va, fa), (vb, fb)
    return None


def _next_in_bracket(a, b, run, last, shrank):
    """Next abscissa inside the bracket (a, fa), (b, fb) of opposite signs: regula falsi (Illinois: the
    end kept twice running has its weight halved), pulled at least a tenth of the width off either end;
    the midpoint instead when the ends' |f| differ by more than ten times (a clamp's milliamperes
    against a few microamperes: regula falsi would crawl from the small end) or when the last step
    failed to halve the bracket (so the width at least halves every second step)."""
    (xa, fa), (xb, fb) = a, b
    w = xb - xa
    r = abs(fa) / max(abs(fb), 1e-30)
    if not shrank or not (0.1 <= r <= 10.0):
        return xa + 0.5 * w
    ga, gb = fa, fb
    if run >= 2:
        if last == "a":
            gb = fb / 2.0
        else:
            ga = fa / 2.0
    x = xa + ga * w / (ga - gb)
    return min(max(x, xa + 0.1 * w), xb - 0.1 * w)


def equilibrium(evaluate, points, upward, downward=(), max_new=6, vtol=0.010, ftol=0.2e-6):
    """Rail where the net current f(v) = pump current - load - control falls through zero.

    points: (v, f) already measured (the margin grid). While no falling sign change is seen, the
    bench brackets the crossing itself: downward (rails tried in order below the lowest point) while
    f at the lowest rail is negative, for the equilibrium is the lowest falling crossing, the one a
    store charging from empty stops at; upward (rails tried in order above the highest point) while
    every f is positive. Then a safeguarded regula falsi inside the bracket. Converged means: the bracket is at
    most vtol wide (the rail is then interpolated inside it), or an end of it carries |f| < ftol (that
    rail is returned); with no bracket, the last rail allowed on the side searched is returned only if
    its own |f| is under ftol (in balance within the tolerance: a pump that gives almost nothing). At most max_new new evaluations in all. Returns (v_eq, points, how), how being
    'bracket' or 'residual'. Raises MeasureError when it cannot converge (no falling crossing among the
    rails allowed, or the budget spent): a bound or a wide bracket is never a rail.
    """
    pts = [(float(v), float(f)) for v, f in points]
    if not pts:
        raise MeasureError("no rail measured to start the search from")
    for v, f in pts:
        if not (math.isfinite(v) and math.isfinite(f)):
            raise MeasureError("a point is not finite")
    used = [0]

    def new(v):
        if used[0] >= max_new:
            raise MeasureError("equilibrium not converged: the budget of %d new rails is spent (%s)"
                               % (max_new, _describe(pts)))
        f = float(evaluate(v))
        if not math.isfinite(f):
            raise MeasureError("net current at %.4f V is not finite" % v)
        pts.append((v, f))
        used[0] += 1

    while bracket_falling(pts) is None:
        if min(pts)[1] <= 0:
            # negative at the lowest rail: the rail that a store charging from empty stops at lies lower
            # (above it the net current is negative everywhere, or only rises through zero)
            cand = [u for u in downward if u < min(pts)[0] - 1e-9]
            if not cand:
                if abs(min(pts)[1]) < ftol:
                    # the lowest rail allowed is itself in balance within ftol (a pump that gives
                    # almost nothing): an equilibrium within the tolerance, not a bound
                    return min(pts)[0], pts, "residual"
                raise MeasureError("the net current is negative at the lowest rail allowed (%s): the "
                                   "equilibrium lies below it" % _describe(pts))
            new(cand[0])
        else:
            # positive at the lowest rail and no falling change: positive at every rail tried
            cand = [u for u in upward if u > max(pts)[0] + 1e-9]
            if not cand:
                if abs(max(pts)[1]) < ftol:
                    return max(pts)[0], pts, "residual"
                raise MeasureError("the net current is positive at every rail tried (%s): the "
                                   "equilibrium lies above the highest rail allowed" % _describe(pts))
            new(cand[0])
    last, run, width_before = None, 0, None
    shrank = True
    while True:
        (va, fa), (vb, fb) = bracket_falling(pts)
        if vb - va <= vtol + 1e-12:
            return va + fa * (vb - va) / (fa - fb), pts, "bracket"
        if min(abs(fa), abs(fb)) < ftol:
            return (va if abs(fa) < abs(fb) else vb), pts, "residual"
        if width_before is not None:
            shrank = (vb - va) <= 0.5 * width_before * (1 + 1e-9)
        # within four tolerances of the end, two halvings are sure to close it: bisect
        x = _next_in_bracket((va, fa), (vb, fb), run, last, shrank and (vb - va) > 4 * vtol)
        width_before = vb - va
        new(x)
        side = "a" if pts[-1][1] > 0 else "b"
        run = run + 1 if side == last else 1
        last = side


def _describe(pts):
    return ", ".join("%.4f V: %+.3f uA" % (v, 1e6 * f) for v, f in sorted(pts))


def find_root(fn, x0, x1, ftol, lo, hi, max_eval=8, step_max=None, slope=None):
    """Root of fn (rising or falling) near x0 and x1, inside [lo, hi], to |fn| < ftol.

    Evaluates fn at x0 and x1 (x0 != x1; with a slope estimate, x1 is instead a Newton step from x0 on
    that slope, at least 5 mV and at most step_max away); while no two points differ in sign, steps from
    the point nearest zero by one and a half times the secant's estimate (at most step_max), never past
    lo or hi. Then a safeguarded regula falsi inside the bracket. Returns (x, f, points) where x is an
    evaluated abscissa with |f| < ftol: a residual, never an interpolation. Raises MeasureError when it
    cannot bracket inside [lo, hi], when the budget of max_eval evaluations is spent, or when the
    bracket has shrunk to nothing with |f| still above ftol (a jump, not a root).
    """
    if not (lo < hi and lo <= x0 <= hi and lo <= x1 <= hi and x0 != x1 and ftol > 0):
        raise MeasureError("root search: bad start (%g, %g) or range [%g, %g]" % (x0, x1, lo, hi))
    pts = []

    def ev(x):
        if len(pts) >= max_eval:
            raise MeasureError("root search not converged after %d evaluations (%s)"
                               % (max_eval, ", ".join("%.4f: %+.3g" % p for p in sorted(pts))))
        f = float(fn(x))
        if not math.isfinite(f):
            raise MeasureError("root search: the function is not finite at %g" % x)
        pts.append((float(x), f))
        return f

    def done():
        best = min(pts, key=lambda p: abs(p[1]))
        return best if abs(best[1]) < ftol else None

    f0 = ev(x0)
    if done():
        return done() + (pts,)
    if slope:
        d = -f0 / slope
        d = math.copysign(max(abs(d), 0.005), d)
        if step_max is not None:
            d = math.copysign(min(abs(d), step_max), d)
        x1 = min(max(x0 + d, lo), hi)
        if x1 == x0:
            x1 = min(max(x0 - d, lo), hi)
    ev(x1)
    if done():
        return done() + (pts,)
    span = abs(x1 - x0)
    while True:
        s = sorted(pts)
        pair = None
        for (xa, fa), (xb, fb) in zip(s, s[1:]):
            if (fa > 0) != (fb > 0):
                pair = ((xa, fa), (xb, fb))
                break
        if pair is not None:
            break
        # no sign change yet: step outward from the end nearer zero, towards the root
        (xa, fa), (xb, fb) = s[0], s[-1]
        near = min(s, key=lambda p: abs(p[1]))
        slope = (fb - fa) / (xb - xa)
        if slope == 0:
            raise MeasureError("root search: the function is flat between %g and %g" % (xa, xb))
        step = -near[1] / slope
        if (near[0] == xa and step > 0) or (near[0] == xb and step < 0):
            # the secant points back inside the points tried: the function is not monotonic here
            step = -span if near[0] == xa else span
        # past the secant's root by half as much again, so that the next point brackets it
        step = math.copysign(max(abs(step) * 1.5, 0.01 * span, 1e-9), step)
        if step_max is not None:
            step = math.copysign(min(abs(step), step_max), step)
        x = min(max(near[0] + step, lo), hi)
        if any(abs(x - p[0]) < 1e-12 for p in pts):
            raise MeasureError("root search: no sign change inside [%g, %g] (%s)"
                               % (lo, hi, ", ".join("%.4f: %+.3g" % p for p in s)))
        ev(x)
        if done():
            return done() + (pts,)
    # inside the bracket: a the lower end, b the upper end, Illinois on the end kept twice running
    last, run, width_before, shrank = None, 0, None, True
    while True:
        s = sorted(pts)
        for (xa, fa), (xb, fb) in zip(s, s[1:]):
            if (fa > 0) != (fb > 0):
                break
        w = xb - xa
        if w <= 1e-9 * max(1.0, abs(xa)):
            raise MeasureError("root search: the bracket [%g, %g] closed with f %+.3g and %+.3g: a jump, "
                               "not a root" % (xa, xb, fa, fb))
        if width_before is not None:
            shrank = w <= 0.5 * width_before * (1 + 1e-9)
        x = _next_in_bracket((xa, fa), (xb, fb), run, last, shrank)
        width_before = w
        f = ev(x)
        if done():
            return done() + (pts,)
        side = "a" if (f > 0) == (fa > 0) else "b"
        run = run + 1 if side == last else 1
        last = side


def _check_response(freq, h):
    """A frequency response as arrays: same length, at least two points, finite, frequency rising."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise MeasureError("frequency and response need the same length, at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not strictly rising")
    return f, h


def phase_margin(freq, h, rhp_poles=0):
    """Phase margin in degrees of a loop gain h(f) (complex, negative feedback already in the sign
    convention 1 + h): 180 + angle(h) at the first frequency where |h| falls through 1.

    Phase is unwrapped from the lowest frequency, where a loop of negative feedback with a stable open
    loop starts between -120 and +30 deg. rhp_poles = 1 (an open loop with one real pole in the right
    half-plane, as a plant whose rail conductance is negative) starts 180 deg lower, between -300 and
    -150 deg (h(0) negative real); a start at +180 is read as -180. Raises MeasureError if it starts
    elsewhere (a swapped sign) or if |h| never crosses 1 (no crossover is a failure, not a pass). The
    margin alone does not say that the closed loop is stable when rhp_poles is 1: see encirclements.
    """
    if rhp_poles not in (0, 1):
        raise MeasureError("rhp_poles must be 0 or 1, not %r" % (rhp_poles,))
    f, h = _check_response(freq, h)
    mag = np.abs(h)
    ph = np.degrees(np.unwrap(np.angle(h)))
    lo, hi = (-120.0, 30.0) if rhp_poles == 0 else (-300.0, -150.0)
    if rhp_poles == 1 and ph[0] > 90.0:
        ph = ph - 360.0
    if not (lo <= ph[0] <= hi):
        # a negative-feedback loop gain starts near 0 deg (or -90 with an integrator; -180 with one
        # open-loop pole in the right half-plane); otherwise the sign is swapped: no margin can be read
        raise MeasureError("loop gain starts at %.0f deg: the feedback sign is wrong" % ph[0])
    idx = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if idx.size == 0:
        raise MeasureError("no unity-gain crossover in the swept range")
    i = int(idx[0])
    # interpolate in log f against log |h|
    lf = np.log10(f[i:i + 2])
    lm = np.log10(mag[i:i + 2])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])
    p = ph[i] + x * (ph[i + 1] - ph[i])
    fc = 10 ** (lf[0] + x * (lf[1] - lf[0]))
    return 180.0 + p, fc


def encirclements(freq, h):
    """Counter-clockwise encirclements of -1 by the Nyquist plot of a loop gain h over the whole
    imaginary axis, from samples at 0 < f (h(-f) is the conjugate of h(f)). Nyquist: the closed loop
    1 + h has as many right half-plane poles as the open loop has, less this count, so it is stable
    exactly when the count equals the open loop's right half-plane poles.

    The sweep must reach below every pole of h (the lowest sample within 2 deg of the real axis, so the
    contour closes through h(0)) and above the loop's bandwidth (|h| under 0.1 at the highest sample);
    h may have no pole at f = 0. Raises MeasureError if either end is not reached or if the count is
    not within 0.1 of an integer: an undecided count is a failure, not a figure.
    """
    f, h = _check_response(freq, h)
    if f[0] <= 0:
        raise MeasureError("frequency is not positive")
    g = 1.0 + h
    a0 = np.angle(g[0])
    if min(abs(a0), abs(abs(a0) - np.pi)) > np.radians(2.0):
        raise MeasureError("1 + h at %.3g Hz lies %.1f deg off the real axis: the sweep does not start "
                           "below the loop's poles" % (f[0], np.degrees(min(abs(a0), abs(abs(a0) - np.pi)))))
    if abs(h[-1]) >= 0.1:
        raise MeasureError("|h| is %.3g at %.3g Hz: the sweep ends inside the loop's bandwidth"
                           % (abs(h[-1]), f[-1]))
    ang = np.unwrap(np.angle(g))
    # the half contour 0 < f, doubled by symmetry: (2 x the angle swept) / (2 pi)
    w = (ang[-1] - ang[0]) / np.pi
    n = int(round(w))
    if abs(w - n) > 0.1:
        raise MeasureError("encirclement count %.2f is not an integer" % w)
    return n


def read_columns(path, ncols):
    """Rows of a whitespace table that ngspice's wrdata wrote: every row must hold ncols numbers."""
    rows = []
    try:
        fh = open(path)
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    with fh:
        for n, line in enumerate(fh, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != ncols:
                raise MeasureError("%s line %d: %d fields, expected %d" % (path, n, len(s), ncols))
            try:
                rows.append([float(x) for x in s])
            except ValueError:
                raise MeasureError("%s line %d: not a number: %r" % (path, n, line.strip()))
    if not rows:
        raise MeasureError("%s holds no data" % path)
    return np.array(rows)


def device_peaks(devices, waves):
    """Peak voltages across devices over a run.

    devices: dicts with name, kind ('mos' or 'mim') and nets (terminal -> net), as netlist.flatten
    gives them; waves: {net: samples}, every series of one length (node 0 may be left out: it is 0 V).
    For a MOSFET the peak of |Vgs|, |Vgd|, |Vgb| and |Vds| over the run; for a MIM the peak of |V(c0) -
    V(c1)|. Returns {name: (peak, pair)} with pair such as 'gs' or 'c'. A net with no samples, samples of
    unequal length or a value that is not finite raises MeasureError.
    """
    n = None
    for k, w in waves.items():
        a = np.asarray(w, dtype=float)
        if a.ndim != 1 or a.size == 0:
            raise MeasureError("net %s: no samples" % k)
        if n is None:
            n = a.size
        elif a.size != n:
            raise MeasureError("net %s: %d samples, others %d" % (k, a.size, n))
        if not np.all(np.isfinite(a)):
            raise MeasureError("net %s: a value that is not finite" % k)
    if n is None:
        raise MeasureError("no waveforms")

    def v(net):
        if net == "0":
            return np.zeros(n)
        if net not in waves:
            raise MeasureError("net %s was not saved" % net)
        return np.asarray(waves[net], dtype=float)

    out = {}
    for d in devices:
        t = d["nets"]
        if d["kind"] == "mos":
            g = v(t["g"])
            pairs = {"gs": g - v(t["s"]), "gd": g - v(t["d"]), "gb": g - v(t["b"]),
                     "ds": v(t["d"]) - v(t["s"])}
        elif d["kind"] == "mim":
            pairs = {"c": v(t["c0"]) - v(t["c1"])}
        else:
            continue
        best = max(((float(np.max(np.abs(x))), p) for p, x in pairs.items()), key=lambda q: q[0])
        out[d["name"]] = best
    if not out:
        raise MeasureError("no device to judge")
    return out


def worst(peaks, names):
    """(name, peak, pair) of the highest peak among names (all of which must be in peaks)."""
    if not names:
        raise MeasureError("no device of this class")
    missing = [k for k in names if k not in peaks]
    if missing:
        raise MeasureError("no peak for %s" % ", ".join(missing[:3]))
    k = max(names, key=lambda k: peaks[k][0])
    return k, peaks[k][0], peaks[k][1]
