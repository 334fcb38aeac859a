# ----------------------------------------------------------------------------
# channel.py  Trim the array, then run one whole-channel deck
# ----------------------------------------------------------------------------

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from padprobe import capacitance_trim as trim  # noqa: E402
from padprobe.measure import MeasureError  # noqa: E402
from benches.post.channel_tone import record_settings  # noqa: E402

WATER = {"cs_elem": "2p", "cm_elem": "731f", "lm_elem": "1.6m", "rm_elem": "9.44k"}
OFFSETS = ("ccoffset", "rcoffset")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(meg|[fpnumk])?\s*", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def code_offset(text):
    """A trim offset in codes; a sweep passes it as a number such as -1.0."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"trim offset {text!r} is not a number") from None
    if not value.is_integer():
        raise MeasureError(f"trim offset {text!r} is not a whole number of codes")
    return int(value)


def inline(path):
    """A deck with its project includes expanded, so it runs from any folder."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and not Path(include.group(1)).is_absolute():
            lines.append(inline(include.group(1)))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


def run_deck(folder, header, netlist, deck, settings):
    """A project deck with the sign-off header and netlist, and settings as its last parameters."""
    body = inline(deck)
    lines = [f".param {name} = {value}" for name, value in settings.items()]
    text = re.sub(r"^\.end\s*$", "\n".join(lines) + "\n.end", body, count=1, flags=re.M)
    if text == body:
        raise MeasureError(f"{deck} has no .end line")
    first, rest = text.split("\n", 1)
    return run_ngspice(folder, Path(deck).stem, f"{first}\n.include {header}\n.include {netlist}\n{rest}\n")


# ----------------------------------------------------------------------------
# Trim copy of the compensation array
# ----------------------------------------------------------------------------

CONTROL = """.control
set num_threads=1
set numdgt=12
{steps}
.endc
.end
"""

# The drive rests at vcomp's level between codes 3 and 4, because the Rc
# bypass switches' resistance depends on it.
TRIM_COPY = """* trim copy of the compensation array
.include {header}
.include {netlist}
vsup_cal  vdd_cal  0  {{vdd}}
vcal_in   cal_in   0  dc {{vdd / 3}} ac 1
vcal_vg   cal_vg   0  dc {{vdd / 2}} ac 0
{pins}
xcal cal_in cal_vg cal0 cal1 cal2 cal3 cal4 cal5 rcal0 rcal1 rcal2 rcal3 vdd_cal 0 compensation_array
""" + CONTROL


def admittances(folder, header, netlist, vdd, cases):
    """Forward and reverse admittance of the array for each named case of Cc and Rc codes.

    Forward is the current into vg per volt on the drive; reverse, the current
    out of vg per volt on vg. The other port is held at AC ground.
    """
    pins = "\n".join([f"vcal{k}  cal{k}  0  0" for k in range(6)] + [f"vrcal{k}  rcal{k}  0  0" for k in range(4)])
    steps = []
    for name, (cc, rc) in cases.items():
        for k in range(6):
            steps.append(f"alter vcal{k} dc = {vdd * (cc >> k & 1)}")
        for k in range(4):
            steps.append(f"alter vrcal{k} dc = {vdd * (rc >> k & 1)}")
        # the branch current of vcal_vg flows into the array's vg port
        steps += ["ac lin 1 5meg 5meg", f"let re_{name} = real(vcal_vg#branch)",
                  f"let im_{name} = imag(vcal_vg#branch)", f"print re_{name} im_{name}",
                  "alter @vcal_in[acmag] = 0", "alter @vcal_vg[acmag] = 1", "ac lin 1 5meg 5meg",
                  f"let back_re_{name} = -real(vcal_vg#branch)", f"let back_im_{name} = -imag(vcal_vg#branch)",
                  f"print back_re_{name} back_im_{name}", "alter @vcal_in[acmag] = 1", "alter @vcal_vg[acmag] = 0"]
    text = TRIM_COPY.format(header=header, netlist=netlist, pins=pins, steps="\n".join(steps))
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", run_ngspice(folder, f"trim_{len(cases)}", text), re.M))
    try:
        forward = {name: complex(float(printed[f"re_{name}"]), float(printed[f"im_{name}"])) for name in cases}
        reverse = {name: complex(float(printed[f"back_re_{name}"]), float(printed[f"back_im_{name}"]))
                   for name in cases}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the trim copy printed no admittance for {error}") from None
    return forward, reverse


