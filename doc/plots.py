# =============================================================================
# plots.py - the datasheet's typical curves from a sign-off run
# =============================================================================
"""Draw the datasheet's typical curves from the tables a sign-off run left.

Usage: python3 doc/plots.py BUILD_SPEC_FOLDER [CURVES_SPEC_FOLDER]
(e.g. build/signoff/trimamp/spec, the folder that `signoff run
signoff/trimamp.toml` leaves, and build/datasheet/trim_curves/spec, which
`make datasheet-benches` leaves; the second defaults to the first). Needs
matplotlib.

Writes into doc/img/, each from files of the given folder only:
  ac.png             open-loop differential gain and phase, each corner
                     (ac/CORNER/ac_h.txt)
  noise.png          input noise density, amplifier alone and with the bridge,
                     at tt and at the corner worst at 100 kHz with the bridge
                     (noise/CORNER/noise_a.txt, noise_b.txt, post.log)
  dac.png            input-referred offset against trim code, 27 C, 3.3 V,
                     each corner's process (dac/CORNER_temp_27_vdd_3.3/run.log)
  offset_hist.png    untrimmed and trimmed offset of the trim samples
                     (trim/tt_sample_N/command.log)
  offset_temp.png    trimmed offset, signed, of each sample at -40, 27, 125 C
  offset_supply.png  trimmed offset, signed, of each sample at 3.0, 3.3, 3.6 V
                     (trim_curves/tt_sample_N/command.log of the second folder)
  startup.png        vdd, vocm, bias current and differential output after
                     the 1 us and the 1 ms supply ramp at tt
                     (startup/tt/startup_1us.txt, startup_1ms.txt, startup_op.txt)
Each title names the blocks simulated from their layouts, read from the cells.spice
of every run folder it uses. A plot whose files are missing or garbled is
not written: the script names the file and what is wrong, draws the others,
and exits 1. doc/img/core.png is drawn by layout/png.py, not here."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasureError, figures, samples, table  # noqa: E402

# ---- the run and the limits -------------------------------------------------
CORNERS        = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DAC_RUN        = "{}_temp_27_vdd_3.3"             # dac bench: 27 C, 3.3 V
NOISE_LIMIT_NV = 20.0                             # specification: input noise
NOISE_AT_HZ    = 1e5                              #   at 100 kHz
OFFSET_LIMIT   = 150.0                            # uV, specification: trimmed offset
RAMPS          = (("1 us", "startup_1us.txt", 1e-6),
                  ("1 ms", "startup_1ms.txt", 1e-3))
TEMPS          = ((-40, "trimmed_m40_uv"), (27, "trimmed_uv"), (125, "trimmed_125_uv"))
SUPPLIES       = ((3.0, "trimmed_3v0_uv"), (3.3, "trimmed_uv"), (3.6, "trimmed_3v6_uv"))
DPI            = 80
IMG            = Path(__file__).resolve().parent / "img"


# ---- the run's folders ------------------------------------------------------
def run_dir(spec, *parts):
    """A run folder of the sign-off run; a missing one raises."""
    d = Path(spec).joinpath(*parts)
    if not d.is_dir():
        raise MeasureError(f"{d}: no such run folder")
    return d


def extracted_blocks(dirs):
    """Which blocks the runs simulated from their layouts, from the header
    signoff writes above each cell in every run folder's cells.spice ('* core,
    extracted by ...' or '* core' right above '.subckt core'): 'bias, core
    extracted; others schematic', 'schematic' or 'all blocks extracted'.
    Folders that disagree, or a netlist with no core header, raise."""
    seen = set()
    for d in dirs:
        path = Path(d) / "cells.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        lines = [ln.strip() for ln in path.read_text(errors="replace").splitlines()]
        extracted, schematic = [], []
        for ln, nxt in zip(lines, lines[1:] + [""]):
            m = re.fullmatch(r"\* (\w+), extracted by .*", ln)
            if m:
                extracted.append(m.group(1))
            elif re.fullmatch(r"\* \w+", ln) and nxt.lower().startswith(f".subckt {ln[2:].lower()} "):
                schematic.append(ln[2:])
        if "core" not in extracted + schematic:
            raise MeasureError(f"{path}: no core header line")
        seen.add((tuple(sorted(extracted)), bool(schematic)))
    if len(seen) != 1:
        raise MeasureError(f"the run folders disagree on the extracted blocks: {sorted(seen)}")
    extracted, schematic = seen.pop()
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted" + ("; others schematic" if schematic else "")


# ---- the data of each plot --------------------------------------------------
def load_ac(spec):
    """{corner: (f, h)} of the ac bench, and the core's netlist."""
    dirs = [run_dir(spec, "ac", c) for c in CORNERS]
    curves = {}
    for c, d in zip(CORNERS, dirs):
        t = table.read(d / "ac_h.txt", complex_names=("h",))
        curves[c] = (table.column(t, "frequency"), t["h"])
    return curves, extracted_blocks(dirs)


