# ----------------------------------------------------------------------------
# measure.py  Figures from simulation records
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _array(values, name, minimum=2, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} samples, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _pair(x, values, name, complex_ok=False):
    x = _array(x, f"{name} scale")
    values = _array(values, name, complex_ok=complex_ok)
    if x.size != values.size:
        raise MeasureError(f"{name}: {x.size} scale points against {values.size} values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the scale does not rise")
    return x, values


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """The scale and count - 1 vectors of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path} has rows of {sorted(widths)} columns")

    # wrdata repeats the scale before every vector
    table = np.array(rows)
    vectors = count - 1
    if table.shape[1] != 2 * vectors:
        raise MeasureError(f"{path} has {table.shape[1]} columns, {2 * vectors} expected for {vectors} vectors")
    for index in range(1, vectors):
        if not np.array_equal(table[:, 0], table[:, 2 * index]):
            raise MeasureError(f"{path}: vector {index + 1} has another scale")
    columns = [table[:, 0]] + [table[:, 2 * index + 1] for index in range(vectors)]
    for index, column in enumerate(columns):
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path}: column {index + 1} holds a value that is not finite")
    return columns


# ----------------------------------------------------------------------------
# Frequency domain
# ----------------------------------------------------------------------------

def largest_signed(values):
    """The value of largest magnitude, with its sign."""
    values = _array(values, "values", minimum=1)
    return float(values[np.argmax(np.abs(values))])


def value_at(x, values, x0):
    x, values = _pair(x, values, "values", complex_ok=True)
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:g} lies outside {x[0]:g} to {x[-1]:g}")
    result = np.interp(x0, x, values.real) + 1j * np.interp(x0, x, values.imag)
    return result if np.iscomplexobj(values) and np.any(values.imag) else result.real


def phase_margin(freq, loop_gain):
    """(worst margin in degrees, its crossover in Hz) over every unity-gain crossing.

    loop_gain is -v(return)/v(inject), positive at low frequency for negative feedback.
    """
    freq, loop_gain = _pair(freq, loop_gain, "loop gain", complex_ok=True)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: wrong sign or no feedback")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(loop_gain))
    level = np.log(magnitude)

    # log-frequency interpolation at each crossing
    margins = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        log_f = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + math.degrees(angle), float(np.exp(log_f))))
    if not margins:
        raise MeasureError("loop gain never crosses unity in the swept range")
    return min(margins)


def band_average_density(freq, density, f_low, f_high):
    """Power average of a spectral density over f_low to f_high, in the density's unit."""
    freq, density = _pair(freq, density, "density")
    if not f_low < f_high:
        raise MeasureError("the band is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(f"the band {f_low:g} to {f_high:g} Hz is not inside the record")
    if np.any(density < 0):
        raise MeasureError("a density is negative")
    grid = np.union1d(freq[(freq > f_low) & (freq < f_high)], [f_low, f_high])
    power = np.interp(grid, freq, density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid) / (f_high - f_low)))


# ----------------------------------------------------------------------------
# Time domain
# ----------------------------------------------------------------------------

def first_crossing(x, values, level):
    """Interpolated x where values first cross level, either way."""
    x, values = _pair(x, values, "values")
    side = np.sign(values - level)
    for index in range(1, values.size):
        if side[index - 1] == 0:
            return float(x[index - 1])
        if side[index] != side[index - 1]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return float(x[index - 1] + share * (x[index] - x[index - 1]))
    raise MeasureError(f"values never cross {level:g}")


def _step(time, values, t_start):
    time, values = _pair(time, values, "waveform")
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"the step at {t_start:g} s is not inside the record")
    start = float(np.interp(t_start, time, values))
    final = float(values[-1])
    if final == start:
        raise MeasureError("the waveform has no step")
    after = time >= t_start
    return time[after], values[after], start, final


