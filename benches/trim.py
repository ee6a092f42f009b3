# =============================================================================
# trim.py - production trim on the transistors, one sample
# =============================================================================
"""trimamp trim: the production trim on the transistors, one mismatch sample.

A signoff command bench (run once for each corner and sample, in the
project's root). It writes one deck into $SIGNOFF_DIR that includes
$SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the cells), and
drives a single ngspice process through it in pipe mode, so the sample
keeps its mismatch. `alter` sets the trim code, the servo and the supply,
and `option temp` the temperature; no point resets the circuit.
Every operating point that the search reads also reads
the bias current; a dead bias ends the run with an error (model.trim).
Operating points go straight to gmin stepping (noopiter), as in the dac
bench, where plain Newton once settled on a false point of the macro.
The search reads the sign of v(outp) - v(outn) with the bridge balanced, the
DC servo at a gain of 1/1000 (the output offset amplified about 1000 times,
not railed); offsets are measured with the servo at unity gain, where the
input carries minus the offset.

Printed figures (27 C and 3.3 V unless named), read by the rows:
  offset_uv      |input offset| after the trim, servo on
  untrimmed_uv   input offset with the DAC at its middle (mean of codes 63
                 and 64), signed
  drift_uvc      (max - min)/165 C of the trimmed offset at -40, 27, 125 C
  trimmed_uv, trimmed_m40_uv, trimmed_125_uv
                 the trimmed offset, signed, at 27 C and at -40 and 125 C
  code           the code the search stopped on
  ib_ua          the least bias current of all operating points read

With --curves (the datasheet's run, outside CI) also:
  offset_3v0_uv, offset_3v6_uv   |offset| with the trimmed code at 3.0 and 3.6 V
  trimmed_3v0_uv, trimmed_3v6_uv the same, signed
  lsb_uv         the sample's own trim step: |offset(127) - offset(0)| / 127
  step_uv, range_mv   the sample's largest step and its range each
                 direction, from the offsets at code 0 and at each single-bit
                 code by superposition (each binary group steers its own
                 current); superposition_uv is the largest difference between
                 that sum and the offsets measured at codes 63 and 127
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.figures import dac_by_superposition, trim_range_step  # noqa: E402
from model.spice import IBIAS_MIN, Sample, Spice, macro_deck, run_bench  # noqa: E402
from model.trim import sar_trim  # noqa: E402

# Sign readings: the servo at a gain of 1/1000 leaves a loop gain of about
# A/1000 ~ 100, so v(outp) - v(outn) is the output offset amplified about
# 1000 times, with the offset's sign, and not railed. With the loop fully
# open the operating point of a railed output failed every stepping method in
# one of 40 samples (tt, sample 24, code 76) and fell back to a transient one.
SIGN_GAIN = 1e-3


def sign_reader(chip):
    """The trim search's read(code): the output's sign reading and the bias."""
    def read(code):
        v = chip.op(code, ks=SIGN_GAIN)
        return v["vod"], v["ib"]
    return read


def main():
    curves = sys.argv[1:] == ["--curves"]
    if sys.argv[1:] not in ([], ["--curves"]):
        raise ValueError(f"unknown arguments {sys.argv[1:]}")
    d = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = d / "trim.sp"
    deck.write_text(macro_deck("trimamp trim search, one sample", header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    spice = Spice(deck, d)
    try:
        chip = Sample(spice, vdd)
        code, trail = sar_trim(sign_reader(chip), IBIAS_MIN)
        trimmed = chip.offset(code)
        v63, v64 = chip.offset(63), chip.offset(64)
        if curves:
            v0, v127 = chip.offset(0), chip.offset(127)
            vbits = [chip.offset(1 << k) for k in range(6)] + [v64]
            v30 = chip.offset(code, vdd=3.0)
            v36 = chip.offset(code, vdd=3.6)

        # temperature last: the option stays set for every later point
        over_t = [chip.offset(code, temp=-40.0), trimmed, chip.offset(code, temp=125.0)]
    finally:
        spice.close()
    print(f"code = {code}")
    print("search: " + " ".join(f"{c}:{'+' if v > 0 else '-'}" for c, v in trail))
    print(f"offset_uv = {abs(trimmed) * 1e6:.6g}")
    print(f"untrimmed_uv = {0.5 * (v63 + v64) * 1e6:.6g}")
    print(f"drift_uvc = {(max(over_t) - min(over_t)) / 165.0 * 1e6:.6g}")
    print(f"trimmed_uv = {trimmed * 1e6:.6g}")
    print(f"trimmed_m40_uv = {over_t[0] * 1e6:.6g}")
    print(f"trimmed_125_uv = {over_t[2] * 1e6:.6g}")
    if curves:
        dac = dac_by_superposition(v0, vbits)
        rng, step = trim_range_step(dac)
        sup_err = max(abs(dac[63] - v63), abs(dac[127] - v127))
        print(f"offset_3v0_uv = {abs(v30) * 1e6:.6g}")
        print(f"offset_3v6_uv = {abs(v36) * 1e6:.6g}")
        print(f"trimmed_3v0_uv = {v30 * 1e6:.6g}")
        print(f"trimmed_3v6_uv = {v36 * 1e6:.6g}")
        print(f"lsb_uv = {abs(v127 - v0) / 127 * 1e6:.6g}")
        print(f"step_uv = {step * 1e6:.6g}")
        print(f"range_mv = {rng * 1e3:.6g}")
        print(f"superposition_uv = {sup_err * 1e6:.6g}")
    print(f"ib_ua = {chip.ibmin * 1e6:.6g}")

if __name__ == "__main__":
    run_bench(main, "trim.py")
