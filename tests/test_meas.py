# =============================================================================
# test_meas.py - tests of the project's measurements
# =============================================================================
"""Tests of the project's own measurements (meas/): signals with known
answers, worst-case picks in both orders, and garbled inputs that must fail."""

import numpy as np
import pytest

from meas import MeasureError
from meas import figures, loop, table


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


F = np.logspace(-1, 9, 2001)


def test_single_pole_gain_ugf_pm():
    h = 1e4 / (1 + 1j * F / 1e3)
    assert loop.gain_db(F, h) == pytest.approx(80.0, abs=0.01)
    fu, _ = loop.unity_crossing(F, h)
    assert fu == pytest.approx(1e7, rel=0.01)
    assert loop.phase_margin(F, h) == pytest.approx(90.0, abs=0.5)


def test_two_pole_pm_matches_brute_force():
    a0, p1, p2 = 3e4, 500.0, 20e6
    h = two_pole(F, a0, p1, p2)
    fine = np.logspace(6, 8, 200001)
    hf = two_pole(fine, a0, p1, p2)
    k = np.argmin(abs(abs(hf) - 1))
    pm_true = 180 + np.degrees(np.angle(hf[k]))
    assert loop.unity_crossing(F, h)[0] == pytest.approx(fine[k], rel=0.005)
    assert loop.phase_margin(F, h) == pytest.approx(pm_true, abs=0.3)
    # a margin near 55 degrees, not 90: this is the case that matters
    assert 40 < pm_true < 70


def test_inverted_loop_is_refused():
    h = -two_pole(F, 3e4, 500.0, 20e6)
    with pytest.raises(MeasureError):
        loop.phase_margin(F, h)


def test_no_crossing_and_bad_sweeps_fail():
    h = 1e4 / (1 + 1j * F / 1e3)
    with pytest.raises(MeasureError):
        loop.unity_crossing(F[:200], h[:200])  # sweep ends before 0 dB
    with pytest.raises(MeasureError):
        loop.unity_crossing(F, 0.5 * np.ones_like(h))  # starts below 0 dB
    with pytest.raises(MeasureError):
        loop.gain_db(F[::-1], h)  # falling frequencies
    with pytest.raises(MeasureError):
        loop.gain_db(F, np.where(F > 1e5, np.nan, h))


def _injections(a, ro, zi):
    """A loop of gain -a with output impedance ro into a load zi, broken
    between the driver (y) and the load (x), solved by nodal analysis."""
    m = np.array([[1, -1], [1 / zi + a / ro, 1 / ro]], dtype=complex)
    vx, vy = np.linalg.solve(m, np.array([1, 0], dtype=complex))
    v = 1 / (1 / zi + (1 + a) / ro)
    return vx, vy, v / zi, (v + a * v) / ro


def test_return_ratio_matches_a_known_loop():
    rng = np.random.default_rng(7)
    for _ in range(20):
        a = complex(rng.uniform(2, 300), rng.uniform(-100, 100))
        ro = complex(rng.uniform(0.1, 10), rng.uniform(-2, 2))
        zi = complex(rng.uniform(0.1, 10), rng.uniform(-2, 2))
        t = loop.return_ratio(*[np.array([x]) for x in _injections(a, ro, zi)])
        assert t[0] == pytest.approx(a * zi / (ro + zi), rel=1e-9)


def test_return_ratio_catches_swapped_sides():
    vx, vy, ix, iy = _injections(50.0, 3.0, 1.0)
    right = loop.return_ratio([vx], [vy], [ix], [iy])[0]
    wrong = loop.return_ratio([vy], [vx], [iy], [ix])[0]
    assert abs(right - 50.0 * 1.0 / 4.0) < 1e-9
    assert abs(wrong - right) > 1.0
    with pytest.raises(MeasureError):
        loop.return_ratio([vx, vx], [vy], [ix], [iy])


def test_settle_time_known_edge():
    t = np.linspace(0, 100e-6, 1001)
    ok = t >= 30e-6
    assert figures.settle_time(t, ok, 10e-6) == pytest.approx(20e-6, abs=0.2e-6)
    # settled before the clock starts: zero
    assert figures.settle_time(t, t >= 5e-6, 10e-6) == 0.0


