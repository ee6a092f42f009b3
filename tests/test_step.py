# =============================================================================
# test_step.py - tests of the swing, slew and settling measurements
# =============================================================================
"""Tests of meas/step.py and of the posts of the cmrr, swing, slew and
settle benches: signals with known answers, the worse edge or code picked in
both orders, and missing or garbled tables that must fail."""

import contextlib
import io

import numpy as np
import pytest

from meas import MeasureError
from meas import step


# ---- linear_range -----------------------------------------------------------

def _tanh_loop(x, a_pos, a_neg, gain=-10.0):
    """An inverting loop of small-signal gain ``gain`` that limits softly at
    +-a: y = -a*tanh(|gain|*x/a), with a different limit on each side."""
    a = np.where(x >= 0, a_pos, a_neg)
    return np.sign(gain) * a * np.tanh(abs(gain) * x / a)


# gain within 1 %: sech^2(u) = 0.99
U1 = np.arccosh(1 / np.sqrt(0.99))


def test_linear_range_of_a_tanh_loop():
    x = np.linspace(-0.4, 0.4, 1601)
    y = _tanh_loop(x, 3.0, 2.0)
    lo, hi = step.linear_range(x, y, 0.01)
    assert hi == pytest.approx(U1 * 3.0 / 10, rel=2e-3)
    assert lo == pytest.approx(-U1 * 2.0 / 10, rel=2e-3)
    # the other side limiting first: the ends swap with it
    lo2, hi2 = step.linear_range(x, _tanh_loop(x, 2.0, 3.0), 0.01)
    assert (lo2, hi2) == pytest.approx((-hi, -lo), rel=2e-3)
    # a 2 % band is a wider range, not the same one
    assert step.linear_range(x, y, 0.02)[1] > 1.3 * hi


def test_linear_range_sign_of_the_gain_does_not_matter():
    x = np.linspace(-0.4, 0.4, 801)
    a = step.linear_range(x, _tanh_loop(x, 3.0, 2.0, gain=-10.0))
    b = step.linear_range(x, _tanh_loop(x, 3.0, 2.0, gain=10.0))
    assert a == pytest.approx(b, rel=1e-9)


def test_linear_range_refuses_what_it_cannot_see():
    x = np.linspace(-0.4, 0.4, 801)
    with pytest.raises(MeasureError):                 # never leaves the band
        step.linear_range(x, -10 * x)
    with pytest.raises(MeasureError):                 # zero outside the sweep
        step.linear_range(x + 1.0, _tanh_loop(x, 3.0, 2.0))
    with pytest.raises(MeasureError):                 # falling sweep
        step.linear_range(x[::-1], _tanh_loop(x, 3.0, 2.0))
    y = _tanh_loop(x, 3.0, 2.0)
    y[300] = np.nan
    with pytest.raises(MeasureError):
        step.linear_range(x, y)
    with pytest.raises(MeasureError):
        step.linear_range(x[:-1], y)


# ---- max_slope and mean_slope -----------------------------------------------

def _ramp_edges(t, rise, fall, amp=2.0, t_r=1e-6, t_f=6e-6):
    """A clipped ramp from -amp/2 up to +amp/2 at slope ``rise`` from t_r,
    and back down at slope ``fall`` from t_f (V/s, both positive)."""
    up = np.clip(-amp / 2 + rise * (t - t_r), -amp / 2, amp / 2)
    down = np.clip(amp / 2 - fall * (t - t_f), -amp / 2, amp / 2)
    return np.where(t < t_f, up, down)


T = np.linspace(0, 11e-6, 11001)


def test_max_slope_of_known_ramps_in_both_orders():
    for rise, fall in ((20e6, 12e6), (12e6, 20e6)):
        v = _ramp_edges(T, rise, fall)
        r = step.max_slope(T, v, 1e-6, 6e-6, True, 5e-9)
        f = step.max_slope(T, v, 6e-6, 11e-6, False, 5e-9)
        assert r == pytest.approx(rise, rel=1e-3)
        assert f == pytest.approx(fall, rel=1e-3)


