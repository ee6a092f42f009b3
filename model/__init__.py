# =============================================================================
# __init__.py - trimamp's error-and-noise model and trim procedure
# =============================================================================
"""trimamp's error-and-noise model and the trim procedure a tester runs."""
