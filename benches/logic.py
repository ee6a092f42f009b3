# =============================================================================
# logic.py - the trim engine's Icarus benches as one command bench
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "selftrim.sv"
VECTORS = ROOT / "tests" / "cases" / "selftrim_vectors.txt"

# ---- benches and limits -----------------------------------------------------
# (top module, source, figure on its last line)
BENCHES = [
    ("selftrim_tb",       ROOT / "rtl" / "tb" / "selftrim_tb.sv",       "failures"),
    ("selftrim_reset_tb", ROOT / "rtl" / "tb" / "selftrim_reset_tb.sv", "reset_unknown"),
]
TOOLS           = ("iverilog", "vvp")
COMPILE_TIMEOUT = 120
# Each bench stops itself on a clock count; this only catches a hung vvp.
RUN_TIMEOUT     = 300
SHOWN_FAILURES  = 40

FINAL = re.compile(r"(\w+) = (\d+)")


class BenchError(RuntimeError):
    """A bench that did not run to a readable count."""


# ---- parsing ----------------------------------------------------------------
def final_count(text, name):
    """The count N on the output's last line, which must read `name = N`."""
    lines = [x.strip() for x in text.splitlines() if x.strip()]
    if not lines:
        raise BenchError(f"no output, no `{name} = N` line")
    match = FINAL.fullmatch(lines[-1])
    if not match or match.group(1) != name:
        raise BenchError(f"last line is not `{name} = N`: {lines[-1]!r}")
    count = int(match.group(2))
    failed = [x for x in lines if x.startswith("FAIL")]
    if count == 0 and failed:
        raise BenchError(f"{name} = 0 beside {len(failed)} FAIL lines")
    return count


# ---- running ----------------------------------------------------------------
def run(command, cwd, timeout, what):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{what} failed (exit {done.returncode}):\n{tail}")
    return done.stdout


def bench(top, source, name, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(DESIGN), str(source)],
        work, COMPILE_TIMEOUT, f"compiling {top}")
    out = run(["vvp", "-n", str(image), f"+vectors={VECTORS}"], work, RUN_TIMEOUT, f"running {top}")
    (work / f"{top}.log").write_text(out)

    failed = [x for x in out.splitlines() if x.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"{top}: {len(failed) - SHOWN_FAILURES} more FAIL lines in {top}.log", file=sys.stderr)
    return final_count(out, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic."))
    try:
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found on PATH")
        if not VECTORS.is_file() or VECTORS.stat().st_size == 0:
            raise BenchError(f"vector file {VECTORS} missing or empty")
        counts = [(name, bench(top, source, name, work)) for top, source, name in BENCHES]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
