# ----------------------------------------------------------------------------
# test_crossed_corners.py  Parsing and plan of the crossed-corner runs
# ----------------------------------------------------------------------------

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossed_corners", ROOT / "scripts" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

DAC_ROWS = ["dac_settle_main", "dac_settle_comp", "dac_step_main", "dac_step_comp", "dac_tg_ron"]

DAC_OUTPUT = """\
dac_settle slow_hot_1v62: settle_main_ns=26.686, settle_comp_ns=21.381, tau_main_ns=8.3706, step_main_err_pct=2.951, tg_ron_max_ohm=12813
row dac_settle_main, missed on the schematic: 26.6864 ns (at most 6) at slow_hot_1v62
row dac_settle_comp, missed on the schematic: 21.3806 ns (at most 6) at slow_hot_1v62
row dac_step_main, met on the schematic: 2.951 % (at most 3) at slow_hot_1v62
row dac_step_comp, met on the schematic: 0.051 % (at most 3) at slow_hot_1v62
row dac_tg_ron, missed on the schematic: 12812.7 Ohm (at most 1000) at slow_hot_1v62
Not a sign-off. Schematic of string_dac, compensation_array; runs in build/crossed/dac_settle/slow_hot_1v62/spec
"""

OTA2_OUTPUT = """\
ota2_loop fs_hot_1v98: pm_deg=71.716, crossover_mhz=142.4, dc_gain_db=-5.472e+01
row ota2_phase_margin, met on the schematic: 71.716 deg (at least 55) at fs_hot_1v98
Not a sign-off. Schematic of miller_ota; runs in build/crossed/ota2_loop/fs_hot_1v98/spec
"""


def parse_ota2(text, status=0):
    return crossed.parse("ota2_loop", "fs_hot_1v98", ["ota2_phase_margin"], text, status)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_met_run_keeps_every_figure():
    outcome = parse_ota2(OTA2_OUTPUT)
    assert outcome.failures == []
    assert outcome.figures == {"pm_deg": "71.716", "crossover_mhz": "142.4", "dc_gain_db": "-5.472e+01"}
    assert outcome.rows == {"ota2_phase_margin": ("met", "71.716 deg (at least 55)")}
    assert outcome.missed == []


def test_figure_printed_several_times_keeps_its_range():
    text = OTA2_OUTPUT.replace("dc_gain_db=-5.472e+01", "dc_gain_db=3.8773e-07..1.62")
    outcome = parse_ota2(text)
    assert outcome.failures == []
    assert outcome.figures["dc_gain_db"] == "3.8773e-07..1.62"


def test_missed_rows_are_found():
    outcome = crossed.parse("dac_settle", "slow_hot_1v62", DAC_ROWS, DAC_OUTPUT, 1)
    assert outcome.failures == []
    assert outcome.figures["settle_main_ns"] == "26.686"
    assert outcome.figures["tg_ron_max_ohm"] == "12813"
    assert outcome.missed == ["dac_settle_main", "dac_settle_comp", "dac_tg_ron"]
    assert outcome.rows["dac_step_main"] == ("met", "2.951 % (at most 3)")


def test_record_line_and_summary():
    outcome = crossed.parse("dac_settle", "slow_hot_1v62", DAC_ROWS, DAC_OUTPUT, 1)
    line = crossed.line_of(outcome)
    assert line.startswith("dac_settle         slow_hot_1v62     settle_main_ns=26.686 ")
    assert "| dac_tg_ron missed 12812.7 Ohm (at most 1000)" in line
    assert "| dac_step_comp met 0.051 % (at most 3)" in line
    text = crossed.record([outcome, parse_ota2(OTA2_OUTPUT)], ["slow_hot_1v62", "fs_hot_1v98"])
    assert "# 2 runs, 0 failed, 3 rows missed" in text
    assert "# missed: dac_tg_ron at slow_hot_1v62: 12812.7 Ohm (at most 1000)" in text


