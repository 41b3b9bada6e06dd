"""Receive lane: benches, measurements and the first-cut model."""

import os

# Benches run side by side on every core, so the model's small matrix products take one thread each.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
