"""Receive lane: benches, measurements, the model and its bit-level mode."""

import os

# Benches run side by side on every core, so the model's small matrix products take one thread each.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
