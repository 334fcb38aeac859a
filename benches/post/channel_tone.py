# ----------------------------------------------------------------------------
# channel_tone.py  Tone figures of the transistor-level channel
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from padprobe import measure

FCLK = 120e6
CYCLES = 512
SETTLE = 240
TONE = 21 * FCLK / CYCLES
BAND = (3e6, 7e6)
SUPPLIES = ("bias", "first", "integ", "quant", "dac")
ENABLE = 100.5e-9


def tone_figures(time, bit_sum, start, vdd):
    """SQNR, gain and code statistics of the record that starts at start."""
    period = 1 / FCLK
    step = vdd / 36
    echo = 3.5 * step * 10 ** (-3 / 20)

    # sampled just before the next rising edge, after the latch has settled
    codes = measure.sample_codes(time, bit_sum, start + 0.9 * period, period, CYCLES)
    return {
        "sqnr_db": f"{measure.inband_sqnr(codes, FCLK, TONE, *BAND):.3f}",
        "gain_db": f"{measure.tone_gain_db(codes, FCLK, TONE, step, echo):.3f}",
        "peak_8_12_db": f"{measure.band_peak_db(codes, FCLK, TONE, 8e6, 12e6):.3f}",
        "code_mean": f"{codes.mean():.4f}",
        "code_step_max": f"{abs(codes[1:] - codes[:-1]).max()}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / FCLK
    start = SETTLE * period
    stop = start + CYCLES * period

    time, bit_sum, v1, v2, ready = measure.read_columns(folder / "tone_bits.txt", 5)

    # enable sequence: en rises at 100 ns, ready must rise before the record
    ready_time = measure.first_crossing(time, ready, vdd / 2) - ENABLE
    if ENABLE + ready_time > start:
        raise measure.MeasureError("ready rose after the record had started")
    print(f"ready_ns = {1e9 * ready_time:.2f}")

    for name, value in tone_figures(time, bit_sum, start, vdd).items():
        print(f"{name} = {value}")

    window = (time >= start) & (time <= stop)
    print(f"v1_swing_mv = {1e3 * (v1[window].max() - v1[window].min()):.2f}")
    print(f"v2_low_v = {v2[window].min():.4f}")
    print(f"v2_high_v = {v2[window].max():.4f}")

    columns = measure.read_columns(folder / "tone_supply.txt", 1 + len(SUPPLIES))
    total = 0.0
    for name, current in zip(SUPPLIES, columns[1:]):
        drawn = -measure.mean_over(columns[0], current, start, stop)
        total += drawn
        print(f"i_{name}_ua = {1e6 * drawn:.2f}")
    print(f"power_mw = {1e3 * vdd * total:.4f}")

