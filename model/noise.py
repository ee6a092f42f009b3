# =============================================================================
# noise.py - thermal input noise at 100 kHz, term by term
# =============================================================================
"""Input-referred differential noise density of trimamp at 100 kHz from the
drain thermal noise of each device (S_id, as the kit's model gives it at the
operating point: 4 k T gamma gm, gamma read, not assumed; white, so the
density at 100 kHz is the density) and the
resistors' 4 k T / R, referred like the offset terms (offset.py) by 1/gm1
(Johns and Martin, "Analog Integrated Circuit Design", chapter on noise,
input-referred noise of a differential pair with current-source loads):

  (N1) pair, plain loads, DAC units   e^2 = sum S_id / gm1^2
  (N2) degenerated load j             e^2 = S_id / ((1 + gs Rs) gm1)^2
  (N3) its resistor                   e^2 = (4 k T / Rs) (gs Rs / (1 + gs Rs))^2 / gm1^2
  (N4) bridge                         e^2 = 2 * 4 k T R_th, R_th = 2.5 kOhm a side

The DAC's units send all their noise to one side or the other at any code,
so (N1) holds for them at code 127. Left out, with the reason: the tail,
bias and CMFB noise is common mode; stage 2's noise reaches the input
through the Miller loop, scaled by about 2 pi f Cc / gm1 (under 1 % at
100 kHz); the DAC's reference (gate line filtered); flicker noise, which
the noise bench's spectrum holds (its density at 100 kHz less the model's
thermal figure is the flicker and what is left out).
"""

import math

from .kit import K_B
from .offset import degeneration, gm1

R_BRIDGE = 2.5e3       # the benches' bridge: 5 kOhm arms, 2.5 kOhm Thevenin a side


def terms(pt):
    """{term: e^2 [V^2/Hz]}, thermal: white, so it holds at 100 kHz."""
    kt4 = 4 * K_B * (pt.temp + 273.15)
    g1 = gm1(pt)
    t = {"pair": 0.0, "load_nbias": 0.0, "load_vcmfb": 0.0, "degeneration": 0.0,
         "dac": 0.0, "bridge": 2 * kt4 * R_BRIDGE}
    for side in ("p", "n"):
        gs, rs, _ = degeneration(pt, side)
        deg = 1 + gs * rs
        for d in pt.devs[f"pair_{side}"]:
            t["pair"] += d.sid / g1 ** 2
        for d in pt.devs[f"load_a_{side}"]:
            t["load_nbias"] += d.sid / g1 ** 2
        for d in pt.devs[f"load_b_{side}"]:
            t["load_vcmfb"] += d.sid / (deg * g1) ** 2
        t["degeneration"] += kt4 / rs * (gs * rs / deg) ** 2 / g1 ** 2
    for k in pt.devs["unit"]:
        for d in pt.devs["unit"][k]:
            t["dac"] += d.sid / g1 ** 2
    return t


def amplifier(t):
    """Thermal density of the amplifier alone [V/rtHz]."""
    return math.sqrt(sum(v for k, v in t.items() if k != "bridge"))


def with_bridge(t):
    """Thermal density with the bridge's noise [V/rtHz]."""
    return math.sqrt(sum(t.values()))


def gamma(d, temp):
    """The excess noise factor the model's S_id implies: S_id / (4 k T gm)."""
    return d.sid / (4 * K_B * (temp + 273.15) * d.gm)
