# ----------------------------------------------------------------------------
# dac_settle.py  DAC settling deck at the channel's own trim
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel  # noqa: E402
from benches.post import dac_settle  # noqa: E402
from padprobe.measure import MeasureError  # noqa: E402

DECK = "benches/dac_settle.sp"
CS_TRIMMED = 2e-12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the cancellation run takes the codes that the channel would take at Cs 2.0 pF
    cc, rc, _, _, _ = channel.trim_array(folder, header, netlist, vdd, CS_TRIMMED)
    print(f"trim_cc_code = {cc}")
    print(f"trim_rc_code = {rc}")

    channel.run_deck(folder, header, netlist, DECK, {"cc_code": cc, "rc_code": rc})

    sys.stdout.flush()
    return dac_settle.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"dac_settle: {error}")
