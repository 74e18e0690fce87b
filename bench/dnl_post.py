# ==============================================================================
# dnl_post.py  DNL, INL and smallest step of the dnl bench
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cirta.dnl import check_points, figures, read_points  # noqa: E402

points = read_points(Path(os.environ["SIGNOFF_DIR"]) / "dnl_points.txt")
check_points(points, float(os.environ["SIGNOFF_VDD"]))
for name, value in figures(points["level"]).items():
    print(f"{name} = {value:.6g}")
