"""Crossed corners script: decks, log checks and judging."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossed  # noqa: E402

CLEAN = """Circuit: * meandac at ss_cold_rc_low
Warning: Model issue on line 35 :
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 512
full_scale_ua = 515.878
lsb_max_ua = 1.02148
"""


# Judging

def test_judge_takes_the_lowest_value_against_a_minimum():
    assert crossed.judge([5.0, -3.0, 2.0], 0, None) == (-3.0, "missed")
    assert crossed.judge([2.0, -3.0, 5.0], 0, None) == (-3.0, "missed")
    assert crossed.judge([0.5, 1.5], 0, None) == (0.5, "met")


def test_judge_takes_the_highest_value_against_a_maximum():
    assert crossed.judge([1.0, 86.9, 2.0], None, 2.5) == (86.9, "missed")
    assert crossed.judge([86.9, 1.0], None, 2.5) == (86.9, "missed")
    assert crossed.judge([1.6, 2.4], None, 2.5) == (2.4, "met")


def test_judge_of_a_band_finds_either_side():
    assert crossed.judge([300.0, 450.0], 250, 400) == (450.0, "missed")
    assert crossed.judge([200.0, 300.0], 250, 400) == (200.0, "missed")
    assert crossed.judge([260.0, 390.0], 250, 400)[1] == "met"


def test_judge_of_a_missing_figure_is_no_figure():
    assert crossed.judge([], 0, None) == (None, "no figure")


def test_judge_without_a_limit_only_reports():
    assert crossed.judge([1.0, 3.0], None, None) == (3.0, "reported")


# Logs

def test_clean_log_gives_its_figures():
    problems, notes = crossed.check_log(CLEAN, 0)
    assert problems == [] and notes == []
    assert crossed.figures_of(CLEAN) == {"full_scale_ua": [515.878], "lsb_max_ua": [1.02148]}


def test_abort_with_exit_code_zero_is_a_problem():
    text = CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-11\ntran simulation(s) aborted\n"
    problems, _ = crossed.check_log(text, 0)
    assert any("aborted" in problem for problem in problems)


def test_failed_measure_is_a_problem():
    text = CLEAN + "meas ac f3db when zt=300 fall=1 failed!\n"
    problems, _ = crossed.check_log(text, 0)
    assert any(problem.startswith("failed measure") for problem in problems)


def test_bench_error_line_is_a_problem():
    problems, _ = crossed.check_log(CLEAN + "Error: Zt did not fall 3 dB below 40 GHz\n", 0)
    assert problems


def test_wrong_temperature_and_no_analysis_are_problems():
    assert crossed.check_log(CLEAN, 85)[0] == ["analysis at [0.0] C, not 85 C"]
    assert crossed.check_log("full_scale_ua = 515.878\n", 0)[0] == ["no analysis ran"]


def test_garbled_figures_are_left_out():
    assert crossed.figures_of("gain_db = 1.2.3\nswing = nan\nbandwidth_ghz = 12e9x\n") == {}


def test_transient_fallback_is_noted():
    assert crossed.check_log(CLEAN + "Transient op finished successfully\n", 0)[1]


# Decks

def test_deck_body_drops_title_models_cells_and_end(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "analog" / "cell.sp").write_text(".subckt cell a b\n.ends cell\n")
    (tmp_path / "analog" / "parent.sp").write_text(".subckt parent a b\n.ends parent\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.write_text("Title line\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.include ../analog/cell.sp\n"
                    ".include analog/parent.sp\nV1 a 0 {vdd}\n.end\n")
    body = crossed.deck_body(str(deck), [str(tmp_path / "analog" / "cell.sp")], str(tmp_path))
    assert [line for line in body if line] == [f'.include "{tmp_path / "analog" / "parent.sp"}"', "V1 a 0 {vdd}"]


def test_deck_body_fails_on_a_missing_include_or_a_lib(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.include nowhere.sp\n")
    with pytest.raises(crossed.CrossedError):
        crossed.deck_body(str(deck), [], str(tmp_path))
    deck.write_text("Title\n.lib models.lib tt\n")
    with pytest.raises(crossed.CrossedError):
        crossed.deck_body(str(deck), [], str(tmp_path))


def test_header_sets_the_crossing():
    corner = {"process": "ss", "vdd": 0.665, "temp": 85, "params": {"rfac": 0.8, "cfac": 0.8}}
    lines = crossed.header(corner, "tia at ss_hot_rc_low")
    assert lines[1].endswith("7nm_SS.pm")
    assert lines[2:] == [".option seed=1", ".temp 85", ".param vdd=0.665", ".param rfac=0.8", ".param cfac=0.8"]


def test_crossings_move_only_what_they_name():
    config = crossed.load_configuration()
    crossings = {crossing.name: crossing for crossing in crossed.CROSSINGS}
    high = crossed.corner_of(config, crossings["ss_cold_vdd_high"])
    assert (high["process"], high["vdd"], high["temp"], high["params"]) == ("ss", 0.735, 0, {"rfac": 1.2, "cfac": 1.2})
    low = crossed.corner_of(config, crossings["ff_hot_vdd_low"])
    assert (low["process"], low["vdd"], low["temp"], low["params"]) == ("ff", 0.665, 85, {"rfac": 0.8, "cfac": 0.8})
    passive = crossed.corner_of(config, crossings["ff_cold_rc_high"])
    assert (passive["process"], passive["vdd"], passive["temp"]) == ("ff", 0.735, 0)
    assert passive["params"] == {"rfac": 1.2, "cfac": 1.2}
    assert len({(c.base, c.vdd, c.passives) for c in crossed.CROSSINGS}) == 6


def test_every_bench_has_a_row_or_a_budget():
    config = crossed.load_configuration()
    for bench in crossed.BENCHES:
        assert crossed.rows_of(config, bench) or crossed.BUDGETS.get(bench), bench


def test_cpu_seconds_needs_both_times(tmp_path):
    path = tmp_path / "cpu.txt"
    path.write_text("\tUser time (seconds): 12.16\n\tSystem time (seconds): 0.05\n")
    assert math.isclose(crossed.cpu_seconds(str(path)), 12.21)
    path.write_text("\tUser time (seconds): 12.16\n")
    with pytest.raises(crossed.CrossedError):
        crossed.cpu_seconds(str(path))


# Command benches at a passive crossing

TOY = """import os
with open(os.environ["SIGNOFF_HEADER"]) as handle:
    header = handle.read()
