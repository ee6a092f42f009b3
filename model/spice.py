# =============================================================================
# spice.py - one ngspice process in pipe mode, fed a command at a time
# =============================================================================
"""Drive one ngspice process through its standard input (ngspice -p), so
that a mismatch sample keeps its draws across operating points (the trim
search and the model's block simulations).
Every reply is read up to a marker; any line that reports an error, a
failed operating point or a fall-back to a transient operating point voids
the command (SpiceError), never a figure."""

import re
import subprocess
import sys
from pathlib import Path

# ---- the macro in its DC bench ----------------------------------------------
# The bridge, the DC servo (ks = 1: a unity-gain loop, the input carries
# minus the offset; ks = 1e-3: the output offset amplified ~1000 times),
# the trim code, 5 pF loads. Operating points go straight to gmin stepping
# (noopiter): plain Newton once settled on a false point of the macro.
# The comparator's tail node floats while it is idle, and gmin stepping
# failed there in one operating point of several samples (tt, sample 1,
# code 58): rshunt puts 1 TOhm from every node to ground, which moved that
# point's offset reading by 0.2 uV, and vntol is 10 nV (1 nV failed too).
# KLU solves the operating points in about four fifths of the CPU time of
# the default solver, the offsets the same within 2 nV; no .noise runs on
# this deck (KLU breaks it).
MACRO = """{title}
.include {header}
.include {netlist}
.include {root}/cells/trimamp_analog.sp
.include {root}/benches/lib/rig.sp
.param code=64 ks=0
.options reltol=1e-5 vntol=1e-8
.options noopiter rshunt=1e12 klu
vdd vdd 0 {{vdd}}
vbr vbr 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
xbr vbr bp bn bridge
xsv outp outn bp bn inp inn servo ks={{ks}}
xdut vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0 t1 t2 t3 t4 t5 t6 tcode code={{code}}
xrb rb rbmeter
cl1 outp 0 5p
cl2 outn 0 5p
.end
"""


def macro_deck(title, header, netlist, root):
    """The deck text: signoff's header and cells, the top, the bench rig."""
    return MACRO.format(title=title, header=header, netlist=netlist, root=root)


# ngspice lines that void a reading. "singular matrix" alone is a warning that
# gmin stepping then resolves; a fall-back to a transient operating point is
# not a solved operating point (a self-biased circuit may sit dead in it), so
# it counts as a failure here.
ERROR = re.compile(r"\berror\b|aborted|too small|no such|cannot|undefined|unable|"
                   r"interrupted|transient op started", re.I)
MARK = "@@done@@"
# expressions sent at once by many(): ngspice answers while it reads, and a
# pipe holds 64 kB, so a long batch deadlocks both ends on full pipes (2150
# device values of the extracted DAC did)
CHUNK = 200


class SpiceError(RuntimeError):
    """ngspice reported an error, died, or printed something unreadable."""


class Spice:
    """One ngspice process in pipe mode, fed one command at a time."""

    def __init__(self, deck, cwd, log="trim.log"):
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=cwd, text=True, bufsize=1,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(Path(cwd) / log, "w")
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

    def nodes(self, prefix):
        """Every node voltage of the last operating point whose name starts
        with prefix: {name: value}. Read through `print all` and kept out of
        the log (thousands of lines a point)."""
        self.p.stdin.write(f"print all\necho {MARK}\n")
        self.p.stdin.flush()
        got, bad = {}, []
        for text in self.p.stdout:
            s = text.strip()
            if s == MARK:
                break
            if ERROR.search(s):
                bad.append(s)
            name, eq, value = s.partition(" = ")
            if not eq or "#" in name or not name.startswith(prefix):
                continue
            try:
                got[name] = float(value)
            except ValueError:
                bad.append(s)
        else:
            raise SpiceError("ngspice ended during 'print all'")
        self.log.write(f"> print all: {len(got)} nodes under {prefix}\n")
        if bad:
            raise SpiceError(f"'print all': {bad[0]}")
        if not got:
            raise SpiceError(f"'print all': no node under {prefix}")
        return got

    def many(self, exprs):
        """Evaluate many named expressions in one exchange: {name: value}."""
        if not exprs:
            return {}
        items = list(exprs.items())
        out = []
        for start in range(0, len(items), CHUNK):
            lines = []
            for k, (name, expr) in enumerate(items[start:start + CHUNK], start):
                lines += [f"let q{k} = {expr}", f'echo "@@{k} $&q{k}"']
            out += self.cmd("\n".join(lines))
        got = {}
        for x in out:
            if x.startswith("@@"):
                words = x[2:].split()
                try:
                    got[int(words[0])] = float(words[1])
                except (IndexError, ValueError):
                    raise SpiceError(f"unreadable value line: {x}") from None
        names = list(exprs)
        if sorted(got) != list(range(len(names))):
            lost = [names[k] for k in range(len(names)) if k not in got]
            raise SpiceError(f"no value for {lost[:5]}")
        bad = [names[k] for k, v in got.items() if v != v]
        if bad:
            raise SpiceError(f"not a number: {bad[:5]}")
        return {names[k]: v for k, v in got.items()}

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait(timeout=60)
        self.log.close()


