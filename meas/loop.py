# =============================================================================
# loop.py - DC gain, unity crossing, phase margin, return ratio
# =============================================================================
"""Loop figures from a frequency response: DC gain, unity-gain frequency and
phase margin, and the return ratio of a loop broken by double injection."""

import numpy as np

from . import MeasureError


# ---- input check ------------------------------------------------------------
def _check(f, h):
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 3:
        raise MeasureError("a response needs matching frequency and value arrays of 3 or more points")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasureError("the response has a zero or non-finite point")
    return f, h


# ---- open-loop figures ------------------------------------------------------
def gain_db(f, h):
    """Gain at the lowest frequency of the sweep, in dB."""
    f, h = _check(f, h)
    return 20.0 * np.log10(abs(h[0]))


def unity_crossing(f, h):
    """Frequency and unwrapped phase (degrees) where |h| first falls through 1.

    Interpolated linearly in log-frequency against dB. Raises if |h| never
    falls through 1 inside the sweep, or starts below 1."""
    f, h = _check(f, h)
    mag = 20.0 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    if mag[0] <= 0:
        raise MeasureError("the gain starts at or below 0 dB: no unity crossing to find")
    below = np.nonzero(mag <= 0)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls to 0 dB inside the sweep")
    k = below[0]
    x0, x1 = np.log10(f[k - 1]), np.log10(f[k])
    s = mag[k - 1] / (mag[k - 1] - mag[k])
    fu = 10 ** (x0 + s * (x1 - x0))
    ph = phase[k - 1] + s * (phase[k] - phase[k - 1])
    return fu, ph


def phase_margin(f, h):
    """Phase margin in degrees of a loop whose gain h is positive at DC:
    180 plus the phase (relative to the phase at the lowest frequency) at the
    unity crossing."""
    f, h = _check(f, h)
    fu, ph = unity_crossing(f, h)
    ph0 = np.degrees(np.angle(h[0]))
    if abs(ph0) > 45:
        raise MeasureError(f"the loop gain is not positive at the lowest frequency (phase {ph0:.0f} deg)")
    return 180.0 + (ph - ph0)


# ---- double injection -------------------------------------------------------
def return_ratio(vx, vy, ix, iy):
    """Middlebrook's double injection.

    Run 1 injects a series voltage between the driving side y and the loaded
    side x (x = y + v) and gives vx, vy. Run 2 injects a current into the
    joined node and gives ix, the current into the loaded side, and iy, the
    current into the driving side. Tv = -vy/vx, Ti = iy/ix, and the return
    ratio is T = (Tv·Ti - 1)/(Tv + Ti + 2)."""
    vx, vy, ix, iy = (np.asarray(a, dtype=complex) for a in (vx, vy, ix, iy))
    if not (vx.shape == vy.shape == ix.shape == iy.shape):
        raise MeasureError("the four injection arrays differ in length")
    if np.any(vx == 0) or np.any(ix == 0):
        raise MeasureError("an injection reads zero on the loaded side")
    tv = -vy / vx
    ti = iy / ix
    return (tv * ti - 1.0) / (tv + ti + 2.0)
