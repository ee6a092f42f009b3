# =============================================================================
# model.py - the error-and-noise model at one corner (command bench)
# =============================================================================
"""trimamp model: block simulation at the corner, then the model.

A signoff command bench (run once a corner, in the project's root): it
simulates the cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(model/sim.py: the macro's operating points at code 0 and each single-bit
code, every device's gm, gmb, gds, ids and sid at code 64), then
prints the model's figures (model/report.py). It writes the Point it read
to $SIGNOFF_DIR/point.json, which `make model-sweep` reads from its own
runs; no other bench reads it.

Printed figures:
  sigma_uv             untrimmed offset sigma, the Pelgrom sum
  term_<name>_uv       each term of it (pair_vt, pair_beta, load_nbias,
                       load_vcmfb, degeneration, stage2)
  en_100k_nv           thermal input noise at 100 kHz with the bridge
  en_100k_amp_nv       the same, amplifier alone
  en_<name>_nv         each term (pair, load_nbias, load_vcmfb,
                       degeneration, dac, bridge)
  gamma_pair           S_id / (4 k T gm) of the pair's devices
  gm1_ms, gm1_rb, gm6_rb   DR5's tracking products
  compression_x, gmr_gm1, dv_mv   the replica's x = dV/(2 Vov), its gm
                       over M1's, and dV (DR13)
  lsb_uv               the step from the block simulation
  lsb_sigma_pct, unit_sigma_pct, carry_sigma_lsb   the DAC's errors
  mc_samples, mc_sigma_uv, yield_pct, trimmed_p9973_uv, trimmed_max_uv
                       the fixed-seed Monte Carlo of the model and its trim
                       (yield: |trimmed offset| <= 150 uV)
  ib_ua                the least bias current of the operating points
"""

import dataclasses
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import report, sim  # noqa: E402
from model.spice import run_bench  # noqa: E402


def main():
    d = Path(os.environ["SIGNOFF_DIR"])
    pt = sim.simulate(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, d,
                      vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    (d / "point.json").write_text(json.dumps(dataclasses.asdict(pt)))
    for name, value in report.figures(pt):
        if not value == value:
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_bench(main, "model.py")
