# =============================================================================
# selftrim_samples.py - self-trim against the tester's trim, same seeds
# =============================================================================
"""Run by `make selftrim-samples` (outside CI). The selftrim deck and the
trim bench of benches/selftrim_samples.toml run on the same fixed-seed
mismatch samples, one `signoff sim` run a bench and condition, each with its
own output folder under build/selftrim-samples/: 40 samples at tt and 10 at
each of tt_m40, tt_125, tt_3v0 and tt_3v6, each sample trimmed where it runs
by both (at tt the trim bench is trim_curves, the same search with the
datasheet's extra points). A corner where a selftrim run gave no figures
(a too-small time step of the simulator, or a run cut by signoff sim's
time limit; section 17 of the failure log) runs again with the step capped at 0.2 us in place of 1 us; a stopped sample
takes the second run's figures, and the record says which did and how far
the two runs agree where both ran through. runs/selftrim-samples.md gets every sample's
codes and trimmed offsets side by side, and, from that tt run, the offsets of
the same samples trimmed once at 27 C and 3.3 V and taken to the other
conditions. The file is generated: it says so.

Usage: selftrim_samples.py [--tt N] [--ends N] [--jobs N] [--workers N]
(default 40 and 10 samples, one signoff sim at a time; a smaller run says
so in the record).
"""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.records import revision, sim  # noqa: E402
from meas import MeasureError  # noqa: E402
from meas.samples import TRIM_TRAILS, read_log_file  # noqa: E402

CONFIG = "benches/selftrim_samples.toml"
OUT = ROOT / "runs" / "selftrim-samples.md"
ENDS = ["tt_m40", "tt_125", "tt_3v0", "tt_3v6"]
# the trim bench's figures of a tt sample trimmed once, taken to each end
TRIMMED_ONCE = {"tt_m40": "trimmed_m40_uv", "tt_125": "trimmed_125_uv",
                "tt_3v0": "trimmed_3v0_uv", "tt_3v6": "trimmed_3v6_uv"}
LIMIT_UV = 150.0


# ---- runs ---------------------------------------------------------------------
# The selftrim bench's rows of the sign-off (1 ms ramps, vdd first) come
# along with the configuration: one point for all of them.
POINT = {"selftrim": ["--at", "order=0", "--at", "tramp=5e-5"]}
# the second run of a corner with a stopped selftrim sample
SECOND = ["--at", "tmax=2e-7"]
SECOND_NAME = "0.2 us"


def run(bench, corner, samples, jobs, extra=(), tag=""):
    out = ROOT / "build" / "selftrim-samples" / f"{bench}_{corner}{tag}"
    options = ["--corner", corner, "--samples", str(samples), *POINT.get(bench, []), *extra]
    options += ["-j", str(jobs)] if jobs else []
    status, lines, tail = sim(CONFIG, bench, out, *options)
    if status != 0:
        lines += [f"run failed (exit {status}):"] + tail
    return out / "spec" / bench, lines


def sample_folder(folder, corner, k):
    """The one run folder of sample k at corner (the selftrim deck's carry
    the supply order in their names)."""
    found = sorted(folder.glob(f"{corner}_sample_{k}")) + sorted(folder.glob(f"{corner}_order_*_sample_{k}"))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} folders for sample {k} at {corner}")
    return found[0]


def figures(folder, corner, k, log, names, trails=()):
    try:
        return read_log_file(sample_folder(folder, corner, k) / log, names, trails)
    except MeasureError as err:
        return {"error": str(err)}


def pick(first, second):
    """A sample's selftrim figures: the first run's, or where that gave none,
    the second run's (None when there was no second run): (figures, which
    run, 1 or 2)."""
    if "error" not in first or second is None:
        return first, 1
    return second, 2


def agreement(pairs):
    """Largest code difference and largest offset difference (uV) over
    (first, second) figure pairs where both runs gave both figures; None
    when no pair did."""
    both = [(a, b) for a, b in pairs if all(n in a and n in b for n in ("code", "offset_uv"))]
    if not both:
        return None
    return (max(abs(a["code"] - b["code"]) for a, b in both),
            max(abs(a["offset_uv"] - b["offset_uv"]) for a, b in both), len(both))


# ---- record -------------------------------------------------------------------
def fmt(row, name, digits=1):
    return f"{row[name]:.{digits}f}" if name in row else "failed"


