# =============================================================================
# step.py - figures of the closed-loop swing, slew and settling benches
# =============================================================================
"""Figures of a closed loop's large and small signals: the output range of a
DC sweep over which the incremental gain holds, the largest slope of an edge,
the mean slope between two fractions of an edge, and the settling time into
a band around the final value. Each takes plain arrays and raises
``MeasureError`` on anything it cannot measure."""

import numpy as np

from . import MeasureError


# ---- checks -----------------------------------------------------------------

def _xy(x, y, what, least=3):
    """Two matching, finite, 1-D arrays of at least ``least`` points, x rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise MeasureError(f"{what} needs matching arrays of {least} or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the abscissa does not rise")
    return x, y


def _edge(t, v, t0, t1):
    """The samples of one edge's window [t0, t1], two or more."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError(f"no samples between {t0:g} and {t1:g} s")
    return t[m], v[m]


# ---- swing: the range of a DC sweep where the incremental gain holds --------

def linear_range(x, y, tol=0.01):
    """Input ends (x_lo, x_hi) of the range around x = 0 over which the
    incremental gain dy/dx stays within ``tol`` (a fraction) of its value at
    x = 0.

    Walks outwards from zero on each side to the first point outside the
    band and interpolates linearly in the gain's error between it and the
    last point inside. Raises if zero lies outside the sweep, the gain there
    is zero, or the gain stays inside the band to an end of the sweep (the
    sweep is too narrow to show the range)."""
    x, y = _xy(x, y, "a linear range", least=5)
    if not x[0] < 0 < x[-1]:
        raise MeasureError("the sweep does not span zero input")
    g = np.gradient(y, x)
    g0 = float(np.interp(0.0, x, g))
    if g0 == 0:
        raise MeasureError("the incremental gain at zero input is zero")
    err = np.abs(g / g0 - 1.0)
    k0 = int(np.searchsorted(x, 0.0))
    ends = []
    for step, start, stop in ((-1, k0 - 1, -1), (1, k0, len(x))):
        inside = start
        k = start
        while k != stop and err[k] <= tol:
            inside = k
            k += step
        if k == stop:
            raise MeasureError("the gain stays within the band to the end of the sweep")
        if inside == k:
            raise MeasureError("the gain is outside the band next to zero input")
        e0, e1 = err[inside], err[k]
        s = (tol - e0) / (e1 - e0)
        ends.append(float(x[inside] + s * (x[k] - x[inside])))
    return ends[0], ends[1]


# ---- slew: slopes of a large edge -------------------------------------------

def max_slope(t, v, t0, t1, rising, span):
    """Largest slope of an edge in [t0, t1] over any interval of at least
    ``span`` seconds: the largest rise of a rising edge, the largest fall of
    a falling one, as a magnitude in V/s. Raises if the edge does not move
    in its own direction."""
    t, v = _xy(t, v, "a slope")
    te, ve = _edge(t, v, t0, t1)
    if not span > 0:
        raise MeasureError("the slope's span must be positive")
    j = np.searchsorted(te, te + span)
    ok = j < len(te)
    if not np.any(ok):
        raise MeasureError("the edge's window is shorter than the slope's span")
    i = np.nonzero(ok)[0]
    s = (ve[j[ok]] - ve[i]) / (te[j[ok]] - te[i])
    best = float(np.max(s)) if rising else float(-np.min(s))
    if not best > 0:
        raise MeasureError("the edge does not move in its direction")
    return best


def mean_slope(t, v, t0, t1, lo=0.2, hi=0.8):
    """Mean slope of the edge in [t0, t1] between the fractions ``lo`` and
    ``hi`` of its step (from its first sample to its last), as a magnitude
    in V/s: the step times (hi - lo) over the time between the first
    crossings of the two levels. Raises on a step of zero or a level the
    edge never crosses."""
    t, v = _xy(t, v, "a slope")
    te, ve = _edge(t, v, t0, t1)
    step = ve[-1] - ve[0]
    if step == 0:
        raise MeasureError("the edge has no step")
    frac = (ve - ve[0]) / step
    times = []
    for level in (lo, hi):
        k = np.nonzero(frac >= level)[0]
        if len(k) == 0 or k[0] == 0:
            raise MeasureError(f"the edge does not cross {level:g} of its step")
        a = k[0]
        f0, f1 = frac[a - 1], frac[a]
        times.append(te[a - 1] + (level - f0) / (f1 - f0) * (te[a] - te[a - 1]))
    return abs(step) * (hi - lo) / (times[1] - times[0])


# ---- settling: into a band around the final value ---------------------------

def settling(t, v, t_step, t_end, tol, final_span):
    """Settling time of the step at t_step: from t_step until v stays within
    ``tol`` of the step (a fraction) around its final value, to t_end.

    The step is the final value minus the value at t_step; the final value
    is the mean over the last ``final_span`` seconds before t_end, which
    must itself lie inside the band (else the run has not settled and the
    time is not measured). Returns (settling time, step) in seconds and
    volts."""
    t, v = _xy(t, v, "a settling time")
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasureError("the step's window lies outside the run")
    if not (0 < final_span < t_end - t_step) or not tol > 0:
        raise MeasureError("the final span or the band is not usable")
    v0 = float(np.interp(t_step, t, v))
    tail = _edge(t, v, t_end - final_span, t_end)[1]
    vf = float(np.mean(tail))
    step = vf - v0
    if step == 0:
        raise MeasureError("the run has no step")
    band = tol * abs(step)
    if np.max(np.abs(tail - vf)) > band:
        raise MeasureError("the output still moves by more than the band at the window's end")
    te, ve = _edge(t, v, t_step, t_end)
    dev = np.abs(ve - vf)
    out = np.nonzero(dev > band)[0]
    if len(out) == 0:
        return 0.0, step
    b = out[-1]
    # the last exit from the band, interpolated between its two samples
    s = (dev[b] - band) / (dev[b] - dev[b + 1])
    return float(te[b] + s * (te[b + 1] - te[b]) - t_step), step
