# =============================================================================
# __init__.py - measurements on ngspice's output, and their error
# =============================================================================
"""Measurements that the benches of trimamp make on ngspice's output.

Each function takes plain arrays (or a file that ngspice's ``wrdata`` wrote)
and returns a figure in the unit that the specification's row names. A
missing, empty or garbled input raises ``MeasureError``; nothing here turns a
failed measurement into a number.
"""


# ---- error ------------------------------------------------------------------
class MeasureError(RuntimeError):
    """A measurement could not be made from what the simulator wrote."""