# ----------------------------------------------------------------------------
# Whatever is not a clean run fails
# ----------------------------------------------------------------------------

def test_missed_row_with_exit_zero_fails():
    text = OTA2_OUTPUT.replace("met on the schematic: 71.716", "missed on the schematic: 41.716")
    outcome = parse_ota2(text, 0)
    assert outcome.missed == ["ota2_phase_margin"]
    assert any("exit status 0" in failure for failure in outcome.failures)


def test_clean_output_with_exit_one_fails():
    assert parse_ota2(OTA2_OUTPUT, 1).failures


@pytest.mark.parametrize("text", [
    "",
    "SIGNOFF ERROR: there is no corner fs_hot_1v98\n",
    OTA2_OUTPUT.replace("pm_deg=71.716", "pm_deg=none"),
    OTA2_OUTPUT.replace("pm_deg=71.716, crossover_mhz=142.4, dc_gain_db=-5.472e+01",
                        "ngspice exited with 1; see build/run.log"),
    OTA2_OUTPUT.replace("dc_gain_db=-5.472e+01", "dc_gain_db=nan"),
    OTA2_OUTPUT.replace("dc_gain_db=-5.472e+01", "dc_gain_db=54.7 and 3 more"),
    OTA2_OUTPUT.replace("dc_gain_db=-5.472e+01", "dc_gain_db=54.1..54.7(sigma 0.3)"),
    OTA2_OUTPUT.replace("dc_gain_db=-5.472e+01", "dc_gain_db=54.1.."),
    OTA2_OUTPUT.replace("met on the schematic: 71.716 deg (at least 55) at fs_hot_1v98",
                        "not measured: the post script exited with 1"),
    OTA2_OUTPUT.replace("met on the schematic", "measured on the schematic"),
    OTA2_OUTPUT.replace("row ota2_phase_margin", "row ota2_other"),
    OTA2_OUTPUT + "Traceback (most recent call last):\n",
    OTA2_OUTPUT + OTA2_OUTPUT,
    OTA2_OUTPUT.splitlines()[0] + "\n",
])
@pytest.mark.parametrize("status", [0, 1])
def test_garbled_or_missing_output_fails(text, status):
    outcome = parse_ota2(text, status)
    assert [failure for failure in outcome.failures if not failure.startswith("exit status")]


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(crossed, "command", lambda bench, corner: ["no-such-signoff"])
    outcome = crossed.run("ota2_loop", "fs_hot_1v98", ["ota2_phase_margin"])
    assert outcome.failures and "did not start" in outcome.failures[0]


def test_failed_run_is_listed():
    outcome = parse_ota2("", 2)
    text = crossed.record([outcome], ["fs_hot_1v98"])
    assert "# 1 runs, 1 failed, 0 rows missed" in text
    assert "# failed: ota2_loop at fs_hot_1v98:" in text


# ----------------------------------------------------------------------------
# The crossed configuration
# ----------------------------------------------------------------------------

def load(path):
    return tomllib.loads((ROOT / path).read_text())


def test_plan_reads_nominal_rows(tmp_path):
    config = tmp_path / "plan.toml"
    config.write_text(
        '[[corner]]\nname = "one"\n'
        + "".join(f'[[spec]]\nname = "{bench}_row"\nfigure = "{bench}.x"\nmax = 1\n' for bench in crossed.BENCHES)
        + '[[spec]]\nname = "sampled"\nfigure = "cc_codes.y"\nmax = 1\nsamples = 10\n')
    corners, rows = crossed.plan(config)
    assert corners == ["one"]
    assert rows["cc_codes"] == ["cc_codes_row"]


def test_plan_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "ota1_loop.x"\nmax = 1\n')
    with pytest.raises(ValueError):
        crossed.plan(config)


