# =============================================================================
# plots.py - the README's curves from a sign-off run's tables
# =============================================================================
"""Draw the README's plots from the tables a sign-off run left behind.

Usage: python3 doc/plots.py BUILD_SPEC_FOLDER   (e.g. build/signoff/trimamp/spec)
Writes doc/img/ac.png (open-loop differential response at each corner) and
doc/img/dac.png (input-referred offset against trim code at 27 C, 3.3 V,
each corner's process). Needs matplotlib (not used by CI)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import figures, table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(spec):
    spec = Path(spec)
    out = Path(__file__).resolve().parent / "img"
    out.mkdir(exist_ok=True)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for c in CORNERS:
        t = table.read(spec / "ac" / c / "ac_h.txt", complex_names=("h",))
        f, h = t["frequency"], t["h"]
        ax1.semilogx(f, 20 * np.log10(abs(h)), label=c)
        ax2.semilogx(f, np.degrees(np.unwrap(np.angle(h))), label=c)
    ax1.set_ylabel("gain (dB)")
    ax1.axhline(0, color="grey", lw=0.5)
    ax2.set_ylabel("phase (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax2.axhline(-180, color="grey", lw=0.5)
    ax1.legend(fontsize=7)
    ax1.set_title("trimamp open-loop differential response (extracted core)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "ac.png", dpi=80)

    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c in CORNERS:
        log = (spec / "dac" / f"{c}_temp_27_vdd_3.3" / "run.log").read_text()
        v = figures.code_offsets(log)
        ax.plot(np.arange(128), v * 1e3, label=c)
    ax.set_xlabel("trim code")
    ax.set_ylabel("input-referred offset (mV)")
    ax.set_title("trimamp trim DAC at 27 C, 3.3 V (extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "dac.png", dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
