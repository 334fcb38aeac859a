# ----------------------------------------------------------------------------
# comparator_offset.py  Comparator offset, hysteresis and decision time
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

PERIOD = 8.3333e-9
FIRST_EDGE = 2e-9
LEVELS = 7

# thresholds 1 to 3 are strongarm_comparator, 4 to 7 strongarm_comparator_n
PFET_LEVELS = (1, 2, 3)
NFET_LEVELS = (4, 5, 6, 7)
NAMES = {1: "bottom", 4: "mid", 7: "top"}


def thresholds(path):
    """Input of each comparator where it flips, after a high and after a low decision."""
    levels, after_high, after_low = measure.read_columns(path, 3)
    if levels.size != LEVELS or not np.array_equal(levels, np.arange(1, LEVELS + 1)):
        raise measure.MeasureError(f"{path}: expected levels 1 to {LEVELS}, found {levels.size} rows")
    return after_high, after_low


def offsets(after_high, after_low):
    """Offset (mean of both flips) and hysteresis (flip after a low less flip after a high)."""
    after_high = np.asarray(after_high, dtype=float)
    after_low = np.asarray(after_low, dtype=float)
    if after_high.shape != after_low.shape:
        raise measure.MeasureError("the two threshold sets differ in length")
    return (after_high + after_low) / 2, after_low - after_high


def decision_times(time, clock, outputs, vdd, cycles):
    """Slowest clock-to-output time of each comparator over the toggle cycles.

    outputs holds an (outp, outn) pair for each comparator. A decision counts
    when both outputs have crossed half the supply.
    """
    worst = [0.0] * len(outputs)

    # the first two decisions may repeat the state left by the operating point
    for cycle in range(2, cycles + 2):
        start = FIRST_EDGE + cycle * PERIOD - 0.5e-9
        window = (time >= start) & (time <= start + 0.5 * PERIOD)
        if not np.any(window):
            raise measure.MeasureError(f"the record ends before cycle {cycle}")
        edge = measure.first_crossing(time[window], clock[window], vdd / 2)

        after = (time >= edge) & (time <= edge + 0.9 * PERIOD)
        for index, pair in enumerate(outputs):
            both = [measure.first_crossing(time[after], output[after], vdd / 2) for output in pair]
            worst[index] = max(worst[index], max(both) - edge)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        after_high, after_low = thresholds(folder / "thresholds.txt")
        offset, hysteresis = offsets(after_high, after_low)
        columns = measure.read_columns(folder / "toggle.txt", 2 + 2 * LEVELS)
        time, clock = columns[0], columns[1]
        pairs = [(columns[2 * k], columns[2 * k + 1]) for k in range(1, LEVELS + 1)]
        decision = decision_times(time, clock, pairs, vdd, 5)
    except measure.MeasureError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {1e3 * offset[0]:.4f}")
    print(f"offset_n_mv = {1e3 * offset[LEVELS - 1]:.4f}")
    print(f"hysteresis_mv = {1e3 * measure.largest_signed([hysteresis[k - 1] for k in PFET_LEVELS]):.4f}")
    print(f"hysteresis_n_mv = {1e3 * measure.largest_signed([hysteresis[k - 1] for k in NFET_LEVELS]):.4f}")
    print(f"decision_ns = {1e9 * max(decision):.4f}")
    for level in range(1, LEVELS + 1):
        name = NAMES.get(level, f"k{level}")
        print(f"decision_{name}_ns = {1e9 * decision[level - 1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
