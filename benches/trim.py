# =============================================================================
# trim.py - production trim on the transistors, one sample
# =============================================================================
"""trimamp trim: the production trim on the transistors, one mismatch sample.

A signoff command bench (run once for each corner and sample, in the
project's root). It writes one deck into $SIGNOFF_DIR that includes
$SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the cells), and
drives a single ngspice process through it in pipe mode: `alterparam` and
`reset` change the trim code, the servo and the supply, and keep the
sample's mismatch. Every operating point that the search reads also reads
the bias current; a dead bias ends the run with an error (model.trim).
Operating points go straight to gmin stepping (noopiter), as in the dac
bench, where plain Newton once settled on a false point of the macro.
The search reads the sign of v(outp) - v(outn) with the bridge balanced, the
DC servo at a gain of 1/1000 (the output offset amplified about 1000 times,
not railed); offsets are measured with the servo at unity gain, where the
input carries minus the offset.

Printed figures (27 C and 3.3 V unless named):
  offset_uv      |input offset| after the trim, servo on
  untrimmed_uv   input offset with the DAC at its middle (mean of codes 63
                 and 64), signed
  offset_3v0_uv, offset_3v6_uv   |offset| with the trimmed code at 3.0 and 3.6 V
  drift_uvc      (max - min)/165 C of the trimmed offset at -40, 27, 125 C
  trimmed_uv, trimmed_m40_uv, trimmed_125_uv, trimmed_3v0_uv, trimmed_3v6_uv
                 the trimmed offset, signed, at 27 C and 3.3 V, at -40 and
                 125 C (3.3 V) and at 3.0 and 3.6 V (27 C): the datasheet's
                 curves against temperature and supply (no row reads them)
  lsb_uv         the sample's own trim step: |offset(127) - offset(0)| / 127
  step_uv, range_mv   the sample's largest step and its range each
                 direction, from the offsets at code 0 and at each single-bit
                 code by superposition (each binary group steers its own
                 current); superposition_uv is the largest difference between
                 that sum and the offsets measured at codes 63 and 127
  code           the code the search stopped on
  ib_ua          the least bias current of all operating points read
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.figures import dac_by_superposition, trim_range_step  # noqa: E402
from model.trim import sar_trim  # noqa: E402

IBIAS_MIN = 5e-6      # half the bias's design value of 10 uA
RB_TYP = 10.66e3      # Rb at its typical value: the bias current is v(nr)/Rb
SERVO_GAIN = 1       # offset measurements: a unity-gain DC loop, the input carries -offset
# Sign readings: the servo at a gain of 1/1000 leaves a loop gain of about
# A/1000 ~ 100, so v(outp) - v(outn) is the output offset amplified about
# 1000 times, with the offset's sign, and not railed. With the loop fully
# open the operating point of a railed output failed every stepping method in
# one of 40 samples (tt, sample 24, code 76) and fell back to a transient one.
SIGN_GAIN = 1e-3

DECK = """trimamp trim search, one sample
.include {header}
.include {netlist}
.include {root}/cells/trimamp.sp
.include {root}/benches/lib/rig.sp
.param code=64 ks=0
.options reltol=1e-5 vntol=1e-9
.options noopiter
vdd vdd 0 {{vdd}}
vbr vbr 0 {{vdd}}
vdig vdig 0 {{vdd}}
xbr vbr bp bn bridge
xsv outp outn bp bn inp inn servo ks={{ks}}
xdut vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0 t1 t2 t3 t4 t5 t6 tcode code={{code}}
cl1 outp 0 5p
cl2 outn 0 5p
.end
"""

# ngspice lines that void a reading. "singular matrix" alone is a warning that
# gmin stepping then resolves; a fall-back to a transient operating point is
# not a solved operating point (a self-biased circuit may sit dead in it), so
# it counts as a failure here.
ERROR = re.compile(r"\berror\b|aborted|too small|no such|cannot|undefined|unable|"
                   r"interrupted|transient op started", re.I)
MARK = "@@done@@"


class SpiceError(RuntimeError):
    """ngspice reported an error, died, or printed something unreadable."""


class Spice:
    """One ngspice process in pipe mode, fed one command at a time."""

    def __init__(self, deck, cwd):
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=cwd, text=True, bufsize=1,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(Path(cwd) / "trim.log", "w")
        self.cmd("echo started")

    def cmd(self, line):
        self.log.write(f"> {line}\n")
        self.p.stdin.write(f"{line}\necho {MARK}\n")
        self.p.stdin.flush()
        out = []
        for text in self.p.stdout:
            self.log.write(text)
            s = text.strip()
            if s == MARK:
                bad = [x for x in out if ERROR.search(x)]
                if bad:
                    raise SpiceError(f"'{line}': {bad[0].strip()}")
                return out
            if not s.startswith("ngspice") or "->" not in s:
                out.append(s)
        raise SpiceError(f"ngspice ended during '{line}'")

    def values(self, **exprs):
        """Evaluate named expressions at the last analysis; each must print as one number."""
        got = {}
        for name, expr in exprs.items():
            self.cmd(f"let {name} = {expr}")
            lines = self.cmd(f'echo "@@{name} $&{name}"')
            hits = [x for x in lines if x.startswith(f"@@{name} ")]
            if len(hits) != 1:
                raise SpiceError(f"no value for {name}: {lines}")
            try:
                got[name] = float(hits[0].split()[1])
            except (IndexError, ValueError):
                raise SpiceError(f"unreadable value for {name}: {hits[0]}") from None
            if got[name] != got[name]:
                raise SpiceError(f"{name} is not a number")
        return got

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait(timeout=60)
        self.log.close()


class Sample:
    """The macro of one mismatch sample, in its bench, at a settable state."""

    def __init__(self, spice, vdd):
        self.s = spice
        self.vdd = vdd
        self.ibmin = float("inf")

    def op(self, code, ks, vdd=None, temp=None):
        self.s.cmd(f"alterparam code={code}")
        self.s.cmd(f"alterparam ks={ks}")
        self.s.cmd(f"alterparam vdd={vdd or self.vdd}")
        self.s.cmd("reset")
        if temp is not None:
            self.s.cmd(f"option temp={temp}")
        self.s.cmd("op")
        v = self.s.values(vod="v(outp)-v(outn)", vin="v(inp)-v(inn)",
                          ib=f"v(xdut.xbias.nr)/{RB_TYP}")
        self.ibmin = min(self.ibmin, v["ib"])
        if not v["ib"] >= IBIAS_MIN:
            raise SpiceError(f"dead bias at code {code}: {v['ib']:.3g} A")
        return v

    def sign_read(self, code):
        v = self.op(code, ks=SIGN_GAIN)
        return v["vod"], v["ib"]

    def offset(self, code, **kw):
        """Input-referred offset: the input the servo needs for a null output."""
        return -self.op(code, ks=SERVO_GAIN, **kw)["vin"]


def main():
    d = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = d / "trim.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
    spice = Spice(deck, d)
    try:
        chip = Sample(spice, vdd)
        code, trail = sar_trim(chip.sign_read, IBIAS_MIN)
        trimmed = chip.offset(code)
        v63, v64 = chip.offset(63), chip.offset(64)
        untrimmed = 0.5 * (v63 + v64)
        v0, v127 = chip.offset(0), chip.offset(127)
        vbits = [chip.offset(1 << k) for k in range(6)] + [v64]
        v30 = chip.offset(code, vdd=3.0)
        v36 = chip.offset(code, vdd=3.6)
        over_t = [chip.offset(code, temp=t) for t in (-40.0, temp, 125.0)]
    finally:
        spice.close()
    dac = dac_by_superposition(v0, vbits)
    rng, step = trim_range_step(dac)
    sup_err = max(abs(dac[63] - v63), abs(dac[127] - v127))
    print(f"code = {code}")
    print("search: " + " ".join(f"{c}:{'+' if v > 0 else '-'}" for c, v in trail))
    print(f"offset_uv = {abs(trimmed) * 1e6:.6g}")
    print(f"untrimmed_uv = {untrimmed * 1e6:.6g}")
    print(f"offset_3v0_uv = {abs(v30) * 1e6:.6g}")
    print(f"offset_3v6_uv = {abs(v36) * 1e6:.6g}")
    print(f"drift_uvc = {(max(over_t) - min(over_t)) / 165.0 * 1e6:.6g}")
    print(f"trimmed_uv = {trimmed * 1e6:.6g}")
    print(f"trimmed_m40_uv = {over_t[0] * 1e6:.6g}")
    print(f"trimmed_125_uv = {over_t[2] * 1e6:.6g}")
    print(f"trimmed_3v0_uv = {v30 * 1e6:.6g}")
    print(f"trimmed_3v6_uv = {v36 * 1e6:.6g}")
    print(f"lsb_uv = {abs(v127 - v0) / 127 * 1e6:.6g}")
    print(f"step_uv = {step * 1e6:.6g}")
    print(f"range_mv = {rng * 1e3:.6g}")
    print(f"superposition_uv = {sup_err * 1e6:.6g}")
    print(f"ib_ua = {chip.ibmin * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as err:  # any failure is a failed run, never a figure
        print(f"trim.py: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
