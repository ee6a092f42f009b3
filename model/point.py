# =============================================================================
# point.py - what a block simulation reads at one corner
# =============================================================================
"""The operating point the model works from: every device of every role
with its size (from the netlist) and its small-signal values (from the
simulation), a few node voltages, and the offsets the DAC codes give.
All values in SI units; currents and transconductances as magnitudes."""

from dataclasses import dataclass, field


@dataclass
class Dev:
    name: str          # cell.instance
    kind: str          # "n" or "p" (sg13_hv_nmos / sg13_hv_pmos)
    w: float           # total width [m] (all fingers)
    l: float           # length [m]
    m: float = 1.0     # multiplier
    gm: float = 0.0    # [S]
    gmb: float = 0.0   # [S]
    gds: float = 0.0   # [S]
    ids: float = 0.0   # [A]
    sid: float = 0.0   # drain thermal noise current density [A^2/Hz]


@dataclass
class Res:
    name: str
    model: str         # rppd or rhigh
    w: float
    l: float
    m: float = 1.0


@dataclass
class Point:
    temp: float                                  # [C]
    vdd: float                                   # [V]
    devs: dict = field(default_factory=dict)     # role -> [Dev]; "unit" -> {bit: [Dev]}
    res: dict = field(default_factory=dict)      # role -> [Res] (a series chain)
    volts: dict = field(default_factory=dict)    # name -> V (rs_p, rs_n, nr, na, nb, vbl, e, e1)
    hbt: dict = field(default_factory=dict)      # vref's HBT groups q1, q2 -> [instance names]
    offsets: dict = field(default_factory=dict)  # code -> input-referred offset [V]
    ib: float = 0.0                              # least bias current of the runs [A]

    def g(self, role, what="gm"):
        """Sum of a small-signal value over a role's devices."""
        return sum(getattr(d, what) for d in self.devs[role])
