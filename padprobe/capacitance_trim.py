# ----------------------------------------------------------------------------
# capacitance_trim.py  Cc and Rc codes of the channel benches
# ----------------------------------------------------------------------------

import math

from padprobe.measure import MeasureError

FREQUENCY = 5e6
CC_BITS = 6
RC_BITS = 4


# ----------------------------------------------------------------------------
# Array figures from the trim copy's admittance (drive to vg)
# ----------------------------------------------------------------------------

def _admittance(value):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"admittance {value} is not finite")
    return value


def capacitance(admittance):
    """Series capacitance, from the admittance's imaginary part at the trim frequency.

    The sign is dropped, because at code 0 the schematic array holds almost
    nothing between its ports and the sign of a few femtofarads is noise.
    """
    return abs(_admittance(admittance).imag) / (2 * math.pi * FREQUENCY)


def resistance(admittance):
    """Series resistance, the real part of the impedance of a capacitive branch."""
    admittance = _admittance(admittance)
    if admittance.imag <= 0:
        raise MeasureError(f"admittance {admittance} is not that of a capacitor in series with a resistor")
    return (1 / admittance).real


def series_capacitance(admittance):
    """Capacitance of a capacitor in series with a resistor, from the impedance's imaginary part."""
    admittance = _admittance(admittance)
    if admittance.imag <= 0:
        raise MeasureError(f"admittance {admittance} is not that of a capacitor in series with a resistor")
    return -1 / (2 * math.pi * FREQUENCY * (1 / admittance).imag)


def cancellation_product(forward, reverse):
    """The Rc Cc product that the cancellation sees, from both readings of the array.

    forward is the current into vg per volt on the drive, reverse the current
    out of vg per volt on vg, each with the other port at AC ground. vmain
    moves vcomp's half behind one pole tau_main, so Cs is cancelled when
    2 (1 + s tau_main) Y21 - Y22 = s Cs. To first order in s this asks
    2 tau_main = (2 R21 C21^2 - R22 C22^2) / C21, which reduces to Rc Cc for
    a bare series pair and counts the capacitance on the array's inner nodes.
    """
    r_forward, c_forward = resistance(forward), capacitance(forward)
    r_reverse, c_reverse = resistance(reverse), capacitance(reverse)
    if c_forward <= 0:
        raise MeasureError("the array passes no capacitance from drive to vg")
    return (2 * r_forward * c_forward ** 2 - r_reverse * c_reverse ** 2) / c_forward


def resistance_spread(resistances):
    """(max - min) / min over the branch's resistance at every drive level, in percent."""
    if len(resistances) < 2:
        raise MeasureError("the spread needs the resistance at two levels at least")
    if any(not math.isfinite(value) or value <= 0 for value in resistances):
        raise MeasureError("a branch resistance is not a finite positive value")
    return 100 * (max(resistances) - min(resistances)) / min(resistances)


# ----------------------------------------------------------------------------
# Trim rules
# ----------------------------------------------------------------------------

UNDER = 2


def cc_code(residuals):
    """UNDER codes under the code whose front-end residual is least, so the trim lands under-compensated.

    residuals holds, for every Cc code, the magnitude of the first stage's
    response to a vmain step (v1 - vg over vmain), which is least where Cc
    takes the whole capacitance on the virtual ground: Cs, OTA1's input and
    the wiring. Part of the array's own capacitance on vg's side sits behind
    the vg-side Rc segments and counts less in a DAC step than at 5 MHz,
    hence two codes (design notes, section 8.6).
    """
    if len(residuals) != 2 ** CC_BITS:
        raise MeasureError(f"{len(residuals)} Cc readings, {2 ** CC_BITS} expected")
    if any(not math.isfinite(value) or value < 0 for value in residuals):
        raise MeasureError("a front-end residual is not a finite magnitude")
    least = min(range(2 ** CC_BITS), key=lambda code: residuals[code])
    if least < UNDER:
        raise MeasureError(f"the virtual ground's capacitance is below the array's reach: the least residual is at code {least}")
    if least == 2 ** CC_BITS - 1:
        raise MeasureError("the virtual ground's capacitance is beyond the array's reach: the least residual is at the top code")
    return least - UNDER


def rc_code(products, product):
    """The Rc code whose cancellation product is nearest product, one reading a code."""
    if len(products) != 2 ** RC_BITS:
        raise MeasureError(f"{len(products)} Rc readings, {2 ** RC_BITS} expected")
    if product <= 0 or any(not math.isfinite(value) for value in products):
        raise MeasureError("the Rc Cc products must be finite and the target positive")
    return min(range(2 ** RC_BITS), key=lambda code: abs(products[code] - product))
