"""numthreshwave: standard-cell characterisation with multiple-voltage-threshold driver tables."""

import os

# Keep BLAS on one thread. The RC solver takes hundreds of 3x3 to 10x10 matrix exponentials
# per waveform, and a threaded BLAS beside busy ngspice workers makes each one 10 to 40 times slower.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
