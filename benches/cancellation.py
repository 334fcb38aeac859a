# ----------------------------------------------------------------------------
# cancellation.py  The cancellation's two time constants at held codes
# ----------------------------------------------------------------------------

# The cancellation needs Rc Cc = 2 tau_main (design notes 4.2). The production
# trim moves Rc with Cc by a fixed rule and does not measure the branch, so
# what mismatch moves between the two stays in the loop. Both are read as the
# channel's own trim reads them (benches/channel.py): Rc Cc as the
# cancellation product of the array's forward and reverse admittances, and
# tau_main on the front-end copy with OTA1 on vmain and Cs on vg. Cc and Rc
# are held at code 35 and code 4, the trim at Cs 2.0 pF at typical
# (dac_settle's trim_cc_code and trim_rc_code), so that a mismatch sample
# moves the devices and not the codes.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel  # noqa: E402
from padprobe import capacitance_trim as trim  # noqa: E402
from padprobe.measure import MeasureError  # noqa: E402

CS = 2e-12
CC_CODE = 35
RC_CODE = 4


def ratio_error_pct(product, tau_main):
    """Rc Cc / (2 tau_main) - 1, in percent."""
    if not product > 0 or not tau_main > 0:
        raise MeasureError("the product and tau_main must both be positive")
    return 100 * (product / (2 * tau_main) - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # tau_main is read with Rc at its reading code, as the trim reads it
    tau = channel.vmain_time_constant(folder, header, netlist, vdd, CS, CC_CODE)
    forward, reverse = channel.admittances(folder, header, netlist, vdd, {"held": (CC_CODE, RC_CODE)})
    product = trim.cancellation_product(forward["held"], reverse["held"])

    print(f"tau_main_ns = {tau * 1e9:.4f}")
    print(f"rc_cc_ns = {product * 1e9:.4f}")
    print(f"ratio_err_pct = {ratio_error_pct(product, tau):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"cancellation: {error}")