def load_dac(spec):
    """{corner: 128 offsets in V, by code} of the dac bench, by superposition
    of its points."""
    dirs = [run_dir(spec, "dac", DAC_RUN.format(c)) for c in CORNERS]
    curves = {}
    for c, d in zip(CORNERS, dirs):
        log = d / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: no such log")
        try:
            curves[c] = figures.dac_from_points(figures.code_offsets(log.read_text(errors="replace"),
                                                                    figures.DAC_POINTS))[0]
        except MeasureError as err:
            raise MeasureError(f"{log}: {err}") from None
    return curves, extracted_blocks(dirs)


def load_noise(spec):
    """Input noise spectra (V/rtHz) at tt and at the corner whose figure with
    the bridge at 100 kHz (post.log's en_100k_nv) is the largest."""
    dirs = {c: run_dir(spec, "noise", c) for c in CORNERS}
    at = {c: samples.read_log_file(d / "post.log", ["en_100k_nv"])["en_100k_nv"]
          for c, d in dirs.items()}
    worst = max(CORNERS, key=lambda c: at[c])
    curves = {}
    for c in dict.fromkeys(["tt", worst]):
        spectra = []
        for name in ("noise_a.txt", "noise_b.txt"):   # a: with the bridge, b: alone
            t = table.read(dirs[c] / name)
            f, en = table.column(t, "frequency"), table.column(t, "en")
            if np.any(en <= 0) or np.any(f <= 0):
                raise MeasureError(f"{dirs[c] / name}: a frequency or density is not positive")
            spectra.append((f, en))
        curves[c] = spectra
    return {"curves": curves, "worst": worst, "at": at}, extracted_blocks(dirs.values())


def load_hist(spec):
    """Untrimmed and trimmed offsets (uV) of every trim sample; the trimmed
    one signed where the run printed it (trimmed_uv), else its magnitude."""
    trim = run_dir(spec, "trim")
    try:
        _, v = samples.read_samples(trim, ["untrimmed_uv", "trimmed_uv"])
        data = {"untrimmed": v["untrimmed_uv"], "trimmed": v["trimmed_uv"], "signed": True}
    except samples.MissingName as err:
        if err.name != "trimmed_uv":
            raise
        _, v = samples.read_samples(trim, ["untrimmed_uv", "offset_uv"])
        data = {"untrimmed": v["untrimmed_uv"], "trimmed": v["offset_uv"], "signed": False}
    return data, extracted_blocks(d for _, d in samples.sample_dirs(trim))


def _trimmed_over(spec, points, bench="trim"):
    """(x values, array samples x points) of the signed trimmed offsets."""
    trim = run_dir(spec, bench)
    _, v = samples.read_samples(trim, [name for _, name in points])
    xs = [x for x, _ in points]
    return (xs, np.column_stack([v[name] for _, name in points])), \
        extracted_blocks(d for _, d in samples.sample_dirs(trim))


def load_temp(spec):
    return _trimmed_over(spec, TEMPS)


def load_supply(curves):
    return _trimmed_over(curves, SUPPLIES, "trim_curves")