def test_settle_time_must_hold_to_the_end():
    t = np.linspace(0, 100e-6, 1001)
    ok = (t >= 30e-6) & (t < 90e-6)
    with pytest.raises(MeasureError):
        figures.settle_time(t, ok, 10e-6)
    with pytest.raises(MeasureError):
        figures.settle_time(t, np.zeros_like(ok), 10e-6)
    # a glitch after settling moves the settle time to after the glitch
    ok2 = (t >= 30e-6) & ~((t > 60e-6) & (t < 61e-6))
    assert figures.settle_time(t, ok2, 10e-6) == pytest.approx(51e-6, abs=0.2e-6)


def test_trim_range_and_step_ideal():
    lsb = 64e-6
    v = 2e-3 - lsb * np.arange(128)  # a larger code moves the offset down
    rng, step = figures.trim_range_step(v)
    assert rng == pytest.approx(63.5 * lsb, rel=1e-9)
    assert step == pytest.approx(lsb, rel=1e-9)
    rng2, step2 = figures.trim_range_step(-v)  # the other sign gives the same
    assert (rng2, step2) == pytest.approx((rng, step))


def test_trim_step_finds_the_carry_and_range_the_short_side():
    lsb = 64e-6
    v = -lsb * np.arange(128.0)
    v[64:] -= 30e-6  # a large mid-scale carry
    _, step = figures.trim_range_step(v)
    assert step == pytest.approx(94e-6, rel=1e-9)
    # short on the low side, then on the high side: the smaller is the range
    w = -lsb * np.arange(128.0)
    w[:10] -= 2 * lsb * np.arange(10)[::-1] / 10  # squeeze the low end
    low = figures.trim_range_step(w)[0]
    high = figures.trim_range_step(-w[::-1])[0]
    assert low == pytest.approx(high)
    assert low < 63.5 * lsb


def test_trim_range_step_needs_128_finite_codes():
    with pytest.raises(MeasureError):
        figures.trim_range_step(np.zeros(127))
    v = np.zeros(128)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        figures.trim_range_step(v)


def test_gain_error():
    assert figures.gain_error_pct(-50e-3, 50e-3, 5e-3, -5e-3, -10) == pytest.approx(0.0, abs=1e-9)
    assert figures.gain_error_pct(-49.9e-3, 49.9e-3, 5e-3, -5e-3, -10) == pytest.approx(0.2, rel=1e-6)
    # a swapped sign is a 200% error, not a pass
    assert figures.gain_error_pct(50e-3, -50e-3, 5e-3, -5e-3, -10) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        figures.gain_error_pct(1, 2, 3e-3, 3e-3, -10)


def test_table_reads_real_and_complex(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" frequency h h x\n 1 2 3 4\n 10 5 6 7\n")
    t = table.read(p, complex_names=("h",))
    assert list(t["h"]) == [2 + 3j, 5 + 6j]
    assert list(t["x"]) == [4, 7]


