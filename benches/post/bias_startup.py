# ----------------------------------------------------------------------------
# bias_startup.py  Bias settling, ready timing and restarts from en
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# bench timing, as in bias_startup.sp
RAMP_END = 10e-6
DIP_START = 14e-6
ENABLE_LOW = 20e-6
ENABLE_HIGH = 25.0e-6
GLITCHES = ((30e-6, 5e-9), (33e-6, 10e-9), (36e-6, 20e-9), (39e-6, 40e-9))   # start, width
GLITCH_EDGE = 100e-12


def ready_drops(time, ready, vdd, start, stop):
    """Falls of ready through vdd/2 after its first rise past start, before stop."""
    time, ready = np.asarray(time, float), np.asarray(ready, float)
    window = (time >= start) & (time < stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("the record does not cover the ready window")
    high = ready[window] > vdd / 2
    if not high.any():
        raise measure.MeasureError("ready never rises")
    after = high[np.argmax(high):]
    return int(np.count_nonzero(after[:-1] & ~after[1:]))


def restart_hold(time, ready, vdd, en_low, en_high):
    """Time from en's return to ready's rise, for ready that falls while en is low."""
    time, ready = np.asarray(time, float), np.asarray(ready, float)
    before = (time >= en_low - 0.5e-6) & (time < en_low)
    if not before.any() or ready[before].min() < vdd / 2:
        raise measure.MeasureError(f"ready is not high before en falls at {en_low * 1e6:g} us")
    low = (time >= en_low) & (ready < vdd / 2)
    if not low.any():
        raise measure.MeasureError(f"ready does not fall for the en pulse at {en_low * 1e6:g} us")
    fall = float(time[np.argmax(low)])
    if fall > en_high + 50e-9:
        raise measure.MeasureError(f"ready does not fall for the en pulse at {en_low * 1e6:g} us")
    rest = time >= max(fall, en_high)
    return measure.first_crossing(time[rest], ready[rest], vdd / 2) - en_high


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, ibias1, _, _, ready, _, supply, _ = measure.read_columns(folder / "bias_startup.txt", 8)
        vdd = float(supply[-1])

        # power-up, before the supply dips
        powered = time < DIP_START
        settle = measure.settling_time(time[powered], ibias1[powered], RAMP_END, 0.02)
        ready_time = measure.first_crossing(time, ready, vdd / 2) - RAMP_END
        drops = ready_drops(time, ready, vdd, 0.0, ENABLE_LOW)

        # restart from en, before the glitches
        restart = (time >= ENABLE_LOW + 1e-6) & (time < GLITCHES[0][0])
        settle_en = measure.settling_time(time[restart], ibias1[restart], ENABLE_HIGH, 0.02)
        hold_en = restart_hold(time, ready, vdd, ENABLE_LOW, ENABLE_HIGH)

        # short en-low pulses must restart the channel as a long one does
        holds = [restart_hold(time, ready, vdd, start, start + width + GLITCH_EDGE)
                 for start, width in GLITCHES]
    except measure.MeasureError as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_en_us = {settle_en * 1e6:.4f}")
    print(f"ready_us = {ready_time * 1e6:.4f}")
    print(f"ready_drops = {drops}")
    print(f"hold_en_us = {hold_en * 1e6:.4f}")
    for (start, width), hold in zip(GLITCHES, holds):
        print(f"hold_glitch_{width * 1e9:.0f}ns_us = {hold * 1e6:.4f}")
    print(f"glitch_hold_ratio = {min(holds) / hold_en:.4f}")
    print(f"ibias1_ua = {ibias1[-1] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
