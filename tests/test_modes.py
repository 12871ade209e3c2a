import os

import pytest

from benches import modes

CONFIG = """
include = "limits.toml"

[[spec]]
name = "half_function"
figure = "stage_half.res_err_mv"
max = 3.9

[[spec]]
name = "half_output_common_mode"
figure = "stage_half.ocm_mv"
min = -20
max = 20
"""

BENCHES = """
[[bench]]
name = "stage_half"
deck = "benches/stage_half.sp"
post = "python3 benches/residue.py stage_half"

[[bench]]
name = "loop_half"
deck = "benches/loop_half.sp"
post = "python3 benches/loopgain.py"

[[bench]]
name = "stage_gap"
deck = "benches/stage_gap.sp"
post = "python3 benches/residue.py stage_gap"

[[bench]]
name = "tpins"
deck = "benches/tpins.sp"
"""

WITH_POST = {"stage_half", "loop_half", "stage_gap"}

LIMITS = """
[[spec]]
name = "phase_margin"
figure = "loop_half.pm_deg"
min = 60
"""


@pytest.fixture
def table(tmp_path, monkeypatch):
    (tmp_path / "cromdac.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("MODES_CONFIG", "cromdac.toml")
    (tmp_path / "benches.toml").write_text(BENCHES)
    monkeypatch.setenv("MODES_BENCHES", "benches.toml")
    return modes.limits("cromdac.toml")


def run_folder(root, bench, corner, text, log="Note: Simulation executed from .control section\n"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if text is not None:
        (folder / "post.log").write_text(text)
    return folder


def test_limits_read_with_the_included_file(table):
    assert table["stage_half.res_err_mv"] == [("half_function", None, 3.9)]
    assert table["loop_half.pm_deg"] == [("phase_margin", 60, None)]


def test_max_and_min_judged_on_both_sides(table):
    met = modes.judge("stage_half", {"res_err_mv": 3.8, "ocm_mv": -19.0}, table)
    assert [verdict for _, _, verdict in met] == ["met", "met"]
    missed = modes.judge("stage_half", {"res_err_mv": 3.95, "ocm_mv": -21.0}, table)
    assert [verdict for _, _, verdict in missed] == ["misses half_function", "misses half_output_common_mode"]
    high = modes.judge("stage_half", {"ocm_mv": 21.0}, table)
    assert high[0][2] == "misses half_output_common_mode"
    low = modes.judge("loop_half", {"pm_deg": 59.9}, table)
    assert low[0][2] == "misses phase_margin"


def test_record_of_good_missing_and_garbled_runs(table, tmp_path):
    run_folder(tmp_path / "good", "stage_half", "ss_cold", "res_err_mv = 1.5\nbad_codes = 0\n")
    run_folder(tmp_path / "good", "stage_half", "ff_cold", None)
    run_folder(tmp_path / "good", "stage_half", "ss_bcs_hot", "res_err_mv = lots\n")
    run_folder(tmp_path / "good", "stage_half", "ff_hot_low", "stage_half: run ends before 900 ns\n")
    runs = [modes.parse_run(f"stage_half:{tmp_path / 'good'}:ss_cold,ff_cold,ss_bcs_hot,ff_hot_low,tt")]
    entries, passed = modes.record(runs, table, WITH_POST)
    assert not passed
    by_corner = {corner: (judged, reason) for _, corner, _, judged, reason in entries}
    assert by_corner["ss_cold"][0][0] == ("res_err_mv", 1.5, "met")
    assert by_corner["ff_cold"][0] is None and "no post.log" in by_corner["ff_cold"][1]
    assert by_corner["ss_bcs_hot"][0] is None and "unreadable" in by_corner["ss_bcs_hot"][1]
    assert by_corner["ff_hot_low"][1] == "stage_half: run ends before 900 ns"
    assert by_corner["tt"][1] == "no run folder"


def test_printed_runs_are_not_judged(table, tmp_path):
    run_folder(tmp_path / "hot", "stage_half", "tt", "res_err_mv = 9.0\n")
    entries, passed = modes.record([modes.parse_run(f"stage_half:{tmp_path / 'hot'}:tt:printed, 105 C")], table, WITH_POST)
    assert passed
    assert entries[0][3] == [("res_err_mv", 9.0, "printed")]


def test_main_writes_the_record_and_fails_on_a_miss(table, tmp_path):
    run_folder(tmp_path / "runs", "loop_half", "ff_cold", "pm_deg = 58.0\n")
    output = tmp_path / "record.rst"
    status = modes.main([str(output), "commit abc", f"loop_half:{tmp_path / 'runs'}:ff_cold"])
    assert status == 1
    text = output.read_text()
    assert "misses phase_margin" in text and "pm_deg 58" in text


def test_bad_run_argument_fails(table):
    assert modes.main(["out.rst", "source", "stage_half:folder"]) == 2
    assert not os.path.exists("out.rst")


def test_title_and_about_options(table, tmp_path):
    run_folder(tmp_path / "gap", "stage_gap", "tt_tgap_0.2n", "res_err_mv = 1.3\n")
    output = tmp_path / "gap.rst"
    status = modes.main(["--title", "Phase gap", "--about", "The gap sweep.", str(output), "commit abc",
                         f"stage_gap:{tmp_path / 'gap'}:tt_tgap_0.2n:printed, gap 0.2 ns"])
    assert status == 0
    text = output.read_text().splitlines()
    assert text[:2] == ["Phase gap", "========="]
    assert "The gap sweep." in " ".join(text)
    assert modes.main(["--title"]) == 2


def test_judge_as_another_bench(table, tmp_path):
    run_folder(tmp_path / "gap", "stage_gap", "tt_tgap_0n", "res_err_mv = 4.2\n")
    runs = [modes.parse_run(f"stage_gap:{tmp_path / 'gap'}:tt_tgap_0n:gap 0 ns")]
    entries, passed = modes.record(runs, table, WITH_POST, judge_as="stage_half")
    assert not passed
    assert entries[0][3] == [("res_err_mv", 4.2, "misses half_function")]
    entries, passed = modes.record(runs, table, WITH_POST)
    assert passed and entries[0][3][0][2] == "no row"


def test_benches_with_post_read_from_the_configuration(table):
    assert modes.benches_with_post("benches.toml") == WITH_POST


def test_deck_figures_without_a_post(table, tmp_path):
    log = "No. of Data Rows : 61\nleak_na = 41.6897\nlevel_sump          =  2.9e-01\n"
    run_folder(tmp_path / "pins", "tpins", "tt", None, log)
    run_folder(tmp_path / "pins", "tpins", "ss_cold", None, "No. of Data Rows : 61\n")
    entries, passed = modes.record([modes.parse_run(f"tpins:{tmp_path / 'pins'}:tt,ss_cold:printed")], table, WITH_POST)
    assert not passed
    assert entries[0][3] == [("leak_na", 41.6897, "printed")]
    assert entries[1][3] is None and entries[1][4] == "no figure in run.log"


def test_deck_echo_without_the_post_is_no_figure(table, tmp_path):
    run_folder(tmp_path / "noise", "loop_half", "tt", None, "ocm_mv = 317.674\n")
    entries, passed = modes.record([modes.parse_run(f"loop_half:{tmp_path / 'noise'}:tt")], table, WITH_POST)
    assert not passed and entries[0][3] is None and "no post.log" in entries[0][4]