@pytest.mark.parametrize("text", [
    "",                                   # empty
    " a b\n",                             # no rows
    " a b\n 1 2\n 3\n",                   # short row
    " a b\n 1 zz\n",                      # not a number
    " a b\n 1 nan\n",                     # not finite
])
def test_table_garbled_fails(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        table.read(p)


def test_table_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        table.read(tmp_path / "none.txt")
    p = tmp_path / "t.txt"
    p.write_text(" a b\n 1 2\n")
    with pytest.raises(MeasureError):
        table.read(p, complex_names=("c",))
    with pytest.raises(MeasureError):
        table.column(table.read(p), "c")


def test_code_offsets_reads_all_codes_in_any_order():
    lines = [f"dac_vos {c} {1e-3 - 64e-6 * c:.9e}" for c in range(128)][::-1]
    v = figures.code_offsets("noise\n" + "\n".join(lines) + "\nvod_mv = 1\n")
    assert v[0] == pytest.approx(1e-3) and v[127] == pytest.approx(1e-3 - 127 * 64e-6)


@pytest.mark.parametrize("broken", ["missing", "twice", "garbled", "empty", "extra"])
def test_code_offsets_refuses_incomplete_logs(broken):
    codes = figures.DAC_POINTS
    lines = [f"dac_vos {c} {c * 1e-6:.6e}" for c in codes]
    if broken == "missing":
        lines = lines[:-1]
    elif broken == "twice":
        lines.append("dac_vos 4 1e-6")
    elif broken == "garbled":
        lines[3] = "dac_vos 4 x"
    elif broken == "extra":
        lines.append("dac_vos 5 5e-6")
    else:
        lines = []
    with pytest.raises(MeasureError):
        figures.code_offsets("\n".join(lines), codes)


def test_dac_points_rebuild_the_transfer_and_catch_a_carry_error():
    """A binary DAC of 64 uV steps from +4.064 mV, read at the bench's
    points: the sum is exact; 5 uV off at code 63 shows as 5 uV."""
    def vos(c):
        return 4.064e-3 - 64e-6 * c
    got = {c: vos(c) for c in figures.DAC_POINTS}
    built, err = figures.dac_from_points(got)
    assert built[100] == pytest.approx(vos(100)) and err == pytest.approx(0, abs=1e-15)
    got[63] += 5e-6
    assert figures.dac_from_points(got)[1] == pytest.approx(5e-6)
    got[63] -= 5e-6
    got[127] -= 7e-6
    assert figures.dac_from_points(got)[1] == pytest.approx(7e-6)


def test_settle_or_window():
    t = np.linspace(0, 200e-6, 2001)
    assert figures.settle_or_window(t, t >= 30e-6, 1e-6) == pytest.approx((29e-6, True), abs=0.2e-6)
    # never settles: the whole window after the clock, flagged unsettled
    ts, settled = figures.settle_or_window(t, np.zeros_like(t, dtype=bool), 1e-6)
    assert ts == pytest.approx(199e-6) and settled is False
    # settles, then falls out before the end: unsettled too
    ts, settled = figures.settle_or_window(t, (t > 30e-6) & (t < 150e-6), 1e-6)
    assert settled is False
    with pytest.raises(MeasureError):
        figures.settle_or_window(t[:1], np.ones(1, dtype=bool), 0.0)


def _startup_tables(tmp_path, ramps, vodop=-44.7e-3):
    """Tables of the startup deck: for each ramp (file, t, bias settles at,
    output settles at, output's end value)."""
    (tmp_path / "startup_op.txt").write_text(f" a ibop vodop\n 0 1e-05 {vodop:.9e}\n")
    for name, t, ib_at, vod_at, vod_end in ramps:
        ib = np.where(t >= ib_at, 10e-6, 0.0)
        vod = np.where(t >= vod_at, vod_end, 0.0)
        rows = "\n".join(f" {a:.9e} {0.0:.9e} {b:.9e} {3.3:.9e} {c:.9e}"
                         for a, b, c in zip(t, ib, vod))
        (tmp_path / name).write_text(" time vocm ib vsup vod\n" + rows + "\n")


def _startup_post(tmp_path):
    import io
    import contextlib
    from benches import post
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.startup(tmp_path)
    return {k: float(v) for k, v in (line.split(" = ") for line in out.getvalue().splitlines())}


T1 = np.linspace(0, 200e-6, 2001)
T2 = np.linspace(0, 1.2e-3, 2401)


def test_startup_post_takes_the_worse_ramp_in_both_orders(tmp_path):
    """The startup post prints the worse of the two ramps, whichever it is."""
    v = -44.7e-3
    for fast, slow, worst in ((21e-6, 0.0, 20.0), (5e-6, 1.05e-3, 50.0)):
        _startup_tables(tmp_path, [("startup_1us.txt", T1, fast, 0.0, v),
                                   ("startup_1ms.txt", T2, slow, 0.0, v)])
        got = _startup_post(tmp_path)
        assert got["settle_us"] == pytest.approx(worst, abs=0.6)


def test_startup_post_waits_for_the_trim_correction(tmp_path):
    """The bias settles at once; the output reaches its operating-point value
    30 us after the 1 us ramp: the row reads 30 us, not 0."""
    v = -44.7e-3
    _startup_tables(tmp_path, [("startup_1us.txt", T1, 0.0, 31e-6, v),
                               ("startup_1ms.txt", T2, 0.0, 0.0, v)])
    got = _startup_post(tmp_path)
    assert got["settle_us"] == pytest.approx(30.0, abs=0.2)
    assert got["trim_settle_1us_us"] == pytest.approx(30.0, abs=0.2)
    assert got["trim_op_mv"] == pytest.approx(44.7 / 11, rel=1e-6)


def test_startup_post_band_is_half_a_step_at_the_input(tmp_path):
    """0.5 LSB x 11 = 352 uV at the output: 300 uV off settles, 400 uV off and
    the correction of the wrong sign do not (the window is printed)."""
    v = -44.7e-3
    for end, settled in ((v + 300e-6, 1.0), (v - 400e-6, 0.0), (-v, 0.0)):
        _startup_tables(tmp_path, [("startup_1us.txt", T1, 0.0, 0.0, end),
                                   ("startup_1ms.txt", T2, 0.0, 0.0, v)])
        got = _startup_post(tmp_path)
        assert got["settled_1us"] == settled
        if not settled:
            assert got["settle_us"] == pytest.approx(199.0, abs=0.01)


def test_startup_post_needs_the_output_column(tmp_path):
    _startup_tables(tmp_path, [("startup_1us.txt", T1, 0.0, 0.0, -44.7e-3),
                               ("startup_1ms.txt", T2, 0.0, 0.0, -44.7e-3)])
    text = (tmp_path / "startup_1ms.txt").read_text().replace(" vod\n", "\n", 1)
    (tmp_path / "startup_1ms.txt").write_text(text)
    with pytest.raises(MeasureError):
        _startup_post(tmp_path)


def test_input_referred_divides_by_the_noise_gain():
    assert figures.input_referred(-44.0e-3, 11.0) == pytest.approx(4.0e-3, rel=1e-12)
    assert figures.input_referred(44.0e-3, 11.0) == pytest.approx(4.0e-3, rel=1e-12)
    with pytest.raises(MeasureError):
        figures.input_referred(1e-3, 0.5)
    with pytest.raises(MeasureError):
        figures.input_referred(float("nan"), 11.0)


def test_superposition_rebuilds_a_binary_dac_with_a_carry_error():
    # unit 64 uV, bit 6 one unit short: the step at 63 -> 64 is 0 uV; the
    # rest are one unit; the signs are those of the macro (code up, offset down)
    lsb = 64e-6
    weights = -lsb * np.array([1, 2, 4, 8, 16, 32, 63.0])
    v0 = 4.0e-3
    vbits = v0 + weights
    v = figures.dac_by_superposition(v0, vbits)
    assert v.shape == (128,)
    assert v[0] == pytest.approx(v0)
    assert v[5] == pytest.approx(v0 - 5 * lsb)
    assert v[127] == pytest.approx(v0 - 126 * lsb)
    steps = np.diff(v)
    assert steps[63] == pytest.approx(0.0, abs=1e-12)
    assert np.all(np.abs(np.delete(steps, [63])) == pytest.approx(lsb))
    rng, step = figures.trim_range_step(v)
    assert step == pytest.approx(lsb)          # the largest step: one unit
    # the middle is (v[63] + v[64]) / 2 = v[63]: code 0 sits 63 units away
    assert rng == pytest.approx(63 * lsb)


def test_superposition_refuses_wrong_or_garbled_input():
    with pytest.raises(MeasureError):
        figures.dac_by_superposition(0.0, [1e-6] * 6)
    with pytest.raises(MeasureError):
        figures.dac_by_superposition(float("nan"), [1e-6] * 7)
    with pytest.raises(MeasureError):
        figures.dac_by_superposition(0.0, [1e-6] * 6 + [float("inf")])


def test_rejection_of_a_known_leak():
    f = np.logspace(-1, 6, 71)
    gain = 3e4 / (1 + 1j * f / 500.0)        # the amplifier, pole at 500 Hz
    leak = 3e4 * 1e-3 * np.ones_like(f)      # flat leak: 60 dB at DC
    dc, at10k = figures.rejection_db(f, gain, leak, (1.0, 1e4))
    assert dc == pytest.approx(60.0, abs=0.01)
    assert at10k == pytest.approx(60.0 - 20 * np.log10(np.hypot(1, 20.0)), abs=0.05)
    # gain and leak swapped gives the negative: the order is not symmetric
    assert figures.rejection_db(f, leak, gain, (1.0,))[0] == pytest.approx(-60.0, abs=0.01)


def test_rejection_refuses_bad_input():
    f = np.logspace(0, 5, 51)
    g = np.ones_like(f)
    with pytest.raises(MeasureError):
        figures.rejection_db(f, g, np.zeros_like(f), (10.0,))
    with pytest.raises(MeasureError):
        figures.rejection_db(f, g, g, (1e6,))            # outside the sweep
    with pytest.raises(MeasureError):
        figures.rejection_db(f[::-1], g, g, (10.0,))     # falling sweep
    with pytest.raises(MeasureError):
        figures.rejection_db(f, g[:-1], g, (10.0,))


# ---- self-trim calibration timing ---------------------------------------------
from meas.figures import calibration, rises  # noqa: E402


def _steps(t, edges):
    """A 0/1 signal over t that toggles at each time in edges."""
    x = np.zeros_like(t)
    for e in edges:
        x = np.where(t >= e, 1.0 - x, x)
    return x


def test_rises_interpolates_upward_crossings_only():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert rises(t, x, 0.5) == pytest.approx([0.5, 3.0])


def test_calibration_times_the_last_start_before_done():
    t = np.linspace(0, 1e-3, 10001)
    start = _steps(t, [100e-6, 150e-6, 300e-6, 460e-6])
    done = _steps(t, [460e-6])
    t0, t1 = calibration(t, start, done, 0.5)
    assert t0 == pytest.approx(300e-6, abs=0.2e-6)
    assert t1 == pytest.approx(460e-6, abs=0.2e-6)
    # a start that follows done is not the calibration's
    start2 = _steps(t, [300e-6, 460e-6, 700e-6])
    assert calibration(t, start2, done, 0.5)[0] == pytest.approx(300e-6, abs=0.2e-6)


def test_calibration_without_done_is_none():
    t = np.linspace(0, 1e-3, 101)
    assert calibration(t, _steps(t, [1e-4]), np.zeros_like(t), 0.5) is None


def test_calibration_refuses_done_without_start_or_falling_again():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        calibration(t, np.zeros_like(t), _steps(t, [5e-4]), 0.5)
    with pytest.raises(MeasureError):
        calibration(t, _steps(t, [1e-4]), _steps(t, [5e-4, 8e-4]), 0.5)
    with pytest.raises(MeasureError):
        calibration(t[:5], np.zeros(4), np.zeros(4), 0.5)
    bad = _steps(t, [5e-4])
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        calibration(t, _steps(t, [1e-4]), bad, 0.5)


def _selftrim_table(tmp_path, t_start, t_done, vod_after, code=77, dvdd=1.2):
    t = np.linspace(0, 1.3e-3, 13001)
    sw_short = np.where((t >= t_start) & (t < t_done), dvdd, 0.0)
    done = np.where(t >= t_done, dvdd, 0.0) if t_done else np.zeros_like(t)
    vod = np.where(t >= (t_done or 2.0) + 5e-6, vod_after, 1.5)
    cols = {"vod": vod, "vocm": np.full_like(t, 2e-3), "ib": np.full_like(t, 10e-6),
            "cal_done": done, "sw_short": sw_short, "dvdd": np.full_like(t, dvdd)}
    for k in range(7):
        cols[f"co{k}"] = np.full_like(t, dvdd * ((code >> k) & 1))
    names = list(cols)
    rows = "\n".join(" ".join(f"{v:.9e}" for v in (t[i], *(cols[n][i] for n in names))) for i in range(len(t)))
    (tmp_path / "selftrim_t.txt").write_text(" time " + " ".join(names) + "\n" + rows + "\n")


def _post(tmp_path, bench):
    import io
    import contextlib
    from benches import post
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.run(bench, tmp_path)
    return {k: float(v) for k, v in (line.split(" = ") for line in out.getvalue().splitlines())}


def test_selftrim_post_reads_time_offset_and_code(tmp_path):
    """A calibration from 900 to 1050 us leaving -550 uV at the output: 150 us,
    50 uV at the input (vod/11), code 77; the sign does not matter."""
    for vod in (-550e-6, 550e-6):
        _selftrim_table(tmp_path, 900e-6, 1050e-6, vod)
        got = _post(tmp_path, "selftrim")
        assert got["done"] == 1.0
        assert got["cal_us"] == pytest.approx(150.0, abs=0.2)
        assert got["offset_uv"] == pytest.approx(50.0, rel=1e-6)
        assert got["code"] == 77.0
        assert got["vocm_mv"] == pytest.approx(2.0)


def test_selftrim_post_without_done_prints_done_zero_only(tmp_path):
    _selftrim_table(tmp_path, 900e-6, 0, 0.0)
    assert _post(tmp_path, "selftrim") == {"done": 0.0}


def test_selftrim_post_needs_its_columns(tmp_path):
    _selftrim_table(tmp_path, 900e-6, 1050e-6, 1e-4)
    text = (tmp_path / "selftrim_t.txt").read_text().replace(" sw_short", " sw_other", 1)
    (tmp_path / "selftrim_t.txt").write_text(text)
    with pytest.raises(MeasureError):
        _post(tmp_path, "selftrim")
    (tmp_path / "selftrim_t.txt").unlink()
    with pytest.raises(MeasureError):
        _post(tmp_path, "selftrim")


def test_selftrim_post_weighs_time_not_points(tmp_path):
    """Raw simulator points crowd where the output sits at +1 mV in the first
    half of the reading window and spread where it sits at -1 mV: the mean is
    0 uV by time, not the +1 mV side's weight by points."""
    _selftrim_table(tmp_path, 900e-6, 1050e-6, 0.0)
    lines = (tmp_path / "selftrim_t.txt").read_text().splitlines()
    head, rows = lines[0], [ln.split() for ln in lines[1:]]
    keep = []
    for r in rows:
        t = float(r[0])
        if 1060e-6 <= t < 1065e-6:
            r[1] = f"{1e-3:.9e}"
            keep.append(r)
            for k in range(1, 10):
                extra = list(r)
                extra[0] = f"{t + k * 1e-8:.9e}"
                keep.append(extra)
        elif 1065e-6 <= t <= 1070e-6:
            r[1] = f"{-1e-3:.9e}"
            keep.append(r)
        else:
            keep.append(r)
    (tmp_path / "selftrim_t.txt").write_text(head + "\n" + "\n".join(" ".join(r) for r in keep) + "\n")
    got = _post(tmp_path, "selftrim")
    assert abs(got["offset_uv"]) < 10.0


def test_selftrim_post_fails_on_time_going_back(tmp_path):
    _selftrim_table(tmp_path, 900e-6, 1050e-6, 1e-4)
    lines = (tmp_path / "selftrim_t.txt").read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    (tmp_path / "selftrim_t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        _post(tmp_path, "selftrim")


def _dac_sweep_post(tmp_path, vos):
    import io
    import contextlib
    from benches import post
    (tmp_path / "run.log").write_text("\n".join(f"dac_vos {c} {vos(c):.12e}" for c in range(128)))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        post.dac_sweep(tmp_path)
    return {k: float(v) for k, v in (line.split(" = ") for line in out.getvalue().splitlines())}


def test_dac_sweep_post_measures_every_code(tmp_path):
    """64 uV steps from +4.064 mV, one carry 6 uV long at 63 -> 64: the
    step is 70 uV, the range 4.064 mV - 32 uV, and the superposition of
    the single-bit points misses by 6 uV at every code from 64 up but 64."""
    def vos(c):
        return 4.064e-3 - 64e-6 * c - (6e-6 if c >= 64 and c != 64 else 0.0)
    got = _dac_sweep_post(tmp_path, vos)
    assert got["step_uv"] == pytest.approx(70.0)
    assert got["superposition_uv"] == pytest.approx(6.0)
    assert got["lsb_uv"] == pytest.approx((64e-6 * 127 + 6e-6) / 127 * 1e6)
    (tmp_path / "run.log").write_text("dac_vos 0 1e-3\n")
    from benches import post
    with pytest.raises(MeasureError):
        post.dac_sweep(tmp_path)


def test_cm_range_around_the_centre_in_both_directions():
    """Offset flat within 64 uV from 0.5 to 2.2 V, off beyond; a point with
    a broken reading at 2.4 V and a flat stretch beyond it: the range stops
    at the first point out, whichever side."""
    vcm = np.round(np.arange(0.1, 3.21, 0.1), 3)
    vos = np.where((vcm >= 0.5) & (vcm <= 2.2), 10e-6, 500e-6)
    vos[(vcm > 2.45)] = 10e-6
    good = np.ones_like(vcm, dtype=bool)
    good[np.isclose(vcm, 2.4)] = False
    assert figures.cm_range(vcm, vos, good, 1.65, 64e-6) == pytest.approx((0.5, 2.2))
    flipped = vos.copy()
    flipped[np.isclose(vcm, 0.6)] = 80e-6          # 70 uV off: out, so low end 0.7
    assert figures.cm_range(vcm, flipped, good, 1.65, 64e-6) == pytest.approx((0.7, 2.2))
    good[np.isclose(vcm, 1.9)] = False
    assert figures.cm_range(vcm, vos, good, 1.65, 64e-6) == pytest.approx((0.5, 1.8))


def test_cm_range_fails_on_bad_input():
    vcm = np.array([1.0, 1.5, 2.0])
    with pytest.raises(MeasureError):
        figures.cm_range(vcm, np.zeros(3), np.array([True, False, True]), 1.5, 64e-6)
    with pytest.raises(MeasureError):
        figures.cm_range(vcm[::-1], np.zeros(3), np.ones(3, bool), 1.5, 64e-6)
    with pytest.raises(MeasureError):
        figures.cm_range(vcm, np.array([0, np.nan, 0]), np.ones(3, bool), 1.5, 64e-6)
