# ----------------------------------------------------------------------------
# frontend_noise.py  Front-end noise referred to the echo, by source
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from padprobe import measure  # noqa: E402

F_LOW = 3e6
F_HIGH = 7e6

# vmain's own source inside string_dac: divider units, filter resistor and
# the divider's enable switches
VMAIN_TAP = re.compile(r"^xdac\.(xrd|xrf|xmdiv)")
VCOMP_PATH = re.compile(r"^(xdac|xarray)\.")
VCOMP_NODE = re.compile(r"^xdac\.")
FIRST_STAGE = re.compile(r"^xfirst\.")

# vcomp's node noise by source: the string and its enable switch, the tap
# switches, and the buffer with its bias
VCOMP_GROUPS = {
    "string": re.compile(r"^xdac\.(xrs|xmstr)"),
    "switches": re.compile(r"^xdac\.xmt\d"),
    "buffer": re.compile(r"^xdac\.(?!xrs|xmstr|xmt\d)"),
}

MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$")
RES_TOTAL = re.compile(r"^onoise_r\.(.+)$")
TOP_TOTAL = re.compile(r"^onoise_([a-z][a-z0-9_]*)$")


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ngspice ASCII raw file") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise measure.MeasureError(f"{path} holds a complex plot")
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count or len(set(names)) != count:
        raise measure.MeasureError(f"{path}: the variable list is garbled")

    numbers = []
    for number, line in enumerate(lines[values_at:], values_at + 1):
        words = line.split()
        if not words:
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number} is not numeric: {line[:60]!r}") from None
        numbers.append(value)
    if len(numbers) != count * points:
        raise measure.MeasureError(f"{path} holds {len(numbers)} values, {count * points} expected")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def contributions(vectors):
    """Output noise density of every device, by its instance path."""
    devices = {}
    for name, values in vectors.items():
        if name.endswith(("_thermal", "_1overf")):
            continue
        for pattern in (MOS_TOTAL, RES_TOTAL, TOP_TOTAL):
            match = pattern.match(name)
            if match and match.group(1) != "spectrum":
                devices[match.group(1)] = values
                break
    if not devices:
        raise measure.MeasureError("the record holds no device contributions")
    return devices


def group_power(devices, pattern, exclude=None):
    """Summed noise power of the devices whose path matches pattern."""
    chosen = [values for path, values in devices.items()
              if pattern.match(path) and not (exclude and exclude.match(path))]
    if not chosen:
        raise measure.MeasureError(f"no device matches {pattern.pattern}")
    return sum(values ** 2 for values in chosen)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def echo_figures(vectors):
    """Echo-referred noise in all, and the shares of the first stage and both taps."""
    freq = vectors["frequency"]
    total_in = vectors["inoise_spectrum"]
    total_out = vectors["onoise_spectrum"]
    if np.any(total_in <= 0) or np.any(total_out <= 0):
        raise measure.MeasureError("a total noise density is not positive")
    gain2 = (total_out / total_in) ** 2
    devices = contributions(vectors)
    summed = sum(values ** 2 for values in devices.values())
    if np.max(np.abs(summed / total_out ** 2 - 1)) > 0.02:
        raise measure.MeasureError("the device contributions do not add up to the total")

    def share(power):
        return measure.band_average_density(freq, np.sqrt(power / gain2), F_LOW, F_HIGH)

    vmain_tap = group_power(devices, VMAIN_TAP)
    if np.all(vmain_tap == 0):
        raise measure.MeasureError("vmain's resistors make no noise")
    return {
        "noise_echo_nv": measure.band_average_density(freq, total_in, F_LOW, F_HIGH),
        "noise_first_stage_nv": share(group_power(devices, FIRST_STAGE)),
        "noise_vmain_tap_nv": share(vmain_tap),
        "noise_vcomp_path_nv": share(group_power(devices, VCOMP_PATH, exclude=VMAIN_TAP)),
    }


def node_density(vectors, pattern, exclude=None):
    """Band-averaged noise density at the analysed node from the matching devices."""
    devices = contributions(vectors)
    power = group_power(devices, pattern, exclude)
    return measure.band_average_density(vectors["frequency"], np.sqrt(power), F_LOW, F_HIGH)


def vcomp_groups(vectors):
    """Band-averaged density at vcomp from each source group, vmain's tap left out."""
    return {name: node_density(vectors, pattern, exclude=VMAIN_TAP)
            for name, pattern in VCOMP_GROUPS.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = echo_figures(read_raw(folder / "frontend_noise.raw"))
        figures["noise_vmain_source_nv"] = node_density(read_raw(folder / "frontend_vmain.raw"), VMAIN_TAP)
        vcomp = read_raw(folder / "frontend_vcomp.raw")
        figures["noise_vcomp_node_nv"] = node_density(vcomp, VCOMP_NODE, exclude=VMAIN_TAP)
        for name, value in vcomp_groups(vcomp).items():
            figures[f"noise_vcomp_{name}_nv"] = value
    except measure.MeasureError as error:
        print(f"frontend_noise: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
