# ==============================================================================
# dnl_post.py  DNL, INL and smallest step of the dnl bench
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cirta.dnl import figures, read_levels  # noqa: E402

levels = read_levels(Path(os.environ["SIGNOFF_DIR"]) / "dnl_levels.txt")
for name, value in figures(levels).items():
    print(f"{name} = {value:.6g}")
