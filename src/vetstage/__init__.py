"""Sizing and sign-off of a pipelined ADC front stage on SKY130."""

import os

# One thread per process. The sweeps, benches and tests already run one process per core, and
# numpy's BLAS threads only spin beside them: `vetstage size` took 38 s of CPU for 13.7 s of wall
# time with them and 12.8 s for 12.9 s with one. A value set by the caller stands.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
