# =============================================================================
# sweep.py - the model over supply and temperature (make model-sweep)
# =============================================================================
"""Records too long for CI: the model's trimmed offset over 100,000
fixed-seed samples on each process corner, trimmed once at 27 C and 3.3 V
and read at 3.0, 3.3 and 3.6 V and at -40, 27 and 125 C.

Usage: python3 model/sweep.py   (from the project's root; `make model-sweep`)

For each process corner (tt; ss with wcs passives; ff with bcs passives)
one `signoff sim signoff/trimamp.toml model` run at the nine (vdd, temp)
points writes each point's block simulation (point.json, benches/model.py).
Each sample draws every device once (the same draws at every point: a
device's mismatch does not move with temperature or supply; its effect
does, through the point's gm, I and the DAC's weights), is trimmed by
sar_trim at 27 C and 3.3 V, and keeps its code. runs/model-sweep.md gets
the untrimmed and trimmed distributions, the yield at 150 uV at every
point, and the drift (max - min over -40, 27, 125 C at 3.3 V, over 165 C).
The file is generated: it says so, with the commit and the command.
"""

import datetime
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import dac, offset, trim  # noqa: E402
from model.point import Dev, Point, Res  # noqa: E402

CONFIG = "signoff/trimamp.toml"
CORNERS = {"tt": "typical MOS and passives", "ss_cold": "slow MOS, wcs passives",
           "ff_cold": "fast MOS, bcs passives"}     # their process and passives; T and V swept
VDDS = [3.0, 3.3, 3.6]
TEMPS = [-40, 27, 125]
TRIM_AT = (3.3, 27)
SAMPLES = 100_000
CHUNK = 10_000
SEED = 11
LIMIT = 150e-6
OUT = ROOT / "runs" / "model-sweep.md"
RUNS = ROOT / "build" / "model-sweep"


# ---- block simulations -----------------------------------------------------------
def simulate(corner):
    out = RUNS / corner
    p = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "-j", "2",
                        "--at", "vdd=" + ",".join(map(str, VDDS)),
                        "--at", "temp=" + ",".join(map(str, TEMPS)), "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"signoff sim at {corner} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return out


def load_point(path):
    """A Point from benches/model.py's point.json."""
    raw = json.loads(Path(path).read_text())
    devs = {}
    for role, v in raw["devs"].items():
        if role == "unit":
            devs[role] = {int(k): [Dev(**d) for d in ds] for k, ds in v.items()}
        else:
            devs[role] = [Dev(**d) for d in v]
    res = {role: [Res(**r) for r in v] for role, v in raw["res"].items()}
    return Point(temp=raw["temp"], vdd=raw["vdd"], devs=devs, res=res, volts=raw["volts"],
                 hbt=raw["hbt"], offsets={int(k): v for k, v in raw["offsets"].items()},
                 ib=raw["ib"])


def points(folder):
    """{(vdd, temp): Point} of one corner's runs."""
    found = {}
    for f in Path(folder).glob("spec/model/*/point.json"):
        pt = load_point(f)
        found[(round(pt.vdd, 2), round(pt.temp))] = pt
    want = {(v, t) for v in VDDS for t in TEMPS}
    if set(found) != want:
        raise RuntimeError(f"{folder}: points {sorted(found)} are not the grid {sorted(want)}")
    return found


# ---- the model over the grid ------------------------------------------------------
def forms(pt):
    """The linear forms of one point: offset terms, group errors, LSB error."""
    return list(offset.terms(pt).values()), dac.group_errors(pt), dac.lsb_error(pt)


def run_corner(pts, n=SAMPLES, seed=SEED):
    """Untrimmed offset at the trim point, and the trimmed offset at every
    point, of n samples: ({(vdd, temp): array}, untrimmed array)."""
    f = {k: forms(p) for k, p in pts.items()}
    index = trim.draw_index(*(t for k in f for t in (f[k][0], f[k][1], [f[k][2]])))
    rng = np.random.default_rng(seed)
    res = {k: [] for k in pts}
    untrimmed = []
    for start in range(0, n, CHUNK):
        z = rng.standard_normal((min(CHUNK, n - start), len(index)))
        vals = {}
        for k, (terms, groups, lsb_t) in f.items():
            vos = sum(trim.linear(t, index, z) for t in terms)
            d_k = np.stack([trim.linear(g, index, z) for g in groups], axis=1)
            vals[k] = (dac.mid_scale(pts[k]) + vos, dac.weights(pts[k]), d_k, trim.linear(lsb_t, index, z))
        a0, w0, dk0, dl0 = vals[TRIM_AT]
        codes, _ = trim.trim_samples(a0, w0, dk0, dl0)
        untrimmed.append(a0)
        for k, (a, w, d_k, d_l) in vals.items():
            step = (w / 2) * (1 + d_k) * (1 + d_l)[:, None]
            res[k].append(a - np.sum(trim.SIGNS[codes] * step, axis=1))
    return {k: np.concatenate(v) for k, v in res.items()}, np.concatenate(untrimmed)


