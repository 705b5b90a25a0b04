# ----------------------------------------------------------------------
# __init__.py   gwaith-posy, sizing of SKY130 analog blocks
# ----------------------------------------------------------------------

import os

# Fits and sweeps run one worker process per core, so each process keeps
# its BLAS to one thread. More threads than cores slow the fits many times over.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
