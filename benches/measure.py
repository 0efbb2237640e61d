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


def equilibrium(evaluate, points, upward, max_new=4, tol=2e-3, ftol=2e-8):
    """Rail where the net current f(v) = pump current - load - control falls through zero.

    points: (v, f) already measured (the margin grid). upward: rails to try, in order, while no sign
    change is seen above the highest point (the bench brackets the crossing itself). Then regula falsi
    (Illinois variant) inside the bracket, until the bracket is narrower than tol or an end of it is
    within ftol of zero. At most max_new new evaluations in all. Returns
    (v_eq, points, state) with state 'bracketed' or 'above' / 'below' when the crossing lies outside the
    rails that were tried (v_eq is then the outermost rail tried, which is a bound, not a root).
    """
    pts = [(float(v), float(f)) for v, f in points]
    used = 0
    while bracket_falling(pts) is None:
        top = max(pts)
        if top[1] <= 0:
            # below the lowest rail measured: the crossing lies under it
            low = min(pts)
            if low[1] <= 0:
                return low[0], pts, "below"
        cand = [u for u in upward if u > max(pts)[0] + 1e-9]
        if not cand or used >= max_new:
            return max(pts)[0], pts, "above"
        v = cand[0]
        pts.append((v, float(evaluate(v))))
        used += 1
    last, run = 0, 0
    while used < max_new:
        (va, fa), (vb, fb) = bracket_falling(pts)
        if vb - va <= tol or min(abs(fa), abs(fb)) <= ftol:
            break
        ga, gb = fa, fb
        # Illinois: when the same end was replaced twice running, halve the weight of the kept end
        if run >= 2:
            if last > 0:
                gb = fb / 2.0
            else:
                ga = fa / 2.0
        v = va + ga * (vb - va) / (ga - gb)
        # keep the new rail inside the bracket, off its ends
        v = min(max(v, va + 0.05 * (vb - va)), vb - 0.05 * (vb - va))
        f = float(evaluate(v))
        pts.append((v, f))
        used += 1
        side = 1 if f > 0 else -1
        run = run + 1 if side == last else 1
        last = side
    return interpolate_root(pts), pts, "bracketed"


def phase_margin(freq, h):
    """Phase margin in degrees of a loop gain h(f) (complex, negative feedback already in the sign
    convention 1 + h): 180 + angle(h) at the first frequency where |h| falls through 1.

    Phase is unwrapped from the lowest frequency, where a loop of negative feedback starts between
    -120 and +30 deg. Raises MeasureError if it starts elsewhere (a swapped sign) or if |h| never
    crosses 1 (no crossover is a failure, not a pass).
    """
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2:
        raise MeasureError("frequency and response need the same length, at least two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError("response holds a value that is not finite")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not strictly rising")
    mag = np.abs(h)
    ph = np.degrees(np.unwrap(np.angle(h)))
    if not (-120.0 <= ph[0] <= 30.0):
        # a negative-feedback loop gain starts near 0 deg (or -90 with an integrator); near 180 deg the
        # sign is swapped and the loop has positive feedback: no margin can be read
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
