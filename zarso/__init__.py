import os

# One thread a run, numpy's BLAS included. The package sets it before any module imports numpy.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
