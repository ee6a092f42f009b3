# =============================================================================
# offset.py - untrimmed input offset: the Pelgrom sum, term by term
# =============================================================================
"""The input offset of trimamp from the mismatch of each device, as a sum
of independent draws: Vos = sum_j a_j z_j, z_j ~ N(0, 1), one z for each
instance's VT and one for its beta (the kit draws once per instance).
sigma(Vos)^2 = sum_j a_j^2 (Pelgrom, Duinmaijer and Welbers, "Matching
properties of MOS transistors", IEEE JSSC 24(5), 1989, section II).

The first stage turns a differential input v into a current difference
gm1 v between x1p and x1n (gm1 = the pair's gm per side; the tail's current
is shared, so a pair device's error splits between the sides and the
difference is its whole error). Every error current at x1 is referred to
the input by 1/gm1:

  (E1) pair device j        a = gm_j sigma(VT_j) / gm1,  I_j sigma(beta_j) / gm1
  (E2) plain load j         a = gm_j sigma(VT_j) / gm1,  I_j sigma(beta_j) / gm1
  (E3) degenerated load j   (E2) / (1 + gs Rs),   gs = sum (gm + gmb) on its source
       its resistor Rs      a = I_s (gs Rs / (1 + gs Rs)) sigma(R)/R / gm1
  (E4) stage 2, at x1       M5: sigma(VT5), I5 sigma(beta5)/gm5;  M7: the
                            same over gm5; to the input by g_x1 / gm1, g_x1
                            the conductance at x1 (the first stage's 1/gain)

Left out, with the reason: the tails M0 and the bias set the common mode
and gm1, not the difference (second order); the dummies carry no current;
the CMFB acts on the common mode only; the detector's Rcm mismatch moves
vcms, a common-mode shift; the trim DAC adds nothing to the untrimmed
offset, which is the mean of codes 63 and 64, where the DAC's difference
current changes sign exactly (the model's trim step adds the DAC).
"""

from dataclasses import dataclass

import numpy as np

from . import kit


@dataclass
class Term:
    name: str
    keys: list          # one key per draw: "dev/vt", "dev/beta", "res/r"
    coef: np.ndarray    # offset for one sigma of each draw [V]

    @property
    def sigma(self):
        return float(np.sqrt(np.sum(self.coef ** 2)))


def gm1(pt):
    """The pair's gm per side: mean of the two sides [S]."""
    return 0.5 * (pt.g("pair_p") + pt.g("pair_n"))


def _mos_draws(devs, scale, sign):
    """Keys and coefficients of VT and beta draws of devices whose current
    errors reach x1 multiplied by scale (E1, E2, E3)."""
    keys, vt, beta = [], [], []
    for d in devs:
        keys += [f"{d.name}/vt", f"{d.name}/beta"]
        vt.append(sign * scale * d.gm * kit.sigma_vt(d.kind, d.w, d.l, d.m))
        beta.append(sign * scale * d.ids * kit.sigma_beta(d.kind, d.w, d.l, d.m))
    coef = np.empty(2 * len(devs))
    coef[0::2], coef[1::2] = vt, beta
    return keys, coef


def degeneration(pt, side):
    """(gs, Rs, Is) of a degenerated load's source node."""
    devs = pt.devs[f"load_b_{side}"]
    gs = sum(d.gm + d.gmb for d in devs)
    i_s = sum(d.ids for d in devs)
    rs = pt.volts[f"rs_{side}"] / i_s
    return gs, rs, i_s


def x1_conductance(pt, side):
    """g_x1: the conductance at x1 (pair, plain load, degenerated load)."""
    gs, rs, _ = degeneration(pt, side)
    return (pt.g(f"pair_{side}", "gds") + pt.g(f"load_a_{side}", "gds")
            + pt.g(f"load_b_{side}", "gds") / (1 + gs * rs))


def terms(pt):
    """The Pelgrom terms of the untrimmed offset, each as its own draws."""
    g1 = gm1(pt)
    out = {}

    def add(name, keys, coef):
        if name in out:
            out[name].keys += keys
            out[name].coef = np.concatenate([out[name].coef, coef])
        else:
            out[name] = Term(name, list(keys), np.asarray(coef, float))

    for side, sign in (("p", 1.0), ("n", -1.0)):
        # (E1) pair: VT and beta apart, as they differ in kind
        k, c = _mos_draws(pt.devs[f"pair_{side}"], 1 / g1, sign)
        add("pair_vt", k[0::2], c[0::2])
        add("pair_beta", k[1::2], c[1::2])
        # (E2) plain loads on nbias
        k, c = _mos_draws(pt.devs[f"load_a_{side}"], 1 / g1, -sign)
        add("load_nbias", k, c)
        # (E3) degenerated loads on vcmfb and their resistors
        gs, rs, i_s = degeneration(pt, side)
        k, c = _mos_draws(pt.devs[f"load_b_{side}"], 1 / (g1 * (1 + gs * rs)), -sign)
        add("load_vcmfb", k, c)
        chain = pt.res[f"rs_{side}"]
        rtot = sum(r.l / r.w for r in chain)
        for r in chain:   # each segment's share of Rs, by its squares
            add("degeneration", [f"{r.name}/r"],
                [sign * i_s * gs * rs / (1 + gs * rs) * (r.l / r.w / rtot)
                 * kit.sigma_res(r.model, r.w, r.l, r.m) / g1])
        # (E4) stage 2 at x1, referred by g_x1 / gm1
        gx = x1_conductance(pt, side)
        for role in (f"cs_{side}", f"pload_{side}"):
            keys, coef = [], []
            gm5 = pt.g(f"cs_{side}")
            for d in pt.devs[role]:
                keys += [f"{d.name}/vt", f"{d.name}/beta"]
                coef += [sign * gx / g1 * d.gm / gm5 * kit.sigma_vt(d.kind, d.w, d.l, d.m),
                         sign * gx / g1 * d.ids / gm5 * kit.sigma_beta(d.kind, d.w, d.l, d.m)]
            add("stage2", keys, coef)
    return out


def sigma(term_list):
    """sigma of the sum of independent terms [V]."""
    return float(np.sqrt(sum(t.sigma ** 2 for t in term_list)))
