# ----------------------------------------------------------------------------
# ota2_loop.py  Integrator loop phase margin and OTA2 DC gain
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        freq, real, imag = measure.read_columns(folder / "loop.txt", 3)
        margin, crossover = measure.phase_margin(freq, real + 1j * imag)

        low, gain_real, gain_imag = measure.read_columns(folder / "dcgain.txt", 3)
        gain = measure.value_at(low, gain_real + 1j * gain_imag, low[0])
    except measure.MeasureError as error:
        print(f"ota2_loop: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"dc_gain_db = {20 * math.log10(abs(gain)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
