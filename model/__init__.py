"""trimamp's error-and-noise model and the trim procedure a tester runs."""
