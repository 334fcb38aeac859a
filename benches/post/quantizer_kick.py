# ----------------------------------------------------------------------------
# quantizer_kick.py  Kick left on v2 at the next decision, quantizer power
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

PERIOD = 8.3333e-9
LEVELS = 7

# v2's slow drift after the clock stops is fitted over this window after the
# next decision instant and taken out
TREND_START = 4e-9
TREND_STOP = 20e-9


def rising_edges(time, clock, level):
    """Interpolated times where clock rises through level."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    above = clock > level
    edges = []
    for index in np.nonzero(above[1:] & ~above[:-1])[0]:
        share = (level - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(edges)


def kick_residue(time, clock, v2, vdd, period=PERIOD):
    """(v2 left at the next decision instant, peak kick) after the last clock cycle.

    The next decision instant is one period after the last rising edge. Both
    figures are taken against a quadratic fitted to v2 from TREND_START to
    TREND_STOP after that instant, so that a slow drift of v2 is left out.
    """
    time, v2 = np.asarray(time, dtype=float), np.asarray(v2, dtype=float)
    if time.shape != v2.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("v2 needs a rising time scale of its own length")
    if not np.all(np.isfinite(v2)):
        raise measure.MeasureError("v2 holds a value that is not finite")
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2:
        raise measure.MeasureError("the clock has fewer than two rising edges")
    last = edges[-1]
    decision = last + period
    if time[-1] < decision + TREND_STOP:
        raise measure.MeasureError("the record ends before the drift window")
    if np.any(np.abs(np.diff(edges) - period) > 0.05 * period):
        raise measure.MeasureError("the clock edges are not one period apart")

    window = (time >= decision + TREND_START) & (time <= decision + TREND_STOP)
    if np.count_nonzero(window) < 5:
        raise measure.MeasureError("the drift window holds fewer than five samples")
    trend = np.polyfit((time[window] - decision) * 1e9, v2[window], 2)
    kick = v2 - np.polyval(trend, (time - decision) * 1e9)

    cycle = (time > last) & (time < decision)
    left = float(np.interp(decision, time, kick))
    return left, float(np.max(np.abs(kick[cycle])))


def supply_power(time, clock, current, vdd, period=PERIOD):
    """Mean supply power over the clocked cycles, first rising edge to one period after the last."""
    edges = rising_edges(time, clock, vdd / 2)
    if edges.size < 2:
        raise measure.MeasureError("the clock has fewer than two rising edges")
    return vdd * measure.mean_over(time, current, edges[0], edges[-1] + period)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    left, peak, power = [], [], []
    try:
        for level in range(1, LEVELS + 1):
            time, clock, v2, current = measure.read_columns(folder / f"kick{level}.txt", 4)
            residue, largest = kick_residue(time, clock, v2, vdd)
            left.append(residue)
            peak.append(largest)
            power.append(supply_power(time, clock, current, vdd))
    except measure.MeasureError as error:
        print(f"quantizer_kick: {error}", file=sys.stderr)
        return 1

    print(f"kick_left_mv = {1e3 * float(np.max(np.abs(left))):.4f}")
    print(f"kick_peak_mv = {1e3 * max(peak):.4f}")
    for level in range(1, LEVELS + 1):
        print(f"kick_left_k{level}_mv = {1e3 * left[level - 1]:.4f}")
    print(f"power_mw = {1e3 * float(np.mean(power)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
