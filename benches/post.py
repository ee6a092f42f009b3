# =============================================================================
# post.py - figures from the tables the decks wrote
# =============================================================================
"""Figures of trimamp's benches from the tables their decks wrote.

Run by signoff after each run of a deck (``post = "python3 benches/post.py
BENCH"``) in the project's root, with the run's folder in $SIGNOFF_DIR; it
prints ``name = number`` lines. Any missing or garbled table is an error
(exit status 1), never a figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasureError, figures, loop, step, table  # noqa: E402


def say(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def ac(d):
    t = table.read(d / "ac_h.txt", complex_names=("h",))
    f, h = table.column(t, "frequency"), table.column(t, "h")
    say("gain_db", loop.gain_db(f, h))
    say("ugf_mhz", loop.unity_crossing(f, h)[0] / 1e6)
    say("pm_deg", loop.phase_margin(f, h))


def _two_ac_runs(d, first, second):
    """Two AC tables of one deck, each (file, complex names), on one sweep."""
    t1 = table.read(d / first[0], complex_names=first[1])
    t2 = table.read(d / second[0], complex_names=second[1])
    f = table.column(t1, "frequency")
    if not np.array_equal(f, table.column(t2, "frequency")):
        raise MeasureError(f"{first[0]} and {second[0]} have different frequencies")
    return f, t1, t2


def cmloop(d):
    f, tv, ti = _two_ac_runs(d, ("cm_v.txt", ("vx", "vy")), ("cm_i.txt", ("ix", "iy")))
    t = loop.return_ratio(tv["vx"], tv["vy"], ti["ix"], ti["iy"])
    say("loop_gain_db", loop.gain_db(f, t))
    say("ugf_mhz", loop.unity_crossing(f, t)[0] / 1e6)
    say("pm_deg", loop.phase_margin(f, t))


def _at(f, y, f0):
    """Log-log interpolation of a spectral density at f0 (inside the sweep)."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0} Hz lies outside the sweep")
    return float(10 ** np.interp(np.log10(f0), np.log10(f), np.log10(y)))


def noise(d):
    a = table.read(d / "noise_a.txt")
    b = table.read(d / "noise_b.txt")
    fa, ea = table.column(a, "frequency"), table.column(a, "en")
    fb, eb = table.column(b, "frequency"), table.column(b, "en")
    if np.any(ea <= 0) or np.any(eb <= 0):
        raise MeasureError("a noise density is zero or negative")
    say("en_100k_nv", _at(fa, ea, 1e5) * 1e9)
    say("en_1k_nv", _at(fa, ea, 1e3) * 1e9)
    say("en_100k_amp_nv", _at(fb, eb, 1e5) * 1e9)
    say("en_1k_amp_nv", _at(fb, eb, 1e3) * 1e9)


def psrr(d):
    f, ts, tg = _two_ac_runs(d, ("psrr_s.txt", ("sa", "sb")), ("psrr_g.txt", ("ga", "gb")))
    for tag, code in (("a", 64), ("b", 127)):
        r = figures.rejection_db(f, tg[f"g{tag}"], ts[f"s{tag}"], (1.0, 1e4))
        say(f"psrr_dc_c{code}_db", r[0])
        say(f"psrr_10k_c{code}_db", r[1])


def cmrr(d):
    """CMRR at 1 Hz and 10 kHz, codes 64 (copy a) and 127 (copy b), and the
    worse (smaller) code of each frequency."""
    f, tc, tg = _two_ac_runs(d, ("cmrr_c.txt", ("ca", "cb")), ("cmrr_g.txt", ("ga", "gb")))
    r = {code: figures.rejection_db(f, tg[f"g{tag}"], tc[f"c{tag}"], (1.0, 1e4))
         for tag, code in (("a", 64), ("b", 127))}
    for code in (64, 127):
        say(f"cmrr_dc_c{code}_db", r[code][0])
        say(f"cmrr_10k_c{code}_db", r[code][1])
    say("cmrr_dc_db", min(r[64][0], r[127][0]))
    say("cmrr_10k_db", min(r[64][1], r[127][1]))