def test_max_slope_refuses_the_wrong_direction():
    v = _ramp_edges(T, 20e6, 12e6)
    with pytest.raises(MeasureError):                 # a falling edge read as rising
        step.max_slope(T, v, 6e-6, 11e-6, True, 5e-9)
    with pytest.raises(MeasureError):                 # window without samples
        step.max_slope(T, v, 20e-6, 30e-6, True, 5e-9)
    with pytest.raises(MeasureError):
        step.max_slope(T, v[:-1], 1e-6, 6e-6, True, 5e-9)


def test_mean_slope_20_80_of_a_ramp_and_of_an_exponential():
    v = _ramp_edges(T, 20e6, 12e6)
    assert step.mean_slope(T, v, 1e-6, 6e-6) == pytest.approx(20e6, rel=1e-3)
    assert step.mean_slope(T, v, 6e-6, 11e-6) == pytest.approx(12e6, rel=1e-3)
    # exponential: 20 % at tau*ln(1/0.8), 80 % at tau*ln(5): 0.6*A/(tau*ln 4)
    tau = 100e-9
    e = np.where(T < 1e-6, 0.0, 2.0 * (1 - np.exp(-(T - 1e-6) / tau)))
    assert step.mean_slope(T, e, 1e-6, 6e-6) == pytest.approx(1.2 / (tau * np.log(4)), rel=2e-3)
    with pytest.raises(MeasureError):
        step.mean_slope(T, np.zeros_like(T), 1e-6, 6e-6)


# ---- settling ---------------------------------------------------------------

def _exp_steps(t, tau_f, tau_r, a=0.1, t1=1e-6, t2=11e-6):
    """vod falls by a at t1 with time constant tau_f, rises back at t2 with
    tau_r (first-order settling, known 0.1 % time tau*ln(1000))."""
    v = np.full_like(t, a / 2)
    m1 = (t >= t1) & (t < t2)
    v[m1] = a / 2 - a * (1 - np.exp(-(t[m1] - t1) / tau_f))
    low = a / 2 - a * (1 - np.exp(-(t2 - t1) / tau_f))
    m2 = t >= t2
    v[m2] = low + (a / 2 - low) * (1 - np.exp(-(t[m2] - t2) / tau_r))
    return v


TS = np.linspace(0, 21e-6, 21001)


def test_settling_of_first_order_steps_in_both_orders():
    for tau_f, tau_r in ((120e-9, 200e-9), (200e-9, 120e-9)):
        v = _exp_steps(TS, tau_f, tau_r)
        ts_f, st_f = step.settling(TS, v, 1e-6, 11e-6, 1e-3, 1e-6)
        ts_r, st_r = step.settling(TS, v, 11e-6, 21e-6, 1e-3, 1e-6)
        assert ts_f == pytest.approx(tau_f * np.log(1000), rel=3e-3)
        assert ts_r == pytest.approx(tau_r * np.log(1000), rel=3e-3)
        assert st_f == pytest.approx(-0.1, rel=1e-4)
        assert st_r == pytest.approx(0.1, rel=1e-4)


def test_settling_band_and_ringing():
    tau = 150e-9
    v = _exp_steps(TS, tau, tau)
    # a 1 % band is ln(100)/ln(1000) of the 0.1 % time, not the same
    ts1 = step.settling(TS, v, 1e-6, 11e-6, 1e-2, 1e-6)[0]
    assert ts1 == pytest.approx(tau * np.log(100), rel=3e-3)
    # an underdamped step: the last exit from the band, not the first entry
    w, z = 2 * np.pi * 2e6, 0.3
    x = np.clip(TS - 1e-6, 0, None)
    ring = 1 - np.exp(-z * w * x) * (np.cos(w * np.sqrt(1 - z * z) * x)
                                     + z / np.sqrt(1 - z * z) * np.sin(w * np.sqrt(1 - z * z) * x))
    ts = step.settling(TS, ring, 1e-6, 11e-6, 1e-3, 1e-6)[0]
    envelope = np.log(1e3 / np.sqrt(1 - z * z)) / (z * w)
    assert 0.8 * envelope < ts <= envelope


