# ----------------------------------------------------------------------------
# channel_overload.py  Recovery after a burst above full scale
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

from benches.post.channel_tone import FCLK, SETTLE, record_settings
from padprobe import measure

# idle cycles before the burst, as nidle in benches/channel_overload.sp
IDLE = 80


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cycles, tone_bin, _ = record_settings()
    period = 1 / FCLK
    time, bit_sum, v2 = measure.read_columns(folder / "overload_bits.txt", 3)
    burst_start = (SETTLE + IDLE) * period
    burst_end = burst_start + 3 * cycles / (tone_bin * FCLK)

    # idle codes before the burst set what counts as normal
    idle = measure.sample_codes(time, bit_sum, SETTLE * period + 0.9 * period, period, IDLE)
    after_first = int(np.ceil(burst_end / period))
    count = int((time[-1] - (after_first + 0.9) * period) / period)
    after = measure.sample_codes(time, bit_sum, (after_first + 0.9) * period, period, count)
    normal = range(idle.min(), idle.max() + 1)

    print(f"idle_code_low = {idle.min()}")
    print(f"idle_code_high = {idle.max()}")
    print(f"recovery_cycles = {measure.recovery_cycles(after, 0, normal)}")
    window = time >= burst_end
    print(f"v2_after_low_v = {v2[window].min():.4f}")
    print(f"v2_after_high_v = {v2[window].max():.4f}")