def _uniform(t, step):
    """An evenly spaced grid over a simulator's time points (which bunch at
    every edge), so that a window's mean weighs time, not points."""
    if len(t) < 2 or not np.all(np.diff(t) >= 0) or t[-1] <= t[0]:
        raise MeasureError("time points are not increasing")
    return np.arange(t[0], t[-1] + 0.5 * step, step)


def _window(t, x, t0, t1):
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError(f"no samples between {t0} and {t1} s")
    return x[m]


def supply(d):
    s = table.read(d / "supply_t.txt")
    t = table.column(s, "time")
    say("idd_ma", float(np.mean(_window(t, s["idd"], 150e-6, 200e-6))) * 1e3)
    say("vod_mv", float(np.max(np.abs(_window(t, s["vod"], 150e-6, 200e-6)))) * 1e3)
    say("vocm_mv", float(np.max(np.abs(_window(t, s["vocm"], 150e-6, 200e-6)))) * 1e3)
    say("ib_ua", float(np.min(_window(t, s["ib"], 150e-6, 200e-6))) * 1e6)


# The gain -10 loop of main and startup: 22.5 kOhm + the bridge's 2.5 kOhm in,
# 250 kOhm back, so an input-referred offset reaches the output times 11.
NOISE_GAIN = 1.0 + 250e3 / 25e3
# Half a trim step at the centre of the 63.0..65.0 uV window, at the input.
HALF_LSB = 0.5 * 64e-6


def main_loop(d):
    s = table.read(d / "main_t.txt")
    t = table.column(s, "time")
    # settled levels: the last 20 us before each step
    vin_p = np.mean(_window(t, s["vin"], 230e-6, 250e-6))
    vod_p = np.mean(_window(t, s["vod"], 230e-6, 250e-6))
    vin_n = np.mean(_window(t, s["vin"], 330e-6, 350e-6))
    vod_n = np.mean(_window(t, s["vod"], 330e-6, 350e-6))
    say("gain_err_pct", figures.gain_error_pct(vod_p, vod_n, vin_p, vin_n, -10.0))
    cm = np.concatenate([_window(t, s["vocm"], 130e-6, 150e-6),
                         _window(t, s["vocm"], 230e-6, 250e-6),
                         _window(t, s["vocm"], 330e-6, 350e-6)])
    say("vocm_err_mv", float(np.max(np.abs(cm))) * 1e3)
    say("ib_ua", float(np.min(_window(t, s["ib"], 130e-6, 350e-6))) * 1e6)
    # the trim correction at code 127: the output at zero input, last 20 us
    # before the first step, referred to the input
    vod_0 = float(np.mean(_window(t, s["vod"], 130e-6, 150e-6)))
    say("trim_mv", figures.input_referred(vod_0, NOISE_GAIN) * 1e3)


def startup(d):
    """Both ramps against the operating point at the corner: the bias within
    2% of its value there, vocm within 30 mV of the instantaneous vdd/2, and
    the differential output (code 127: the trim correction through the loop)
    within half a trim step, referred to the input, of its value there. A
    ramp that ends unsettled prints its whole window after the ramp (199 us
    and 200 us, both beyond the 100 us row) with settled_* = 0: a lower
    bound that fails the row, not a settle time. trim_settle_* is the time
    of the output condition alone, for the record."""
    op = table.read(d / "startup_op.txt")
    ibop = float(table.column(op, "ibop")[0])
    vodop = float(table.column(op, "vodop")[0])
    if not ibop > 0:
        raise MeasureError(f"the operating point's bias current is {ibop:g} A")
    band = HALF_LSB * NOISE_GAIN
    worst = []
    for name, tag, tramp in (("startup_1us.txt", "1us", 1e-6), ("startup_1ms.txt", "1ms", 1e-3)):
        s = table.read(d / name)
        t = table.column(s, "time")
        trim_ok = np.abs(table.column(s, "vod") - vodop) <= band
        ok = (np.abs(s["vocm"]) <= 30e-3) & (np.abs(s["ib"] / ibop - 1) <= 0.02) & trim_ok
        ts, settled = figures.settle_or_window(t, ok, tramp)
        tt, _ = figures.settle_or_window(t, trim_ok, tramp)
        say(f"settle_{tag}_us", ts * 1e6)
        say(f"settled_{tag}", 1.0 if settled else 0.0)
        say(f"trim_settle_{tag}_us", tt * 1e6)
        worst.append(ts)
    say("settle_us", max(worst) * 1e6)
    say("trim_op_mv", figures.input_referred(vodop, NOISE_GAIN) * 1e3)


