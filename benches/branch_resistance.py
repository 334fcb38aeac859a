# ----------------------------------------------------------------------------
# branch_resistance.py  Compensation branch resistance over the drive levels
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import channel  # noqa: E402
from padprobe import capacitance_trim as trim  # noqa: E402
from padprobe.measure import MeasureError  # noqa: E402

CS_CASES = {"cs1p2": 1.2e-12, "cs2p0": 2.0e-12, "cs3p0": 3.0e-12}
LEVELS = range(8)

# The drive rests at vcomp's level of code n and vg at vmain's, as in the
# loop, and the branch current into vg gives the series resistance there.
LEVEL_COPY = """* compensation branch at the DAC levels
.include {header}
.include {netlist}
vsup_lv   vdd_lv   0  {{vdd}}
vdrive_lv drive_lv 0  dc 0 ac 1
vvg_lv    vg_lv    0  dc 0 ac 0
{pins}
xlv drive_lv vg_lv lv0 lv1 lv2 lv3 lv4 lv5 rlv0 rlv1 rlv2 rlv3 vdd_lv 0 compensation_array
""" + channel.CONTROL


def vcomp_level(vdd, code):
    return vdd * (5 + 2 * code) / 36


def vmain_level(vdd, code):
    return vdd * (0.5 + (code - 3.5) / 36)


def level_resistances(folder, header, netlist, vdd, name, codes):
    pins = [f"vlv{k}  lv{k}  0  {vdd * (codes[0] >> k & 1)}" for k in range(6)]
    pins += [f"vrlv{k}  rlv{k}  0  {vdd * (codes[1] >> k & 1)}" for k in range(4)]
    steps = []
    for level in LEVELS:
        steps += [f"alter vdrive_lv dc = {vcomp_level(vdd, level)}", f"alter vvg_lv dc = {vmain_level(vdd, level)}",
                  f"ac lin 1 {trim.FREQUENCY} {trim.FREQUENCY}",
                  f"let re_{level} = real(vvg_lv#branch)", f"let im_{level} = imag(vvg_lv#branch)",
                  f"print re_{level} im_{level}"]
    text = LEVEL_COPY.format(header=header, netlist=netlist, pins="\n".join(pins), steps="\n".join(steps))
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", channel.run_ngspice(folder, name, text), re.M))
    try:
        return [trim.resistance(complex(float(printed[f"re_{level}"]), float(printed[f"im_{level}"])))
                for level in LEVELS]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the level copy printed no admittance for {error}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    spreads = []
    for name, cs in CS_CASES.items():
        cc, rc, _, _, _ = channel.trim_array(folder, header, netlist, vdd, cs)
        resistances = level_resistances(folder, header, netlist, vdd, f"levels_{name}", (cc, rc))
        spread = trim.resistance_spread(resistances)
        spreads.append(spread)
        print(f"{name}_codes = {cc}.{rc:02d}")
        print(f"{name}_r_code0_ohm = {resistances[0]:.1f}")
        print(f"{name}_r_code7_ohm = {resistances[-1]:.1f}")
        print(f"{name}_spread_pct = {spread:.2f}")
    print(f"spread_pct = {max(spreads):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"branch_resistance: {error}")
