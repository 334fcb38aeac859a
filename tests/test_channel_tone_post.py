# ----------------------------------------------------------------------------
# test_channel_tone_post.py  Record settings and figures of channel_tone
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.post import channel_tone
from padprobe.measure import MeasureError

FCLK = channel_tone.FCLK
SAMPLES = 20                                    # a period


def test_record_defaults_are_the_ci_record():
    assert channel_tone.record_settings({}) == (512, 21, -3)


def test_record_reads_the_runs_values():
    # signoff passes --at values as numbers such as 1024.0
    settings = {"SIGNOFF_NCYCLES": "1024.0", "SIGNOFF_TONE_BIN": "43.0", "SIGNOFF_TONE_DBFS": "-20.0"}
    assert channel_tone.record_settings(settings) == (1024, 43, -20.0)


@pytest.mark.parametrize("settings", [
    {"SIGNOFF_NCYCLES": "1024.5"},
    {"SIGNOFF_NCYCLES": "lots"},
    {"SIGNOFF_NCYCLES": "128"},
    {"SIGNOFF_TONE_BIN": "42"},                 # shares a factor with 512
    {"SIGNOFF_TONE_BIN": "301"},                # above fs/2
    {"SIGNOFF_TONE_BIN": "3"},                  # 0.7 MHz, outside the band
    {"SIGNOFF_NCYCLES": "1024"},                # bin 21 of 1024 lies outside the band
    {"SIGNOFF_TONE_DBFS": "3"},
    {"SIGNOFF_TONE_DBFS": "nan"},
])
def test_record_refuses_a_bad_setting(settings):
    with pytest.raises(MeasureError):
        channel_tone.record_settings(settings)


def bit_record(cycles, tone_bin, ratio):
    """Codes of a tone with a second harmonic at ratio, as a bit sum held for each period."""
    n = np.arange(cycles + 2)
    codes = np.rint(3.5 + 3.0 * np.sin(2 * np.pi * tone_bin * n / cycles + 0.2)
                    + 3.0 * ratio * np.sin(2 * np.pi * 2 * tone_bin * n / cycles))
    time = np.arange((cycles + 2) * SAMPLES) / (SAMPLES * FCLK)
    return time, np.repeat(codes, SAMPLES), codes[:cycles]


def test_figures_carry_the_harmonics_of_the_record():
    time, bit_sum, codes = bit_record(1024, 43, 0.1)
    figures = channel_tone.tone_figures(time, bit_sum, 0.0, 1.8, 1024, 43, -20)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert float(figures["hd2_dbc"]) == pytest.approx(20 * math.log10(spectrum[86] / spectrum[43]), abs=2e-3)
    assert float(figures["hd3_dbc"]) == pytest.approx(20 * math.log10(spectrum[129] / spectrum[43]), abs=2e-3)
    assert -23 < float(figures["hd2_dbc"]) < -17
    assert list(figures)[:5] == ["sqnr_db", "gain_db", "peak_8_12_db", "hd2_dbc", "hd3_dbc"]
