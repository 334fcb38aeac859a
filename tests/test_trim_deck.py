# ----------------------------------------------------------------------------
# test_trim_deck.py  Known answers for the channel benches' trim
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from padprobe import measure
from padprobe.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Stand-in array: Rc is a fixed part plus binary 100 Ohm segments, bypassed
# by level-1 switches of a few milliohms while their bit is low, and Cc is a
# zero-code part plus binary bits. Unit values come from the test, so every
# code is known. ngspice's sw element stays open in AC, so MOS switches are used.
ARRAY = """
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
czero  n4 vg {czero}
{bits}
.model bypass pmos level=1 vto=-0.5 kp=1
.model select nmos level=1 vto=0.5 kp=1
.ends compensation_array
"""

DECK = """* trim known answer
.param vdd = 1.8
.csparam vddc = {{vdd}}
.csparam csc = {cs}
.csparam rcproductc = {product}
{array}
vsup   vdd     0  {{vdd}}
vcal_in cal_in 0  dc 0.9 ac 1
vcal_vg cal_vg 0  dc 0.9
vcal0 cal0 0 0
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vcal4 cal4 0 0
vcal5 cal5 0 0
vrc0 rcode0 0 0
vrc1 rcode1 0 0
vrc2 rcode2 0 0
vrc3 rcode3 0 0
vcc0 ccode0 0 0
vcc1 ccode1 0 0
vcc2 ccode2 0 0
vcc3 ccode3 0 0
vcc4 ccode4 0 0
vcc5 ccode5 0 0
xcal cal_in cal_vg cal0 cal1 cal2 cal3 cal4 cal5 rcode0 rcode1 rcode2 rcode3 vdd 0 compensation_array
.control
.include {control}
print @vcc0[dc] @vcc1[dc] @vcc2[dc] @vcc3[dc] @vcc4[dc] @vcc5[dc] @vrc0[dc] @vrc1[dc] @vrc2[dc] @vrc3[dc]
.endc
.end
"""


def run_trim(tmp_path, cs, product, units=(1, 2, 4, 8, 16, 32), unit=60e-15, czero=10e-15):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    bits = "\n".join(f"msel{k} n4 c{k} b{k} vss select w=100 l=1\ncbit{k} b{k} vg {count * unit!r}"
                     for k, count in enumerate(units))
    array = ARRAY.replace("{czero}", repr(czero)).replace("{bits}", bits)
    deck = DECK.format(cs=repr(cs), product=repr(product), array=array,
                       control=ROOT / "benches" / "lib" / "trim.ctl")
    (tmp_path / "trim.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.trim_record(tmp_path / "trim.txt"), result.stdout


# ----------------------------------------------------------------------------
# Known codes
# ----------------------------------------------------------------------------

def test_two_picofarads(tmp_path):
    # nearest code 33 (1.99 pF), one below is 32; 1.5 ns over 1.93 pF asks 777 Ohm, code 5
    record, log = run_trim(tmp_path, 2.0e-12, 1.5e-9)
    assert record["cc_code"] == 32
    assert record["rc_code"] == 5
    assert record["c_trim"] == pytest.approx(1.93e-12, rel=1e-3)
    assert record["rc_product"] == pytest.approx(800 * 1.93e-12, rel=2e-3)


def test_low_end_moves_rc_up(tmp_path):
    # 1.2 pF: nearest code 20, trimmed 19 (1.15 pF); 1.5 ns asks 1304 Ohm, code 10
    record, _ = run_trim(tmp_path, 1.2e-12, 1.5e-9)
    assert record["cc_code"] == 19
    assert record["rc_code"] == 10


def test_measured_bits_not_nominal(tmp_path):
    # a 10 % heavy MSB moves the nearest code for 2.1 pF from 35 to 32
    record, _ = run_trim(tmp_path, 2.1e-12, 1.5e-9, units=(1, 2, 4, 8, 16, 35.2))
    assert record["cc_code"] == 31
    nominal, _ = run_trim(tmp_path, 2.1e-12, 1.5e-9)
    assert nominal["cc_code"] == 34


def test_channel_pins_follow_codes(tmp_path):
    # code 32 is bit 5 alone, Rc code 5 is bits 0 and 2
    _, log = run_trim(tmp_path, 2.0e-12, 1.5e-9)
    levels = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("@v") and words[0].endswith("[dc]"):
            levels[words[0][1:-4]] = float(words[1])
    assert [levels[f"vcc{k}"] for k in range(6)] == [0, 0, 0, 0, 0, 1.8]
    assert [levels[f"vrc{k}"] for k in range(4)] == [1.8, 0, 1.8, 0]


# ----------------------------------------------------------------------------
# Trims that must fail
# ----------------------------------------------------------------------------

def test_cs_below_reach_fails(tmp_path):
    # nearest code is 0, so one below it is no code
    with pytest.raises(MeasureError, match="outside 0 to 63"):
        run_trim(tmp_path, 5e-15, 1.5e-9)


def test_short_record_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text(" 0 32\n 1 5\n 2 2e-12\n")
    with pytest.raises(MeasureError, match="6 expected"):
        measure.trim_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text(" 0 32\n 1 5\n 2 2e-12\n 3 1e-14\n 4 nan?\n 5 1.5e-9\n")
    with pytest.raises(MeasureError):
        measure.trim_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.trim_record(tmp_path / "trim.txt")