def load_startup(spec):
    """Both ramps at tt, time from the ramp's end: the supply must rise until
    then and hold its end value after it. The operating point's bias current
    and differential output come along as the end values."""
    d = run_dir(spec, "startup", "tt")
    op = table.read(d / "startup_op.txt")
    ramps = []
    for label, name, tramp in RAMPS:
        s = table.read(d / name)
        t, vsup = table.column(s, "time"), table.column(s, "vsup")
        top = vsup[-1]
        after = t >= tramp * (1 - 1e-6)
        if not top > 0 or not np.any(after) or not np.any(~after) \
                or np.any(np.abs(vsup[after] / top - 1) > 1e-6) \
                or np.any(vsup[t < tramp * 0.999] >= top):
            raise MeasureError(f"{d / name}: the supply does not end its ramp at {label}")
        ramps.append({"label": label, "tramp": tramp, "t": t - tramp, "vsup": vsup,
                      "vocm": table.column(s, "vocm"), "ib": table.column(s, "ib"),
                      "vod": table.column(s, "vod")})
    end = {"ib": float(table.column(op, "ibop")[0]), "vod": float(table.column(op, "vodop")[0])}
    return {"ramps": ramps, "end": end}, extracted_blocks([d])


# ---- drawing ----------------------------------------------------------------
def _title(ax, text, netlist):
    ax.set_title(f"trimamp {text}\n({netlist})", fontsize=8)


def draw_ac(curves, netlist):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for c, (f, h) in curves.items():
        ax1.semilogx(f, 20 * np.log10(abs(h)), label=c)
        ax2.semilogx(f, np.degrees(np.unwrap(np.angle(h))), label=c)
    ax1.set_ylabel("gain (dB)")
    ax1.axhline(0, color="grey", lw=0.5)
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.axhline(-180, color="grey", lw=0.5)
    ax1.legend(fontsize=7)
    _title(ax1, "open-loop differential gain and phase", netlist)
    return fig


def draw_noise(data, netlist):
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for (c, (bridge, alone)), colour in zip(data["curves"].items(), ("C0", "C3")):
        tag = c + (" (worst)" if c == data["worst"] else "")
        ax.loglog(bridge[0], bridge[1] * 1e9, color=colour, label=f"{tag}, with the bridge")
        ax.loglog(alone[0], alone[1] * 1e9, color=colour, ls="--", label=f"{tag}, amplifier alone")
    ax.plot([NOISE_AT_HZ], [NOISE_LIMIT_NV], "kv", ms=7,
            label=f"limit {NOISE_LIMIT_NV:g} nV/rtHz at {NOISE_AT_HZ / 1e3:g} kHz")
    ax.axvline(NOISE_AT_HZ, color="grey", lw=0.5, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise density (nV/rtHz)")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(fontsize=7)
    _title(ax, "input noise density, trim code 127", netlist)
    return fig


def draw_dac(curves, netlist):
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c, v in curves.items():
        ax.plot(np.arange(128), v * 1e3, label=c)
    ax.set_xlabel("trim code")
    ax.set_ylabel("input-referred offset (mV)")
    ax.grid(True, lw=0.3, alpha=0.5)
    ax.legend(fontsize=7)
    _title(ax, "trim DAC transfer at 27 C, 3.3 V, each corner's process", netlist)
    return fig


def _limits(ax, signed):
    for x in ((-OFFSET_LIMIT, OFFSET_LIMIT) if signed else (OFFSET_LIMIT,)):
        ax.axvline(x, color="r", ls="--", lw=1)


def trimmed_bins(v, signed):
    """10 uV bins over the limit and every sample, beyond it too."""
    hi = np.ceil(max(OFFSET_LIMIT, float(np.max(np.abs(v)))) / 10) * 10 + 10
    return np.arange(-hi if signed else 0, hi + 5, 10)


def draw_hist(data, netlist):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.5, 3.3))
    u, v, n = data["untrimmed"], data["trimmed"], len(data["trimmed"])
    ax1.hist(u, bins=np.arange(np.floor(u.min() / 200) * 200, u.max() + 200, 200),
             color="C0", edgecolor="k", lw=0.5)
    _limits(ax1, True)
    ax1.set_xlabel("untrimmed offset (uV)")
    ax1.set_ylabel("samples")
    ax1.set_title(f"untrimmed, sigma {np.std(u, ddof=1):.0f} uV", fontsize=8)
    ax2.hist(v, bins=trimmed_bins(v, data["signed"]), color="C2", edgecolor="k", lw=0.5)
    _limits(ax2, data["signed"])
    ax2.set_xlabel(("trimmed offset" if data["signed"] else "|trimmed offset|") + " (uV)")
    ax2.set_title(f"trimmed at 27 C, 3.3 V, largest |.| {np.max(np.abs(v)):.0f} uV", fontsize=8)
    fig.suptitle(f"trimamp input offset of {n} mismatch samples at tt, "
                 f"limit {OFFSET_LIMIT:g} uV dashed\n({netlist})", fontsize=8)
    return fig


