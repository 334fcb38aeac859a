# ----------------------------------------------------------------------------
# test_capacitance_trim.py  Known answers for the channel benches' trim
# ----------------------------------------------------------------------------

import math
import shutil

import pytest

from benches import channel
from padprobe import capacitance_trim as trim
from padprobe.measure import MeasureError

UNITS = [60e-15 * 2 ** k for k in range(6)]
OHMS = [100.0 * 2 ** k for k in range(4)]


def series_admittance(resistance, capacitance):
    return 1 / (resistance + 1 / (2j * math.pi * trim.FREQUENCY * capacitance))


# ----------------------------------------------------------------------------
# Array figures
# ----------------------------------------------------------------------------

def test_capacitance_and_resistance_of_a_series_pair():
    admittance = series_admittance(800.0, 1.93e-12)
    assert trim.resistance(admittance) == pytest.approx(800.0, rel=1e-9)
    assert trim.capacitance(admittance) == pytest.approx(1.93e-12, rel=1e-3)


def test_inductive_or_garbled_admittance_fails():
    with pytest.raises(MeasureError):
        trim.resistance(complex(1e-5, -3e-5))
    with pytest.raises(MeasureError):
        trim.resistance(complex(float("nan"), 3e-5))
    with pytest.raises(MeasureError):
        trim.capacitance(complex(1e-5, float("inf")))


