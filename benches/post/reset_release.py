# ----------------------------------------------------------------------------
# reset_release.py  vmain and reference errors at reset release
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# bench timing, as in reset_release.sp
PERIOD = 1 / 120e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, vmain, vcomp, ready, supply, vmid, ref1, ref7, current = measure.read_columns(folder / "reset_release.txt", 9)
        vdd = float(supply[-1])
        release = measure.first_crossing(time, ready, vdd / 2)

        # en is low until 100 ns; a few tenths of a nA can flow back into the
        # supply, and either way counts
        off_current = abs(measure.mean_over(time, current, 20e-9, 90e-9))

        # means over whole code pairs, so the 3-4 toggle drops out
        def error(level):
            after = measure.mean_over(time, level, release, release + 8 * PERIOD)
            return after - measure.mean_over(time, level, time[-1] - 8 * PERIOD, time[-1])

        # vmain is vcomp / 2 + vdd / 3 at every code once the divider has settled
        divider_error = error(vmain - vcomp / 2)
        vcomp_error = error(vcomp)
        reference_error = measure.largest_signed([error(level) for level in (ref1, vmid, ref7)])
    except measure.MeasureError as error:
        print(f"reset_release: {error}", file=sys.stderr)
        return 1

    print(f"release_us = {release * 1e6:.4f}")
    print(f"divider_error_mv = {divider_error * 1e3:.4f}")
    print(f"vcomp_error_mv = {vcomp_error * 1e3:.4f}")
    print(f"reference_error_mv = {reference_error * 1e3:.4f}")
    print(f"off_current_ua = {off_current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
