# ----------------------------------------------------------------------------
# test_cancellation.py  Known answers for the cancellation bench's ratio
# ----------------------------------------------------------------------------

import pytest

from benches import cancellation
from padprobe.measure import MeasureError


def test_matched_time_constants_read_zero():
    assert cancellation.ratio_error_pct(1.6e-9, 0.8e-9) == pytest.approx(0.0, abs=1e-9)


def test_sign_follows_the_longer_time_constant():
    # Rc Cc twice 2 tau_main reads +100 %, half of it -50 %
    assert cancellation.ratio_error_pct(3.2e-9, 0.8e-9) == pytest.approx(100.0)
    assert cancellation.ratio_error_pct(0.8e-9, 0.8e-9) == pytest.approx(-50.0)
    assert cancellation.ratio_error_pct(1.6e-9, 1.6e-9) == pytest.approx(-50.0)


def test_a_zero_negative_or_missing_value_fails():
    for product, tau in ((0, 0.8e-9), (1.6e-9, -0.8e-9), (float("nan"), 0.8e-9), (1.6e-9, float("nan"))):
        with pytest.raises(MeasureError):
            cancellation.ratio_error_pct(product, tau)


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(KeyError):
        cancellation.main()
