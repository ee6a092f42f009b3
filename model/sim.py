# =============================================================================
# sim.py - block simulation at one corner: the model's operating point
# =============================================================================
"""Simulate the macro's blocks at the corner and read what the model needs.

One ngspice process (pipe mode) runs the macro in its DC bench (the bridge,
the unity-gain DC servo, 5 pF loads; model/spice.py) from signoff's header
(models, corner, temperature) and netlist (the cells, the core extracted
where it is drawn). It takes the operating point at code 0 and at each
single-bit code 1, 2, ... 64: the input-referred offset at each (the
input the servo needs, negated) gives the DAC's bit weights; at code 64 it
reads every device the model's roles name (model/netlist.py): gm, gmb,
gds, ids and sid, and the voltages of the degeneration nodes, of Rb's top
(nr), of the replica's inputs (na, nb) and of the reference's base line
and emitters (vbl, e, e1). Every operating point also reads
the bias current; a dead bias voids the run.
"""

from pathlib import Path

from . import netlist as nl
from .point import Dev, Point, Res
from .spice import Sample, Spice, macro_deck

CODES = [0, 1, 2, 4, 8, 16, 32, 64]
READ_AT = 64              # devices are read at mid-scale
PATH = {"core": "xdut.xcore", "stage2": "xdut.xstage2", "trimdac": "xdut.xdac", "bias": "xdut.xbias",
        "vref": "xdut.xvref"}
VALUES = ("gm", "gmb", "gds", "ids", "sid")


def _vec(cell, inst, what):
    return f"@n.{PATH[cell]}.{inst.name}.n{inst.model}[{what}]"


def _devices(roles):
    """[(role, cell, Inst, bit or None)] of every MOS the model reads (the
    reference's HBTs enter by their count and the node voltages alone)."""
    out = []
    for cell, rs in roles.items():
        if cell == "vref":
            continue
        for role, v in rs.items():
            if role == "unit":
                out += [(role, cell, i, k) for k, insts in v.items() for i in insts]
            elif isinstance(v, list):
                out += [(role, cell, i, None) for i in v]
    return out


def _read_devices(spice, roles):
    devs = _devices(roles)
    exprs = {}
    for n, (_, cell, inst, _) in enumerate(devs):
        for w in VALUES:
            exprs[f"{n}.{w}"] = _vec(cell, inst, w)
    got = spice.many(exprs)
    out = {}
    for n, (role, cell, inst, bit) in enumerate(devs):
        d = Dev(f"{cell}.{inst.name}", nl.MOS[inst.model], inst.p("w"), inst.p("l"),
                inst.p("m", 1.0), *(abs(got[f"{n}.{w}"]) for w in VALUES))
        if role == "unit":
            out.setdefault("unit", {}).setdefault(bit, []).append(d)
        else:
            out.setdefault(role, []).append(d)
    return out


def simulate(header, netlist, root, workdir, vdd, temp):
    """The model's Point at this corner (header and netlist from signoff)."""
    workdir = Path(workdir)
    roles = nl.roles(nl.read_cells(netlist))
    deck = workdir / "model.sp"
    deck.write_text(macro_deck("trimamp model, block simulation", header, netlist, root))
    pt = Point(temp=temp, vdd=vdd)
    core = roles["core"]
    nodes = {"rs_p": f"v({PATH['core']}.{core['rs_p'][0]})",
             "rs_n": f"v({PATH['core']}.{core['rs_n'][0]})",
             "nr": f"v({PATH['bias']}.{roles['bias']['nr']})",
             "na": "v(xdut.na)", "nb": "v(xdut.nb)",
             **{n: f"v({PATH['vref']}.{n})" for n in ("vbl", "e", "e1")}}
    spice = Spice(deck, workdir, log="model.log")
    try:
        chip = Sample(spice, vdd)
        for code in CODES:
            pt.offsets[code] = chip.offset(code)
            if code == READ_AT:
                pt.devs = _read_devices(spice, roles)
                pt.volts = spice.many(nodes)
        pt.ib = chip.ibmin
    finally:
        spice.close()
    pt.hbt = {g: [f"vref.{i.name}" for i in roles["vref"][g]] for g in ("q1", "q2")}
    for side in ("p", "n"):
        pt.res[f"rs_{side}"] = [Res(f"core.{r.name}", r.model, r.p("w"), r.p("l"), r.p("m", 1.0))
                                for r in core[f"rs_{side}"][1]]
    return pt
