# ----------------------------------------------------------------------------
# tone_spectrum.py  Output spectrum of a channel_tone run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.post.channel_tone import CYCLES, FCLK, SETTLE, TONE
from padprobe import measure


def netlist_kind(folder):
    """schematic, or extracted for the cells whose run netlist is not a schematic."""
    netlists = sorted((folder.parents[2] / "netlists").glob("*.spice"))
    if not netlists:
        raise measure.MeasureError(f"no netlists beside {folder}")
    drawn = [path.name.split(".")[0] for path in netlists if not path.name.endswith(".schematic.spice")]
    return f"extracted {', '.join(drawn)}" if drawn else "schematic"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: tone_spectrum.py RUN_FOLDER PNG")
    folder, picture = Path(sys.argv[1]), Path(sys.argv[2])
    period = 1 / FCLK
    time, bit_sum, _, _, _ = measure.read_columns(folder / "tone_bits.txt", 5)
    codes = measure.sample_codes(time, bit_sum, (SETTLE + 0.9) * period, period, CYCLES)
    sqnr = measure.inband_sqnr(codes, FCLK, TONE, 3e6, 7e6)

    # full scale is a code amplitude of 3.5
    spectrum = np.fft.rfft(codes - codes.mean()) / CYCLES
    level = 20 * np.log10(np.maximum(2 * np.abs(spectrum) / 3.5, 1e-9))
    freq = np.arange(level.size) * FCLK / CYCLES / 1e6

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.axvspan(3, 7, color="0.9", label="band 3 to 7 MHz")
    axes.plot(freq, level, lw=0.9, color="C0")
    axes.set_xlim(0, 30)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"channel_tone, {folder.name}, {netlist_kind(folder)}: in-band SQNR {sqnr:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)
    print(f"sqnr_db = {sqnr:.2f}")
    print(f"spectrum written to {picture}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tone_spectrum: {error}")
