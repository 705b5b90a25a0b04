# ----------------------------------------------------------------------
# __init__.py   gwaith-posy, sizing of SKY130 analog blocks
# ----------------------------------------------------------------------

import os

# Fits and sweeps run one worker process per core, so each process keeps
# its BLAS to one thread. More threads than cores slow the fits many times over.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

# The max-affine fit settles on another local optimum under the AVX-512
# kernels of OpenBLAS, so the committed models repeat only on its AVX2 ones.
os.environ.setdefault("OPENBLAS_CORETYPE", "Haswell")
