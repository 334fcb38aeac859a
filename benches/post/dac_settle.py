# ----------------------------------------------------------------------------
# dac_settle.py  DAC settling, cancellation, static steps and current
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

PERIOD = 1 / 120e6
WINDOW = 60e-9
TOLERANCE = 0.01

# code changes in dac_settle.sp
SMALL_STEPS = [60e-9, 120e-9, 180e-9, 240e-9, 300e-9]
LARGE_STEPS = [360e-9, 420e-9]

# the same code reached from different codes: 3 from 4 and from 6, 0 from 3
# and from 7
HISTORY_PAIRS = [(120e-9, 240e-9), (300e-9, 420e-9)]

# Cs 2 pF run: 1-code steps up and down, then 3-code steps up and down
ONE_CODE_STEPS = [60e-9, 120e-9]
THREE_CODE_STEPS = [180e-9, 240e-9]

# code 3 before the first step, clear of the start-up
CURRENT_FROM, CURRENT_TO = 30e-9, 58e-9


def _window(time, values, start):
    inside = (time >= start - 1e-9) & (time < start + WINDOW - 0.5e-9)
    return time[inside], values[inside]


def worst_settling(time, values, starts):
    """Longest settling time to 1 % over the code steps that begin at starts."""
    return max(measure.settling_time(*_window(time, values, start), start, TOLERANCE)
               for start in starts)


def worst_time_constant(time, values, starts):
    """Longest time to 63 % over the code steps that begin at starts."""
    return max(measure.time_constant(*_window(time, values, start), start) for start in starts)


def history(time, values, pairs, delay=PERIOD):
    """Largest difference between two arrivals at one code, delay after each step."""
    time, values = measure._pair(time, values, "waveform")
    worst = 0.0
    for first, second in pairs:
        for instant in (first + delay, second + delay):
            if not time[0] <= instant <= time[-1]:
                raise measure.MeasureError(f"{instant:g} s is not inside the record")
        difference = np.interp(first + delay, time, values) - np.interp(second + delay, time, values)
        worst = max(worst, abs(float(difference)))
    return worst


def uncancelled_charge(time, vmain, feed, start, period=PERIOD, settled=40e-9):
    """Peak and end-of-period charge that the first stage delivers to vg, over the vmain step.

    feed is the current from vg into the first stage. The charge is returned in
    farads of Cs (charge over the settled vmain step), positive when the array
    supplies less than the element takes.
    """
    time, vmain = measure._pair(time, vmain, "vmain")
    _, feed = measure._pair(time, feed, "feed current")
    if not (time[0] <= start - 1e-9 and start + max(period, settled) <= time[-1]):
        raise measure.MeasureError(f"the step at {start:g} s is not inside the record")
    step = float(np.interp(start + settled, time, vmain) - np.interp(start - 1e-9, time, vmain))
    if abs(step) < 1e-4:
        raise measure.MeasureError(f"vmain does not step at {start:g} s")

    grid = np.union1d(time[(time > start) & (time < start + period)], [start, start + period])
    delivered = -np.interp(grid, time, feed)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (delivered[1:] + delivered[:-1]) / 2)))
    return measure.largest_signed(charge) / step, float(charge[-1]) / step


def worst_charge(time, vmain, feed, starts):
    """Peak and end-of-period charge of largest magnitude over the steps at starts."""
    results = [uncancelled_charge(time, vmain, feed, start) for start in starts]
    peaks, finals = zip(*results)
    return measure.largest_signed(peaks), measure.largest_signed(finals)


def cancellation_ratio(rc_total, cc_total, tau_main):
    """Rc_total Cc over twice vmain's time constant."""
    if rc_total <= 0 or cc_total <= 0 or tau_main <= 0:
        raise measure.MeasureError("Rc, Cc and tau_main must all be positive")
    return rc_total * cc_total / (2 * tau_main)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, vmain, vcomp, current = measure.read_columns(folder / "dac_settle.txt", 4)
        settle_main = worst_settling(time, vmain, LARGE_STEPS)
        settle_comp = worst_settling(time, vcomp, LARGE_STEPS)
        settle_main_small = worst_settling(time, vmain, SMALL_STEPS)
        settle_comp_small = worst_settling(time, vcomp, SMALL_STEPS)
        tau_comp = worst_time_constant(time, vcomp, SMALL_STEPS + LARGE_STEPS)
        history_main = history(time, vmain, HISTORY_PAIRS)
        history_comp = history(time, vcomp, HISTORY_PAIRS)
        i_dac = measure.mean_over(time, current, CURRENT_FROM, CURRENT_TO)

        time, vmain_trim, vcomp_trim, feed = measure.read_columns(folder / "dac_trim.txt", 4)
        tau_comp_trim = worst_time_constant(time, vcomp_trim, ONE_CODE_STEPS + THREE_CODE_STEPS)
        settle_main_trim = worst_settling(time, vmain_trim, ONE_CODE_STEPS + THREE_CODE_STEPS)
        q1_peak, q1_settled = worst_charge(time, vmain_trim, feed, ONE_CODE_STEPS)
        q3_peak, q3_settled = worst_charge(time, vmain_trim, feed, THREE_CODE_STEPS)

        _, tau_main, rc_total, cc_total, zout = measure.read_columns(folder / "dac_small.txt", 5)
        if tau_main.size != 1:
            raise measure.MeasureError(f"expected one small-signal row, found {tau_main.size}")
        ratio = cancellation_ratio(rc_total[0], cc_total[0], tau_main[0])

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
    print(f"settle_main_small_ns = {settle_main_small * 1e9:.4f}")
    print(f"settle_comp_small_ns = {settle_comp_small * 1e9:.4f}")
    print(f"settle_main_trim_ns = {settle_main_trim * 1e9:.4f}")
    print(f"tau_main_ns = {tau_main[0] * 1e9:.4f}")
    print(f"tau_comp_ns = {tau_comp * 1e9:.4f}")
    print(f"tau_comp_trim_ns = {tau_comp_trim * 1e9:.4f}")
    print(f"rc_total_ohm = {rc_total[0]:.1f}")
    print(f"cc_trim_pf = {cc_total[0] * 1e12:.4f}")
    print(f"rc_ratio = {ratio:.4f}")
    print(f"zout_ohm = {zout[0]:.2f}")
    print(f"q1_peak_ff = {q1_peak * 1e15:.2f}")
    print(f"q1_settled_ff = {q1_settled * 1e15:.2f}")
    print(f"q3_peak_ff = {q3_peak * 1e15:.2f}")
    print(f"q3_settled_ff = {q3_settled * 1e15:.2f}")
    print(f"history_main_mv = {history_main * 1e3:.3f}")
    print(f"history_comp_mv = {history_comp * 1e3:.3f}")
    print(f"step_main_err_pct = {step_main * 100:.3f}")
    print(f"step_comp_err_pct = {step_comp * 100:.3f}")
    print(f"level_main_err_mv = {level_main_error * 1e3:.2f}")
    print(f"i_dac_ua = {i_dac * 1e6:.2f}")
    print(f"tg_ron_max_ohm = {ron_comp.max():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
