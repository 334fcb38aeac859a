# ----------------------------------------------------------------------------
# channel_startup.py  Tone records before and after a supply step
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from benches.post.channel_tone import tone_figures
from padprobe import measure

RECORDS = {"before": 102e-6, "after": 108e-6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, bit_sum = measure.read_columns(folder / "startup_bits.txt", 2)

    # the bit sum is scaled by the nominal supply, which the step moves by 2 %
    for label, start in RECORDS.items():
        for name, value in tone_figures(time, bit_sum, start, vdd).items():
            print(f"{name}_{label} = {value}")