def test_series_capacitance_of_a_pair_and_a_garbled_one():
    assert trim.series_capacitance(series_admittance(1200.0, 1.75e-12)) == pytest.approx(1.75e-12, rel=1e-9)
    assert trim.series_capacitance(series_admittance(100.0, 3.0e-12)) == pytest.approx(3.0e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        trim.series_capacitance(complex(1e-5, -3e-5))


def v_shaped(least, slope=0.13):
    return [slope * abs(code - least) + 0.01 for code in range(64)]


def test_cc_code_two_under_the_least_residual():
    assert trim.cc_code(v_shaped(35)) == 33
    assert trim.cc_code(v_shaped(20)) == 18
    assert trim.cc_code(v_shaped(2)) == 0


def test_cc_code_with_unequal_sides_either_way():
    residuals = v_shaped(30)
    residuals[29], residuals[30], residuals[31] = 0.02, 0.05, 0.03
    assert trim.cc_code(residuals) == 27
    residuals[29], residuals[31] = 0.03, 0.02
    assert trim.cc_code(residuals) == 29


def test_cc_code_out_of_reach_fails():
    with pytest.raises(MeasureError, match="below the array's reach"):
        trim.cc_code(v_shaped(0))
    with pytest.raises(MeasureError, match="below the array's reach"):
        trim.cc_code(v_shaped(1))
    with pytest.raises(MeasureError, match="beyond the array's reach"):
        trim.cc_code(v_shaped(63))


def test_cc_code_of_garbled_residuals_fails():
    residuals = v_shaped(30)
    residuals[12] = float("nan")
    with pytest.raises(MeasureError):
        trim.cc_code(residuals)
    residuals[12] = -0.1
    with pytest.raises(MeasureError):
        trim.cc_code(residuals)


def shunted_pair(resistance, capacitance, inner):
    """Both readings of drive -R- n -Cc- vg with inner from n to ground."""
    s = 2j * math.pi * trim.FREQUENCY
    forward = s * capacitance / (1 + s * resistance * (capacitance + inner))
    reverse = s * capacitance * (1 + s * resistance * inner) / (1 + s * resistance * (capacitance + inner))
    return forward, reverse


def test_cancellation_product_of_a_bare_pair_is_rc():
    pair = series_admittance(800.0, 1.93e-12)
    assert trim.cancellation_product(pair, pair) == pytest.approx(800.0 * 1.93e-12, rel=5e-3)


def test_cancellation_product_counts_inner_capacitance():
    # to first order R (Cc + 2 Cp): 800 x 2.53 pF, where the forward reading alone gives R (Cc + Cp)
    forward, reverse = shunted_pair(800.0, 1.93e-12, 0.3e-12)
    assert trim.cancellation_product(forward, reverse) == pytest.approx(800.0 * 2.53e-12, rel=1e-2)
    assert trim.resistance(forward) * trim.capacitance(forward) == pytest.approx(800.0 * 2.23e-12, rel=1e-2)


def test_cancellation_product_with_readings_swapped_is_short():
    forward, reverse = shunted_pair(800.0, 1.93e-12, 0.3e-12)
    assert trim.cancellation_product(reverse, forward) < 0.8 * trim.cancellation_product(forward, reverse)


def test_cancellation_product_of_a_reverse_with_the_wrong_sign_fails():
    forward, reverse = shunted_pair(800.0, 1.93e-12, 0.3e-12)
    with pytest.raises(MeasureError):
        trim.cancellation_product(forward, -reverse)


def test_rc_code_nearest_product():
    products = [(300.0 + 100.0 * code) * 1.93e-12 for code in range(16)]
    # 1.5 ns over 1.93 pF asks 777 Ohm: code 5 (800 Ohm)
    assert trim.rc_code(products, 1.5e-9) == 5
    assert trim.rc_code(products[::-1], 1.5e-9) == 10


def test_rc_code_takes_a_code_that_is_not_monotonic():
    products = [(300.0 + 100.0 * code) * 1e-12 for code in range(16)]
    products[7], products[8] = 1.1e-9, 1.0e-9
    assert trim.rc_code(products, 1.02e-9) == 8


def test_wrong_counts_fail():
    with pytest.raises(MeasureError):
        trim.cc_code(v_shaped(30)[:63])
    with pytest.raises(MeasureError):
        trim.rc_code([1e-9] * 15, 1.5e-9)
    with pytest.raises(MeasureError):
        trim.rc_code([1e-9] * 15 + [float("nan")], 1.5e-9)


# ----------------------------------------------------------------------------
# Known-answer deck: the AC trim through ngspice on a stand-in array
# ----------------------------------------------------------------------------

# Rc is a fixed part plus binary segments, bypassed by level-1 switches of a
# few milliohms while their bit is low; Cc is a zero-code part plus binary
# bits. ngspice's sw element stays open in AC, so MOS switches are used.
STAND_IN = """
.subckt compensation_array drive vg c0 c1 c2 c3 c4 c5 r0 r1 r2 r3 vdd vss
rfixed drive n0 300
rseg0  n0 n1 100
rseg1  n1 n2 200
rseg2  n2 n3 400
rseg3  n3 n4 800
mby0   n0 r0 n1 vdd bypass w=100 l=1
mby1   n1 r1 n2 vdd bypass w=100 l=1
mby2   n2 r2 n3 vdd bypass w=100 l=1
mby3   n3 r3 n4 vdd bypass w=100 l=1
czero  n4 vg 10f
{bits}
.model bypass pmos level=1 vto=-0.5 kp=1
.model select nmos level=1 vto=0.5 kp=1
.ends compensation_array
"""


def stand_in(tmp_path, units):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bits = "\n".join(f"msel{k} n4 c{k} b{k} vss select w=100 l=1\ncbit{k} b{k} vg {count * 60e-15!r}"
                     for k, count in enumerate(units))
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* stand-in corner\n.param vdd=1.8\n")
    netlist.write_text(STAND_IN.replace("{bits}", bits))
    return header, netlist


def test_deck_trim_two_picofarads(tmp_path):
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    rc, c_trim, product = channel.trim_codes(tmp_path, header, netlist, 1.8, 32, 0, 1.5e-9)
    # 1.5 ns over 1.93 pF asks 777 Ohm: code 5 (800 Ohm)
    assert rc == 5
    assert c_trim == pytest.approx(1.93e-12, rel=1e-3)
    assert product == pytest.approx(800 * 1.93e-12, rel=5e-3)


def test_deck_trim_offset_and_heavy_msb(tmp_path):
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 35.2))
    rc, c_trim, _ = channel.trim_codes(tmp_path, header, netlist, 1.8, 29, 3, 1.5e-9)
    # code 29 holds 10 fF + 29 units, so 1.75 pF asks 857 Ohm, code 6, and the offset moves it to 9
    assert c_trim == pytest.approx(10e-15 + 29 * 60e-15, rel=1e-3)
    assert rc == 9


