# =============================================================================
# test_plots.py - tests of the sample reader and the datasheet's curves
# =============================================================================
"""Tests of meas.samples (the trim samples' logs read back) and of
doc/plots.py on a small made-up sign-off folder: known answers, worst picks
in both orders, and missing or garbled files that must stop a plot. The
plotting part needs matplotlib; without it these tests fail."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, samples

ROOT = Path(__file__).resolve().parent.parent


# ---- the sample reader ------------------------------------------------------
def write_log(folder, n, lines, corner="tt"):
    d = folder / f"{corner}_sample_{n}"
    d.mkdir(parents=True)
    (d / "command.log").write_text("\n".join(lines) + "\n")
    return d


def test_read_log_exact():
    got = samples.read_log("a = 1.5\n\nb_2 = -3e-2\nsearch: 64:+ 32:-\n", trails=("search:",))
    assert got == {"a": 1.5, "b_2": -0.03}


@pytest.mark.parametrize("text", [
    "a = 1.5x",            # garbled number
    "a = ",                # no number
    "a = nan",             # not finite
    "a = 1\na = 2",        # printed twice
    "a 1",                 # no '='
    "two words = 1",       # not a name
    "search: 64:+",        # a trail not named as read elsewhere
])
def test_read_log_garbled_fails(text):
    with pytest.raises(MeasureError):
        samples.read_log(text)


def test_samples_read_back_in_sample_order(tmp_path):
    # eleven samples: tt_sample_10 sorts before tt_sample_2 by name, not by N
    for n in (3, 11, 1, 10, 2, 4, 5, 6, 7, 8, 9):
        write_log(tmp_path, n, ["code = 54", "search: 64:- 32:+",
                                f"offset_uv = {n * 1.25}", f"untrimmed_uv = {-100.0 * n}"])
    write_log(tmp_path, 1, ["offset_uv = 999"], corner="ff")   # another corner: not read
    numbers, v = samples.read_samples(tmp_path, ["untrimmed_uv", "offset_uv"])
    assert numbers == list(range(1, 12))
    assert list(v["offset_uv"]) == [n * 1.25 for n in range(1, 12)]
    assert list(v["untrimmed_uv"]) == [-100.0 * n for n in range(1, 12)]


def test_samples_three_exact(tmp_path):
    write_log(tmp_path, 2, ["trimmed_uv = -12.5", "lsb_uv = 64.1"])
    write_log(tmp_path, 1, ["trimmed_uv = 30.25", "lsb_uv = 63.9"])
    write_log(tmp_path, 3, ["trimmed_uv = 0.5", "lsb_uv = 64.7"])
    numbers, v = samples.read_samples(tmp_path, ["trimmed_uv", "lsb_uv"])
    assert numbers == [1, 2, 3]
    assert list(v["trimmed_uv"]) == [30.25, -12.5, 0.5]
    assert list(v["lsb_uv"]) == [63.9, 64.1, 64.7]


def test_sample_missing_name_fails(tmp_path):
    write_log(tmp_path, 1, ["trimmed_uv = 1", "lsb_uv = 64"])
    write_log(tmp_path, 2, ["lsb_uv = 64"])
    with pytest.raises(samples.MissingName) as err:
        samples.read_samples(tmp_path, ["trimmed_uv", "lsb_uv"])
    assert err.value.name == "trimmed_uv" and "tt_sample_2" in str(err.value)


def test_sample_garbled_number_fails(tmp_path):
    write_log(tmp_path, 1, ["trimmed_uv = 1"])
    write_log(tmp_path, 2, ["trimmed_uv = 1.2.3"])
    with pytest.raises(MeasureError, match="tt_sample_2"):
        samples.read_samples(tmp_path, ["trimmed_uv"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(MeasureError, match="no tt_sample_N"):
        samples.read_samples(tmp_path, ["trimmed_uv"])
    with pytest.raises(MeasureError, match="no such folder"):
        samples.read_samples(tmp_path / "absent", ["trimmed_uv"])


def test_sample_gap_and_missing_log_fail(tmp_path):
    write_log(tmp_path, 1, ["trimmed_uv = 1"])
    write_log(tmp_path, 3, ["trimmed_uv = 1"])
    with pytest.raises(MeasureError, match="missing \\[2\\]"):
        samples.read_samples(tmp_path, ["trimmed_uv"])
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(MeasureError, match="no such log"):
        samples.read_samples(tmp_path, ["trimmed_uv"])


# ---- a made-up sign-off folder ----------------------------------------------
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NOISE_AT = {"tt": 12.0, "ss_cold": 11.0, "ss_hot": 15.0, "ff_cold": 10.0, "ff_hot": 10.5}
CORE = "* The cells of bench x\n* core, extracted by Magic\n.subckt core a b\n.ends core\n"


def table_text(names, rows):
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in r) for r in rows) + "\n"


def run(spec, *parts, core=CORE):
    d = spec.joinpath(*parts)
    d.mkdir(parents=True)
    (d / "cells.spice").write_text(core)
    return d


def ramp_rows(tramp, tend, n=400):
    t = np.unique(np.concatenate([np.linspace(0, tramp, 50), np.linspace(tramp, tend, n)]))
    vsup = np.minimum(t / tramp, 1) * 3.3
    ib = 10e-6 * (1 - np.exp(-t / (tramp + 5e-6)))
    vod = -45e-3 * (1 - np.exp(-t / (tramp + 10e-6)))
    return [(a, 1e-3, b, c, d) for a, b, c, d in zip(t, ib, vsup, vod)]


def make_spec(root, noise_at=NOISE_AT, signed=True):
    spec = root / "spec"
    f = np.logspace(-1, 9, 101)
    h = 1e4 / (1 + 1j * f / 1e3)
    for c in CORNERS:
        d = run(spec, "ac", c)
        (d / "ac_h.txt").write_text(table_text(["frequency", "h", "h"],
                                               zip(f, h.real, h.imag)))
        d = run(spec, "dac", f"{c}_temp_27_vdd_3.3")
        (d / "run.log").write_text("".join(f"dac_vos {k} {(63.5 - k) * 64e-6:.6e}\n"
                                           for k in (0, 1, 2, 4, 8, 16, 32, 64, 63, 127)))
        d = run(spec, "noise", c)
        fn = np.logspace(1, 6, 51)
        a = noise_at[c] * 1e-9 * np.sqrt(1 + 1e3 / fn)
        (d / "noise_a.txt").write_text(table_text(["frequency", "en"], zip(fn, a)))
        (d / "noise_b.txt").write_text(table_text(["frequency", "en"], zip(fn, 0.7 * a)))
        (d / "post.log").write_text(f"en_100k_nv = {noise_at[c]}\nen_1k_nv = 40\n")
    d = run(spec, "startup", "tt")
    (d / "startup_op.txt").write_text(table_text(["vdd", "ibop", "vodop"], [(3.3, 10e-6, -45e-3)]))
    names = ["time", "vocm", "ib", "vsup", "vod"]
    (d / "startup_1us.txt").write_text(table_text(names, ramp_rows(1e-6, 200e-6)))
    (d / "startup_1ms.txt").write_text(table_text(names, ramp_rows(1e-3, 1.2e-3)))
    for n in range(1, 5):
        d = run(spec, "trim", f"tt_sample_{n}")
        lines = ["code = 60", "search: 64:- 32:+", f"offset_uv = {3.0 * n}",
                 f"untrimmed_uv = {-300.0 * n + 500}"]
        curves = list(lines)
        if signed:
            lines += [f"trimmed_uv = {-3.0 * n}", f"trimmed_m40_uv = {-40.0 - n}",
                      f"trimmed_125_uv = {125.0 + n}"]
            curves += [f"trimmed_uv = {-3.0 * n}", f"trimmed_3v0_uv = {-30.0 - n}",
                       f"trimmed_3v6_uv = {36.0 + n}"]
        (d / "command.log").write_text("\n".join(lines) + "\n")
        d = run(spec, "trim_curves", f"tt_sample_{n}")
        (d / "command.log").write_text("\n".join(curves) + "\n")
    return spec


@pytest.fixture(scope="module")
def plots():
    path = ROOT / "doc" / "plots.py"
    spec = importlib.util.spec_from_file_location("doc_plots", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- the plots' data: known answers -----------------------------------------
def test_noise_worst_corner_both_orders(plots, tmp_path):
    data, netlist = plots.load_noise(make_spec(tmp_path / "a"))
    assert data["worst"] == "ss_hot" and list(data["curves"]) == ["tt", "ss_hot"]
    assert netlist == "core extracted"
    swapped = dict(NOISE_AT, ss_hot=11.0, ss_cold=15.0)
    data, _ = plots.load_noise(make_spec(tmp_path / "b", swapped))
    assert data["worst"] == "ss_cold" and list(data["curves"]) == ["tt", "ss_cold"]
    (bridge, alone), = [data["curves"]["ss_cold"]]
    assert bridge[1][-1] == pytest.approx(15.0e-9, rel=1e-3)      # with the bridge: noise_a
    assert alone[1][-1] == pytest.approx(0.7 * 15.0e-9, rel=1e-3)  # amplifier alone: noise_b
    data, _ = plots.load_noise(make_spec(tmp_path / "c", dict(NOISE_AT, tt=20.0)))
    assert data["worst"] == "tt" and list(data["curves"]) == ["tt"]


def test_startup_time_from_ramp_end(plots, tmp_path):
    data, _ = plots.load_startup(make_spec(tmp_path))
    fast, slow = data["ramps"]
    assert fast["t"][0] == pytest.approx(-1e-6) and fast["t"][-1] == pytest.approx(199e-6)
    assert slow["t"][0] == pytest.approx(-1e-3) and slow["t"][-1] == pytest.approx(200e-6)
    assert fast["vsup"][np.argmin(abs(fast["t"]))] == pytest.approx(3.3)
    assert data["end"] == {"ib": 10e-6, "vod": -45e-3}


def test_startup_ramp_at_wrong_time_fails(plots, tmp_path):
    spec = make_spec(tmp_path)
    names = ["time", "vocm", "ib", "vsup", "vod"]
    (spec / "startup/tt/startup_1us.txt").write_text(table_text(names, ramp_rows(2e-6, 200e-6)))
    with pytest.raises(MeasureError, match="does not end its ramp at 1 us"):
        plots.load_startup(spec)
    (spec / "startup/tt/startup_1us.txt").write_text(table_text(names, ramp_rows(0.5e-6, 200e-6)))
    with pytest.raises(MeasureError, match="does not end its ramp at 1 us"):
        plots.load_startup(spec)


def test_trimmed_over_temperature_and_supply_in_order(plots, tmp_path):
    spec = make_spec(tmp_path)
    (xs, m), _ = plots.load_temp(spec)
    assert xs == [-40, 27, 125]
    assert m.tolist() == [[-40.0 - n, -3.0 * n, 125.0 + n] for n in range(1, 5)]
    (xs, m), _ = plots.load_supply(spec)
    assert xs == [3.0, 3.3, 3.6]
    assert m.tolist() == [[-30.0 - n, -3.0 * n, 36.0 + n] for n in range(1, 5)]


def test_hist_signed_or_magnitude(plots, tmp_path):
    data, _ = plots.load_hist(make_spec(tmp_path / "a"))
    assert data["signed"] and data["trimmed"].tolist() == [-3.0, -6.0, -9.0, -12.0]
    assert data["untrimmed"].tolist() == [200.0, -100.0, -400.0, -700.0]
    data, _ = plots.load_hist(make_spec(tmp_path / "b", signed=False))
    assert not data["signed"] and data["trimmed"].tolist() == [3.0, 6.0, 9.0, 12.0]


def test_trimmed_bins_hold_every_sample(plots):
    for v, signed in (([-400.0, 5.0], True), ([5.0, 400.0], True), ([0.0, 151.0], False)):
        bins = plots.trimmed_bins(np.array(v), signed)
        assert bins[0] <= min(v) and bins[-1] >= max(v)
        assert bins[0] <= -150 if signed else bins[0] == 0
        assert bins[-1] >= 150


def test_extracted_blocks(plots, tmp_path):
    a = run(tmp_path, "a")
    b = run(tmp_path, "b", core="* The cells of bench x\n* core\n.subckt core a b\n.ends core\n")
    c = run(tmp_path, "c", core=".subckt core a b\n.ends core\n")
    mixed = ("* The cells of bench x\n* core, extracted by Magic\n.subckt core a b\n.ends core\n"
             "* bias, extracted by Magic\n.subckt bias a\n.ends bias\n"
             "* trimdac\n.subckt trimdac a b\n.ends trimdac\n")
    m = run(tmp_path, "m", core=mixed)
    assert plots.extracted_blocks([a]) == "core extracted"
    assert plots.extracted_blocks([b]) == "schematic"
    assert plots.extracted_blocks([m]) == "bias, core extracted; others schematic"
    with pytest.raises(MeasureError, match="disagree"):
        plots.extracted_blocks([a, b])
    with pytest.raises(MeasureError, match="disagree"):
        plots.extracted_blocks([a, m])
    with pytest.raises(MeasureError, match="no core header"):
        plots.extracted_blocks([c])
    (a / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no such netlist"):
        plots.extracted_blocks([a])


# ---- every plot drawn, or named as not drawn --------------------------------
NAMES = ["ac.png", "noise.png", "dac.png", "offset_hist.png", "offset_temp.png",
         "offset_supply.png", "startup.png"]


def test_all_plots_drawn(plots, tmp_path):
    out = tmp_path / "img"
    assert plots.main(make_spec(tmp_path), out) == []
    for name in NAMES:
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and 5_000 < len(data) < 60_000, name


@pytest.mark.parametrize("harm, lost", [
    (lambda s: (s / "noise/ss_hot/noise_b.txt").unlink(), ["noise.png"]),
    (lambda s: (s / "noise/ff_cold/post.log").write_text("en_100k_nv = 1O.2\n"), ["noise.png"]),
    (lambda s: (s / "ac/ff_hot/ac_h.txt").write_text("frequency h h\n1 2 x\n"), ["ac.png"]),
    (lambda s: (s / "dac/tt_temp_27_vdd_3.3/run.log").write_text("dac_vos 0 1e-3\n"), ["dac.png"]),
    (lambda s: (s / "startup/tt/startup_op.txt").unlink(), ["startup.png"]),
    (lambda s: (s / "ac/tt/cells.spice").unlink(), ["ac.png"]),
    (lambda s: (s / "trim/tt_sample_3/command.log").write_text("trimmed_uv = 1\n"),
     ["offset_hist.png", "offset_temp.png"]),
    (lambda s: (s / "trim_curves/tt_sample_2/command.log").write_text("trimmed_3v0_uv = x\n"),
     ["offset_supply.png"]),
])
def test_missing_or_garbled_file_stops_its_plot(plots, tmp_path, harm, lost):
    spec = make_spec(tmp_path)
    harm(spec)
    out = tmp_path / "img"
    assert plots.main(spec, out) == lost
    for name in NAMES:
        assert (out / name).exists() == (name not in lost), name


def test_run_without_signed_offsets(plots, tmp_path):
    out = tmp_path / "img"
    assert plots.main(make_spec(tmp_path, signed=False), out) == ["offset_temp.png",
                                                                  "offset_supply.png"]
    assert (out / "offset_hist.png").is_file()


def test_command_line_fails_without_data(tmp_path):
    script = str(ROOT / "doc" / "plots.py")
    p = subprocess.run([sys.executable, script], capture_output=True, text=True)
    assert p.returncode != 0 and "Usage" in p.stderr
    p = subprocess.run([sys.executable, script, str(tmp_path / "absent")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "no such folder" in p.stderr


def test_supply_curves_from_their_own_folder(plots, tmp_path):
    spec = make_spec(tmp_path / "a")
    other = make_spec(tmp_path / "b")
    (other / "trim_curves/tt_sample_1/command.log").write_text("trimmed_uv = -3\n")
    out = tmp_path / "img"
    assert plots.main(spec, out, curves=other) == ["offset_supply.png"]
    assert plots.main(spec, out, curves=spec) == []
