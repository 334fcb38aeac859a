# ----------------------------------------------------------------------------
# test_bias_startup_post.py  Known answers for the bias start-up script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.post import bias_startup
from padprobe.measure import MeasureError

VDD = 1.8
TIME = np.arange(0, 42e-6, 1e-9)
CURRENT = 18e-6


def ready_wave(rise_after=0.4e-6, glitch_holds=(0.35e-6, 0.36e-6, 0.37e-6, 0.38e-6), drop_at=None):
    """ready rises rise_after past the ramp, falls with en, and rises each hold after en returns."""
    ready = np.where(TIME >= bias_startup.RAMP_END + rise_after, VDD, 0.0)
    ready[(TIME >= bias_startup.ENABLE_LOW) & (TIME < bias_startup.ENABLE_HIGH + rise_after)] = 0.0
    for (start, width), hold in zip(bias_startup.GLITCHES, glitch_holds):
        back = start + width + bias_startup.GLITCH_EDGE
        ready[(TIME >= start + 2e-9) & (TIME < back + hold)] = 0.0
    if drop_at is not None:
        ready[(TIME >= drop_at) & (TIME < drop_at + 50e-9)] = 0.0
    return ready


def write_record(path, ready):
    supply = np.full(TIME.size, VDD)
    # the current rises with a 50 ns time constant after the ramp and after en returns
    since_ramp = np.clip(TIME - bias_startup.RAMP_END, 0, None)
    since_en = np.clip(TIME - bias_startup.ENABLE_HIGH, 0, None)
    current = CURRENT * (1 - np.exp(-since_ramp / 50e-9))
    restart = TIME >= bias_startup.ENABLE_LOW
    current[restart] = CURRENT * (1 - np.exp(-since_en[restart] / 50e-9))
    vectors = [current, current / 4, current / 4, ready, VDD - ready, supply, current * 2]
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in row) for t, row in zip(TIME, zip(*vectors))]
    (path / "bias_startup.txt").write_text("\n".join(rows) + "\n")


def figures(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    status = bias_startup.main()
    printed = capsys.readouterr()
    if status != 0:
        return status, printed.err
    return status, {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}


def test_known_holds_and_ratio(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, ready_wave())
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["ready_drops"] == 0
    assert values["ready_us"] == pytest.approx(0.4, abs=0.002)
    assert values["hold_en_us"] == pytest.approx(0.4, abs=0.002)
    assert values["hold_glitch_5ns_us"] == pytest.approx(0.35, abs=0.002)
    assert values["hold_glitch_40ns_us"] == pytest.approx(0.38, abs=0.002)
    # the shortest hold over the power-down hold, not its inverse
    assert values["glitch_hold_ratio"] == pytest.approx(0.35 / 0.4, abs=0.01)


@pytest.mark.parametrize("holds", [(0.2e-6, 0.36e-6, 0.37e-6, 0.38e-6), (0.36e-6, 0.37e-6, 0.38e-6, 0.2e-6)])
def test_shortest_glitch_hold_in_either_place(tmp_path, monkeypatch, capsys, holds):
    write_record(tmp_path, ready_wave(glitch_holds=holds))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["glitch_hold_ratio"] == pytest.approx(0.2 / 0.4, abs=0.01)


def test_a_fall_while_en_is_high_is_counted(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, ready_wave(drop_at=15e-6))
    status, values = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["ready_drops"] == 1


def test_ready_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, np.zeros(TIME.size))
    status, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "never" in error


def test_glitch_that_leaves_ready_high_fails(tmp_path, monkeypatch, capsys):
    ready = ready_wave()
    start, width = bias_startup.GLITCHES[0]
    ready[(TIME >= start) & (TIME < start + 1e-6)] = VDD
    write_record(tmp_path, ready)
    status, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "does not fall" in error


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch, capsys):
    status, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1 and "missing" in error
    (tmp_path / "bias_startup.txt").write_text("0 1 2\nnot numbers\n")
    status, error = figures(tmp_path, monkeypatch, capsys)
    assert status == 1 and "not numeric" in error


def test_ready_drops_counts_only_after_the_first_rise():
    time = np.linspace(0, 10e-6, 1001)
    ready = np.where((time > 2e-6) & ((time < 4e-6) | (time > 5e-6)), VDD, 0.0)
    assert bias_startup.ready_drops(time, ready, VDD, 0.0, 10e-6) == 1
    assert bias_startup.ready_drops(time, ready, VDD, 4.5e-6, 10e-6) == 0
