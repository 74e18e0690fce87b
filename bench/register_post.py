# ==============================================================================
# register_post.py  Level error through the DAC register
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cirta.dnl import register_error_lsb  # noqa: E402
from cirta.measure import read_wrdata  # noqa: E402

_, (codes, converged, clocked, static) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "register_levels.txt", 4)
failed = np.nonzero(np.abs(converged - 1) > 1e-6)[0]
if len(failed):
    sys.exit(f"register: the operating point of code {int(codes[failed[0]])} did not converge")
print(f"register_error_lsb = {register_error_lsb(codes, clocked, static):.4f}")
