# ==============================================================================
# tone_post.py  THD and gain of the streamed tone
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cirta.measure import harmonics, read_wrdata, thd_db  # noqa: E402
from cirta.stimulus import tone_codes  # noqa: E402

TONE_HZ   = 20e3
START_S   = 50e-6
PERIODS   = 2
PEDESTAL  = 170
CLOCK_HZ  = 2e6

time, (out, vdac) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tone.txt", 2)
amplitudes = harmonics(time, out, TONE_HZ, START_S, PERIODS)

# The source voltage of one LSB is the DC current of one unit times R1, which
# the mean of v(vdac) gives, because no DC current flows into the filter.
window = (time >= START_S) & (time <= START_S + PERIODS / TONE_HZ)
codes = tone_codes(int(round((START_S + PERIODS / TONE_HZ) * CLOCK_HZ)) + 1)
mean_code = float(np.mean(codes[int(START_S * CLOCK_HZ):]))
lsb_source = float(np.mean(vdac[window])) / (PEDESTAL + mean_code)
code_amplitude = harmonics(np.arange(len(codes)) / CLOCK_HZ, codes.astype(float), TONE_HZ, START_S, PERIODS)[0]

print(f"thd_db = {thd_db(amplitudes):.3f}")
print(f"gain_20k_db = {20 * np.log10(amplitudes[0] / (code_amplitude * lsb_source)):.3f}")
print(f"fundamental_mv = {amplitudes[0] * 1e3:.3f}")
