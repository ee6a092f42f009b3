# =============================================================================
# dac.py - trim DAC: measured bit weights, unit and step errors
# =============================================================================
"""The trim DAC as the model sees it.

Bit weights from the block simulation (no figure typed in): code c steers
c units to x1p, so the input-referred offset falls as the code rises, and
bit k's weight is w_k = off(0) - off(2^k). LSB = sum(w_k) / 127.

With mismatch, code c gives (each binary group steers its own current,
either way):
  (D1) off(c) = A + Vos - sum_k (2 b_k - 1) (w_k / 2) (1 + d_k) (1 + d_L)
where A = off(0) - sum_k w_k / 2 is the nominal offset at mid-scale, Vos the
Pelgrom sum (offset.py), d_k bit k's group error and d_L the LSB's.

  (D2) unit j:   e_j = (gm_j / I_j) dVT_j + dbeta_j
       group k:  d_k = sum_{j in k} I_j e_j / sum_{j in k} I_j   (2^k units:
                 sigma(d_k) = sigma(e) / sqrt(2^k))
  (D3) LSB scale, the chain that sets Iu = dI / 128 (the ratio step):
       dI = I_b - I_a (1 + e_NB - e_NA), the replica pair's difference
            current less the NA/NB mirror's error (tail fixed: a side-a
            error x moves dI by -2 x g_b / (g_a + g_b), a side-b error by
            +2 x g_a / (g_a + g_b); the replica tail's error by
            (g_b - g_a) / (g_a + g_b) of it)
       I_NS = dI (1 + e_NS - e_ND),  Iu_j = I_NS / 128 (1 + e_j - e_ref)
       LSB = 2 Iu / gm1, gm1 ~ sqrt(I_M0) (strong inversion), so
       d_L = d(dI)/dI + e_NS - e_ND - e_ref - e_M0 / 2
     e_X of a mirror side X = sum_{j in X} (gm_j dVT_j + I_j dbeta_j) / I_X;
     the replica tail is three stacks of three devices in series, each
     stack taken as one device of their mean error.
  (D4) dV, the reference's: dV = vbl x (bar counts), vbl = VBE2 + G dVBE
       (Brokaw; G = v(e) / dVBE, dVBE = v(e1) - v(e)). An HBT instance's
       emitter area draw a_j moves its VBE by -UT a_j; Q1's group mean
       raises dVBE, Q2's lowers it and VBE2 as well:
       d(dV)/dV = UT (G mean(a_Q1) - (1 + G) mean(a_Q2)) / vbl
     Left out: the PMOS mirror of the Brokaw (0.06 mV at vbl), the base
     currents and the bars (ratios of counts of one bar).
"""

import numpy as np

from . import kit
from .offset import Term, gm1

BITS = 7


def weights(pt):
    """Bit weights w_k [V] from the offsets at code 0 and each single-bit code."""
    need = [0] + [1 << k for k in range(BITS)]
    missing = [c for c in need if c not in pt.offsets]
    if missing:
        raise ValueError(f"no offset at codes {missing}")
    return np.array([pt.offsets[0] - pt.offsets[1 << k] for k in range(BITS)])


def lsb(pt):
    """The step: sum of the bit weights over 127 [V]."""
    return float(np.sum(weights(pt)) / (2 ** BITS - 1))


def mid_scale(pt):
    """A: the nominal offset at mid-scale, the mean of codes 63 and 64 [V]."""
    return float(pt.offsets[0] - np.sum(weights(pt)) / 2)


def offset_at(code, a, w, d_k=None, d_l=0.0):
    """(D1): the offset at a code, for mid-scale offset a (A + Vos) [V]."""
    d_k = np.zeros(BITS) if d_k is None else d_k
    b = np.array([(code >> k) & 1 for k in range(BITS)])
    return float(a - np.sum((2 * b - 1) * (w / 2) * (1 + d_k)) * (1 + d_l))


def _rel_draws(devs, sign=1.0, per=None):
    """Keys and coefficients of the relative error e of a group of devices
    (gm dVT + I dbeta) / I_total, scaled by sign."""
    i_tot = per if per is not None else sum(d.ids for d in devs)
    keys, coef = [], []
    for d in devs:
        keys += [f"{d.name}/vt", f"{d.name}/beta"]
        coef += [sign * d.gm * kit.sigma_vt(d.kind, d.w, d.l, d.m) / i_tot,
                 sign * d.ids * kit.sigma_beta(d.kind, d.w, d.l, d.m) / i_tot]
    return keys, np.array(coef)