def drift(res):
    """(max - min) over -40, 27, 125 C at 3.3 V, over 165 C [V/C]."""
    over_t = np.stack([res[(3.3, t)] for t in TEMPS])
    return (over_t.max(axis=0) - over_t.min(axis=0)) / 165.0


# ---- the record -----------------------------------------------------------------------
def q(x, p):
    return float(np.quantile(x, p))


def section(corner, pts, res, untrimmed):
    t0 = res[TRIM_AT]
    d = drift(res)
    lines = [f"## {corner}: {CORNERS[corner]}", ""]
    lines += [f"Untrimmed offset at 27 C, 3.3 V: mean {np.mean(untrimmed) * 1e6:.1f} uV, "
              f"sigma {np.std(untrimmed) * 1e6:.1f} uV (Pelgrom sum "
              f"{offset.sigma(offset.terms(pts[TRIM_AT]).values()) * 1e6:.1f} uV); "
              f"step {dac.lsb(pts[TRIM_AT]) * 1e6:.2f} uV.", ""]
    lines += ["The trimmed offset at each point, trimmed once at 27 C and 3.3 V "
              "(|offset| quantiles over the samples):", "",
              "| vdd (V) | temp (C) | yield at 150 uV (%) | median (uV) | 99 % (uV) | 99.73 % (uV) | max (uV) |",
              "|---|---|---|---|---|---|---|"]
    for v in VDDS:
        for t in TEMPS:
            r = np.abs(res[(v, t)])
            lines.append(f"| {v} | {t} | {np.mean(r <= LIMIT) * 100:.3f} | {q(r, 0.5) * 1e6:.1f} | "
                         f"{q(r, 0.99) * 1e6:.1f} | {q(r, 0.9973) * 1e6:.1f} | {r.max() * 1e6:.1f} |")
    lines += ["", "Drift of the trimmed offset, -40 to 125 C at 3.3 V:", "",
              "| median (uV/C) | 90 % (uV/C) | 99 % (uV/C) | max (uV/C) | share above 1 uV/C (%) |",
              "|---|---|---|---|---|",
              f"| {q(d, 0.5) * 1e6:.3f} | {q(d, 0.9) * 1e6:.3f} | {q(d, 0.99) * 1e6:.3f} | "
              f"{d.max() * 1e6:.3f} | {np.mean(d > 1e-6) * 100:.2f} |", ""]
    hist, edges = np.histogram(np.abs(t0) * 1e6, bins=np.arange(0, 181, 10))
    lines += ["Trimmed |offset| at 27 C, 3.3 V, samples per 10 uV bin:", "",
              "| bin (uV) | " + " | ".join(f"{int(e)}" for e in edges[:-1]) + " |",
              "|---" * (len(hist) + 1) + "|",
              "| samples | " + " | ".join(str(h) for h in hist) + " |", ""]
    above = int(np.sum(np.abs(t0) >= edges[-1] * 1e-6))
    lines += [f"Samples at or above {int(edges[-1])} uV: {above}.", ""]
    return lines


def netlists(folders):
    """'bias, core extracted, the other blocks schematic', from the headers
    signoff writes above each cell in the runs' cells.spice."""
    seen = set()
    for path in (p for f in folders for p in sorted(Path(f).rglob("cells.spice"))):
        text = path.read_text(errors="replace")
        seen.add(tuple(sorted(re.findall(r"^\* (\w+), extracted by ", text, re.M))))
    if len(seen) != 1:
        raise RuntimeError(f"the runs disagree on the extracted blocks, or none was found: {seen}")
    blocks = seen.pop()
    return (f"{', '.join(blocks)} extracted, the other blocks schematic" if blocks
            else "every block schematic")


def main():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        folders = list(pool.map(simulate, list(CORNERS)))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    text = ["# trimamp: the model over supply and temperature", "",
            "Generated by `make model-sweep` (model/sweep.py); do not edit. "
            f"Run on commit {commit}{' with uncommitted changes' if dirty else ''}, "
            f"{datetime.date.today().isoformat()}.", "",
            "Model figures (model/), with parameters from block simulations: "
            f"`signoff sim {CONFIG} model --corner C --at vdd=3.0,3.3,3.6 --at temp=-40,27,125` "
            f"for each corner C below (its process and passives; {netlists(folders)}). "
            f"{SAMPLES} fixed-seed samples (seed {SEED}) a corner, each "
            "trimmed once by sar_trim at 27 C and 3.3 V and read at every point with its code "
            "kept. Yield: |trimmed offset| <= 150 uV.", ""]
    for corner, folder in zip(list(CORNERS), folders):
        pts = points(folder)
        res, untrimmed = run_corner(pts)
        text += section(corner, pts, res, untrimmed)
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text("\n".join(text))
    print(f"model-sweep: written to {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
