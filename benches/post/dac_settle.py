# ----------------------------------------------------------------------------
# dac_settle.py  DAC tap settling, time constants and switch resistance
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# step edges, as in dac_settle.sp
STEP_UP = 10e-9
STEP_DOWN = 210e-9
TOLERANCE = 0.01


def step_figures(time, values):
    """Worst settling time and time constant over the up and down steps."""
    rising = time < STEP_DOWN
    falling = time >= STEP_DOWN - 1e-9
    windows = [(time[rising], values[rising], STEP_UP), (time[falling], values[falling], STEP_DOWN)]
    settle = max(measure.settling_time(t, v, start, TOLERANCE) for t, v, start in windows)
    tau = max(measure.time_constant(t, v, start) for t, v, start in windows)
    return settle, tau


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, vmain, vcomp = measure.read_columns(folder / "dac_settle.txt", 3)
        settle_main, tau_main = step_figures(time, vmain)
        settle_comp, tau_comp = step_figures(time, vcomp)

        codes, ron_main, ron_comp = measure.read_columns(folder / "dac_ron.txt", 3)
        if codes.size != 8:
            raise measure.MeasureError(f"expected 8 codes of switch resistance, found {codes.size}")
        if min(ron_main.min(), ron_comp.min()) <= 0:
            raise measure.MeasureError("a switch resistance is not positive")
    except measure.MeasureError as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1

    print(f"settle_main_ns = {settle_main * 1e9:.4f}")
    print(f"settle_comp_ns = {settle_comp * 1e9:.4f}")
    print(f"tau_main_ns = {tau_main * 1e9:.4f}")
    print(f"tau_comp_ns = {tau_comp * 1e9:.4f}")
    print(f"tg_ron_main_ohm = {ron_main.max():.1f}")
    print(f"tg_ron_comp_ohm = {ron_comp.max():.1f}")
    print(f"tg_ron_max_ohm = {max(ron_main.max(), ron_comp.max()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