def settling_time(time, values, t_start, tolerance):
    """Time after t_start until values stay within tolerance of the step, around the final value."""
    if not 0 < tolerance < 1:
        raise MeasureError("tolerance must lie between 0 and 1")
    time, values, start, final = _step(time, values, t_start)

    # the final value is the last sample, so the last tenth must already be flat
    tail = values[time >= time[-1] - 0.1 * (time[-1] - t_start)]
    if np.ptp(tail) > tolerance * abs(final - start):
        raise MeasureError("the waveform is still moving at the end of the record")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final - start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasureError("the waveform has not settled by the end of the record")

    # where the last excursion re-enters the band
    band = tolerance * abs(final - start)
    level = final + band if values[last] > final else final - band
    share = (level - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - t_start)


def time_constant(time, values, t_start):
    """Time after t_start to 63.2 % of the step."""
    time, values, start, final = _step(time, values, t_start)
    return first_crossing(time, values, start + (1 - math.exp(-1)) * (final - start)) - t_start


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def capacitor_codes(caps):
    """DNL (end-point LSB), monotonicity and span of a binary array measured at every code."""
    caps = _array(caps, "capacitances", minimum=3)
    steps = np.diff(caps)
    lsb = (caps[-1] - caps[0]) / (caps.size - 1)
    if lsb <= 0:
        raise MeasureError("the array does not grow from the first code to the last")
    return {
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "monotonic": int(np.all(steps > 0)),
        "c_min": float(caps[0]),
        "c_max": float(caps[-1]),
    }


# ----------------------------------------------------------------------------
# Converter levels
# ----------------------------------------------------------------------------

def step_error(levels, nominal):
    """Worst relative error of the steps between consecutive levels against nominal.

    nominal is one step for every step, or one step for each step in turn.
    """
    steps = np.diff(_array(levels, "levels"))
    if np.ndim(nominal) == 0:
        nominal = np.full(steps.size, _array([nominal, nominal], "nominal step")[0])
    nominal = _array(nominal, "nominal steps", minimum=1)
    if nominal.size != steps.size:
        raise MeasureError(f"{steps.size} steps against {nominal.size} nominal steps")
    if np.any(nominal == 0):
        raise MeasureError("a nominal step is zero")
    return float(np.max(np.abs(steps / nominal - 1)))


def level_error(levels, targets):
    """Worst absolute difference between levels and their targets."""
    levels = _array(levels, "levels", minimum=1)
    targets = _array(targets, "targets", minimum=1)
    if levels.size != targets.size:
        raise MeasureError(f"{levels.size} levels against {targets.size} targets")
    return float(np.max(np.abs(levels - targets)))


# ----------------------------------------------------------------------------
# Bitstream and spectrum
# ----------------------------------------------------------------------------

def mean_over(time, values, t_start, t_stop):
    """Time average of a waveform between t_start and t_stop."""
    time, values = _pair(time, values, "waveform")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"{t_start:g} to {t_stop:g} s is not inside the record")
    grid = np.union1d(time[(time > t_start) & (time < t_stop)], [t_start, t_stop])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (t_stop - t_start))


def sample_codes(time, level_sum, t_first, period, count, levels=8):
    """Output codes read from the sum of the thermometer bits in supply units, once a period."""
    time, level_sum = _pair(time, level_sum, "bit sum")
    instants = t_first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the sampling instants run outside the record")
    values = np.interp(instants, time, level_sum)
    codes = np.rint(values)
    if np.any(np.abs(values - codes) > 0.25):
        raise MeasureError("a sampled bit sum lies between codes: a bit is not at a rail")
    if np.any(codes < 0) or np.any(codes > levels - 1):
        raise MeasureError("a sampled code lies outside the quantizer's range")
    return codes.astype(int)


def _tone_bin(count, fs, f_tone):
    position = f_tone * count / fs
    index = int(round(position))
    if abs(position - index) > 1e-6 or not 0 < index < count // 2:
        raise MeasureError(f"{f_tone:g} Hz is not a whole bin of {count} samples at {fs:g} Hz")
    return index


def _spectrum(codes, fs, f_tone):
    codes = _array(codes, "codes", minimum=16)
    index = _tone_bin(codes.size, fs, f_tone)
    spectrum = np.fft.rfft(codes - codes.mean()) / codes.size
    power = 2 * np.abs(spectrum) ** 2
    freq = np.arange(power.size) * fs / codes.size
    return freq, power, index


