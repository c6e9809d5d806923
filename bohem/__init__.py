"""Bohem charge pump: measurement, production trim, loop gain and the behavioural model for its
benches."""
import os

# One thread a process: the benches run side by side on the machine's cores, and the model's
# small matrices gain nothing from a threaded BLAS (set before numpy is first imported).
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")
