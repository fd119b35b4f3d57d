"""lean-trace: alpha-power device fits, ring and wire models for sky130."""

import os

# Hold numpy's math libraries to one thread. The CLI runs a process a core, and threaded
# BLAS in each of them made a fit take ten times longer.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
