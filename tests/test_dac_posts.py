# ----------------------------------------------------------------------------
# test_dac_posts.py  Known answers for the DAC and front-end noise scripts
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.post import dac_levels, dac_settle, frontend_noise
from padprobe.measure import MeasureError

VDD = 1.8
TIME = np.arange(0, 480e-9, 10e-12)


def steps_wave(steps, taus, levels):
    """Levels that move by single-pole steps; steps[k] starts a move to levels[k + 1]."""
    wave = np.full(TIME.size, levels[0], dtype=float)
    for start, tau, before, after in zip(steps, taus, levels[:-1], levels[1:]):
        later = TIME >= start
        wave[later] = before + (after - before) * (1 - np.exp(-(TIME[later] - start) / tau))
    return wave


def write_table(path, scale, *vectors):
    rows = [" ".join(f"{s:.12e} {v:.12e}" for v in row) for s, row in zip(scale, zip(*vectors))]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Settling, time constant and history
# ----------------------------------------------------------------------------

def test_worst_settling_picks_the_slower_step_in_both_orders():
    starts = [60e-9, 120e-9]
    for taus in ([1e-9, 2e-9], [2e-9, 1e-9]):
        wave = steps_wave(starts, taus, [0.5, 0.6, 0.5])
        assert dac_settle.worst_settling(TIME, wave, starts) == pytest.approx(2e-9 * math.log(100), rel=0.01)
        assert dac_settle.worst_time_constant(TIME, wave, starts) == pytest.approx(2e-9, rel=0.01)


def test_worst_settling_fails_on_a_step_that_never_settles():
    starts = [60e-9, 120e-9]
    wave = steps_wave(starts, [1e-9, 40e-9], [0.5, 0.6, 0.5])
    with pytest.raises(MeasureError):
        dac_settle.worst_settling(TIME, wave, starts)


def test_history_known_difference_in_both_orders():
    wave = np.zeros(TIME.size)
    for first, second in ([2e-3, 0.5e-3], [0.5e-3, 2e-3]):
        wave[:] = 0
        wave[(TIME > 100e-9) & (TIME < 200e-9)] = first
        wave[(TIME > 300e-9) & (TIME < 400e-9)] = second
        pairs = [(100e-9, 300e-9), (150e-9, 350e-9)]
        assert dac_settle.history(TIME, wave, pairs, delay=10e-9) == pytest.approx(1.5e-3)


def test_history_outside_the_record_fails():
    with pytest.raises(MeasureError, match="not inside"):
        dac_settle.history(TIME, np.zeros(TIME.size), [(100e-9, 475e-9)], delay=10e-9)



# ----------------------------------------------------------------------------
# Uncancelled charge
# ----------------------------------------------------------------------------

def charge_case(step, delivered, tau, start=60e-9, dip=0.0):
    """vmain steps by step at start; the first stage delivers delivered farads of Cs."""
    vmain = steps_wave([start], [0.3e-9], [0.9, 0.9 + step])
    current = np.zeros(TIME.size)
    later = TIME >= start
    age = TIME[later] - start
    # a decaying current whose charge over the period is delivered * step,
    # less an early opposite pulse of dip * step
    scale = delivered * step / (tau * (1 - math.exp(-dac_settle.PERIOD / tau)))
    current[later] = scale * np.exp(-age / tau)
    early = later.copy()
    early[later] = age < 1e-9
    current[early] -= dip * step / 1e-9
    return vmain, -current


def test_uncancelled_charge_known_answer_and_sign():
    for step in (50e-3, -50e-3):
        vmain, feed = charge_case(step, 80e-15, 2e-9)
        peak, final = dac_settle.uncancelled_charge(TIME, vmain, feed, 60e-9)
        assert final == pytest.approx(80e-15, rel=0.01)
        assert peak == pytest.approx(80e-15, rel=0.01)


def test_uncancelled_charge_peak_of_an_opposite_pulse():
    vmain, feed = charge_case(50e-3, 20e-15, 2e-9, dip=60e-15)
    peak, final = dac_settle.uncancelled_charge(TIME, vmain, feed, 60e-9)
    assert final == pytest.approx(20e-15, rel=0.02)
    assert peak < -40e-15


def test_worst_charge_picks_the_larger_in_both_orders():
    vmain_a, feed_a = charge_case(50e-3, 30e-15, 2e-9, start=60e-9)
    vmain_b, feed_b = charge_case(-50e-3, 90e-15, 2e-9, start=120e-9)
    later = TIME >= 120e-9
    vmain = np.where(later, vmain_b - 0.9 + vmain_a[-1], vmain_a)
    for starts in ([60e-9, 120e-9], [120e-9, 60e-9]):
        peak, final = dac_settle.worst_charge(TIME, vmain, feed_a + feed_b, starts)
        assert final == pytest.approx(90e-15, rel=0.02)


def test_uncancelled_charge_without_a_step_fails():
    with pytest.raises(MeasureError, match="does not step"):
        dac_settle.uncancelled_charge(TIME, np.full(TIME.size, 0.9), np.zeros(TIME.size), 60e-9)
    with pytest.raises(MeasureError, match="not inside"):
        dac_settle.uncancelled_charge(TIME, np.full(TIME.size, 0.9), np.zeros(TIME.size), 470e-9)