assert ".param rfac=0.8" in header and os.path.isfile(os.environ["SIGNOFF_NETLIST"])
with open(os.path.join(os.environ["SIGNOFF_DIR"], "toy.log"), "w") as handle:
    handle.write("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\\n" + os.environ.get("TOY_LOG", ""))
print("margin_ps =", 10 * float(os.environ["SIGNOFF_RFAC"]))
raise SystemExit(int(os.environ.get("TOY_EXIT", "0")))
"""


def toy_run(tmp_path, monkeypatch, log="", exit_code=0):
    (tmp_path / "toy.py").write_text(TOY)
    monkeypatch.setenv("TOY_LOG", log)
    monkeypatch.setenv("TOY_EXIT", str(exit_code))
    config = {"bench": [{"name": "toy", "command": "python3 toy.py", "cell": []}], "cell": [],
              "corner": [{"name": "ss_hot", "process": "ss", "vdd": 0.665, "temp": 85,
                          "params": {"rfac": 1.2, "cfac": 1.2}}]}
    crossing = crossed.Crossing("ss_hot_rc_low", "ss_hot", passives=0.8)
    return crossed.run_crossing(config, "toy", crossing, str(tmp_path / "out"), str(tmp_path))


def test_command_bench_reads_the_crossing_header(tmp_path, monkeypatch):
    result = toy_run(tmp_path, monkeypatch)
    assert result["problems"] == []
    assert result["figures"] == {"margin_ps": [8.0]}
    assert result["cpu_seconds"] is not None


def test_command_bench_fails_on_its_exit_code_or_an_abort_in_its_logs(tmp_path, monkeypatch):
    assert toy_run(tmp_path, monkeypatch, exit_code=1)["problems"] == ["command exit code 1"]
    result = toy_run(tmp_path, monkeypatch, log="tran simulation(s) aborted\n")
    assert any("aborted" in problem for problem in result["problems"]) and result["figures"] == {}
