"""Receive lane: benches, measurements and the first-cut model."""