def trim_codes(folder, header, netlist, vdd, cc, rcoffset, product):
    """The Rc code whose cancellation product at Cc code cc is nearest product, with Cc there."""
    if not 0 <= cc < 64:
        raise MeasureError(f"Cc code {cc} is outside 0 to 63")
    cases = {f"rc{code}": (cc, code) for code in range(16)}
    forward, reverse = admittances(folder, header, netlist, vdd, cases)
    products = [trim.cancellation_product(forward[f"rc{code}"], reverse[f"rc{code}"]) for code in range(16)]
    rc = trim.rc_code(products, product) + rcoffset
    if not 0 <= rc < 16:
        raise MeasureError(f"Rc code {rc} is outside 0 to 15")
    return rc, trim.series_capacitance(forward[f"rc{rc}"]), products[rc]


# ----------------------------------------------------------------------------
# Front-end copy: Cc residual and vmain's time constant
# ----------------------------------------------------------------------------

# The DAC rests at code 3 with OTA1 as vmain's load, and the virtual ground
# carries Cs, the array and the core's own wire loads, as in the loop. A small
# current into the buffer input moves vcomp, vmain follows through the
# divider, and vg follows vmain, so OTA1's input capacitance is bootstrapped
# as in the loop.
FRONT_COPY = """* front end around the virtual ground
.include {header}
.include {netlist}
.include {first_stage}
.include {core}
vsup_fe    vdd_fe    0  {{vdd}}
ven_fe     en_fe     0  {{vdd}}
vreset_fe  reset_fe  0  0
vhigh_fe   high_fe   0  {{vdd}}
ibias_fe   vdd_fe    ibias_fe   dc 5u
ibias1_fe  vdd_fe    ibias1_fe  dc 20u
xdac_fe    high_fe high_fe high_fe 0 0 0 0 0 0 0 high_fe high_fe high_fe high_fe
+          en_fe 0 ibias_fe vmain_fe vcomp_fe vdd_fe 0  string_dac
xfirst_fe  vmain_fe vg_fe vg_fe v1_fe ibias1_fe en_fe reset_fe vdd_fe 0  first_stage
xarray_fe  vcomp_fe vg_fe cfe0 cfe1 cfe2 cfe3 cfe4 cfe5 rfe0 rfe1 rfe2 rfe3 vdd_fe 0  compensation_array
cs_fe      vg_fe     0  {cs}
xwires_fe  vmain_fe vcomp_fe vg_fe high_fe high_fe high_fe 0 0 0 0 0 0 0 high_fe high_fe high_fe high_fe 0
+          core_wires
{pins}
iprobe_fe  0  xdac_fe.selc  dc 0 ac 1u
""" + CONTROL


def front_end(folder, header, netlist, vdd, cs, name, codes, steps, first_stage,
              core=ROOT / "cells/padprobe_channel.spice"):
    pins = [f"vcfe{k}  cfe{k}  0  {vdd * (codes[0] >> k & 1)}" for k in range(6)]
    pins += [f"vrfe{k}  rfe{k}  0  {vdd * (codes[1] >> k & 1)}" for k in range(4)]
    text = FRONT_COPY.format(header=header, netlist=netlist, first_stage=first_stage, core=core, cs=repr(cs),
                             pins="\n".join(pins), steps="\n".join(steps))
    return run_ngspice(folder, name, text)


