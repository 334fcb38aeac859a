# ----------------------------------------------------------------------------
# cc_codes.py  Cc linearity and span from the code sweep
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        codes, caps = measure.read_columns(folder / "cc_codes.txt", 2)
        if codes.size != 64 or not all(codes == range(64)):
            raise measure.MeasureError(f"expected codes 0 to 63, found {codes.size} rows")
        figures = measure.capacitor_codes(caps)
    except measure.MeasureError as error:
        print(f"cc_codes: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"monotonic = {figures['monotonic']}")
    print(f"c_min_pf = {figures['c_min'] * 1e12:.4f}")
    print(f"c_max_pf = {figures['c_max'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
