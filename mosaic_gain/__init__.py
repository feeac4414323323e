import os

# The sizing runs one process per core, so the linear algebra of each stays on one thread. Threaded BLAS on the
# model's small matrices, eight processes at once, made the search hundreds of times slower.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
