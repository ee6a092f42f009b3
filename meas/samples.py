# =============================================================================
# samples.py - the trim bench's per-sample figures, read back
# =============================================================================
"""Read the ``name = number`` lines that a bench prints (the trim bench's
command.log, a bench's post.log), and the trim bench's figures of every
mismatch sample of a run (one folder ``CORNER_sample_N`` a sample).

Every line of a log is either blank, a ``name = number`` line or starts with
one of the prefixes the caller names as read elsewhere (the trim search's
``search:`` trail); anything else, a name printed twice, a number that does
not parse or is not finite raises ``MeasureError``. So does a sample without
a wanted name, a run without samples, and sample numbers with a gap."""

import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

# ---- patterns ---------------------------------------------------------------
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TRIM_TRAILS = ("search:",)  # the search's codes and signs, not a figure


class MissingName(MeasureError):
    """A log that reads lacks a wanted name (``name`` says which)."""

    def __init__(self, path, name):
        super().__init__(f"{path}: no {name}")
        self.name = name


# ---- one log ----------------------------------------------------------------
def read_log(text, where="log", trails=()):
    """{name: value} from the ``name = number`` lines of ``text``."""
    got = {}
    for k, line in enumerate(text.splitlines(), start=1):
        s = line.strip()
        if not s or any(s.startswith(p) for p in trails):
            continue
        name, eq, value = (w.strip() for w in s.partition("="))
        if not eq or not NAME.match(name):
            raise MeasureError(f"{where}:{k}: not a 'name = number' line: {line!r}")
        try:
            x = float(value)
        except ValueError:
            raise MeasureError(f"{where}:{k}: {name} is not a number: {value!r}") from None
        if not math.isfinite(x):
            raise MeasureError(f"{where}:{k}: {name} is not finite: {value!r}")
        if name in got:
            raise MeasureError(f"{where}:{k}: {name} printed twice")
        got[name] = x
    return got


def read_log_file(path, names, trails=()):
    """The values of ``names`` from one log file, each of which must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    got = read_log(path.read_text(errors="replace"), str(path), trails)
    for name in names:
        if name not in got:
            raise MissingName(path, name)
    return {name: got[name] for name in names}


# ---- every sample of a run --------------------------------------------------
def sample_dirs(folder, corner="tt"):
    """[(N, folder)] of the run's samples at ``corner``, by N; N runs 1..n."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    pat = re.compile(re.escape(corner) + r"_sample_([0-9]+)$")
    found = sorted((int(m.group(1)), d) for d in folder.iterdir()
                   if d.is_dir() and (m := pat.match(d.name)))
    if not found:
        raise MeasureError(f"{folder}: no {corner}_sample_N folders")
    numbers = [n for n, _ in found]
    if numbers != list(range(1, len(found) + 1)):
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise MeasureError(f"{folder}: samples are not 1..{len(found)}; missing {missing}")
    return found


def read_samples(folder, names, corner="tt"):
    """(sample numbers, {name: array by sample}) from each sample's command.log."""
    found = sample_dirs(folder, corner)
    rows = [read_log_file(d / "command.log", names, TRIM_TRAILS) for _, d in found]
    return ([n for n, _ in found],
            {name: np.array([r[name] for r in rows]) for name in names})