def dac(d):
    log = d / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    got = figures.code_offsets(log.read_text(), figures.DAC_POINTS)
    v, sup_err = figures.dac_from_points(got)
    rng, step = figures.trim_range_step(v)
    say("range_mv", rng * 1e3)
    say("step_uv", step * 1e6)
    say("lsb_uv", abs(got[127] - got[0]) / 127 * 1e6)
    say("superposition_uv", sup_err * 1e6)


def dac_sweep(d):
    """The same figures from all 128 codes measured, and the superposition's
    largest error over them."""
    log = d / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    got = figures.code_offsets(log.read_text())
    v = np.array([got[c] for c in range(128)])
    built = figures.dac_by_superposition(got[0], [got[1 << k] for k in range(7)])
    rng, step = figures.trim_range_step(v)
    say("range_mv", rng * 1e3)
    say("step_uv", step * 1e6)
    say("lsb_uv", abs(got[127] - got[0]) / 127 * 1e6)
    say("superposition_uv", float(np.max(np.abs(built - v))) * 1e6)


STEP_TOL = 64e-6      # one trim step: the offset's allowed move over the common-mode range
GAIN_DROP = 0.5       # the open-loop gain may fall to half (6 dB) of its value at the centre
IB_MIN_UA = 5.0


def pins(d):
    """Input common-mode range from the deck's cm_point lines (level,
    offset, open-loop gain at 1 Hz, bias current in uA): the run of levels
    around vdd/2 with the offset within one trim step of its value there,
    the gain within 6 dB and the bias alive. Also the least bias current
    inside the range."""
    log = d / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    rows, centre = [], []
    for line in log.read_text().splitlines():
        words = line.split()
        try:
            if words[:1] == ["cm_centre"]:
                centre.append(float(words[1]))
            elif words[:1] == ["cm_point"]:
                rows.append([float(x) for x in words[1:]])
                if len(rows[-1]) != 4:
                    raise ValueError
        except (ValueError, IndexError):
            raise MeasureError(f"garbled line: {line!r}") from None
    if not rows or len(centre) != 1:
        raise MeasureError(f"{log}: no cm_point lines or no single cm_centre line")
    vcm, vos, gain, ib = np.array(rows).T
    k = int(np.argmin(np.abs(vcm - centre[0])))
    good = (gain >= GAIN_DROP * gain[k]) & (ib >= IB_MIN_UA)
    lo, hi = figures.cm_range(vcm, vos, good, centre[0], STEP_TOL)
    say("cm_low_v", lo)
    say("cm_high_v", hi)
    say("ib_ua", float(np.min(ib[(vcm >= lo) & (vcm <= hi)])))


# ---- swing, slew and settling of the gain -10 loop --------------------------

def swing(d):
    """The differential output range around zero input over which the
    incremental gain stays within 1 % of its value at zero, peak to peak,
    its two ends (magnitudes), the single-ended outputs' extremes there,
    and the least bias current of the sweep."""
    s = table.read(d / "swing_dc.txt")
    vin = table.column(s, "vin")
    vod, vop, von = (table.column(s, n) for n in ("vod", "vop", "von"))
    lo, hi = step.linear_range(vin, vod, 0.01)
    ends = [float(np.interp(x, vin, vod)) for x in (lo, hi)]
    outs = [float(np.interp(x, vin, w)) for x in (lo, hi) for w in (vop, von)]
    say("swing_vpp", abs(ends[1] - ends[0]))
    say("vod_pos_v", max(ends))
    say("vod_neg_v", -min(ends))
    say("out_max_v", max(outs))
    say("out_min_v", min(outs))
    say("ib_ua", float(np.min(table.column(s, "ib"))) * 1e6)


