# =============================================================================
# figures.py - figures of the time-domain and code-sweep benches
# =============================================================================
"""Figures that the time-domain and code-sweep benches print."""

import numpy as np

from . import MeasureError


def _time_flags(t, ok, t_start):
    """Times and flags as arrays, checked: matching, two points at least, and
    the run reaching past the clock's start."""
    t = np.asarray(t, dtype=float)
    ok = np.asarray(ok, dtype=bool)
    if t.shape != ok.shape or len(t) < 2:
        raise MeasureError("a settle time needs matching time and flag arrays")
    if t[-1] <= t_start:
        raise MeasureError("the run ends before the clock starts")
    return t, ok


def settle_time(t, ok, t_start):
    """Time from t_start until ``ok`` becomes true and stays true to the end.

    ``ok`` is a boolean per time point. Raises if ok is false at the last
    point (it never settled, or fell out again) or if no point lies after
    t_start."""
    t, ok = _time_flags(t, ok, t_start)
    if not ok[-1]:
        raise MeasureError("the condition does not hold at the end of the run")
    bad = np.nonzero(~ok)[0]
    if len(bad) == 0:
        return 0.0
    k = bad[-1] + 1
    return max(0.0, t[k] - t_start)


def settle_or_window(t, ok, t_start):
    """Like settle_time, but a run that ends unsettled gives (t_end - t_start,
    False): the whole window after the clock's start, a lower bound of the
    settle time, which fails any bound shorter than the window. A settled
    run gives (settle time, True)."""
    t, ok = _time_flags(t, ok, t_start)
    if not ok[-1]:
        return float(t[-1] - t_start), False
    return settle_time(t, ok, t_start), True


def trim_range_step(offsets):
    """Trim range each direction and largest step, from the input-referred
    offset at each of the 128 codes (volts, index = code).

    The range each direction is the smaller of the distances from the
    DAC's middle (halfway between codes 63 and 64) to the two end codes; the
    step is the largest |offset(c+1) - offset(c)|. Returns (range, step) in
    volts."""
    v = np.asarray(offsets, dtype=float)
    if v.shape != (128,):
        raise MeasureError(f"need the offsets of 128 codes, got {v.shape}")
    if not np.all(np.isfinite(v)):
        raise MeasureError("an offset is not finite")
    mid = 0.5 * (v[63] + v[64])
    rng = min(abs(v[0] - mid), abs(v[127] - mid))
    step = float(np.max(np.abs(np.diff(v))))
    return float(rng), step


# the dac bench's operating points: code 0, each single-bit code, and the
# codes 63 and 127 against which the superposition is checked
DAC_POINTS = (0, 1, 2, 4, 8, 16, 32, 64, 63, 127)


def code_offsets(log, codes=range(128)):
    """The offsets that the dac bench prints as lines "dac_vos CODE VOLTS",
    as {code: volts}. Each of ``codes`` must appear exactly once, and no
    other code."""
    got = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "dac_vos":
            continue
        if len(words) != 3:
            raise MeasureError(f"garbled line: {line!r}")
        try:
            code, value = int(float(words[1])), float(words[2])
        except ValueError:
            raise MeasureError(f"garbled line: {line!r}") from None
        if code in got:
            raise MeasureError(f"code {code} printed twice")
        got[code] = value
    if sorted(got) != sorted(codes):
        raise MeasureError(f"codes {sorted(got)} printed, {sorted(codes)} wanted")
    return got


def dac_from_points(got):
    """The 128 offsets (volts, by code) by superposition of the dac bench's
    points, and the largest difference between that sum and the offsets
    measured at codes 63 and 127 (volts)."""
    built = dac_by_superposition(got[0], [got[1 << k] for k in range(7)])
    return built, float(max(abs(built[63] - got[63]), abs(built[127] - got[127])))


def gain_error_pct(vout_a, vout_b, vin_a, vin_b, ideal):
    """Closed-loop gain error in percent: |(Δvout/Δvin)/ideal - 1|·100."""
    dvin = vin_a - vin_b
    if dvin == 0:
        raise MeasureError("the two input levels are equal")
    if ideal == 0:
        raise MeasureError("the ideal gain is zero")
    gain = (vout_a - vout_b) / dvin
    return abs(gain / ideal - 1.0) * 100.0