def group_errors(pt):
    """(D2): the relative error of each bit's group, as draws: [Term] by bit."""
    out = []
    for k in range(BITS):
        keys, coef = _rel_draws(pt.devs["unit"][k])
        out.append(Term(f"group{k}", keys, coef))
    return out


def unit_sigma(pt):
    """sigma(I)/I of one unit: the mean over the units of their own spread."""
    units = [d for k in range(BITS) for d in pt.devs["unit"][k]]
    s = [np.hypot(d.gm / d.ids * kit.sigma_vt(d.kind, d.w, d.l, d.m),
                  kit.sigma_beta(d.kind, d.w, d.l, d.m)) for d in units]
    return float(np.mean(s))


def lsb_error(pt):
    """(D3): the relative error of the LSB, as one Term."""
    ia, ib = pt.g("rep_a", "ids"), pt.g("rep_b", "ids")
    ga, gb = pt.g("rep_a"), pt.g("rep_b")
    di = ib - ia
    keys, coef = [], []

    def add(k, c):
        keys.extend(k)
        coef.extend(c)

    # replica pair, each side's device errors (x = gm dVT or I dbeta)
    k, c = _rel_draws(pt.devs["rep_a"], sign=-2 * gb / (ga + gb), per=di)
    add(k, c)
    k, c = _rel_draws(pt.devs["rep_b"], sign=+2 * ga / (ga + gb), per=di)
    add(k, c)
    # replica tail: three stacks of three, each stack one device of mean error
    tail = pt.devs["rtail"]
    it = sum(d.ids for d in tail) / 3          # three stacks in parallel carry it
    k, c = _rel_draws(tail, sign=(gb - ga) / (ga + gb) * it / di / 3, per=it)
    add(k, c)
    # NA/NB mirror: dI -= I_a (e_NB - e_NA)
    k, c = _rel_draws(pt.devs["nb"], sign=-ia / di)
    add(k, c)
    k, c = _rel_draws(pt.devs["na"], sign=+ia / di)
    add(k, c)
    # ND/NS mirror, the reference diode, the core's tail M0 (gm1 ~ sqrt(I0))
    k, c = _rel_draws(pt.devs["ns"], sign=+1)
    add(k, c)
    k, c = _rel_draws(pt.devs["nd"], sign=-1)
    add(k, c)
    k, c = _rel_draws(pt.devs["ref"], sign=-1)
    add(k, c)
    k, c = _rel_draws(pt.devs["tail"], sign=-0.5)
    add(k, c)
    k, c = reference_draws(pt)
    add(k, c)
    return Term("lsb", keys, np.array(coef))


def reference_draws(pt):
    """(D4): keys and coefficients of the HBT area draws in dV's relative error."""
    if set(pt.hbt) != {"q1", "q2"} or not pt.hbt["q1"] or not pt.hbt["q2"]:
        raise ValueError(f"the reference's HBT groups are not both read: {sorted(pt.hbt)}")
    vbl, e, e1 = pt.volts["vbl"], pt.volts["e"], pt.volts["e1"]
    if not 0 < e < e1 < vbl:
        raise ValueError(f"the reference's nodes are not a Brokaw's: e {e}, e1 {e1}, vbl {vbl}")
    g = e / (e1 - e)
    ut = kit.thermal_voltage(pt.temp)
    keys, coef = [], []
    for group, gain in (("q1", g), ("q2", -(1 + g))):
        n = len(pt.hbt[group])
        keys += [f"{name}/area" for name in pt.hbt[group]]
        coef += [ut * gain * kit.HBT_AREA_SIGMA / (n * vbl)] * n
    return keys, coef


def reference_sigma(pt):
    """(D4): sigma of dV's relative error from the reference's HBTs."""
    return float(np.sqrt(np.sum(np.square(reference_draws(pt)[1]))))


def compression(pt):
    """(x, gm_r/gm1): x = dV / (2 Vov_r), Vov_r = 2 I / gm of the replica
    (square law), and the replica's gm per side over M1's (DR13)."""
    dv = pt.volts["na"] - pt.volts["nb"]
    g = 0.5 * (pt.g("rep_a") + pt.g("rep_b"))
    i = 0.5 * (pt.g("rep_a", "ids") + pt.g("rep_b", "ids"))
    vov = 2 * i / g
    return abs(dv) / (2 * vov), g / gm1(pt)
