# ----------------------------------------------------------------------------
# test_reset_release_post.py  Known answers for the reset-release script
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.post import reset_release

VDD = 1.8
PERIOD = reset_release.PERIOD
SAMPLES = 100                                   # a period, so code edges fall on samples
INDEX = np.arange(240 * SAMPLES + 1)
TIME = INDEX * PERIOD / SAMPLES
RELEASE = 60 * PERIOD


def record(path, vmain_shift=0.0, vcomp_shift=0.0, reference_shifts=(0.0, 0.0, 0.0), off_current=0.0):
    """Idle codes 3 and 4; each shift holds from release for 16 periods, then is gone."""
    toggle = (INDEX // SAMPLES % 2) * VDD / 18
    held = (INDEX >= 60 * SAMPLES) & (INDEX < 76 * SAMPLES)
    vcomp = VDD * 11 / 36 + toggle + vcomp_shift * held
    vmain = vcomp / 2 + VDD / 3 + vmain_shift * held
    ready = np.where(INDEX >= 60 * SAMPLES, VDD, 0.0)
    supply = np.full(TIME.size, VDD)
    levels = [np.full(TIME.size, VDD * fraction) + shift * held
              for fraction, shift in zip((6 / 18, 9 / 18, 12 / 18), reference_shifts)]
    current = np.where(TIME < 100e-9, off_current, 2e-3)
    vectors = [vmain, vcomp, ready, supply, levels[1], levels[0], levels[2], current]
    rows = [" ".join(f"{t:.12e} {v:.12e}" for v in row) for t, row in zip(TIME, zip(*vectors))]
    (path / "reset_release.txt").write_text("\n".join(rows) + "\n")


def figures(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    assert reset_release.main() == 0
    printed = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in printed)}


@pytest.mark.parametrize("shift", [6e-3, -3e-3])
def test_divider_error_known_answer_and_sign(tmp_path, monkeypatch, capsys, shift):
    record(tmp_path, vmain_shift=shift)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["divider_error_mv"] == pytest.approx(shift * 1e3, abs=0.05)
    assert result["release_us"] == pytest.approx(RELEASE * 1e6, abs=1e-3)


def test_vcomp_shift_moves_vcomp_and_not_the_divider(tmp_path, monkeypatch, capsys):
    # record() moves vmain by half of vcomp's shift, as the divider does
    record(tmp_path, vcomp_shift=-8e-3)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["vcomp_error_mv"] == pytest.approx(-8.0, abs=0.05)
    assert result["divider_error_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("shifts, worst", [
    ((1e-3, -2e-3, 4e-3), 4.0),
    ((4e-3, -2e-3, 1e-3), 4.0),
    ((1e-3, -5e-3, 2e-3), -5.0),
])
def test_reference_error_takes_the_largest_in_any_order(tmp_path, monkeypatch, capsys, shifts, worst):
    record(tmp_path, reference_shifts=shifts)
    assert figures(tmp_path, monkeypatch, capsys)["reference_error_mv"] == pytest.approx(worst, abs=0.05)


def test_off_current_known_answer(tmp_path, monkeypatch, capsys):
    record(tmp_path, off_current=0.4e-6)
    assert figures(tmp_path, monkeypatch, capsys)["off_current_ua"] == pytest.approx(0.4, abs=1e-3)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_release.main() == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    record(tmp_path)
    path = tmp_path / "reset_release.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_release.main() == 1


def test_ready_that_never_rises_fails(tmp_path, monkeypatch):
    record(tmp_path)
    path = tmp_path / "reset_release.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        row[5] = "0.0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_release.main() == 1


def test_off_current_flowing_back_counts_by_its_size(tmp_path, monkeypatch, capsys):
    record(tmp_path, off_current=-0.4e-6)
    assert figures(tmp_path, monkeypatch, capsys)["off_current_ua"] == pytest.approx(0.4, abs=1e-3)