def test_deck_trim_offset_off_the_array_fails(tmp_path):
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    with pytest.raises(MeasureError, match="outside 0 to 15"):
        channel.trim_codes(tmp_path, header, netlist, 1.8, 32, 20, 1.5e-9)
    with pytest.raises(MeasureError, match="outside 0 to 63"):
        channel.trim_codes(tmp_path, header, netlist, 1.8, 64, 0, 1.5e-9)


# ----------------------------------------------------------------------------
# Known-answer deck: vmain's time constant on a stand-in DAC
# ----------------------------------------------------------------------------

# vcomp copies the buffer input, which the probe current drives through 1 kOhm.
# vmain sits behind an equal divider (1 kOhm Thevenin) and 0.5 kOhm on
# 2 pF, with 0.1 pF of first stage and the deck's 20 fF of wire:
# tau = 1.5 kOhm x 2.12 pF = 3.18 ns.
DAC_STAND_IN = """
.subckt string_dac t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 en reset ibias vmain vcomp vdd vss
rsel   selc   vss   1k
ebuf   vcomp  vss   selc vss 1
rtop   vcomp  vd    2k
rbot   vd     vss   2k
rf     vd     vmain 500
cf     vmain  vss   {cf}
.ends string_dac
"""

# OTA1 as a high-gain amplifier with Rf and Cf, so vg follows vmain
FIRST_STAGE_STAND_IN = """
.subckt first_stage vmain vg fb v1 ibias en reset vdd vss
cin    vmain  vss   100f
eota   v1     vss   vmain vg 1e4
rf     v1     vg    65k
cf     v1     vg    100f
.ends first_stage
"""


def dac_stand_in(tmp_path, filter_capacitance="2p"):
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    netlist.write_text(netlist.read_text() + DAC_STAND_IN.replace("{cf}", filter_capacitance))
    (tmp_path / "first_stage.spice").write_text(FIRST_STAGE_STAND_IN)
    return header, netlist


def test_vmain_time_constant_known_answer(tmp_path):
    header, netlist = dac_stand_in(tmp_path)
    tau = channel.vmain_time_constant(tmp_path, header, netlist, 1.8, 2e-12, 31, 7, tmp_path / "first_stage.spice")
    assert tau == pytest.approx(1.5e3 * 2.12e-12, rel=2e-3)


def test_vmain_time_constant_of_a_slow_tap_fails(tmp_path):
    header, netlist = dac_stand_in(tmp_path, filter_capacitance="2n")
    with pytest.raises(MeasureError, match="not a single fast pole"):
        channel.vmain_time_constant(tmp_path, header, netlist, 1.8, 2e-12, 31, 7, tmp_path / "first_stage.spice")


def test_vmain_time_constant_without_a_dac_fails(tmp_path):
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    with pytest.raises(MeasureError):
        channel.vmain_time_constant(tmp_path, header, netlist, 1.8, 2e-12, 31, 7, tmp_path / "first_stage.spice")


# Cs 2 pF and the copy's 40 fF of wire on vg ask 2.04 pF: code 34 holds
# 10 fF + 34 units (2.05 pF), the least residual, and the trim takes 32. vmain's
# 1.0 ns against Rc Cc of 2.04 ns at code 7 keeps the timing error small.
def test_cc_residuals_known_answer(tmp_path):
    header, netlist = dac_stand_in(tmp_path, filter_capacitance="0.55p")
    residuals = channel.cc_residuals(tmp_path, header, netlist, 1.8, 2e-12, tmp_path / "first_stage.spice")
    assert min(range(64), key=lambda code: residuals[code]) == 34
    assert trim.cc_code(residuals) == 32
    # 60 fF a code into Rf || Cf at 5 MHz (63.7 kOhm): 0.12 of vmain a code
    assert 0.09 < residuals[23] - residuals[24] < 0.15


