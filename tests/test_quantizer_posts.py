# ----------------------------------------------------------------------------
# test_quantizer_posts.py  Known answers for the quantizer bench scripts
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.post import comparator_offset, quantizer_kick, quantizer_thresholds
from padprobe.measure import MeasureError

PERIOD = comparator_offset.PERIOD
VDD = 1.8


def write_table(path, scale, *vectors):
    rows = [" ".join(f"{s:.9e} {v:.9e}" for v in row) for s, row in zip(scale, zip(*vectors))]
    path.write_text("\n".join(rows) + "\n")


def ramp_wave(time, start, rise, low, high):
    """A level that ramps from low to high over rise, starting at start."""
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


# ----------------------------------------------------------------------------
# Comparator thresholds
# ----------------------------------------------------------------------------

def test_thresholds_offset_and_hysteresis_known_answer(tmp_path):
    path = tmp_path / "thresholds.txt"
    high = [1e-3, -2e-3, 0.5e-3, 0, 0, 0, 4e-3]
    low = [3e-3, -2e-3, 0.3e-3, 0, 0, 0, 2e-3]
    write_table(path, range(1, 8), high, low)
    after_high, after_low = comparator_offset.thresholds(path)
    offset, hysteresis = comparator_offset.offsets(after_high, after_low)
    assert offset[0] == pytest.approx(2e-3)
    assert offset[6] == pytest.approx(3e-3)
    assert hysteresis[0] == pytest.approx(2e-3)
    assert hysteresis[6] == pytest.approx(-2e-3)