def test_cancellation_ratio_known_answer():
    assert dac_settle.cancellation_ratio(800, 2e-12, 0.8e-9) == pytest.approx(1.0)
    assert dac_settle.cancellation_ratio(400, 2e-12, 0.8e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        dac_settle.cancellation_ratio(800, 2e-12, 0)
    with pytest.raises(MeasureError):
        dac_settle.cancellation_ratio(-800, 2e-12, 0.8e-9)


def test_dac_settle_post_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_settle.main() == 1
    assert "missing" in capsys.readouterr().err


def test_dac_settle_post_fails_on_a_garbled_small_signal_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    levels = [0.4 + 0.05 * k for k in range(3)]
    wave = steps_wave([60e-9, 120e-9, 180e-9, 240e-9, 300e-9, 360e-9, 420e-9], [1e-9] * 7,
                      [0.5, 0.55, 0.5, 0.65, 0.5, 0.35, 0.7, 0.35])
    write_table(tmp_path / "dac_settle.txt", TIME, wave, 2 * wave, np.full(TIME.size, 1e-4))
    trim = TIME < 300e-9
    write_table(tmp_path / "dac_trim.txt", TIME[trim], wave[trim], 2 * wave[trim], np.zeros(trim.sum()))
    (tmp_path / "dac_small.txt").write_text("0 0.8e-9 0 abc 0 2e-12 0 50\n")
    write_table(tmp_path / "dac_static.txt", range(3), levels, levels, levels, levels)
    assert dac_settle.main() == 1
    assert "not numeric" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Static levels
# ----------------------------------------------------------------------------

def ideal_levels(vdd=VDD):
    codes = np.arange(8)
    main = vdd * (0.5 + (codes - 3.5) / 36)
    comp = vdd * (5 + 2 * codes) / 36
    return codes.astype(float), main, comp


def test_level_figures_of_ideal_levels_are_zero():
    codes, main, comp = ideal_levels()
    figures = dac_levels.level_figures(codes, main, comp, VDD)
    assert all(value == pytest.approx(0, abs=1e-9) for value in figures.values())


def test_level_figures_find_one_long_step_at_either_end():
    for index in (0, 6):
        codes, main, comp = ideal_levels()
        main[index + 1:] += 0.02 * VDD / 36
        comp[index + 1:] += 0.04 * VDD / 36
        figures = dac_levels.level_figures(codes, main, comp, VDD)
        assert figures["step_main_err_pct"] == pytest.approx(2.0, rel=1e-6)
        assert figures["step_string_err_pct"] == pytest.approx(2.0, rel=1e-6)
        assert figures["ratio_err_pct"] == pytest.approx(0, abs=1e-9)


def test_level_figures_ratio_error_in_both_orders():
    for index in (0, 6):
        codes, main, comp = ideal_levels()
        comp[index + 1:] += 0.03 * VDD / 18
        figures = dac_levels.level_figures(codes, main, comp, VDD)
        assert figures["ratio_err_pct"] == pytest.approx(3.0, rel=1e-6)
        assert figures["step_main_err_pct"] == pytest.approx(0, abs=1e-9)


def test_level_figures_refuse_wrong_codes_and_supply():
    codes, main, comp = ideal_levels()
    with pytest.raises(MeasureError):
        dac_levels.level_figures(codes[:7], main[:7], comp[:7], VDD)
    with pytest.raises(MeasureError):
        dac_levels.level_figures(codes[::-1], main, comp, VDD)
    with pytest.raises(MeasureError):
        dac_levels.level_figures(codes, main, comp, 0.0)


def test_dac_levels_post_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac_levels.main() == 1


# ----------------------------------------------------------------------------
# Front-end noise
# ----------------------------------------------------------------------------

FREQ = np.linspace(3e6, 7e6, 41)


def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: front end", "Date: now", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {FREQ.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQ.size):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_record(first=20e-9, vmain=10e-9, vcomp=5e-9, gain=4.0, extra=0.0):
    """Output densities that refer to the given echo-referred shares through gain."""
    devices = {
        "onoise.m.xfirst.xota.xminp.msky130_fd_pr__nfet_01v8_lvt": first * gain,
        "onoise.m.xfirst.xota.xminp.msky130_fd_pr__nfet_01v8_lvt.id": first * gain,
        "onoise_r.xdac.xrd1a.x0.rbody": vmain * gain * math.sqrt(0.5),
        "onoise_r.xdac.xrd1a.x0.rbody_thermal": vmain * gain,
        "onoise_r.xdac.xrf.x0.rbody": vmain * gain * math.sqrt(0.5),
        "onoise.m.xdac.xmina.msky130_fd_pr__pfet_01v8_lvt": vcomp * gain * math.sqrt(0.5),
        "onoise_r.xarray.xrc0_0.x0.rbody": vcomp * gain * math.sqrt(0.5),
        "onoise_rservo": 1e-12,
    }
    total = math.sqrt(sum(value ** 2 for name, value in devices.items()
                          if not name.endswith((".id", "_thermal"))))
    vectors = {"frequency": FREQ, "inoise_spectrum": np.full(FREQ.size, total / gain),
               "onoise_spectrum": np.full(FREQ.size, total * (1 + extra))}
    vectors.update({name: np.full(FREQ.size, value) for name, value in devices.items()})
    return vectors


def test_echo_figures_known_shares(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, noise_record())
    figures = frontend_noise.echo_figures(frontend_noise.read_raw(path))
    assert figures["noise_first_stage_nv"] == pytest.approx(20e-9, rel=1e-4)
    assert figures["noise_vmain_tap_nv"] == pytest.approx(10e-9, rel=1e-4)
    assert figures["noise_vcomp_path_nv"] == pytest.approx(5e-9, rel=1e-4)
    assert figures["noise_echo_nv"] == pytest.approx(math.sqrt(20 ** 2 + 10 ** 2 + 5 ** 2) * 1e-9, rel=1e-4)


def test_echo_figures_refuse_contributions_that_miss_the_total(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, noise_record(extra=0.05))
    with pytest.raises(MeasureError, match="add up"):
        frontend_noise.echo_figures(frontend_noise.read_raw(path))


def test_echo_figures_refuse_a_silent_vmain_tap(tmp_path):
    vectors = noise_record(vmain=0.0)
    path = tmp_path / "noise.raw"
    write_raw(path, vectors)
    with pytest.raises(MeasureError, match="no noise"):
        frontend_noise.echo_figures(frontend_noise.read_raw(path))


def test_node_density_known_answer(tmp_path):
    path = tmp_path / "vmain.raw"
    write_raw(path, noise_record(vmain=3e-9, gain=1.0))
    density = frontend_noise.node_density(frontend_noise.read_raw(path), frontend_noise.VMAIN_TAP)
    assert density == pytest.approx(3e-9, rel=1e-4)


def vcomp_record(string=12e-9, switches=4e-9, buffer=20e-9):
    """Densities at vcomp with one device a group, a silent vmain tap and a bias device."""
    devices = {
        "onoise_r.xdac.xrs13.x0.rbody": string,
        "onoise.m.xdac.xmt4an.msky130_fd_pr__nfet_01v8_lvt": switches,
        "onoise.m.xdac.xmina.msky130_fd_pr__pfet_01v8_lvt": buffer * math.sqrt(0.5),
        "onoise_r.xdac.xrtf.x0.rbody": buffer * math.sqrt(0.5),
        "onoise_r.xdac.xrd1a.x0.rbody": 3e-9,
    }
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    vectors = {"frequency": FREQ, "inoise_spectrum": np.full(FREQ.size, total),
               "onoise_spectrum": np.full(FREQ.size, total)}
    vectors.update({name: np.full(FREQ.size, value) for name, value in devices.items()})
    return vectors


def test_vcomp_groups_known_shares(tmp_path):
    path = tmp_path / "vcomp.raw"
    write_raw(path, vcomp_record())
    vectors = frontend_noise.read_raw(path)
    groups = frontend_noise.vcomp_groups(vectors)
    assert groups["string"] == pytest.approx(12e-9, rel=1e-4)
    assert groups["switches"] == pytest.approx(4e-9, rel=1e-4)
    assert groups["buffer"] == pytest.approx(20e-9, rel=1e-4)
    node = frontend_noise.node_density(vectors, frontend_noise.VCOMP_NODE, exclude=frontend_noise.VMAIN_TAP)
    assert node == pytest.approx(math.sqrt(12 ** 2 + 4 ** 2 + 20 ** 2) * 1e-9, rel=1e-4)


def test_vcomp_groups_keep_the_groups_apart(tmp_path):
    path = tmp_path / "vcomp.raw"
    write_raw(path, vcomp_record(string=2e-9, switches=30e-9, buffer=5e-9))
    groups = frontend_noise.vcomp_groups(frontend_noise.read_raw(path))
    assert groups["switches"] > groups["buffer"] > groups["string"]
    assert groups["switches"] == pytest.approx(30e-9, rel=1e-4)


def test_vcomp_groups_refuse_a_record_without_the_string(tmp_path):
    vectors = vcomp_record()
    del vectors["onoise_r.xdac.xrs13.x0.rbody"]
    path = tmp_path / "vcomp.raw"
    write_raw(path, vectors)
    with pytest.raises(MeasureError, match="no device"):
        frontend_noise.vcomp_groups(frontend_noise.read_raw(path))


def test_read_raw_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        frontend_noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    write_raw(path, noise_record())
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(MeasureError, match="values"):
        frontend_noise.read_raw(path)
    path.write_text("Title: nothing here\n")
    with pytest.raises(MeasureError, match="not an ngspice"):
        frontend_noise.read_raw(path)
    write_raw(path, noise_record())
    path.write_text(path.read_text().replace("\t2.", "\tx2.", 1))
    with pytest.raises(MeasureError, match="not numeric"):
        frontend_noise.read_raw(path)


def test_frontend_noise_post_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend_noise.main() == 1
