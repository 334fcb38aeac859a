# ----------------------------------------------------------------------------
# dac_settle.py  DAC settling, static steps, switch resistance and current
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

# code changes in dac_settle.sp: 3 to 4, 4 to 3, then 0 to 7 and 7 to 0
STEPS = [60e-9, 120e-9, 240e-9, 300e-9]
WINDOW = 60e-9
TOLERANCE = 0.01

# code 3 before the first step, clear of the start-up
CURRENT_FROM, CURRENT_TO = 30e-9, 58e-9


def step_figures(time, values):
    """Worst settling time and time constant over the four code steps."""
    settle, tau = [], []
    for start in STEPS:
        inside = (time >= start - 1e-9) & (time < start + WINDOW - 0.5e-9)
        settle.append(measure.settling_time(time[inside], values[inside], start, TOLERANCE))
        tau.append(measure.time_constant(time[inside], values[inside], start))
    return max(settle), max(tau)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, vmain, vcomp, current = measure.read_columns(folder / "dac_settle.txt", 4)
        settle_main, tau_main = step_figures(time, vmain)
        settle_comp, tau_comp = step_figures(time, vcomp)
        i_dac = measure.mean_over(time, current, CURRENT_FROM, CURRENT_TO)

        time, _, vcomp_trim = measure.read_columns(folder / "dac_trim.txt", 3)
        _, tau_comp_trim = step_figures(time, vcomp_trim)

        codes, level_main, level_comp, ron_comp, supply = measure.read_columns(
            folder / "dac_static.txt", 5)
        if codes.size != 8:
            raise measure.MeasureError(f"expected 8 static codes, found {codes.size}")
        if ron_comp.min() <= 0:
            raise measure.MeasureError("a switch resistance is not positive")
        vdd = supply[0]
        step_main = measure.step_error(level_main, vdd / 36)
        step_comp = measure.step_error(level_comp, 2 * np.diff(level_main))
        level_main_error = measure.level_error(level_main, vdd * (0.5 + (codes - 3.5) / 36))
    except measure.MeasureError as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1

    print(f"settle_main_ns = {settle_main * 1e9:.4f}")
    print(f"settle_comp_ns = {settle_comp * 1e9:.4f}")
    print(f"tau_main_ns = {tau_main * 1e9:.4f}")
    print(f"tau_comp_ns = {tau_comp * 1e9:.4f}")
    print(f"tau_comp_trim_ns = {tau_comp_trim * 1e9:.4f}")
    print(f"step_main_err_pct = {step_main * 100:.3f}")
    print(f"step_comp_err_pct = {step_comp * 100:.3f}")
    print(f"level_main_err_mv = {level_main_error * 1e3:.2f}")
    print(f"i_dac_ua = {i_dac * 1e6:.2f}")
    print(f"tg_ron_max_ohm = {ron_comp.max():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
