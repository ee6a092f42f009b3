# =============================================================================
# trim.py - the production trim search and the model's trim
# =============================================================================
"""The production trim: a successive-approximation search over the seven
trim bits t6..t0, driven by the sign of the output offset.

Code c puts c DAC units into x1p and 127 - c into x1n, so a larger code moves
v(outp) - v(outn) down. The search sets each bit from t6 down to t0 and keeps
it while the output, with the bridge balanced, is still positive. It ends on
the last code with a positive output, so the residual input offset lies in
[0, 1 LSB) plus the step error (DNL) at that code; it is one-sided, not
+-LSB/2.

The same procedure trims the model's offsets and the transistor samples: the
caller gives ``read(code)``, which sets the code, takes an operating point and
returns the differential output voltage and the bias current found there.
A bias current below ``ibias_min`` is a dead chip (a self-biased circuit at
its zero-current solution), and the search stops with ``DeadBias`` rather
than take a bit from it.
"""

import numpy as np

BITS = 7
FULL_SCALE = (1 << BITS) - 1


class DeadBias(RuntimeError):
    """An operating point read during the search has the bias off."""


def sar_trim(read, ibias_min):
    """Run the search; return (code, trail), trail being [(code, vout), ...]
    of every trial in order."""
    if not ibias_min > 0:
        raise ValueError("ibias_min must be positive")
    code = 0
    trail = []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        vout, ibias = read(trial)
        if not ibias >= ibias_min:  # also catches nan
            raise DeadBias(f"code {trial}: bias current {ibias:.3g} A below {ibias_min:.3g} A")
        if vout != vout:
            raise ValueError(f"code {trial}: output is not a number")
        trail.append((trial, vout))
        if vout > 0:
            code = trial
    return code, trail


# ---- the model's trim: Monte Carlo of the offset, the search, the residual ---
# Each sample draws every device's VT and beta once (offset.py, dac.py); its
# mid-scale offset is A + Vos, its DAC follows (D1) with its own group and
# LSB errors, and sar_trim (above) reads the sign of its offset at each
# trial code, exactly as the trim bench reads the transistors.

def draw_index(*term_lists):
    """{key: column} over every draw of the given terms, in a fixed order."""
    index = {}
    for terms in term_lists:
        for t in terms:
            for k in t.keys:
                index.setdefault(k, len(index))
    return index


def linear(term, index, z):
    """Each sample's value of a term: z[:, its keys] @ its coefficients."""
    return z[:, [index[k] for k in term.keys]] @ term.coef


# 2 b_k - 1 of every code: +1 where bit k steers to x1p, -1 to x1n
SIGNS = np.array([[2 * ((c >> k) & 1) - 1 for k in range(BITS)] for c in range(FULL_SCALE + 1)], float)


def search(a, w, d_k, d_l, ibias=1.0):
    """Trim one model sample (D1 of dac.py); return (code, residual offset [V])."""
    step = (w / 2) * (1 + d_k) * (1 + d_l)
    offsets = a - SIGNS @ step

    def offset(code):
        return float(offsets[code])

    code, _ = sar_trim(lambda c: (offset(c), ibias), ibias_min=0.5 * ibias)
    return code, offset(code)


def trim_samples(a, w, d_k, d_l):
    """Codes and residuals of many samples: a (n,), d_k (n, 7), d_l (n,)."""
    codes = np.empty(len(a), int)
    res = np.empty(len(a))
    for s in range(len(a)):
        codes[s], res[s] = search(a[s], w, d_k[s], d_l[s])
    return codes, res