# ---- one mismatch sample of the macro at a settable state ---------------------
IBIAS_MIN = 5e-6      # half the bias's design value of 10 uA: below it, a dead chip
SERVO_GAIN = 1        # offset measurements: a unity-gain DC loop, the input carries -offset
RAIL_MARGIN = 1e-3    # a node this far outside vdd or vss is no solution of the macro
VOCM_MAX = 50e-3      # output common mode from vdd/2
VOD_MAX = 20e-3       # differential output with the servo at unity gain

# Nodes read at every operating point: the bias (v(nr) over the bench's Rb
# replica, in uA), both stages' outputs and the supply.
READ = {"vod": "v(outp)-v(outn)", "vin": "v(inp)-v(inn)", "ib": "v(xdut.xbias.nr)/v(rb)*1e-6",
        "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)", "outp": "v(outp)", "outn": "v(outn)",
        "vdd": "v(vdd)"}


def point_faults(v, unity, inner=None):
    """What makes an operating point no solution of a working macro: a dead
    bias, a node outside the rails (a false point once read x1p at 56 V; a
    false point inside the DAC shows only on its inner nodes, given in
    inner as {name: volts}), the output common mode off vdd/2, or, at unity
    servo gain, an output the servo did not null. An empty list is a point
    the search may read."""
    missing = [k for k in READ if k not in v]
    if missing:
        return [f"not read: {', '.join(missing)}"]
    bad = [k for k in READ if not isinstance(v[k], (int, float)) or v[k] != v[k]]
    if bad:
        return [f"not a number: {', '.join(bad)}"]
    faults = []
    if not v["ib"] >= IBIAS_MIN:
        faults.append(f"dead bias: {v['ib'] * 1e6:.3g} uA")
    nodes = {k: v[k] for k in ("x1p", "x1n", "outp", "outn")}
    nodes.update(inner or {})
    for node, volts in nodes.items():
        if not -RAIL_MARGIN <= volts <= v["vdd"] + RAIL_MARGIN:
            faults.append(f"{node} at {volts:.4g} V, outside 0 to {v['vdd']:.3g} V")
    vocm = 0.5 * (v["outp"] + v["outn"]) - 0.5 * v["vdd"]
    if abs(vocm) > VOCM_MAX:
        faults.append(f"output common mode {vocm * 1e3:+.1f} mV from vdd/2")
    if unity and abs(v["vod"]) > VOD_MAX:
        faults.append(f"differential output {v['vod'] * 1e3:+.1f} mV with the servo at unity gain")
    return faults


class Sample:
    """The macro of one mismatch sample in its DC bench (macro_deck), driven
    through a Spice: each operating point sets the code, the servo's gain
    and the supply with `alter` and the temperature with `option temp`,
    keeps the sample's draws, and is read only once point_faults finds
    nothing (else a SpiceError, never a figure). No point resets the
    circuit: a reset rebuilt it and cost a quarter of each point's CPU time,
    and the supply parameter is read only by the deck's two supply sources;
    the same points through `alterparam` and `reset` gave the same offsets
    at -40 and 125 C."""

    def __init__(self, spice, vdd):
        self.s = spice
        self.vdd = vdd
        self.ibmin = float("inf")

    def op(self, code, ks, vdd=None, temp=None):
        supply = vdd or self.vdd
        for bit in range(7):
            self.s.cmd(f"alter @e.xcode.et{bit}[gain] = {(code >> bit) & 1}")
        self.s.cmd(f"alter @e.xsv.esp[gain] = {-ks / 2}")
        self.s.cmd(f"alter @e.xsv.esn[gain] = {ks / 2}")
        self.s.cmd(f"alter vdd dc = {supply}")
        self.s.cmd(f"alter vbr dc = {supply}")
        if temp is not None:
            self.s.cmd(f"option temp={temp}")
        self.s.cmd("op")
        v = self.s.values(**READ)
        self.ibmin = min(self.ibmin, v["ib"])
        faults = point_faults(v, unity=ks == SERVO_GAIN, inner=self.s.nodes("xdut."))
        if faults:
            raise SpiceError(f"code {code}, ks {ks}: " + "; ".join(faults))
        return v

    def offset(self, code, **kw):
        """Input-referred offset: the input the servo needs for a null output."""
        return -self.op(code, ks=SERVO_GAIN, **kw)["vin"]


def run_bench(main, name):
    """Run a command bench's main; any failure is a failed run (a message
    on stderr, exit status 1), never a figure."""
    try:
        main()
    except Exception as err:  # noqa: BLE001  every failure fails the run
        print(f"{name}: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