def test_cc_residuals_follow_cs(tmp_path):
    header, netlist = dac_stand_in(tmp_path, filter_capacitance="0.55p")
    residuals = channel.cc_residuals(tmp_path, header, netlist, 1.8, 1.2e-12, tmp_path / "first_stage.spice")
    # 1.24 pF: code 20 holds 1.21 pF, code 21 1.27 pF
    assert min(range(64), key=lambda code: residuals[code]) == 20


def test_cc_residuals_without_a_first_stage_fail(tmp_path):
    header, netlist = dac_stand_in(tmp_path)
    with pytest.raises(MeasureError):
        channel.cc_residuals(tmp_path, header, netlist, 1.8, 2e-12, tmp_path / "missing.spice")


def test_code_offsets_as_a_sweep_passes_them():
    assert channel.code_offset("-1.0") == -1
    assert channel.code_offset("2") == 2
    assert channel.code_offset("0") == 0
    with pytest.raises(MeasureError):
        channel.code_offset("0.5")
    with pytest.raises(MeasureError):
        channel.code_offset("one")


def test_spice_numbers():
    assert channel.spice_number("1.525p") == pytest.approx(1.525e-12)
    assert channel.spice_number("9.44k") == pytest.approx(9440)
    assert channel.spice_number("1.56m") == pytest.approx(1.56e-3)
    with pytest.raises(MeasureError):
        channel.spice_number("two pF")


# ----------------------------------------------------------------------------
# Branch resistance over the drive levels
# ----------------------------------------------------------------------------

def test_resistance_spread_known_answer():
    assert trim.resistance_spread([900.0, 950.0, 990.0]) == pytest.approx(10.0, rel=1e-9)
    assert trim.resistance_spread([500.0, 500.0]) == 0.0


def test_resistance_spread_with_the_extremes_either_way():
    assert trim.resistance_spread([1667.0, 1200.0, 924.0]) == pytest.approx(80.41, abs=0.01)
    assert trim.resistance_spread([924.0, 1200.0, 1667.0]) == pytest.approx(80.41, abs=0.01)


def test_resistance_spread_of_garbled_readings_fails():
    with pytest.raises(MeasureError):
        trim.resistance_spread([800.0])
    with pytest.raises(MeasureError):
        trim.resistance_spread([800.0, float("nan")])
    with pytest.raises(MeasureError):
        trim.resistance_spread([800.0, -5.0])


def level_stand_in(tmp_path):
    # depletion bypasses, so they also conduct at vcomp's low levels
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    netlist.write_text(netlist.read_text().replace("bypass pmos level=1 vto=-0.5", "bypass pmos level=1 vto=0.5"))
    return header, netlist


def test_level_resistances_of_a_fixed_branch(tmp_path):
    from benches import branch_resistance as bench
    header, netlist = level_stand_in(tmp_path)
    # code 5 leaves 300 + 100 + 400 Ohm in the branch at every level
    resistances = bench.level_resistances(tmp_path, header, netlist, 1.8, "levels", (32, 5))
    assert len(resistances) == 8
    assert resistances == pytest.approx([800.0] * 8, rel=2e-3)
    assert trim.resistance_spread(resistances) < 0.2


def test_level_resistances_follow_a_weak_bypass(tmp_path):
    from benches import branch_resistance as bench
    header, netlist = level_stand_in(tmp_path)
    # an nfet bypass of bit 3 with its gate at vdd conducts worse as the drive level rises
    netlist.write_text(netlist.read_text().replace("mby3   n3 r3 n4 vdd bypass w=100 l=1",
                                                   "mby3   n3 vdd n4 vss select w=0.004 l=1"))
    resistances = bench.level_resistances(tmp_path, header, netlist, 1.8, "levels", (32, 15))
    assert resistances[0] < resistances[3] < resistances[7]
    assert trim.resistance_spread(resistances) > 5


def test_level_resistances_without_an_array_fail(tmp_path):
    from benches import branch_resistance as bench
    header, netlist = stand_in(tmp_path, (1, 2, 4, 8, 16, 32))
    netlist.write_text("* no array\n")
    with pytest.raises(MeasureError):
        bench.level_resistances(tmp_path, header, netlist, 1.8, "levels", (32, 5))
