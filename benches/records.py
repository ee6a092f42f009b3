# =============================================================================
# records.py - shared parts of the make targets' run records
# =============================================================================
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """'commit abc1234', with ' with uncommitted changes' when tracked files differ."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}"


def sim(config, bench, out, *options):
    """One `signoff sim` run into its own folder: (exit status, the lines it
    printed for the bench and its rows, the last lines of its errors)."""
    p = subprocess.run(["signoff", "sim", config, bench, *options, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    lines = [x for x in p.stdout.splitlines() if x.startswith((f"{bench} ", "row "))]
    return p.returncode, lines, p.stderr.strip().splitlines()[-6:]