def test_settling_refuses_an_unsettled_or_garbled_run():
    v = _exp_steps(TS, 3e-6, 120e-9)                 # the falling step is still moving
    with pytest.raises(MeasureError):
        step.settling(TS, v, 1e-6, 11e-6, 1e-3, 1e-6)
    with pytest.raises(MeasureError):                 # no step at all
        step.settling(TS, np.zeros_like(TS), 1e-6, 11e-6, 1e-3, 1e-6)
    with pytest.raises(MeasureError):                 # window beyond the run
        step.settling(TS, v, 15e-6, 30e-6, 1e-3, 1e-6)
    bad = _exp_steps(TS, 120e-9, 120e-9)
    bad[5000] = np.inf
    with pytest.raises(MeasureError):
        step.settling(TS, bad, 1e-6, 11e-6, 1e-3, 1e-6)


# ---- the posts of the four benches ------------------------------------------

def _post(bench, folder):
    from benches import post
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.run(bench, folder)
    return {k: float(v) for k, v in (line.split(" = ") for line in out.getvalue().splitlines())}


def _write(path, names, columns):
    rows = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


def _cmrr_tables(folder, leak_a, leak_b):
    """Both copies with the same gain (3e4, pole at 500 Hz) and a flat
    common-mode leak of the given size each."""
    f = np.logspace(-1, 5, 61)
    g = 3e4 / (1 + 1j * f / 500.0)
    _write(folder / "cmrr_g.txt", ["frequency", "ga", "ga", "gb", "gb"],
           [f, g.real, g.imag, g.real, g.imag])
    ca, cb = leak_a * (1 + 0 * f), leak_b * (1 + 0 * f)
    _write(folder / "cmrr_c.txt", ["frequency", "ca", "ca", "cb", "cb"],
           [f, ca, 0 * f, cb, 0 * f])


def test_cmrr_post_takes_the_worse_code_in_both_orders(tmp_path):
    # leaks of 3e-2 and 3e-1: 120 dB and 100 dB at DC
    for la, lb, c64, c127 in ((3e-2, 3e-1, 120.0, 100.0), (3e-1, 3e-2, 100.0, 120.0)):
        _cmrr_tables(tmp_path, la, lb)
        got = _post("cmrr", tmp_path)
        assert got["cmrr_dc_c64_db"] == pytest.approx(c64, abs=0.01)
        assert got["cmrr_dc_c127_db"] == pytest.approx(c127, abs=0.01)
        assert got["cmrr_dc_db"] == pytest.approx(100.0, abs=0.01)
        # at 10 kHz the gain is 20 times down, the leak flat: 26 dB less
        assert got["cmrr_10k_db"] == pytest.approx(100.0 - 20 * np.log10(np.hypot(1, 20)), abs=0.05)


def test_cmrr_post_needs_both_runs(tmp_path):
    _cmrr_tables(tmp_path, 3e-2, 3e-1)
    (tmp_path / "cmrr_g.txt").unlink()
    with pytest.raises(MeasureError):
        _post("cmrr", tmp_path)


def _swing_table(folder, a_pos, a_neg, ib=10e-6):
    x = np.linspace(-0.4, 0.4, 1601)
    vod = _tanh_loop(x, a_pos, a_neg)
    _write(folder / "swing_dc.txt", ["v-sweep", "vin", "vod", "vop", "von", "ib"],
           [x / 2, x, vod, 1.65 + vod / 2, 1.65 - vod / 2, ib + 0 * x])


