# ---------------------------------------------------------------------------
# __init__.py: benches and checks of the cobalt-trip macro
# ---------------------------------------------------------------------------

import os

# one thread for numpy's BLAS, as for ngspice
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