def test_thresholds_wrong_levels_or_missing_file_fail(tmp_path):
    path = tmp_path / "thresholds.txt"
    write_table(path, range(1, 6), [0] * 5, [0] * 5)
    with pytest.raises(MeasureError, match="levels"):
        comparator_offset.thresholds(path)
    with pytest.raises(MeasureError, match="missing"):
        comparator_offset.thresholds(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Decision time
# ----------------------------------------------------------------------------

def toggle_record(delays, cycles=7):
    """Clock and two comparators whose outputs flip each cycle after the given delays.

    delays[i][cycle] is comparator i's delay after the clock's mid-level crossing.
    """
    time = np.arange(0, comparator_offset.FIRST_EDGE + cycles * PERIOD, 5e-12)
    clock = np.zeros_like(time)
    edges = comparator_offset.FIRST_EDGE + PERIOD * np.arange(cycles)
    for edge in edges:
        clock += ramp_wave(time, edge - 50e-12, 100e-12, 0, VDD) - ramp_wave(time, edge + PERIOD / 2, 100e-12, 0, VDD)
    pairs = []
    for rows in delays:
        outp = np.zeros_like(time)
        for cycle, edge in enumerate(edges):
            level = VDD if cycle % 2 == 0 else 0.0
            start = edge + rows[cycle] - 50e-12
            previous = outp[np.searchsorted(time, start) - 1]
            outp = np.where(time >= start, ramp_wave(time, start, 100e-12, previous, level), outp)
        pairs.append((outp, VDD - outp))
    return time, clock, pairs


def test_decision_times_known_answer():
    delays = [[0.5e-9] * 7, [0.8e-9] * 7]
    time, clock, pairs = toggle_record(delays)
    worst = comparator_offset.decision_times(time, clock, pairs, VDD, 4)
    assert worst[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert worst[1] == pytest.approx(0.8e-9, abs=5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_times_take_slowest_cycle_in_either_order(order):
    rows = [0.4e-9, 0.4e-9, 0.6e-9, 0.7e-9, 0.9e-9, 0.5e-9, 0.4e-9]
    rows = rows[:2] + rows[2:6][::order] + rows[6:]
    time, clock, pairs = toggle_record([rows])
    worst = comparator_offset.decision_times(time, clock, pairs, VDD, 4)
    assert worst[0] == pytest.approx(0.9e-9, abs=5e-12)


def test_decision_times_stuck_output_or_short_record_fail():
    time, clock, pairs = toggle_record([[0.5e-9] * 7])
    stuck = [(np.full_like(time, VDD), np.zeros_like(time))]
    with pytest.raises(MeasureError):
        comparator_offset.decision_times(time, clock, stuck, VDD, 4)
    with pytest.raises(MeasureError):
        comparator_offset.decision_times(time, clock, pairs, VDD, 12)


# ----------------------------------------------------------------------------
# Kick on v2
# ----------------------------------------------------------------------------

def kick_record(left, peak, cycles=6, drift=2e-3):
    """v2 with a slow quadratic drift and, after the last reset edge, a decaying kick."""
    time = np.arange(0, 10e-9 + (cycles + 4) * PERIOD, 10e-12)
    clock = np.zeros_like(time)
    edges = 10e-9 + PERIOD * np.arange(cycles)
    for edge in edges:
        clock += ramp_wave(time, edge - 50e-12, 100e-12, 0, VDD) - ramp_wave(time, edge + PERIOD / 2, 100e-12, 0, VDD)
    reset = edges[-1] + PERIOD / 2
    decision = edges[-1] + PERIOD
    rate = np.log(peak / left) / (decision - reset)
    kick = np.where(time >= reset, -peak * np.exp(-rate * (time - reset)), 0.0)
    slow = 0.9 + drift * ((time - decision) / 20e-9) ** 2
    return time, clock, slow + kick


def test_kick_residue_known_answer():
    time, clock, v2 = kick_record(1.5e-3, 120e-3)
    left, peak = quantizer_kick.kick_residue(time, clock, v2, VDD)
    assert left == pytest.approx(-1.5e-3, abs=0.05e-3)
    assert peak == pytest.approx(120e-3, rel=0.01)


def test_kick_residue_short_record_or_no_clock_fail():
    time, clock, v2 = kick_record(1.5e-3, 120e-3)
    short = time < time[-1] - 20e-9
    with pytest.raises(MeasureError, match="drift window"):
        quantizer_kick.kick_residue(time[short], clock[short], v2[short], VDD)
    with pytest.raises(MeasureError, match="rising edges"):
        quantizer_kick.kick_residue(time, np.zeros_like(time), v2, VDD)
    with pytest.raises(MeasureError):
        quantizer_kick.kick_residue(time, clock, v2[:-1], VDD)


def test_supply_power_known_answer():
    time, clock, _ = kick_record(1.5e-3, 120e-3)
    current = np.full_like(time, 100e-6)
    assert quantizer_kick.supply_power(time, clock, current, VDD) == pytest.approx(180e-6)


def test_kick_main_reports_worst_level_in_either_order(tmp_path, monkeypatch, capsys):
    lefts = [0.4e-3, -2.2e-3, 1.0e-3, 0.2e-3, 0.3e-3, -0.1e-3, 0.9e-3]
    for order in (1, -1):
        for level, left in enumerate(lefts[::order], 1):
            time, clock, v2 = kick_record(abs(left), 100e-3)
            write_table(tmp_path / f"kick{level}.txt", time, clock, v2, np.full_like(time, 1e-4))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        assert quantizer_kick.main() == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["kick_left_mv"]) == pytest.approx(2.2, abs=0.1)


def test_kick_main_missing_level_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quantizer_kick.main() == 1


# ----------------------------------------------------------------------------
# Quantizer thresholds
# ----------------------------------------------------------------------------

def test_threshold_errors_known_answer(tmp_path):
    path = tmp_path / "thresholds.txt"
    errors = [1e-3, -4e-3, 2e-3, 0, 3e-3, -1e-3, 0.5e-3]
    write_table(path, range(1, 8), errors)
    read = quantizer_thresholds.threshold_errors(path)
    assert list(read) == pytest.approx(errors)
    assert quantizer_thresholds.worst_error(read) == pytest.approx(4e-3)
    assert quantizer_thresholds.worst_error(read[::-1]) == pytest.approx(4e-3)


def test_threshold_errors_garbled_fails(tmp_path):
    path = tmp_path / "thresholds.txt"
    path.write_text("1 0.001\n2 x\n")
    with pytest.raises(MeasureError):
        quantizer_thresholds.threshold_errors(path)
    write_table(path, range(1, 7), [0] * 6)
    with pytest.raises(MeasureError, match="levels"):
        quantizer_thresholds.threshold_errors(path)
    with pytest.raises(MeasureError):
        quantizer_thresholds.worst_error([])


def test_tap_drift_known_answer_in_either_order(tmp_path):
    path = tmp_path / "taps.txt"
    early = np.array([0.596, 0.697, 0.798, 0.901, 1.002, 1.102, 1.202])
    change = np.array([-0.12e-3, 0.05e-3, 0, 0.02e-3, -0.04e-3, 0.08e-3, 0.01e-3])
    for order in (1, -1):
        write_table(path, range(1, 8), early, early + change[::order])
        assert quantizer_thresholds.tap_drift(path) == pytest.approx(0.12e-3, abs=1e-9)


def test_tap_drift_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "taps.txt"
    write_table(path, range(1, 8), [0.6] * 7)
    with pytest.raises(MeasureError, match="columns"):
        quantizer_thresholds.tap_drift(path)
    with pytest.raises(MeasureError, match="missing"):
        quantizer_thresholds.tap_drift(tmp_path / "absent.txt")


def write_threshold_run(folder, errors, change):
    write_table(folder / "thresholds.txt", range(1, 8), errors)
    early = 0.6 + 0.1 * np.arange(7)
    write_table(folder / "taps.txt", range(1, 8), early, early + np.asarray(change))


def test_thresholds_main_reports_worst_and_drift(tmp_path, monkeypatch, capsys):
    errors = [-3.6e-3, -3.0e-3, -2.2e-3, 1.5e-3, 2.0e-3, 2.2e-3, 2.4e-3]
    change = [0.1e-3, 0, 0, 0, 0, 0, -0.3e-3]
    write_threshold_run(tmp_path, errors, change)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quantizer_thresholds.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["threshold_error_mv"]) == pytest.approx(3.6)
    assert float(printed["threshold_k1_mv"]) == pytest.approx(-3.6)
    assert float(printed["threshold_k7_mv"]) == pytest.approx(2.4)
    assert float(printed["tap_drift_mv"]) == pytest.approx(0.3)


def test_thresholds_main_unsettled_or_missing_taps_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_threshold_run(tmp_path, [1e-3] * 7, [0, 0, -0.6e-3, 0, 0, 0, 0])
    assert quantizer_thresholds.main() == 1
    (tmp_path / "taps.txt").unlink()
    assert quantizer_thresholds.main() == 1
