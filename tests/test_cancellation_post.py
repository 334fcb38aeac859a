# ----------------------------------------------------------------------------
# test_cancellation_post.py  Known answers for the cancellation script
# ----------------------------------------------------------------------------

import pytest

from benches.post import cancellation
from padprobe.measure import MeasureError


def test_figures_of_a_matched_pair_are_zero():
    values = cancellation.figures(0.8e-9, 800, 2e-12)
    assert values["ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["rc_cc_ns"] == pytest.approx(1.6)
    assert values["tau_main_ns"] == pytest.approx(0.8)
    assert values["cc_pf"] == pytest.approx(2.0)


def test_figures_sign_follows_the_longer_time_constant():
    # Rc Cc twice 2 tau_main reads +100 %, half of it -50 %
    assert cancellation.figures(0.8e-9, 1600, 2e-12)["ratio_err_pct"] == pytest.approx(100.0)
    assert cancellation.figures(0.8e-9, 400, 2e-12)["ratio_err_pct"] == pytest.approx(-50.0)
    assert cancellation.figures(1.6e-9, 800, 2e-12)["ratio_err_pct"] == pytest.approx(-50.0)


def test_figures_refuse_a_negative_or_zero_input():
    with pytest.raises(MeasureError):
        cancellation.figures(0, 800, 2e-12)
    with pytest.raises(MeasureError):
        cancellation.figures(0.8e-9, 800, -2e-12)


def test_post_reads_a_known_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cancellation.txt").write_text("1 8.4e-10 1 800 1 2.1e-12\n")
    assert cancellation.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ratio_err_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["rc_cc_ns"]) == pytest.approx(1.68)


def test_post_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cancellation.main() == 1
    assert "missing" in capsys.readouterr().err


def test_post_fails_on_a_garbled_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cancellation.txt").write_text("1 8e-10 1 abc 1 2e-12\n")
    assert cancellation.main() == 1
    assert "not numeric" in capsys.readouterr().err


def test_post_fails_on_two_rows(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cancellation.txt").write_text("1 8e-10 1 800 1 2e-12\n2 8e-10 2 800 2 2e-12\n")
    assert cancellation.main() == 1
    assert "one small-signal row" in capsys.readouterr().err
