# =============================================================================
# report.py - the model's figures at one corner, from one Point
# =============================================================================
"""Everything the model says about one corner's block simulation, as
(name, value) in the units the figures print: the Pelgrom sum and its
terms, the thermal noise and its terms, the trim step and its errors, the
tracking products (gm1 Rb, gm6 Rb: DR5), the replica's compression and gm
ratio (DR13), and the trimmed offset over a fixed-seed Monte Carlo."""

import numpy as np

from . import dac, noise, offset, trim

LIMIT = 150e-6        # the specification's trimmed-offset limit [V]
MC_SAMPLES = 20000    # the model's Monte Carlo in the sign-off run
MC_SEED = 7           # fixed


def rb(pt):
    """Rb at this corner: its top voltage over the K-pair's current [Ohm]."""
    return pt.volts["nr"] / pt.g("kpair", "ids")


def monte_carlo(pt, n=MC_SAMPLES, seed=MC_SEED):
    """Untrimmed offsets, trim codes and residuals of n model samples."""
    terms = list(offset.terms(pt).values())
    groups = dac.group_errors(pt)
    lsb_t = dac.lsb_error(pt)
    index = trim.draw_index(terms, groups, [lsb_t])
    z = np.random.default_rng(seed).standard_normal((n, len(index)))
    vos = sum(trim.linear(t, index, z) for t in terms)
    d_k = np.stack([trim.linear(g, index, z) for g in groups], axis=1)
    d_l = trim.linear(lsb_t, index, z)
    a = dac.mid_scale(pt) + vos
    codes, res = trim.trim_samples(a, dac.weights(pt), d_k, d_l)
    return vos, codes, res


def figures(pt, n=MC_SAMPLES, seed=MC_SEED):
    """[(name, value)] of the model at this Point."""
    out = []
    terms = offset.terms(pt)
    out.append(("sigma_uv", offset.sigma(terms.values()) * 1e6))
    for name, t in terms.items():
        out.append((f"term_{name}_uv", t.sigma * 1e6))

    nt = noise.terms(pt)
    out.append(("en_100k_nv", noise.with_bridge(nt) * 1e9))
    out.append(("en_100k_amp_nv", noise.amplifier(nt) * 1e9))
    for name, v in nt.items():
        out.append((f"en_{name}_nv", np.sqrt(v) * 1e9))
    out.append(("gamma_pair", float(np.mean([noise.gamma(d, pt.temp)
                                             for s in "pn" for d in pt.devs[f"pair_{s}"]]))))

    g1 = offset.gm1(pt)
    gm6 = 0.5 * (pt.g("cs_p") + pt.g("cs_n"))
    out += [("gm1_ms", g1 * 1e3), ("gm1_rb", g1 * rb(pt)), ("gm6_rb", gm6 * rb(pt))]
    x, ratio = dac.compression(pt)
    out += [("compression_x", x), ("gmr_gm1", ratio),
            ("dv_mv", (pt.volts["na"] - pt.volts["nb"]) * 1e3)]

    lsb = dac.lsb(pt)
    w = dac.weights(pt)
    groups = dac.group_errors(pt)
    carry = np.sqrt(sum((w[k] * groups[k].sigma) ** 2 for k in range(dac.BITS))) / lsb
    out += [("lsb_uv", lsb * 1e6), ("lsb_sigma_pct", dac.lsb_error(pt).sigma * 100),
            ("dv_sigma_pct", dac.reference_sigma(pt) * 100),
            ("unit_sigma_pct", dac.unit_sigma(pt) * 100), ("carry_sigma_lsb", carry)]

    vos, codes, res = monte_carlo(pt, n, seed)
    out += [("mc_samples", n), ("mc_sigma_uv", float(np.std(vos)) * 1e6),
            ("yield_pct", float(np.mean(np.abs(res) <= LIMIT)) * 100),
            ("trimmed_p9973_uv", float(np.quantile(np.abs(res), 0.9973)) * 1e6),
            ("trimmed_max_uv", float(np.max(np.abs(res))) * 1e6),
            ("ib_ua", pt.ib * 1e6)]
    return out
