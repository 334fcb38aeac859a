# ----------------------------------------------------------------------------
# dac_levels.py  DAC static steps and the vcomp-to-vmain step ratio
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402


def level_figures(codes, level_main, level_comp, vdd):
    """Worst step errors of both taps and of their ratio, and the vmain level error."""
    if codes.size != 8:
        raise measure.MeasureError(f"expected 8 codes, found {codes.size}")
    if not np.array_equal(codes, np.arange(8)):
        raise measure.MeasureError("the codes are not 0 to 7 in order")
    if vdd <= 0:
        raise measure.MeasureError("the supply is not positive")
    return {
        "step_main_err_pct": 100 * measure.step_error(level_main, vdd / 36),
        "step_string_err_pct": 100 * measure.step_error(level_comp, vdd / 18),
        "ratio_err_pct": 100 * measure.step_error(level_comp, 2 * np.diff(level_main)),
        "level_main_err_mv": 1e3 * measure.level_error(level_main, vdd * (0.5 + (codes - 3.5) / 36)),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        codes, level_main, level_comp, supply = measure.read_columns(folder / "dac_levels.txt", 4)
        figures = level_figures(codes, level_main, level_comp, supply[0])
    except measure.MeasureError as error:
        print(f"dac_levels: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
