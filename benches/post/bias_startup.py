# ----------------------------------------------------------------------------
# bias_startup.py  Bias settling and ready timing after power-up
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# bench timing, as in bias_startup.sp
RAMP_END = 10e-6
ENABLE_LOW = 20e-6
ENABLE_HIGH = 25.0e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, ibias1, _, _, ready, _, supply, _ = measure.read_columns(folder / "bias_startup.txt", 8)
        vdd = float(supply[-1])

        # power-up, before en is taken low
        powered = time <= ENABLE_LOW
        settle = measure.settling_time(time[powered], ibias1[powered], RAMP_END, 0.02)
        ready_time = measure.first_crossing(time, ready, vdd / 2) - RAMP_END

        # restart from en
        restart = time >= ENABLE_LOW + 1e-6
        settle_en = measure.settling_time(time[restart], ibias1[restart], ENABLE_HIGH, 0.02)
    except measure.MeasureError as error:
        print(f"bias_startup: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settle_en_us = {settle_en * 1e6:.4f}")
    print(f"ready_us = {ready_time * 1e6:.4f}")
    print(f"ibias1_ua = {ibias1[-1] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
