# ----------------------------------------------------------------------------
# test_make.py  Make targets on a fresh clone
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = "layout/compensation_array.py build/gds/compensation_array.gds"
SIMULATING = ["tone", "bench", "startup", "trim_sweep", "overload", "ripple", "mismatch", "crossed",
              "harmonics", "cs_sweep", "signoff"]
RUNNERS = ("signoff sim", "signoff run", "record_run.py", "crossed_corners.py")


@pytest.fixture(scope="module")
def fresh_clone(tmp_path_factory):
    """The tracked files alone, as a clone has them, with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, f"git ls-files failed: {listed.stderr}"
    names = [name for name in listed.stdout.split("\0") if name]
    assert "Makefile" in names

    folder = tmp_path_factory.mktemp("clone")
    for name in names:
        source = ROOT / name
        assert source.is_file(), f"{name} is tracked but missing from the worktree"
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, folder / name)
    assert not (folder / "build").exists()
    return folder


def dry_run(folder, target):
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not installed")
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run([make, "-n", target, "BENCH=channel_tone"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, f"make -n {target} failed: {result.stderr}"
    return result.stdout.splitlines()


def first_line(lines, words):
    for number, line in enumerate(lines):
        if any(word in line for word in words):
            return number
    return None


def test_tone_draws_the_array_before_simulating(fresh_clone):
    lines = dry_run(fresh_clone, "tone")
    layout = first_line(lines, [LAYOUT])
    simulation = first_line(lines, ["signoff sim"])
    assert layout is not None, "make -n tone does not draw the array"
    assert simulation is not None, "make -n tone runs no simulation"
    assert layout < simulation


@pytest.mark.parametrize("target", SIMULATING)
def test_every_simulating_target_draws_the_array_first(fresh_clone, target):
    lines = dry_run(fresh_clone, target)
    layout = first_line(lines, [LAYOUT])
    simulation = first_line(lines, RUNNERS)
    assert layout is not None, f"make -n {target} does not draw the array"
    assert simulation is not None, f"make -n {target} runs no simulation"
    assert layout < simulation
