"""ondel-sizer: minimum-power two-stage Miller op amps on SKY130."""

import os

# One BLAS thread, set before numpy loads. OpenBLAS's threaded sums round differently, and the
# sizer's slew bracket then moves in its fifth digit, so a written sizing.toml would depend on the
# number of cores of the host that wrote it.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

__version__ = "0.1.0"