def test_swing_post_of_a_tanh_loop(tmp_path):
    _swing_table(tmp_path, 3.0, 2.0)
    got = _post("swing", tmp_path)
    # the 1 % ends: |vod| = a*tanh(U1) on each side
    pos, neg = 2.0 * np.tanh(U1), 3.0 * np.tanh(U1)
    assert got["vod_pos_v"] == pytest.approx(pos, rel=2e-3)
    assert got["vod_neg_v"] == pytest.approx(neg, rel=2e-3)
    assert got["swing_vpp"] == pytest.approx(pos + neg, rel=2e-3)
    assert got["out_max_v"] == pytest.approx(1.65 + neg / 2, rel=1e-3)
    assert got["out_min_v"] == pytest.approx(1.65 - neg / 2, rel=1e-3)
    assert got["ib_ua"] == pytest.approx(10.0)


def test_swing_post_refuses_a_garbled_table(tmp_path):
    _swing_table(tmp_path, 3.0, 2.0)
    text = (tmp_path / "swing_dc.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "swing_dc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        _post("swing", tmp_path)


TE = np.linspace(0, 7e-6, 3501)


def _slew_table(folder, rise, fall):
    v = _ramp_edges(TE, rise, fall, amp=4.0, t_r=1e-6, t_f=4e-6)
    _write(folder / "slew_t.txt", ["time", "vin", "vod", "ib"], [TE, -v / 20, v, 10e-6 + 0 * TE])


def test_slew_post_takes_the_slower_edge_in_both_orders(tmp_path):
    for rise, fall in ((17e6, 9e6), (9e6, 17e6)):
        _slew_table(tmp_path, rise, fall)
        got = _post("slew", tmp_path)
        assert got["sr_rise_vus"] == pytest.approx(rise / 1e6, rel=1e-3)
        assert got["sr_fall_vus"] == pytest.approx(fall / 1e6, rel=1e-3)
        assert got["sr_vus"] == pytest.approx(9.0, rel=1e-3)
        assert got["sr_2080_vus"] == pytest.approx(9.0, rel=1e-3)


def test_slew_post_refuses_swapped_edges(tmp_path):
    # the output falling first: the rising edge's window sees a fall
    v = -_ramp_edges(TE, 17e6, 9e6, amp=4.0, t_r=1e-6, t_f=4e-6)
    _write(tmp_path / "slew_t.txt", ["time", "vin", "vod", "ib"], [TE, -v / 20, v, 10e-6 + 0 * TE])
    with pytest.raises(MeasureError):
        _post("slew", tmp_path)


def _settle_table(folder, tau_r, tau_f, a=0.1):
    t = TE
    v = np.full_like(t, -a / 2)
    m1 = (t >= 1e-6) & (t < 4e-6)
    v[m1] = -a / 2 + a * (1 - np.exp(-(t[m1] - 1e-6) / tau_r))
    high = -a / 2 + a * (1 - np.exp(-3e-6 / tau_r))
    m2 = t >= 4e-6
    v[m2] = high - (high + a / 2) * (1 - np.exp(-(t[m2] - 4e-6) / tau_f))
    _write(folder / "settle_t.txt", ["time", "vin", "vod", "ib"], [t, -v / 20, v, 10e-6 + 0 * t])


def test_settle_post_takes_the_slower_edge_in_both_orders(tmp_path):
    for tau_r, tau_f in ((100e-9, 150e-9), (150e-9, 100e-9)):
        _settle_table(tmp_path, tau_r, tau_f)
        got = _post("settle", tmp_path)
        assert got["ts_rise_us"] == pytest.approx(tau_r * np.log(1000) * 1e6, rel=5e-3)
        assert got["ts_fall_us"] == pytest.approx(tau_f * np.log(1000) * 1e6, rel=5e-3)
        assert got["ts_us"] == pytest.approx(0.15 * np.log(1000), rel=5e-3)
        assert got["step_rise_mv"] == pytest.approx(100.0, rel=1e-3)


def test_settle_post_refuses_a_missing_column_or_table(tmp_path):
    with pytest.raises(MeasureError):
        _post("settle", tmp_path)
    _settle_table(tmp_path, 100e-9, 150e-9)
    text = (tmp_path / "settle_t.txt").read_text().replace(" vod ", " vxx ", 1)
    (tmp_path / "settle_t.txt").write_text(text)
    with pytest.raises(MeasureError):
        _post("settle", tmp_path)
