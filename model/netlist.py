# =============================================================================
# netlist.py - the cells' devices, read from a SPICE netlist
# =============================================================================
"""Read the subcircuits of a SPICE netlist (schematic or extracted) into
instances, and find the devices each term of the model needs by what they
connect, not by their names: an extracted cell renames and splits devices
(the core's 4-finger pair units come back as single 20 um fingers, some with
drain and source swapped).

Role of a MOS device, within its cell:
  core     pair      PMOS, gate inp (side p) or inn (side n)
           tail      PMOS, gate pbias (M0)
           load_a    NMOS, gate nbias, drain or source on x1p / x1n
           load_b    NMOS, gate vcmfb, one end on x1p / x1n, the other its
                     degeneration node (an rppd chain to vss)
  stage2   cs        NMOS, gate x1p / x1n (M5 / M6)
           pload     PMOS, gate pbias, one end on outp / outn (M7 / M8)
  trimdac  unit      PMOS, gate vg, one end on s<k> (bit k's group)
           rep       PMOS, gate na (side a) or nb (side b): the replica pair
           rtail     PMOS, gate pbias: the replica's tail stack
           mir_a     NMOS, gate da (NA diode and NB mirror)
           mir_d     NMOS, gate db (ND diode and NS mirror)
           ref       PMOS, gate and drain vr (the 128-finger reference diode)
  bias     kpair     NMOS, gate nbias, source not vss (the K-pair, over Rb)
  vref     q1, q2    npn13G2, emitter e1 (Q1, behind R1) or e (Q2)
Devices in no role (dummies, switches, CMFB, bias mirror) set common
mode only, or are switches; the model says which it leaves out.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n"}
RES = ("rppd", "rhigh")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(RuntimeError):
    """The netlist is missing, garbled, or lacks a device the model needs."""


# ---- values and lines --------------------------------------------------------
def number(text):
    """A SPICE number with its scale suffix: '0.2m' -> 2e-4, '20u' -> 2e-5."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def _logical_lines(text):
    """Join '+' continuations, drop comments and blank lines."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


@dataclass
class Inst:
    name: str                     # as written, e.g. X4 or XM1U1
    nodes: list                   # terminals in order
    model: str                    # sg13_hv_pmos, rppd, a subcircuit name ...
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return MOS.get(self.model, "r" if self.model in RES else "")

    def p(self, key, default=None):
        """A numeric parameter; a missing one takes default, or fails."""
        if key in self.params:
            v = self.params[key]
            if not isinstance(v, float):
                raise NetlistError(f"{self.name}: {key}={v} is not a number")
            return v
        if default is None:
            raise NetlistError(f"{self.name}: no {key}=")
        return default


def _instance(line):
    words = line.split()
    pos = [w for w in words[1:] if "=" not in w]
    kv = [w for w in words[1:] if "=" in w]
    if len(pos) < 2:
        raise NetlistError(f"instance without nodes and model: {line!r}")
    params = {}
    for w in kv:
        k, v = w.split("=", 1)
        try:
            params[k.lower()] = number(v.strip("'{}"))
        except NetlistError:
            params[k.lower()] = v
    return Inst(words[0], pos[:-1], pos[-1].lower(), params)


def read_cells(path):
    """{cell: (ports, [Inst])} of every .subckt in the file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    cells, cur = {}, None
    for line in _logical_lines(path.read_text()):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            cur = words[1].lower()
            cells[cur] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and low[0] == "x":
            inst = _instance(low)
            cells[cur][1].append(inst)
    if not cells:
        raise NetlistError(f"{path}: no .subckt in it")
    return cells


# ---- roles -------------------------------------------------------------------
def _ends(i):
    """Drain and source as a set: an extracted finger may have them swapped."""
    return {i.nodes[0], i.nodes[2]}


def _other(i, node):
    d, s = i.nodes[0], i.nodes[2]
    return s if d == node else d


def _need(found, what, cell):
    if not found:
        raise NetlistError(f"cell {cell}: no device found for {what}")
    return found


def core_roles(insts):
    """pair, load_a, load_b (with their degeneration node) of the core, by side."""
    mos = [i for i in insts if i.kind]
    r = {}
    for side, gate, x1 in (("p", "inp", "x1p"), ("n", "inn", "x1n")):
        r[f"pair_{side}"] = _need([i for i in mos if i.kind == "p" and i.nodes[1] == gate
                                   and x1 in _ends(i)], f"pair side {side}", "core")
        r[f"load_a_{side}"] = _need([i for i in mos if i.kind == "n" and i.nodes[1] == "nbias"
                                     and x1 in _ends(i)], f"nbias load {x1}", "core")
        lb = _need([i for i in mos if i.kind == "n" and i.nodes[1] == "vcmfb"
                    and x1 in _ends(i)], f"vcmfb load {x1}", "core")
        srcs = {_other(i, x1) for i in lb}
        if len(srcs) != 1 or "vss" in srcs:
            raise NetlistError(f"core: the vcmfb loads on {x1} share no degeneration node: {srcs}")
        r[f"load_b_{side}"] = lb
        r[f"rs_{side}"] = resistor_chain(insts, srcs.pop(), "vss", "core")
    r["tail"] = _need([i for i in mos if i.kind == "p" and i.nodes[1] == "pbias"], "tail M0", "core")
    return r