def test_crossed_rows_equal_the_signoff_rows():
    settings = load(crossed.CONFIG)
    assert "include" not in settings
    assert 8 <= len(settings["corner"]) <= 10
    signoff = load("signoff/padprobe.toml")["spec"] + load("signoff/padprobe.limits.toml")["spec"]
    reference = {row["name"]: row for row in signoff}
    keys = ("figure", "min", "max", "samples", "statistic", "corners")

    copied = settings["spec"]
    for row in copied:
        assert {key: row.get(key) for key in keys} == {key: reference[row["name"]].get(key) for key in keys}

    # every row on these benches is copied, but for a row that names its own
    # corners (typical alone), which the crossed file cannot hold
    names = {row["name"] for row in copied}
    for row in signoff:
        if row["figure"].rpartition(".")[0] in crossed.BENCHES and "corners" not in row:
            assert row["name"] in names


# ----------------------------------------------------------------------------
# Sources that change under the runs
# ----------------------------------------------------------------------------

def test_changed_sources_are_named(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "a.spice").write_text("r1 a b 1k\n")
    (cells / "b.spice").write_text("c1 a b 1p\n")
    before = crossed.fingerprint([cells])
    assert crossed.changed(before, crossed.fingerprint([cells])) == []

    (cells / "b.spice").write_text("c1 a b 2p\n")
    (cells / "c.spice").write_text("l1 a b 1n\n")
    after = crossed.fingerprint([cells])
    assert crossed.changed(before, after) == [str(cells / "b.spice"), str(cells / "c.spice")]
    assert crossed.changed(after, before) == [str(cells / "b.spice"), str(cells / "c.spice")]