def cc_residuals(folder, header, netlist, vdd, cs, first_stage=ROOT / "cells/first_stage.spice"):
    """|v1 - vg| over |vmain| at 5 MHz for every Cc code, Rc at code 7."""
    steps = []
    for cc in range(64):
        steps += [f"alter vcfe{k} dc = {vdd * (cc >> k & 1)}" for k in range(6)]
        steps += ["ac lin 1 5meg 5meg", f"let residual_{cc} = mag((v(v1_fe) - v(vg_fe)) / v(vmain_fe))",
                  f"print residual_{cc}"]
    printed = dict(re.findall(r"^(residual_\d+)\s*=\s*(\S+)\s*$",
                              front_end(folder, header, netlist, vdd, cs, "cc_residual", (0, 7), steps, first_stage),
                              re.M))
    try:
        return [float(printed[f"residual_{cc}"]) for cc in range(64)]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the front-end copy printed no residual for {error}") from None


def vmain_time_constant(folder, header, netlist, vdd, cs, cc, rc=7, first_stage=ROOT / "cells/first_stage.spice"):
    """vmain's time constant behind vcomp at 20 MHz, read on the front-end copy."""
    steps = ["ac lin 1 20meg 20meg", "let hmain = v(vmain_fe) / v(vcomp_fe)",
             "let tau_main = -imag(hmain) / (2 * pi * 20e6 * real(hmain))", "print tau_main"]
    printed = re.search(r"^tau_main\s*=\s*(\S+)\s*$",
                        front_end(folder, header, netlist, vdd, cs, "vmain_tau", (cc, rc), steps, first_stage), re.M)
    try:
        tau = float(printed.group(1))
    except (AttributeError, ValueError):
        raise MeasureError("the DAC copy printed no vmain time constant") from None
    if not 0 < tau < 1e-7:
        raise MeasureError(f"vmain's time constant {tau:g} s is not a single fast pole")
    return tau


def trim_array(folder, header, netlist, vdd, cs, ccoffset=0, rcoffset=0):
    """Cc under the least residual, then Rc for Rc Cc = 2 tau_main: (cc, rc, tau, c_trim, product)."""
    cc = trim.cc_code(cc_residuals(folder, header, netlist, vdd, cs)) + ccoffset
    tau = vmain_time_constant(folder, header, netlist, vdd, cs, cc)
    rc, c_trim, product = trim_codes(folder, header, netlist, vdd, cc, rcoffset, 2 * tau)
    return cc, rc, tau, c_trim, product


# ----------------------------------------------------------------------------
# Channel run
# ----------------------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: channel.py DECK")
    deck = Path(sys.argv[1])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    element = {name: os.environ.get(f"SIGNOFF_{name.upper()}", value) for name, value in WATER.items()}
    offsets = {name: code_offset(os.environ.get(f"SIGNOFF_{name.upper()}", "0")) for name in OFFSETS}
    record = record_settings()

    cs = spice_number(element["cs_elem"])
    cc, rc, tau, c_trim, product = trim_array(folder, header, netlist, vdd, cs, **offsets)
    print(f"tau_main_ns = {1e9 * tau:.4f}")
    print(f"cc_code = {cc}")
    print(f"rc_code = {rc}")
    print(f"cc_trim_pf = {1e12 * c_trim:.4f}")
    print(f"cs_over_cc = {cs / c_trim:.4f}")
    print(f"rc_product_ns = {1e9 * product:.4f}")

    # the trim, the element and the record go last, so they win over the deck's defaults
    settings = {"cc_code": cc, "rc_code": rc, **element}
    settings.update(zip(("ncycles", "tone_bin", "tone_dbfs"), record))
    run_deck(folder, header, netlist, deck, settings)

    sys.stdout.flush()
    importlib.import_module(f"benches.post.{deck.stem}").main()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"channel: {error}")