def _draw_lines(data, netlist, xlabel, what):
    xs, m = data
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for row in m:
        ax.plot(xs, row, "-o", ms=2, lw=0.7, alpha=0.7)
    for y, label in ((OFFSET_LIMIT, f"limit {OFFSET_LIMIT:g} uV (27 C, 3.3 V)"),
                     (-OFFSET_LIMIT, None)):
        ax.axhline(y, color="r", ls="--", lw=1, label=label)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_xticks(xs)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("trimmed input offset (uV)")
    ax.grid(True, lw=0.3, alpha=0.5)
    _title(ax, f"offset of {len(m)} samples at tt {what}", netlist)
    return fig


def draw_temp(data, netlist):
    return _draw_lines(data, netlist, "temperature (C)", "trimmed at 27 C, 3.3 V,\nagainst temperature at 3.3 V")


def draw_supply(data, netlist):
    return _draw_lines(data, netlist, "supply (V)", "trimmed at 27 C, 3.3 V,\nagainst supply at 27 C")


def draw_startup(data, netlist):
    rows = (("vsup", "vdd (V)", 1, None),
            ("vocm", "vocm - vdd/2 (mV)", 1e3, None),
            ("ib", "bias current (uA)", 1e6, "ib"),
            ("vod", "vod (mV)", 1e3, "vod"))
    fig, axes = plt.subplots(len(rows), 2, figsize=(7, 5.5), sharex="col")
    for col, ramp in enumerate(data["ramps"]):
        t = ramp["t"] * 1e6
        for (key, label, scale, end), ax in zip(rows, axes[:, col]):
            ax.plot(t, ramp[key] * scale, lw=0.8)
            if end:
                ax.axhline(data["end"][end] * scale, color="grey", ls="--", lw=0.7)
            ax.axvline(0, color="grey", ls=":", lw=0.7)
            ax.tick_params(labelsize=7)
            if col == 0:
                ax.set_ylabel(label, fontsize=7)
        axes[0, col].set_title(f"{ramp['label']} ramp", fontsize=8)
        axes[-1, col].set_xlabel("time from the ramp's end (us)", fontsize=8)
    fig.suptitle(f"trimamp start-up at tt, trim code 127, end values dashed\n({netlist})",
                 fontsize=8)
    return fig


# ---- the plots --------------------------------------------------------------
# each from the sign-off run's folder, or from the datasheet run's (curves)
PLOTS = (("ac.png",            "spec",   load_ac,      draw_ac),
         ("noise.png",         "spec",   load_noise,   draw_noise),
         ("dac.png",           "spec",   load_dac,     draw_dac),
         ("offset_hist.png",   "spec",   load_hist,    draw_hist),
         ("offset_temp.png",   "spec",   load_temp,    draw_temp),
         ("offset_supply.png", "curves", load_supply,  draw_supply),
         ("startup.png",       "spec",   load_startup, draw_startup))


def main(spec, out=IMG, curves=None):
    """Draw every plot whose files read; return the list of those not drawn."""
    roots = {"spec": Path(spec), "curves": Path(curves or spec)}
    out = Path(out)
    for folder in roots.values():
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, root, load, draw in PLOTS:
        try:
            data, netlist = load(roots[root])
        except MeasureError as err:
            print(f"plots.py: {name} not drawn: {err}", file=sys.stderr)
            failed.append(name)
            continue
        fig = draw(data, netlist)
        fig.tight_layout()
        fig.savefig(out / name, dpi=DPI)
        plt.close(fig)
        print(f"plots.py: {out / name} ({(out / name).stat().st_size} bytes)")
    return failed


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    try:
        not_drawn = main(sys.argv[1], curves=sys.argv[2] if len(sys.argv) == 3 else None)
    except MeasureError as err:
        raise SystemExit(f"plots.py: {err}") from None
    if not_drawn:
        raise SystemExit(f"plots.py: not drawn: {', '.join(not_drawn)}")