# The slew and settle decks: the output rises at 1 us and falls at 4 us;
# each edge is judged until the next one (or the end of the run, 7 us).
EDGES = (("rise", True, 1e-6, 4e-6), ("fall", False, 4e-6, 7e-6))


def _edges(d, name):
    s = table.read(d / name)
    t = table.column(s, "time")
    return s, t, table.column(s, "vod")


def slew(d):
    """Largest dV/dt (over 10 ns) of each edge and the smaller of the two, and
    the smaller mean slope between 20 % and 80 % of the steps, in V/us."""
    s, t, vod = _edges(d, "slew_t.txt")
    peak, mean = {}, {}
    for tag, rising, t0, t1 in EDGES:
        peak[tag] = step.max_slope(t, vod, t0, t1, rising, 10e-9) / 1e6
        mean[tag] = step.mean_slope(t, vod, t0, t1) / 1e6
        say(f"sr_{tag}_vus", peak[tag])
    say("sr_vus", min(peak.values()))
    say("sr_2080_vus", min(mean.values()))
    say("ib_ua", float(np.min(table.column(s, "ib"))) * 1e6)


def settle(d):
    """0.1 % settling time of each edge and the longer of the two, in us, and
    the step each edge made, in mV (a magnitude)."""
    s, t, vod = _edges(d, "settle_t.txt")
    times = {}
    for tag, _, t0, t1 in EDGES:
        times[tag], size = step.settling(t, vod, t0, t1, 1e-3, 1e-6)
        say(f"ts_{tag}_us", times[tag] * 1e6)
        say(f"step_{tag}_mv", abs(size) * 1e3)
    say("ts_us", max(times.values()) * 1e6)
    say("ib_ua", float(np.min(table.column(s, "ib"))) * 1e6)


SELFTRIM_STEP = 0.1e-6   # resampling grid of the selftrim run's raw time points


def selftrim(d):
    """The self-trim run: done, the calibration's time from its last start
    (sw_short closing) to done, and the trimmed offset, vod/11 averaged from
    10 to 20 us after done with the loop closed again (DR18); the least bias
    current and the worst output common mode over that window."""
    raw = table.read(d / "selftrim_t.txt")
    t = _uniform(table.column(raw, "time"), SELFTRIM_STEP)
    s = {name: np.interp(t, table.column(raw, "time"), table.column(raw, name))
         for name in ("vod", "vocm", "ib", "cal_done", "sw_short", "dvdd", *(f"co{k}" for k in range(7)))}
    level = 0.5 * float(np.max(s["dvdd"]))
    cal = figures.calibration(t, s["sw_short"], s["cal_done"], level)
    if cal is None:
        say("done", 0.0)
        return
    t_start, t_done = cal
    say("done", 1.0)
    say("cal_us", (t_done - t_start) * 1e6)
    vod = float(np.mean(_window(t, s["vod"], t_done + 10e-6, t_done + 20e-6)))
    say("offset_uv", figures.input_referred(vod, NOISE_GAIN) * 1e6)
    say("ib_ua", float(np.min(_window(t, s["ib"], t_start, t_done + 20e-6))) * 1e6)
    say("vocm_mv", float(np.max(np.abs(_window(t, s["vocm"], t_done + 10e-6, t_done + 20e-6)))) * 1e3)
    say("code", float(sum(1 << k for k in range(7) if s[f"co{k}"][-1] > level)))


BENCHES = {"ac": ac, "cmloop": cmloop, "noise": noise, "supply": supply,
           "main": main_loop, "startup": startup, "dac": dac, "dac_sweep": dac_sweep, "pins": pins, "psrr": psrr,
           "cmrr": cmrr, "swing": swing, "slew": slew, "settle": settle,
           "selftrim": selftrim}


def run(bench, folder):
    if bench not in BENCHES:
        raise SystemExit(f"post.py: no bench {bench!r}")
    BENCHES[bench](Path(folder))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: post.py BENCH")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post.py: SIGNOFF_DIR is not set")
    try:
        run(sys.argv[1], folder)
    except MeasureError as err:
        print(f"post.py {sys.argv[1]}: {err}", file=sys.stderr)
        sys.exit(1)