def table(corner, n, st_folder, tr_folder, once=None, st_second=None):
    lines = ["| sample | self-trim code | trim code | difference | self-trim offset (uV) | trim offset (uV) |"
             + (" trimmed once at 27 C, 3.3 V (uV) |" if once else ""),
             "|---|---|---|---|---|---|" + ("---|" if once else "")]
    st_ok = tr_ok = once_ok = matched = 0
    names = ["code", "offset_uv", "done"]
    pairs, seconds = [], []
    for k in range(1, n + 1):
        first = figures(st_folder, corner, k, "post.log", names)
        second = figures(st_second, corner, k, "post.log", names) if st_second else None
        pairs.append((first, second or {}))
        st, which = pick(first, second)
        if which == 2:
            seconds.append(k)
        tr = figures(tr_folder, corner, k, "command.log", ["code", "offset_uv"], TRIM_TRAILS)
        diff = int(st["code"] - tr["code"]) if "code" in st and "code" in tr else None
        matched += diff == 0
        st_ok += st.get("offset_uv", 1e9) <= LIMIT_UV and st.get("done") == 1
        tr_ok += tr.get("offset_uv", 1e9) <= LIMIT_UV
        mark = f" ({SECOND_NAME})" if which == 2 else ""
        row = f"| {k} | {fmt(st, 'code', 0)}{mark} | {fmt(tr, 'code', 0)} | {'' if diff is None else diff} " \
              f"| {fmt(st, 'offset_uv')} | {fmt(tr, 'offset_uv')} |"
        if once:
            v = once.get(k)
            once_ok += v is not None and abs(v) <= LIMIT_UV
            row += f" {'failed' if v is None else f'{abs(v):.1f}'} |"
        lines.append(row)
    summary = (f"Self-trim within {LIMIT_UV:.0f} uV: {st_ok} of {n}; the tester's trim searched there: "
               f"{tr_ok} of {n}; equal codes: {matched} of {n}"
               + (f"; trimmed once at 27 C and 3.3 V: {once_ok} of {n}." if once else "."))
    if st_second:
        agree = agreement(pairs)
        summary += (f" A selftrim run stopped short here, so the corner ran again with the step capped"
                    f" at {SECOND_NAME}; samples {', '.join(map(str, seconds)) or 'none'} take that run's"
                    f" figures (marked). ")
        summary += ("No sample ran through at both step caps." if agree is None else
                    f"On the {agree[2]} samples that ran through at both caps the codes differ by at most"
                    f" {agree[0]:.0f} and the offsets by at most {agree[1]:.2f} uV.")
    return lines, summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tt", type=int, default=40)
    parser.add_argument("--ends", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=0, help="cores for each signoff sim (default: its own)")
    parser.add_argument("--workers", type=int, default=1, help="signoff sim runs at once")
    args = parser.parse_args()

    runs = [("tt", args.tt)] + [(c, args.ends) for c in ENDS if args.ends]
    jobs = [(key, bench, corner, n) for corner, n in runs
            for key, bench in (("selftrim", "selftrim"), ("trim", "trim_curves" if corner == "tt" else "trim"))]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda j: run(j[1], j[2], j[3], args.jobs), jobs))
    folders, printed = {}, []
    for (key, bench, corner, n), (folder, lines) in zip(jobs, results):
        folders[key, corner] = folder
        printed += [f"{bench} at {corner}, {n} samples:", *lines, ""]

    # a corner with a selftrim sample that gave no figures runs again at the other step cap
    again = [(corner, n) for corner, n in runs
             if any("error" in figures(folders["selftrim", corner], corner, k, "post.log", ["code"])
                    for k in range(1, n + 1))]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda j: run("selftrim", j[0], j[1], args.jobs, SECOND, "_tmax0.2"), again))
    for (corner, n), (folder, lines) in zip(again, results):
        folders["second", corner] = folder
        printed += [f"selftrim at {corner}, {n} samples, step capped at {SECOND_NAME}:", *lines, ""]

    # the tt trim bench's samples, trimmed once, at each end
    once = {c: {} for c in ENDS}
    for k in range(1, min(args.tt, args.ends) + 1):
        got = figures(folders["trim", "tt"], "tt", k, "command.log", list(TRIMMED_ONCE.values()), TRIM_TRAILS)
        for c, name in TRIMMED_ONCE.items():
            if name in got:
                once[c][k] = got[name]

    text = ["# trimamp: self-trim against the tester's trim", "",
            "Generated by `make selftrim-samples` (benches/selftrim_samples.py); do not edit.",
            f"Run on {revision()}, "
            f"{datetime.date.today().isoformat()}: `signoff sim {CONFIG} BENCH --corner C --samples N`",
            f"for the selftrim deck (dvdd first, vdd on a 50 us ramp, the step capped at 1 us) and the trim bench"
            f" (trim_curves at tt), "
            f"{args.tt} samples at tt and "
            f"{args.ends} at each of " + ", ".join(ENDS) + " (tt process; -40 and 125 C at 3.3 V, 3.0 and",
            "3.6 V at 27 C), on the same seeds, each sample trimmed where it runs. The"
            " analog blocks are those the configuration names (drawn blocks extracted).", ""]
    for corner, n in runs:
        lines, summary = table(corner, n, folders["selftrim", corner], folders["trim", corner],
                               once.get(corner) if corner != "tt" else None, folders.get(("second", corner)))
        text += [f"## {corner}", "", summary, "", *lines, ""]
    text += ["## What signoff sim printed", "", "```", *printed, "```", ""]
    OUT.parent.mkdir(exist_ok=True)
    OUT.write_text("\n".join(text))
    print(f"selftrim-samples: written to {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
