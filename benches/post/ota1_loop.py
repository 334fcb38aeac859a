# ----------------------------------------------------------------------------
# ota1_loop.py  First-stage phase margin and loop gain in band
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

F_TONE = 5e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    try:
        freq, heavy_re, heavy_im, light_re, light_im = measure.read_columns(folder / "ota1_loop.txt", 5)
        for case, loop in (("heavy", heavy_re + 1j * heavy_im), ("light", light_re + 1j * light_im)):
            margin, crossover = measure.phase_margin(freq, loop)
            figures[f"pm_{case}_deg"] = margin
            figures[f"gain_5m_{case}"] = abs(measure.value_at(freq, loop, F_TONE))
            figures[f"crossover_{case}_mhz"] = crossover / 1e6
    except measure.MeasureError as error:
        print(f"ota1_loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
