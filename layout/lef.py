# =============================================================================
# lef.py - LEF abstract of a drawn block, written by Magic
# =============================================================================
"""Reads build/gds/CELL.gds into Magic with the kit's technology and writes
build/lef/CELL.lef (pins from the pin-purpose shapes, the rest as
obstructions). Exits non-zero when Magic fails or the LEF has no pin.

    python3 layout/lef.py CELL
"""
import os
import subprocess
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                  "ihp-sg13g2.magicrc")

SCRIPT = """gds readonly true
gds read {gds}
load {cell}
lef write {lef}
quit -noprompt
"""


def main(cell):
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    lef = os.path.join(ROOT, "build", "lef", cell + ".lef")
    if not os.path.exists(gds):
        sys.exit(f"lef.py: {gds} is missing; draw the block first")
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    if os.path.exists(lef):
        os.remove(lef)
    with tempfile.TemporaryDirectory() as work:
        tcl = os.path.join(work, "lef.tcl")
        with open(tcl, "w") as f:
            f.write(SCRIPT.format(gds=gds, cell=cell, lef=lef))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, tcl],
                             cwd=work, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not os.path.exists(lef):
        sys.exit(f"lef.py: Magic wrote no LEF for {cell}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    pins = sum(1 for line in open(lef) if line.strip().startswith("PIN "))
    if pins == 0:
        sys.exit(f"lef.py: {lef} has no pin: label the ports on the pin purpose")
    print(f"lef.py: wrote {os.path.relpath(lef, ROOT)}, {pins} pins")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/lef.py CELL")
    main(sys.argv[1])
