# ----------------------------------------------------------------------------
# quantizer_thresholds.py  Worst quantizer threshold against its ideal level
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

LEVELS = 7

# A tap that moves by more than this from the first staircase to the last was
# not settled when the search began, and the search cannot recover a bracket
# chosen on a moving threshold. Note that at slow_cold all taps still creep
# up together by about 0.25 mV over the search.
TAP_DRIFT_MAX = 0.5e-3


def threshold_errors(path):
    """Flip point of each comparator less its ideal level vdd*(k+5)/18, in volts."""
    levels, errors = measure.read_columns(path, 2)
    if levels.size != LEVELS or not np.array_equal(levels, np.arange(1, LEVELS + 1)):
        raise measure.MeasureError(f"{path}: expected levels 1 to {LEVELS}, found {levels.size} rows")
    return errors


def tap_drift(path):
    """Largest change of a tap's average between the two staircases written, in volts."""
    levels, early, late = measure.read_columns(path, 3)
    if levels.size != LEVELS or not np.array_equal(levels, np.arange(1, LEVELS + 1)):
        raise measure.MeasureError(f"{path}: expected levels 1 to {LEVELS}, found {levels.size} rows")
    return float(np.max(np.abs(late - early)))


def worst_error(errors):
    """Largest threshold error by magnitude, as a magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the threshold errors are empty or not finite")
    return float(np.max(np.abs(errors)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors = threshold_errors(folder / "thresholds.txt")
        worst = worst_error(errors)
        drift = tap_drift(folder / "taps.txt")
        if drift > TAP_DRIFT_MAX:
            raise measure.MeasureError(
                f"a tap moved {1e3 * drift:.3f} mV during the search, more than {1e3 * TAP_DRIFT_MAX:.2f} mV")
    except measure.MeasureError as error:
        print(f"quantizer_thresholds: {error}", file=sys.stderr)
        return 1

    print(f"threshold_error_mv = {1e3 * worst:.4f}")
    print(f"tap_drift_mv = {1e3 * drift:.4f}")
    for level in range(1, LEVELS + 1):
        print(f"threshold_k{level}_mv = {1e3 * errors[level - 1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
