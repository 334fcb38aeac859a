# ----------------------------------------------------------------------------
# channel_overload.py  Recovery after a burst above full scale
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from padprobe import measure

FCLK = 120e6
SETTLE = 240
IDLE = 80
AFTER = 160
FTONE = 21 * FCLK / 512


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / FCLK
    time, bit_sum, v2 = measure.read_columns(folder / "overload_bits.txt", 3)
    burst_start = (SETTLE + IDLE) * period
    burst_end = burst_start + 3 / FTONE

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


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"channel_overload: {error}")
