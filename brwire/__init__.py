import os

__version__ = "0.1.0"

# the order rule's matrices are small, and BLAS threads would only fight the ngspice workers for the cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
