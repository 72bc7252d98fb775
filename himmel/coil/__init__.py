import os

# one BLAS thread: the solves are a few hundred unknowns, and on a shared
# machine extra threads only contend
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

from .geometry import Geometry, GeometryError, validate  # noqa: E402
from .model import Corner, inductance, pi_model, wheeler  # noqa: E402

__all__ = ["Corner", "Geometry", "GeometryError", "inductance", "pi_model", "validate", "wheeler"]
