# ----------------------------------------------------------------------------
# channel_tone.py  Tone figures of the transistor-level channel
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

from padprobe import measure

FCLK      = 120e6
CYCLES    = 512
SETTLE    = 240
TONE_BIN  = 21
TONE_DBFS = -3
TONE      = TONE_BIN * FCLK / CYCLES
BAND      = (3e6, 7e6)
SUPPLIES  = ("bias", "first", "integ", "quant", "dac")
ENABLE    = 100.5e-9


# ----------------------------------------------------------------------------
# Record settings
# ----------------------------------------------------------------------------

def _setting(environ, name, default, whole):
    text = environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} = {text!r} is not finite")
    if whole:
        if not value.is_integer():
            raise measure.MeasureError(f"{name} = {text!r} is not a whole number")
        return int(value)
    return value


def record_settings(environ=os.environ):
    """Record length in cycles, tone bin and tone level in dBFS, from a run's --at values.

    The channel script writes the same values into the deck, so the post
    reads the record that was simulated.
    """
    cycles = _setting(environ, "ncycles", CYCLES, True)
    tone_bin = _setting(environ, "tone_bin", TONE_BIN, True)
    level = _setting(environ, "tone_dbfs", TONE_DBFS, False)
    if cycles < 256:
        raise measure.MeasureError(f"a record of {cycles} cycles holds too few bins from 8 to 12 MHz")
    if not 0 < tone_bin < cycles / 2 or math.gcd(tone_bin, cycles) != 1:
        raise measure.MeasureError(f"bin {tone_bin} is no coherent tone in {cycles} cycles")
    if not BAND[0] < tone_bin * FCLK / cycles < BAND[1]:
        raise measure.MeasureError(f"bin {tone_bin} of {cycles} lies outside the band")
    if level > 0:
        raise measure.MeasureError(f"a tone at {level:g} dBFS is above full scale")
    return cycles, tone_bin, level


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tone_figures(time, bit_sum, start, vdd, cycles=CYCLES, tone_bin=TONE_BIN, level=TONE_DBFS):
    """SQNR, gain, harmonics and code statistics of the record that starts at start."""
    period = 1 / FCLK
    tone = tone_bin * FCLK / cycles
    step = vdd / 36
    echo = 3.5 * step * 10 ** (level / 20)

    # sampled just before the next rising edge, after the latch has settled
    codes = measure.sample_codes(time, bit_sum, start + 0.9 * period, period, cycles)
    return {
        "sqnr_db": f"{measure.inband_sqnr(codes, FCLK, tone, *BAND):.3f}",
        "gain_db": f"{measure.tone_gain_db(codes, FCLK, tone, step, echo):.3f}",
        "peak_8_12_db": f"{measure.band_peak_db(codes, FCLK, tone, 8e6, 12e6):.3f}",
        "hd2_dbc": f"{measure.harmonic_dbc(codes, FCLK, tone, 2):.3f}",
        "hd3_dbc": f"{measure.harmonic_dbc(codes, FCLK, tone, 3):.3f}",
        "code_mean": f"{codes.mean():.4f}",
        "code_step_max": f"{abs(codes[1:] - codes[:-1]).max()}",
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles, tone_bin, level = record_settings()
    period = 1 / FCLK
    start = SETTLE * period
    stop = start + cycles * period

    time, bit_sum, v1, v2, ready = measure.read_columns(folder / "tone_bits.txt", 5)

    # enable sequence: en rises at 100 ns, ready must rise before the record
    ready_time = measure.first_crossing(time, ready, vdd / 2) - ENABLE
    if ENABLE + ready_time > start:
        raise measure.MeasureError("ready rose after the record had started")
    print(f"ready_ns = {1e9 * ready_time:.2f}")

    for name, value in tone_figures(time, bit_sum, start, vdd, cycles, tone_bin, level).items():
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

