# ----------------------------------------------------------------------------
# test_loop.py  Known answers for the loop calculation
# ----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from padprobe import loop


def test_vmain_steps_half_of_vcomp():
    # DC solution for a held DAC level d: vcomp near 2 d behind the buffer's
    # output resistance, vmain exactly half of vcomp
    c, g, b = loop.matrices(loop.Loop())
    state = np.linalg.solve(g, b @ np.array([0.05, 0.0]))
    vcomp = state[loop.STATES.index("vcomp")]
    assert vcomp == pytest.approx(0.1, rel=0.02)
    assert state[loop.STATES.index("vmain")] == pytest.approx(vcomp / 2, rel=1e-6)


def test_virtual_ground_follows_vmain_at_dc():
    c, g, b = loop.matrices(loop.Loop())
    state = np.linalg.solve(g, b @ np.array([0.05, 0.0]))
    assert state[loop.STATES.index("vg")] == pytest.approx(0.05, rel=0.05)


def test_series_resistance_default_meets_the_rule():
    design = loop.Loop(tau_main=1e-9, cc=2e-12, r_buffer=100)
    assert design.series_resistance * design.cc == pytest.approx(2e-9)


def test_short_product_with_slow_vmain_is_unstable():
    # Rc Cc 20 % short of twice a 2.45 ns vmain: the loop calculation's known failure
    base = loop.Loop(delay=1.5e-9, r_buffer=100, r_divider=4e3)
    slow = replace(base, tau_main=2.45e-9, rc=0.8 * 2 * 2.45e-9 / base.cc)
    fast = replace(base, tau_main=0.5e-9, rc=0.8 * 2 * 0.5e-9 / base.cc)
    assert loop.pole_radius(slow) > 1.0
    assert loop.pole_radius(fast) < 0.95


def test_tone_run_converts():
    sqnr, record = loop.tone_sqnr(loop.Loop(tau_main=2.45e-9), cycles=256, tone_bin=11, settle=100)
    assert sqnr > 30
    assert record.codes.min() >= 0 and record.codes.max() <= 7
    assert record.codes.size == 256


def test_delay_beyond_a_period_is_refused():
    with pytest.raises(ValueError):
        loop.simulate(loop.Loop(delay=9e-9), 0.1, 5e6, 16)
