# ----------------------------------------------------------------------------
# cancellation.py  Rc Cc against twice vmain's time constant
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches.post.dac_settle import cancellation_ratio  # noqa: E402
from padprobe import measure  # noqa: E402


def figures(tau_main, rc_total, cc_total):
    """The two time constants and their ratio's error, Rc Cc / (2 tau_main) - 1, in %."""
    ratio = cancellation_ratio(rc_total, cc_total, tau_main)
    return {
        "tau_main_ns": tau_main * 1e9,
        "rc_total_ohm": rc_total,
        "cc_pf": cc_total * 1e12,
        "rc_cc_ns": rc_total * cc_total * 1e9,
        "ratio_err_pct": 100 * (ratio - 1),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        _, tau_main, rc_total, cc_total = measure.read_columns(folder / "cancellation.txt", 4)
        if tau_main.size != 1:
            raise measure.MeasureError(f"expected one small-signal row, found {tau_main.size}")
        values = figures(tau_main[0], rc_total[0], cc_total[0])
    except measure.MeasureError as error:
        print(f"cancellation: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