def inband_sqnr(codes, fs, f_tone, f_low, f_high):
    """Tone power over the power of every other bin from f_low to f_high, in dB (coherent tone)."""
    freq, power, index = _spectrum(codes, fs, f_tone)
    if not f_low < f_tone < f_high:
        raise MeasureError("the tone is not inside the band")
    band = (freq >= f_low) & (freq <= f_high)
    band[index] = False
    noise = power[band].sum()
    if noise <= 0:
        raise MeasureError("the band holds no noise: the record is constant or synthetic")
    return float(10 * math.log10(power[index] / noise))


def tone_amplitude(codes, fs, f_tone):
    """Peak amplitude of a coherent tone in code units."""
    _, power, index = _spectrum(codes, fs, f_tone)
    return float(math.sqrt(2 * power[index]))


def tone_gain_db(codes, fs, f_tone, step, echo_amplitude):
    """Output tone in volts of DAC full scale (code amplitude times step) against the echo."""
    if step <= 0 or echo_amplitude <= 0:
        raise MeasureError("the DAC step and the echo amplitude must be positive")
    return float(20 * math.log10(tone_amplitude(codes, fs, f_tone) * step / echo_amplitude))


def band_peak_db(codes, fs, f_tone, f_low, f_high):
    """Largest bin from f_low to f_high over the median bin there, in dB: a tone stands out."""
    freq, power, _ = _spectrum(codes, fs, f_tone)
    band = power[(freq >= f_low) & (freq <= f_high)]
    if band.size < 5:
        raise MeasureError("the band holds fewer than five bins")
    median = float(np.median(band))
    if median <= 0:
        raise MeasureError("the band holds no noise")
    return float(10 * math.log10(band.max() / median))


def harmonic_bin(count, tone_bin, order):
    """Bin of a tone's harmonic in a record of count samples, folded about fs/2."""
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 2:
        raise MeasureError(f"harmonic order {order!r} is not a whole number from 2 up")
    index = order * tone_bin % count
    return min(index, count - index)


def harmonic_dbc(codes, fs, f_tone, order):
    """A coherent tone's harmonic of the given order against the tone, in dBc.

    A harmonic above fs/2 is read at its alias. One that lands on DC, fs/2 or
    the tone's own bin can't be told apart from them and is refused.
    """
    _, power, index = _spectrum(codes, fs, f_tone)
    count = len(codes)
    harmonic = harmonic_bin(count, index, order)
    if harmonic == 0 or 2 * harmonic == count or harmonic == index:
        raise MeasureError(f"harmonic {order} of bin {index} falls on bin {harmonic} of {count}")
    if power[index] <= 10 * np.median(power[1:]):
        raise MeasureError("the record holds nothing at the tone's bin above the noise")
    if power[harmonic] <= 0:
        raise MeasureError(f"the record holds nothing at harmonic {order}'s bin")
    return float(10 * math.log10(power[harmonic] / power[index]))


def tone_dbfs(codes, fs, f_tone, full_scale=3.5):
    """A coherent tone's amplitude against the full-scale amplitude in codes, in dB."""
    if full_scale <= 0:
        raise MeasureError("the full-scale amplitude must be positive")
    amplitude = tone_amplitude(codes, fs, f_tone)
    if amplitude <= 0:
        raise MeasureError("the record holds nothing at the tone's bin")
    return float(20 * math.log10(amplitude / full_scale))


def recovery_cycles(codes, start, normal):
    """Cycles from start until every later code lies in the normal set."""
    codes = _array(codes, "codes")
    normal = set(int(code) for code in normal)
    if not normal:
        raise MeasureError("the set of normal codes is empty")
    if not 0 <= start < codes.size:
        raise MeasureError("the start lies outside the record")
    inside = np.isin(codes[start:], sorted(normal))
    if not inside[-1]:
        raise MeasureError("the record ends on an abnormal code: the channel never recovered")
    outside = np.flatnonzero(~inside)
    return int(outside[-1] + 1) if outside.size else 0

