# ----------------------------------------------------------------------------
# dac_startup.py  vmain's error at reset release
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# bench timing, as in dac_startup.sp
PERIOD = 1 / 120e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, vmain, vcomp, ready, supply = measure.read_columns(folder / "dac_startup.txt", 5)
        vdd = float(supply[-1])
        release = measure.first_crossing(time, ready, vdd / 2)

        # vmain is vcomp / 2 + vdd / 3 at every code once the divider has
        # settled; means over whole code pairs, so the 3-4 toggle drops out
        offset = vmain - vcomp / 2
        start = release, release + 8 * PERIOD
        end = time[-1] - 8 * PERIOD, time[-1]
        divider_error = measure.mean_over(time, offset, *start) - measure.mean_over(time, offset, *end)
        vcomp_error = measure.mean_over(time, vcomp, *start) - measure.mean_over(time, vcomp, *end)
    except measure.MeasureError as error:
        print(f"dac_startup: {error}", file=sys.stderr)
        return 1

    print(f"release_us = {release * 1e6:.4f}")
    print(f"divider_error_mv = {divider_error * 1e3:.4f}")
    print(f"vcomp_error_mv = {vcomp_error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
