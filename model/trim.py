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