def resistor_chain(insts, start, end, cell):
    """The resistors in series from node start to node end (each inner node
    joins exactly two of them); (node at start, [Inst])."""
    res = [i for i in insts if i.kind == "r"]
    chain, node, seen = [], start, set()
    while node != end:
        nxt = [i for i in res if node in i.nodes[:2] and i.name not in seen]
        if len(nxt) != 1:
            raise NetlistError(f"cell {cell}: no single resistor chain from {start} to {end} at {node}")
        seen.add(nxt[0].name)
        chain.append(nxt[0])
        a, b = nxt[0].nodes[:2]
        node = b if a == node else a
    return start, chain


def stage2_roles(insts):
    mos = [i for i in insts if i.kind]
    r = {}
    for side, x1, out in (("p", "x1p", "outp"), ("n", "x1n", "outn")):
        r[f"cs_{side}"] = _need([i for i in mos if i.kind == "n" and i.nodes[1] == x1],
                                f"common-source device on {x1}", "stage2")
        r[f"pload_{side}"] = _need([i for i in mos if i.kind == "p" and i.nodes[1] == "pbias"
                                    and out in _ends(i)], f"PMOS load on {out}", "stage2")
    return r


def dac_roles(insts):
    """Each role by its gate and either end: extraction swaps drain and source."""
    mos = [i for i in insts if i.kind]
    pmos = [i for i in mos if i.kind == "p"]
    nmos = [i for i in mos if i.kind == "n"]
    r = {"unit": {}}
    for i in pmos:
        bits = [int(n[1]) for n in _ends(i) if re.fullmatch(r"s\d", n)]
        if i.nodes[1] == "vg" and len(bits) == 1:
            r["unit"].setdefault(bits[0], []).append(i)
    if sorted(r["unit"]) != list(range(7)):
        raise NetlistError(f"trimdac: unit groups found for bits {sorted(r['unit'])}, not 0..6")
    r["rep_a"] = _need([i for i in pmos if i.nodes[1] == "na" and "da" in _ends(i)],
                       "replica side a", "trimdac")
    r["rep_b"] = _need([i for i in pmos if i.nodes[1] == "nb" and "db" in _ends(i)],
                       "replica side b", "trimdac")
    r["rtail"] = _need([i for i in pmos if i.nodes[1] == "pbias"], "replica tail", "trimdac")
    r["na"] = _need([i for i in nmos if i.nodes[1] == "da" and _ends(i) == {"da", "vss"}],
                    "NA diode", "trimdac")
    r["nb"] = _need([i for i in nmos if i.nodes[1] == "da" and _ends(i) == {"db", "vss"}],
                    "NB mirror", "trimdac")
    r["nd"] = _need([i for i in nmos if i.nodes[1] == "db" and _ends(i) == {"db", "vss"}],
                    "ND diode", "trimdac")
    r["ns"] = _need([i for i in nmos if i.nodes[1] == "db" and _ends(i) == {"vr", "vss"}],
                    "NS mirror", "trimdac")
    r["ref"] = _need([i for i in pmos if i.nodes[1] == "vr" and _ends(i) == {"vr", "vdd"}],
                     "reference diode", "trimdac")
    return r


def vref_roles(insts):
    """The Brokaw's HBT groups by emitter: Q1 on e1, behind R1; Q2 on e."""
    q = [i for i in insts if i.model == "npn13g2"]
    return {"q1": _need([i for i in q if i.nodes[2] == "e1"], "Q1 (emitter e1)", "vref"),
            "q2": _need([i for i in q if i.nodes[2] == "e"], "Q2 (emitter e)", "vref")}


def bias_roles(insts):
    mos = [i for i in insts if i.kind]
    k = _need([i for i in mos if i.kind == "n" and i.nodes[1] == "nbias" and i.nodes[2] != "vss"
               and i.nodes[0] != "nbias"], "K-pair", "bias")
    srcs = {i.nodes[2] for i in k}
    if len(srcs) != 1:
        raise NetlistError(f"bias: the K-pair has no single source node: {srcs}")
    return {"kpair": k, "nr": srcs.pop()}


def roles(cells):
    """Every role the model reads, keyed 'cell.role'."""
    for c in ("core", "stage2", "trimdac", "bias", "vref"):
        if c not in cells:
            raise NetlistError(f"the netlist has no cell {c}")
    return {"core": core_roles(cells["core"][1]), "stage2": stage2_roles(cells["stage2"][1]),
            "trimdac": dac_roles(cells["trimdac"][1]), "bias": bias_roles(cells["bias"][1]),
            "vref": vref_roles(cells["vref"][1])}
