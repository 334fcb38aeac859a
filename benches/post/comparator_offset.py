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


def flips(path):
    """Input where the decision flips on the way up and on the way down."""
    _, inputs, decisions = measure.read_columns(path, 3)

    # a sample holds the decision taken on the previous sample's input
    inputs, decisions = inputs[:-1], decisions[1:]
    top = int(np.argmax(inputs))
    if top < 2 or top > inputs.size - 3:
        raise measure.MeasureError(f"{path}: the ramp has no rising and falling part")

    rising = measure.first_crossing(inputs[:top + 1], decisions[:top + 1], 0.0)
    falling = measure.first_crossing(inputs[top:][::-1], decisions[top:][::-1], 0.0)
    return rising, falling


def decision_time(path, vdd, cycles):
    """Slowest clock-to-output time over the 1 mV toggle cycles."""
    time, clock, outp, outn, _ = measure.read_columns(path, 5)
    worst = 0.0

    # the first two decisions may repeat the state left by the operating point
    for cycle in range(2, cycles + 2):
        start = FIRST_EDGE + cycle * PERIOD - 0.5e-9
        window = (time >= start) & (time <= start + 0.5 * PERIOD)
        edge = measure.first_crossing(time[window], clock[window], vdd / 2)

        after = (time >= edge) & (time <= edge + 0.9 * PERIOD)
        both = [measure.first_crossing(time[after], output[after], vdd / 2)
                for output in (outp, outn)]
        worst = max(worst, max(both) - edge)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        rising, falling = flips(folder / "ramp.txt")
        decision = decision_time(folder / "toggle.txt", vdd, 5)
    except measure.MeasureError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {1e3 * (rising + falling) / 2:.4f}")
    print(f"hysteresis_mv = {1e3 * (rising - falling):.4f}")
    print(f"decision_ns = {1e9 * decision:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
