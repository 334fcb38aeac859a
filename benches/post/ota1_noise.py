# ----------------------------------------------------------------------------
# ota1_noise.py  First-stage noise density over the band
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

F_LOW = 3e6
F_HIGH = 7e6
F_TONE = 5e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        freq, density = measure.read_columns(folder / "ota1_noise.txt", 2)
        average = measure.band_average_density(freq, density, F_LOW, F_HIGH)
        at_tone = measure.value_at(freq, density, F_TONE)
    except measure.MeasureError as error:
        print(f"ota1_noise: {error}", file=sys.stderr)
        return 1

    print(f"noise_nv = {average * 1e9:.4f}")
    print(f"noise_5m_nv = {at_tone * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