def test_run_on_changed_sources_fails(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("* first\n")
    before = crossed.fingerprint([deck])
    deck.write_text("* second\n")
    monkeypatch.setattr(crossed, "command", lambda bench, corner: ["printf", OTA2_OUTPUT.replace("%", "%%")])
    outcome = crossed.run("ota2_loop", "fs_hot_1v98", ["ota2_phase_margin"], [deck], before)
    assert outcome.figures["pm_deg"] == "71.716"
    assert outcome.failures == [f"run on changed sources: {deck}"]

    deck.write_text("* first\n")
    assert crossed.run("ota2_loop", "fs_hot_1v98", ["ota2_phase_margin"], [deck], before).failures == []


def test_mixed_versions_are_a_failure():
    text = crossed.record([parse_ota2(OTA2_OUTPUT)], ["fs_hot_1v98"], "commit 0000000", ["cells/b.spice"])
    assert "# Sources: commit 0000000" in text
    assert "# failed: sources changed while the runs went on, so they mix versions: cells/b.spice" in text


def test_netlists_name_the_drawn_cells(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[[cell]]\nname = "ota"\nschematic = "a.spice"\n')
    assert crossed.netlists(config) == "schematic netlists"
    config.write_text(config.read_text() + '[[cell]]\nname = "array"\nschematic = "b.spice"\nlayout = "b.gds"\n')
    assert crossed.netlists(config) == "array extracted from the layout, the other cells from their schematics"


def test_crossed_cells_equal_the_signoff_cells():
    project = {cell["name"]: cell for cell in load("signoff/padprobe.toml")["cell"]}
    copied = {cell["name"]: cell for cell in load(crossed.CONFIG)["cell"]}
    assert copied == project


def test_sources_follow_the_decks(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "bench.sp").write_text("* bench\n.include cells/parent.spice\n.INCLUDE lib/element.spice\n")
    (tmp_path / "other.sp").write_text("* other\n.include cells/unused.spice\n")
    (tmp_path / "run.toml").write_text(
        '[[cell]]\nname = "leaf"\nschematic = "cells/leaf.spice"\nlayout = "leaf.gds"\n'
        '[[bench]]\nname = "ota1_loop"\ndeck = "bench.sp"\npost = "python3 post/ota1_loop.py"\n'
        '[[bench]]\nname = "channel_tone"\ndeck = "other.sp"\npost = "python3 post/channel_tone.py"\n')
    assert crossed.sources("run.toml") == [
        "run.toml", "padprobe", "cells/leaf.spice", "leaf.gds",
        "bench.sp", "post/ota1_loop.py", "cells/parent.spice", "lib/element.spice"]


def test_sources_of_a_command_bench_are_its_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run.toml").write_text(
        '[[bench]]\nname = "branch_resistance"\ncommand = "python3 benches/branch_resistance.py"\n'
        'cell = ["compensation_array"]\n')
    assert crossed.sources("run.toml") == ["run.toml", "padprobe", "benches"]


def test_row_not_measured_is_named():
    text = OTA2_OUTPUT.replace("met on the schematic: 71.716 deg (at least 55) at fs_hot_1v98",
                               "not measured: 1 of 1 runs gave no value")
    outcome = parse_ota2(text, 1)
    assert "row ota2_phase_margin not measured" in outcome.failures
    assert outcome.rows == {}


# ----------------------------------------------------------------------------
# Reruns of some benches
# ----------------------------------------------------------------------------

def test_selection_of_all_benches_writes_the_main_record():
    assert crossed.selection([]) == (crossed.BENCHES, crossed.RECORD)
    assert crossed.selection(list(reversed(crossed.BENCHES))) == (crossed.BENCHES, crossed.RECORD)


def test_selection_of_some_benches_keeps_their_order_and_its_own_record():
    benches, target = crossed.selection(["dac_settle", "bias_startup"])
    assert benches == ["bias_startup", "dac_settle"]
    assert target == crossed.RERUN_RECORD != crossed.RECORD


def test_selection_of_an_unknown_bench_fails():
    with pytest.raises(SystemExit, match="channel_tone"):
        crossed.selection(["bias_startup", "channel_tone"])


def test_arguments_take_the_number_of_runs_at_once():
    assert crossed.arguments([]) == ([], crossed.PARALLEL)
    assert crossed.arguments(["-j", "5", "dac_settle"]) == (["dac_settle"], 5)
    assert crossed.arguments(["dac_settle", "-j", "3"]) == (["dac_settle"], 3)


@pytest.mark.parametrize("words", [["-j"], ["-j", "two"], ["-j", "0"]])
def test_arguments_refuse_a_bad_number_of_runs(words):
    with pytest.raises(SystemExit, match="whole number"):
        crossed.arguments(words)


def test_main_reruns_some_benches_into_their_own_record(tmp_path, monkeypatch):
    ran = []

    def fake_run(bench, corner, expected, inputs=(), before=None):
        ran.append((bench, corner))
        return crossed.Outcome(bench, corner, figures={"x": "1"}, rows={name: ("met", "1") for name in expected})

    monkeypatch.setattr(crossed, "run", fake_run)
    monkeypatch.setattr(crossed, "plan", lambda config: (["c1", "c2"], {bench: [f"{bench}_row"] for bench in crossed.BENCHES}))
    monkeypatch.setattr(crossed, "sources", lambda config: [])
    monkeypatch.setattr(crossed, "version", lambda paths: "commit test")
    monkeypatch.setattr(crossed, "netlists", lambda config: "schematic netlists")
    monkeypatch.setattr(crossed, "RERUN_RECORD", str(tmp_path / "rerun.txt"))
    monkeypatch.setattr(crossed, "RECORD", str(tmp_path / "record.txt"))

    assert crossed.main(["-j", "3", "dac_settle", "bias_startup"]) == 0
    assert sorted(ran) == [("bias_startup", "c1"), ("bias_startup", "c2"), ("dac_settle", "c1"), ("dac_settle", "c2")]
    text = (tmp_path / "rerun.txt").read_text()
    assert text.startswith("# rerun.txt  Block benches at the crossed corners")
    assert "# 4 runs, 0 failed, 0 rows missed" in text
    assert not (tmp_path / "record.txt").exists()
