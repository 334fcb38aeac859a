# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the measurement code
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from padprobe import measure
from padprobe.measure import MeasureError

FS = 120e6
N = 512
F_TONE = 21 * FS / N


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_read_columns_drops_repeated_scale(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 1 10 1 -5\n 2 20 2 -6\n")
    scale, first, second = measure.read_columns(path, 3)
    assert list(scale) == [1, 2]
    assert list(first) == [10, 20]
    assert list(second) == [-5, -6]


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_columns(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2 3 4\n1 2\n", "1 nan\n2 3\n", "1 2\n2 3\n"])
def test_read_columns_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    count = 3 if text == "1 2\n2 3\n" else 2
    with pytest.raises(MeasureError):
        measure.read_columns(path, count)


def test_read_columns_other_scale_fails(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text("1 10 1 5\n2 20 3 6\n")
    with pytest.raises(MeasureError, match="another scale"):
        measure.read_columns(path, 3)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

FREQ = np.logspace(3, 10, 2000)


def two_pole(gain, pole1, pole2):
    return gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))


def test_phase_margin_two_pole_known_answer():
    # crossover near 10 MHz, second pole at 10 MHz: 45 deg less a hair
    loop = two_pole(1000, 1e4, 1e7)
    margin, crossover = measure.phase_margin(FREQ, loop)
    unity = FREQ[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - 90 - math.degrees(math.atan(unity / 1e7))
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(unity, rel=0.01)
    assert 40 < margin < 60


def test_phase_margin_single_pole_is_ninety():
    margin, _ = measure.phase_margin(FREQ, 1000 / (1 + 1j * FREQ / 1e3))
    assert margin == pytest.approx(90, abs=0.2)


def test_phase_margin_wrong_sign_fails():
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(FREQ, -two_pole(1000, 1e4, 1e7))


def test_phase_margin_no_crossing_fails():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, 1e9 * np.ones(FREQ.size))


def test_phase_margin_low_gain_fails():
    with pytest.raises(MeasureError, match="below one"):
        measure.phase_margin(FREQ, 0.5 * np.ones(FREQ.size))


def three_crossings(first_phase, last_phase):
    # gain 10 falls through one, rises through one, falls through one again
    freq = np.logspace(3, 9, 601)
    decade = np.log10(freq)
    magnitude = 10 ** np.interp(decade, [3, 5, 6, 7, 9], [1, -0.5, 0.5, 0.5, -1])
    phase = np.radians(np.interp(decade, [3, 4, 4.6, 5.2, 5.8, 7.3, 9], [0, first_phase, first_phase, -90, -90, last_phase, last_phase]))
    return freq, magnitude * np.exp(1j * phase)


@pytest.mark.parametrize("first_phase, last_phase", [(-150, -100), (-100, -150)])
def test_phase_margin_takes_worst_crossing_in_either_order(first_phase, last_phase):
    freq, loop = three_crossings(first_phase, last_phase)
    margin, crossover = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(30, abs=1)
    assert (crossover < 1e6) == (first_phase == -150)


# ----------------------------------------------------------------------------
# Noise average and interpolation
# ----------------------------------------------------------------------------

def test_band_average_flat_density():
    freq = np.linspace(1e6, 10e6, 91)
    assert measure.band_average_density(freq, 8e-9 * np.ones(91), 3e6, 7e6) == pytest.approx(8e-9)


def test_band_average_is_power_average_not_amplitude():
    # half the band at 4 nV and half at 8 nV: sqrt((16 + 64) / 2) = 6.32, not 6
    freq = np.linspace(3e6, 7e6, 4001)
    density = np.where(freq < 5e6, 4e-9, 8e-9)
    assert measure.band_average_density(freq, density, 3e6, 7e6) == pytest.approx(math.sqrt(40) * 1e-9, rel=2e-3)


def test_band_average_outside_record_fails():
    freq = np.linspace(4e6, 7e6, 10)
    with pytest.raises(MeasureError):
        measure.band_average_density(freq, np.ones(10), 3e6, 7e6)


def test_band_average_garbled_fails():
    freq = np.linspace(3e6, 7e6, 10)
    density = np.ones(10)
    density[3] = np.nan
    with pytest.raises(MeasureError):
        measure.band_average_density(freq, density, 3e6, 7e6)
    with pytest.raises(MeasureError):
        measure.band_average_density(freq, -density, 3e6, 7e6)


def test_value_at_interpolates_complex():
    assert measure.value_at([0, 1], [0, 2 + 2j], 0.5) == pytest.approx(1 + 1j)
    assert measure.value_at([0, 1], [0, 4], 0.25) == pytest.approx(1)
    with pytest.raises(MeasureError):
        measure.value_at([0, 1], [0, 4], 2)


# ----------------------------------------------------------------------------
# Steps and crossings
# ----------------------------------------------------------------------------

TIME = np.linspace(0, 100e-9, 10001)


def rc_step(tau, start=10e-9, low=0.2, high=1.2):
    return np.where(TIME < start, low, high - (high - low) * np.exp(-(TIME - start) / tau))


def test_time_constant_known_answer():
    assert measure.time_constant(TIME, rc_step(2e-9), 10e-9) == pytest.approx(2e-9, rel=0.01)


def test_time_constant_falling_step():
    falling = rc_step(3e-9, low=1.2, high=0.2)
    assert measure.time_constant(TIME, falling, 10e-9) == pytest.approx(3e-9, rel=0.01)


def test_settling_time_known_answer():
    # 1 % of an RC step takes ln(100) time constants
    assert measure.settling_time(TIME, rc_step(2e-9), 10e-9, 0.01) == pytest.approx(2e-9 * math.log(100), rel=0.01)


def test_settling_time_counts_late_ringing():
    values = rc_step(1e-9)
    values[(TIME > 40e-9) & (TIME < 41e-9)] += 0.1
    assert measure.settling_time(TIME, values, 10e-9, 0.01) == pytest.approx(31e-9, abs=0.2e-9)


def test_settling_time_unsettled_or_flat_fails():
    with pytest.raises(MeasureError):
        measure.settling_time(TIME, rc_step(200e-9), 10e-9, 0.01)
    with pytest.raises(MeasureError, match="no step"):
        measure.settling_time(TIME, np.ones(TIME.size), 10e-9, 0.01)


def test_first_crossing_either_way():
    assert measure.first_crossing([0, 1, 2], [0, 1, 2], 1.5) == pytest.approx(1.5)
    assert measure.first_crossing([0, 1, 2], [2, 1, 0], 0.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.first_crossing([0, 1, 2], [0, 1, 2], 5)


def test_mean_over_known_answer():
    time = np.linspace(0, 1, 101)
    assert measure.mean_over(time, 2 * time, 0, 1) == pytest.approx(1)
    assert measure.mean_over(time, 2 * time, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.mean_over(time, 2 * time, 0.5, 2)


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Converter levels
# ----------------------------------------------------------------------------

def test_step_error_known_answer():
    # steps of 50, 51 and 48.5 mV against 50 mV: worst is 3 %
    levels = [0.7, 0.75, 0.801, 0.8495]
    assert measure.step_error(levels, 0.05) == pytest.approx(0.03)


def test_step_error_takes_worst_in_either_order():
    small = [0.0, 1.0, 2.1, 3.0]
    assert measure.step_error(small, 1.0) == pytest.approx(0.1)
    assert measure.step_error(small[::-1], -1.0) == pytest.approx(0.1)
    # a falling staircase against a rising nominal is a sign error, not a pass
    assert measure.step_error(small[::-1], 1.0) == pytest.approx(2.1)


def test_step_error_against_each_nominal():
    # a tap twice the other's steps, the second step 2 % short
    main = [0.0, 0.05, 0.10]
    comp = [0.0, 0.10, 0.198]
    assert measure.step_error(comp, 2 * np.diff(main)) == pytest.approx(0.02)


def test_step_error_garbled_fails():
    with pytest.raises(MeasureError):
        measure.step_error([0.1], 0.05)
    with pytest.raises(MeasureError):
        measure.step_error([0.1, float("nan"), 0.2], 0.05)
    with pytest.raises(MeasureError):
        measure.step_error([0.1, 0.15, 0.2], 0.0)
    with pytest.raises(MeasureError):
        measure.step_error([0.1, 0.15, 0.2], [0.05, 0.05, 0.05])


def test_level_error_known_answer_and_garbled():
    assert measure.level_error([0.9, 1.02, 0.97], [0.9, 1.0, 1.0]) == pytest.approx(0.03)
    assert measure.level_error([0.97, 1.02, 0.9], [1.0, 1.0, 0.9]) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        measure.level_error([0.9, 1.0], [0.9])
    with pytest.raises(MeasureError):
        measure.level_error([0.9, "x"], [0.9, 1.0])


# ----------------------------------------------------------------------------

def test_capacitor_codes_ideal_array():
    caps = 0.1e-12 + 60e-15 * np.arange(64)
    result = measure.capacitor_codes(caps)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"] == 1
    assert result["c_min"] == pytest.approx(0.1e-12)
    assert result["c_max"] == pytest.approx(0.1e-12 + 63 * 60e-15)


def test_capacitor_codes_midscale_error_known_answer():
    # MSB short by one LSB: the step at 31 to 32 is zero, DNL -1 there
    codes = np.arange(64)
    caps = 60e-15 * (codes - (codes >= 32))
    result = measure.capacitor_codes(caps)
    lsb = (caps[-1] - caps[0]) / 63
    assert result["dnl_lsb"] == pytest.approx(abs(0 / lsb - 1), rel=1e-6)
    assert result["monotonic"] == 0


def test_capacitor_codes_worst_in_either_order():
    codes = np.arange(64, dtype=float)
    early = codes.copy()
    early[5:] += 0.3                     # step 4 to 5 of 1.3 LSB
    early[40:] += 0.6                    # step 39 to 40 of 1.6 LSB
    late = codes.copy()
    late[5:] += 0.6
    late[40:] += 0.3
    for caps in (early, late):
        lsb = (caps[-1] - caps[0]) / 63
        expected = max(abs(np.diff(caps) / lsb - 1))
        assert measure.capacitor_codes(caps)["dnl_lsb"] == pytest.approx(expected)
        assert measure.capacitor_codes(caps)["dnl_lsb"] > 0.5


def test_capacitor_codes_falling_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.capacitor_codes(np.arange(64)[::-1])
    with pytest.raises(MeasureError):
        measure.capacitor_codes([1.0, float("inf"), 3.0])


# ----------------------------------------------------------------------------
# Bitstream and spectrum
# ----------------------------------------------------------------------------

def quantized_tone(amplitude, count=N, seed=7, phase=0.3):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    analog = 3.5 + amplitude * np.sin(2 * np.pi * F_TONE * n / FS + phase)
    return analog + rng.normal(0, 1e-3, count)


def test_tone_amplitude_and_gain_known_answer():
    samples = quantized_tone(2.0)
    assert measure.tone_amplitude(samples, FS, F_TONE) == pytest.approx(2.0, rel=1e-3)
    # two codes of 50 mV against a 100 mV echo: 0 dB; half the echo: +6 dB
    assert measure.tone_gain_db(samples, FS, F_TONE, 0.05, 0.1) == pytest.approx(0, abs=0.01)
    assert measure.tone_gain_db(samples, FS, F_TONE, 0.05, 0.05) == pytest.approx(6.02, abs=0.02)


def test_inband_sqnr_known_answer():
    # white noise of sigma s has total power s^2; the band holds its share
    rng = np.random.default_rng(3)
    n = np.arange(65536)
    fs, tone = FS, 2731 * FS / 65536
    signal = np.sin(2 * np.pi * tone * n / fs)
    noise = rng.normal(0, 0.01, n.size)
    share = (7e6 - 3e6) / (fs / 2)
    expected = 10 * math.log10(0.5 / (1e-4 * share))
    assert measure.inband_sqnr(signal + noise, fs, tone, 3e6, 7e6) == pytest.approx(expected, abs=0.5)
    # doubling the noise amplitude costs 6 dB
    assert measure.inband_sqnr(signal + 2 * noise, fs, tone, 3e6, 7e6) == pytest.approx(expected - 6.02, abs=0.5)


def test_inband_sqnr_incoherent_tone_fails():
    with pytest.raises(MeasureError, match="whole bin"):
        measure.inband_sqnr(quantized_tone(1.0), FS, 5e6, 3e6, 7e6)


def test_inband_sqnr_tone_outside_band_fails():
    with pytest.raises(MeasureError):
        measure.inband_sqnr(quantized_tone(1.0), FS, F_TONE, 6e6, 7e6)


def test_inband_sqnr_constant_record_fails():
    with pytest.raises(MeasureError):
        measure.inband_sqnr(np.ones(N), FS, F_TONE, 3e6, 7e6)


def test_sample_codes_reads_each_period():
    period = 1 / FS
    time = np.linspace(0, 10 * period, 1001)
    level = np.floor(time / period) % 8
    codes = measure.sample_codes(time, level, 0.75 * period, period, 8)
    assert list(codes) == [0, 1, 2, 3, 4, 5, 6, 7]


def test_sample_codes_rejects_mid_level_and_short_record():
    period = 1 / FS
    time = np.linspace(0, 10 * period, 1001)
    with pytest.raises(MeasureError, match="between codes"):
        measure.sample_codes(time, 3.5 * np.ones(time.size), 0.5 * period, period, 5)
    with pytest.raises(MeasureError):
        measure.sample_codes(time, np.ones(time.size), 0.5 * period, period, 50)


def test_band_peak_finds_a_spur():
    rng = np.random.default_rng(5)
    n = np.arange(N)
    noise = rng.normal(0, 0.1, N) + np.sin(2 * np.pi * F_TONE * n / FS)
    quiet = measure.band_peak_db(noise, FS, F_TONE, 8e6, 12e6)
    spur = noise + 0.5 * np.sin(2 * np.pi * (43 * FS / N) * n / FS)
    loud = measure.band_peak_db(spur, FS, F_TONE, 8e6, 12e6)
    assert quiet < 12
    assert loud > quiet + 15


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def tone_with_harmonic(tone_bin, harmonic_bin, ratio, count=N):
    n = np.arange(count)
    tone = 2.0 * np.sin(2 * np.pi * tone_bin * n / count + 0.3)
    harmonic = 2.0 * ratio * np.sin(2 * np.pi * harmonic_bin * n / count + 1.1)
    return 3.5 + tone + harmonic


def test_harmonic_dbc_known_second():
    # a second harmonic at a tenth of the tone's amplitude is -20 dBc
    codes = tone_with_harmonic(21, 42, 0.1)
    assert measure.harmonic_dbc(codes, FS, F_TONE, 2) == pytest.approx(-20.0, abs=1e-6)


def test_harmonic_dbc_reads_only_its_own_bin():
    codes = tone_with_harmonic(21, 63, 0.01)
    assert measure.harmonic_dbc(codes, FS, F_TONE, 3) == pytest.approx(-40.0, abs=1e-6)
    assert measure.harmonic_dbc(codes, FS, F_TONE, 2) < -200


def test_harmonic_dbc_folds_above_half_the_clock():
    # bin 201 of 512: H2 at 402 aliases to 110, H3 at 603 wraps to 91
    tone = 201 * FS / N
    assert measure.harmonic_bin(N, 201, 2) == 110
    assert measure.harmonic_bin(N, 201, 3) == 91
    codes = tone_with_harmonic(201, 110, 0.05)
    assert measure.harmonic_dbc(codes, FS, tone, 2) == pytest.approx(20 * math.log10(0.05), abs=1e-6)


def test_harmonic_dbc_on_a_longer_record():
    count = 1024
    codes = tone_with_harmonic(43, 129, 0.02, count)
    assert measure.harmonic_dbc(codes, FS, 43 * FS / count, 3) == pytest.approx(20 * math.log10(0.02), abs=1e-6)


@pytest.mark.parametrize("order", [0, 1, 2.5, "2", True])
def test_harmonic_dbc_bad_order_fails(order):
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(tone_with_harmonic(21, 42, 0.1), FS, F_TONE, order)


def test_harmonic_dbc_missing_or_garbled_record_fails():
    codes = tone_with_harmonic(21, 42, 0.1)
    codes[100] = np.nan
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(codes, FS, F_TONE, 2)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc([], FS, F_TONE, 2)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(["x"] * N, FS, F_TONE, 2)
    with pytest.raises(MeasureError, match="whole bin"):
        measure.harmonic_dbc(tone_with_harmonic(21, 42, 0.1), FS, 5e6, 2)


def test_harmonic_dbc_without_tone_or_on_dc_fails():
    with pytest.raises(MeasureError, match="nothing at the tone"):
        measure.harmonic_dbc(np.full(N, 3.0) + 0.1 * np.sin(2 * np.pi * 42 * np.arange(N) / N), FS, F_TONE, 2)
    # bin 128 of 512: H2 lands on fs/2, H4 on DC
    tone = 128 * FS / N
    with pytest.raises(MeasureError, match="falls on"):
        measure.harmonic_dbc(tone_with_harmonic(128, 3, 0.1), FS, tone, 2)
    with pytest.raises(MeasureError, match="falls on"):
        measure.harmonic_dbc(tone_with_harmonic(128, 3, 0.1), FS, tone, 4)


# ----------------------------------------------------------------------------
# Spur level and overload recovery
# ----------------------------------------------------------------------------

def test_tone_dbfs_known_level():
    n = np.arange(N)
    codes = 3.5 + 1.75 * np.sin(2 * np.pi * F_TONE * n / FS)
    assert measure.tone_dbfs(codes, FS, F_TONE) == pytest.approx(-6.02, abs=0.01)


def test_tone_dbfs_needs_a_tone():
    with pytest.raises(MeasureError):
        measure.tone_dbfs(np.full(N, 3.0), FS, F_TONE)


def test_recovery_counts_to_last_abnormal_code():
    codes = [7, 0, 7, 3, 4, 6, 3, 4, 3, 4]
    assert measure.recovery_cycles(codes, 0, range(2, 6)) == 6
    assert measure.recovery_cycles(codes, 6, range(2, 6)) == 0


def test_recovery_order_of_faults():
    # the last fault sets the count, early or late in the record
    early = [0, 3, 4, 3, 4, 3, 4, 3]
    late = [3, 4, 3, 4, 3, 0, 4, 3]
    assert measure.recovery_cycles(early, 0, {3, 4}) == 1
    assert measure.recovery_cycles(late, 0, {3, 4}) == 6


def test_recovery_never_reached_fails():
    with pytest.raises(MeasureError, match="never recovered"):
        measure.recovery_cycles([3, 4, 3, 7], 0, {3, 4})


def test_recovery_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.recovery_cycles([3, "x", 4], 0, {3, 4})
    with pytest.raises(MeasureError):
        measure.recovery_cycles([3, 4, 3], 5, {3, 4})


@pytest.mark.parametrize("values", [[0.1e-3, -0.4e-3, 0.2e-3], [0.2e-3, -0.4e-3, 0.1e-3], [-0.4e-3, 0.3e-3]])
def test_largest_signed_keeps_the_sign_in_either_order(values):
    assert measure.largest_signed(values) == pytest.approx(-0.4e-3)


def test_largest_signed_of_a_positive_winner():
    assert measure.largest_signed([2.0, -1.0]) == 2.0
    assert measure.largest_signed([-1.0, 2.0]) == 2.0


def test_largest_signed_empty_or_garbled_fails():
    with pytest.raises(MeasureError):
        measure.largest_signed([])
    with pytest.raises(MeasureError):
        measure.largest_signed([1.0, float("nan")])