def input_referred(vout, noise_gain):
    """Magnitude of an output offset referred to the input of a loop whose
    noise gain (1 + Rf/Rin) is given: |vout| / noise_gain."""
    if not noise_gain >= 1:
        raise MeasureError(f"a noise gain of {noise_gain} is below 1")
    if not np.isfinite(vout):
        raise MeasureError("the output offset is not finite")
    return abs(float(vout)) / noise_gain


def dac_by_superposition(v0, vbits):
    """The input-referred offsets at all 128 codes from the offset at code 0
    and at each single-bit code 1, 2, 4, ..., 64 (volts): each binary group
    steers its own current, so code c's offset is v0 plus the change of each
    bit that c sets. Returns an array indexed by code."""
    vbits = np.asarray(vbits, dtype=float)
    if vbits.shape != (7,):
        raise MeasureError(f"need the offsets of the 7 single-bit codes, got {vbits.shape}")
    if not (np.isfinite(v0) and np.all(np.isfinite(vbits))):
        raise MeasureError("an offset is not finite")
    w = vbits - v0
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)[None, :]) & 1
    return v0 + bits @ w


def rejection_db(f, gain, leak, at):
    """Rejection referred to the input, 20*log10(|gain| / |leak|), at each
    frequency of ``at`` (log interpolation inside the sweep): ``gain`` the
    wanted transfer (output over differential input), ``leak`` the output
    over the disturbance (supply or common mode)."""
    f = np.asarray(f, dtype=float)
    g, x = np.abs(np.asarray(gain)), np.abs(np.asarray(leak))
    if f.shape != g.shape or f.shape != x.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("a rejection needs one rising sweep with both transfers")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(x))) or np.any(g <= 0) or np.any(x <= 0):
        raise MeasureError("a transfer is zero, negative or not finite")
    r = 20 * np.log10(g / x)
    out = []
    for f0 in at:
        if not f[0] <= f0 <= f[-1]:
            raise MeasureError(f"{f0} Hz lies outside the sweep")
        out.append(float(np.interp(np.log10(f0), np.log10(f), r)))
    return out


def rises(t, x, level):
    """Times at which x crosses level upwards (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or len(t) < 2:
        raise MeasureError("a crossing needs matching time and signal arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("a time or a signal value is not finite")
    k = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def calibration(t, start, done, level):
    """The self-trim run's calibration: (t_start, t_done), the first rise of
    done and the last rise of start (sw_short closing) before it, so that a
    calibration restarted by ready or cal is timed from its last start.
    Returns None when done never rises; raises when done rises with no start
    before it, or falls again before the end of the run."""
    up = rises(t, done, level)
    if len(up) == 0:
        return None
    t_done = float(up[0])
    if np.asarray(done, dtype=float)[-1] < level or len(up) > 1:
        raise MeasureError("done falls again after the calibration ends")
    starts = rises(t, start, level)
    starts = starts[starts < t_done]
    if len(starts) == 0:
        raise MeasureError("done rises with no calibration started before it")
    return float(starts[-1]), t_done


def cm_range(vcm, vos, good, centre, tol):
    """The input common-mode range: the lowest and highest levels of the
    unbroken run of sweep points around the one nearest centre whose offset
    lies within tol of that point's offset and whose reading is good (the
    servo nulled, the bias alive). Returns (low, high) in volts, at the
    sweep's own resolution."""
    vcm, vos, good = (np.asarray(x) for x in (vcm, vos, good))
    if not (vcm.shape == vos.shape == good.shape) or len(vcm) < 3 or np.any(np.diff(vcm) <= 0):
        raise MeasureError("a common-mode range needs one rising sweep of three points or more")
    if not (np.all(np.isfinite(vcm)) and np.all(np.isfinite(vos))):
        raise MeasureError("a common-mode point is not finite")
    k = int(np.argmin(np.abs(vcm - centre)))
    inside = good.astype(bool) & (np.abs(vos - vos[k]) <= tol)
    if not inside[k]:
        raise MeasureError(f"the point at {vcm[k]:.3g} V nearest the centre is no good reading")
    lo = hi = k
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < len(vcm) - 1 and inside[hi + 1]:
        hi += 1
    return float(vcm[lo]), float(vcm[hi])
