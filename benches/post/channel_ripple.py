# ----------------------------------------------------------------------------
# channel_ripple.py  Spur of 1 mV supply ripple on the idle channel
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from padprobe import measure

FCLK = 120e6
CYCLES = 512
SETTLE = 240
TONE = 21 * FCLK / CYCLES


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    period = 1 / FCLK
    time, bit_sum = measure.read_columns(folder / "ripple_bits.txt", 2)
    codes = measure.sample_codes(time, bit_sum, SETTLE * period + 0.9 * period, period, CYCLES)
    print(f"spur_dbfs = {measure.tone_dbfs(codes, FCLK, TONE):.2f}")
    print(f"code_mean = {codes.mean():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"channel_ripple: {error}")
