# ----------------------------------------------------------------------------
# channel_ripple.py  Spur of 1 mV supply ripple on the idle channel
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from benches.post.channel_tone import FCLK, SETTLE, record_settings
from padprobe import measure


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cycles, tone_bin, _ = record_settings()
    period = 1 / FCLK
    time, bit_sum = measure.read_columns(folder / "ripple_bits.txt", 2)
    codes = measure.sample_codes(time, bit_sum, SETTLE * period + 0.9 * period, period, cycles)
    print(f"spur_dbfs = {measure.tone_dbfs(codes, FCLK, tone_bin * FCLK / cycles):.2f}")
    print(f"code_mean = {codes.mean():.4f}")

