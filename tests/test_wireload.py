"""Wire-load script: shares, flags, picking figures from run folders."""
import json
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wireload  # noqa: E402

CONFIG = wireload.load_configuration()
MARGINS = {margin.figure: margin for margin in wireload.MARGINS}

# Lane figures at one and two times the load; the eye height loses 40 % of its distance to 50 mV
LANE = {1: {"train_time_us": 45.1, "trained_ctle": 6, "trained_meandac": 158, "trained_offset": 4,
            "trained_autozero": 0, "trained_trim_even": 0, "trained_trim_odd": 0, "trained_delay": 42, "errors": 0,
            "bits": 127, "eye_height_mv": 300.0, "eye_width_ui": 0.8, "eye_centre_mv": 3.9, "eye_centre_pct": 1.2,
            "sampling_offset_ui": -0.02, "energy_pj_per_bit": 0.29, "latency_ns": 2.12,
            "model_eye_error_pct": 3.1},
        2: {"train_time_us": 48.0, "trained_ctle": 6, "trained_meandac": 160, "trained_offset": 4,
            "trained_autozero": 0, "trained_trim_even": 1, "trained_trim_odd": 0, "trained_delay": 40, "errors": 0,
            "bits": 127, "eye_height_mv": 200.0, "eye_width_ui": 0.79, "eye_centre_mv": 3.0, "eye_centre_pct": 1.0,
            "sampling_offset_ui": -0.025, "energy_pj_per_bit": 0.295, "latency_ns": 2.13,
            "model_eye_error_pct": 4.0}}
BLOCKS = {"tia": {"bandwidth_ghz": (11.6, 11.5)}, "ctle": {"peaking_code0_db": (0.39, 0.42),
                                                          "peaking_code15_db": (24.9, 25.0)},
          "la": {"gain_db": (26.9, 26.8)}, "slicer": {"resolve_1mv_ps": (30.0, 31.0)},
          "clock": {"range_ps": (120.0, 122.0), "step_max_ps": (2.0, 2.1)},
          "demux": {"setup_margin_min_ps": (40.0, 39.0), "hold_margin_min_ps": (30.0, 29.5)}}
ANALYSIS = "Circuit: * run at tt\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


def figure_text(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_run(out, run, logs, summary=None):
    """A run folder laid out as `signoff sim` and the script leave it; logs maps a point folder to its text."""
    folder = os.path.join(out, run.corner, run.bench)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.json"), "w") as handle:
        json.dump({"bench": run.bench, "corner": run.corner, "command": f"signoff sim {run.bench}",
                   "started": "2026-12-21 12:00 UTC", "finished": "2026-12-21 12:10 UTC", "commit": "abc1234",
                   "exit_code": 0}, handle)
    with open(os.path.join(folder, "cpu.txt"), "w") as handle:
        handle.write("\tUser time (seconds): 60.0\n\tSystem time (seconds): 0.5\n")
    lines = summary or [f"{run.bench} {wireload.point_label(CONFIG, run, factor)}: figure=1" for factor in run.factors]
    with open(os.path.join(folder, "signoff.out"), "w") as handle:
        handle.write("\n".join(lines + ["Not a sign-off."]) + "\n")
    for point, text in logs.items():
        os.makedirs(os.path.join(folder, "signoff", "spec", run.bench, point), exist_ok=True)
        name = "run.log" if "deck" in bench_entry(run.bench) else "command.log"
        with open(os.path.join(folder, "signoff", "spec", run.bench, point, name), "w") as handle:
            handle.write(text)


def bench_entry(bench):
    return {entry["name"]: entry for entry in CONFIG["bench"]}[bench]


def point_name(run, factor):
    return os.path.basename(wireload.point_folder(CONFIG, run, factor, "out"))


def fake_corner(out, corner="tt", lane=LANE, blocks=BLOCKS):
    """Every run of one corner, with a slicer run at crossed passives beside the corner's own."""
    for factor, bench in wireload.LANE_BENCHES.items():
        run = wireload.Run(corner, bench)
        write_run(out, run, {corner: "lane: corner tt\n" + figure_text(lane[factor])})
    for bench, figures in blocks.items():
        run = wireload.Run(corner, bench)
        deck = "deck" in bench_entry(bench)
        logs = {point_name(run, factor): (ANALYSIS if deck else "") + figure_text(
            {name: pair[index] for name, pair in figures.items()}) for index, factor in enumerate(wireload.FACTORS)}
        if bench == "slicer":
            logs[f"{corner}_cfac_0.8_rfac_0.8_wireload_1.0"] = ANALYSIS + "resolve_1mv_ps = 99\n"
        write_run(out, run, logs)


def read_all(out, corner="tt"):
    return {(run.corner, run.bench): wireload.read_run(CONFIG, run, out) for run in wireload.runs_of([corner])}


def document(tmp_path, why=""):
    path = tmp_path / "wireload.md"
    path.write_text(f"# Wire load\n\nText.\n\n## Results\n\n{wireload.BEGIN}\n{wireload.END}\n\n"
                    f"{wireload.WHY_HEADING}\n\n{why}\n")
    return path


# Shares of distance

def test_share_toward_a_minimum_is_positive():
    assert math.isclose(wireload.share_of_distance(100, 80, 50, None), 0.4)
    assert math.isclose(wireload.share_of_distance(100, 120, 50, None), -0.4)


def test_share_toward_a_maximum_is_positive():
    assert math.isclose(wireload.share_of_distance(2, 3, None, 6), 0.25)
    assert math.isclose(wireload.share_of_distance(2, 1, None, 6), -0.25)


def test_share_of_two_limits_takes_the_nearer_at_one_load():
    assert math.isclose(wireload.share_of_distance(-0.02, -0.06, -0.1, 0.1), 0.5)
    assert math.isclose(wireload.share_of_distance(-0.02, 0.03, -0.1, 0.1), -0.625)
    assert math.isclose(wireload.share_of_distance(0.02, 0.06, -0.1, 0.1), 0.5)


def test_share_at_the_limit_or_without_one():
    assert wireload.share_of_distance(0, 0, None, 0) == 0
    assert wireload.share_of_distance(0, 2, None, 0) == math.inf
    assert wireload.share_of_distance(0, -1, None, 0) == -math.inf
    assert wireload.share_of_distance(6, 7, None, None) is None


def test_flag_beyond_a_quarter_in_both_directions():
    assert wireload.flagged(wireload.share_of_distance(100, 74, 0, None))
    assert wireload.flagged(wireload.share_of_distance(100, 126, 0, None))
    assert not wireload.flagged(wireload.share_of_distance(100, 76, 0, None))
    assert not wireload.flagged(wireload.share_of_distance(100, 124, 0, None))
    assert wireload.flagged(-0.26) and wireload.flagged(math.inf)
    assert not wireload.flagged(0.25) and not wireload.flagged(-0.25) and not wireload.flagged(None)


# Limits and commands

def test_limits_come_from_the_rows_and_a_budget():
    def limit(figure):
        found = wireload.limit_of(CONFIG, MARGINS[figure])
        return found.low, found.high
    assert limit("lane.eye_height_mv") == (50, None)
    assert limit("lane.sampling_offset_ui") == (-0.1, 0.1)
    assert limit("ctle.peaking_code0_db") == (None, 3)
    assert limit("ctle.peaking_code15_db") == (15, None)
    assert limit("la.gain_db") == (20, None)
    assert limit("lane.train_time_us") == (None, 100)
    assert limit("tia.bandwidth_ghz") == (8, None)
    assert "budget" in wireload.limit_of(CONFIG, MARGINS["tia.bandwidth_ghz"]).source
    assert limit("lane.trained_delay") == (None, None)


def test_la_runs_at_the_corner_own_passives_and_the_slicer_as_asked():
    la = wireload.signoff_command(CONFIG, wireload.Run("ss_cold", "la"), "OUT")
    assert la[la.index("--at"):la.index("--out")] == ["--at", "wireload=1,2", "--at", "cfac=1.2", "--at", "rfac=1.2"]
    assert wireload.point_label(CONFIG, wireload.Run("ss_cold", "la"), 2) == "ss_cold cfac=1.2 rfac=1.2 wireload=2.0"
    slicer = wireload.signoff_command(CONFIG, wireload.Run("ff_hot", "slicer"), "OUT")
    assert slicer[slicer.index("--at"):slicer.index("--out")] == ["--at", "wireload=1,2"]
    assert "--at" not in wireload.signoff_command(CONFIG, wireload.Run("tt", "wireload"), "OUT")
    assert wireload.point_label(CONFIG, wireload.Run("tt", "ctle"), 1) == "tt wireload=1.0"


# Picking figures from run folders

def test_figures_come_from_each_factor_own_run(tmp_path):
    out = str(tmp_path / "out")
    fake_corner(out)
    results = read_all(out)
    assert all(not result["problems"] for result in results.values())

    def value(figure, factor):
        return wireload.figure_of(results, "tt", MARGINS[figure], factor)
    assert (value("lane.eye_height_mv", 1), value("lane.eye_height_mv", 2)) == (300.0, 200.0)
    assert (value("lane.trained_delay", 1), value("lane.trained_delay", 2)) == (42, 40)
    assert (value("slicer.resolve_1mv_ps", 1), value("slicer.resolve_1mv_ps", 2)) == (30.0, 31.0)
    assert (value("la.gain_db", 1), value("la.gain_db", 2)) == (26.9, 26.8)
    assert (value("demux.hold_margin_min_ps", 1), value("demux.hold_margin_min_ps", 2)) == (30.0, 29.5)
    assert math.isclose(results[("tt", "lane")]["cpu_minutes"], 60.5 / 60)


def test_missing_figure_fails(tmp_path):
    out = str(tmp_path / "out")
    fake_corner(out, blocks=BLOCKS | {"clock": {"step_max_ps": (2.0, 2.1)}})
    result = read_all(out)[("tt", "clock")]
    assert "tt wireload=1.0: no figure range_ps" in result["problems"]
    assert wireload.figure_of(read_all(out), "tt", MARGINS["clock.step_max_ps"], 1) is None


def test_garbled_figure_abort_or_fault_fails(tmp_path):
    out = str(tmp_path / "out")
    fake_corner(out)
    run = wireload.Run("tt", "tia")
    write_run(out, run, {point_name(run, 1): ANALYSIS + "bandwidth_ghz = nan\n",
                         point_name(run, 2): ANALYSIS + "bandwidth_ghz = 11.5\ntran simulation(s) aborted\n"})
    problems = read_all(out)[("tt", "tia")]["problems"]
    assert any("garbled figure: bandwidth_ghz = nan" in problem for problem in problems)
    assert any("aborted" in problem for problem in problems)
    run = wireload.Run("tt", "wireload")
    for fault in ("the command of bench wireload exited with 1: lane: only 90 bits compared; see x",
                  "the command of bench wireload never read $SIGNOFF_NETLIST, so its figures are not this circuit's"):
        write_run(out, run, {"tt": figure_text(LANE[2])}, [f"wireload tt: {fault}"])
        assert any(fault in problem for problem in read_all(out)[("tt", "wireload")]["problems"])


def test_log_at_the_wrong_folder_fails(tmp_path):
    out = str(tmp_path / "out")
    run = wireload.Run("tt", "la")
    write_run(out, run, {"tt_cfac_0.8_rfac_0.8_wireload_1.0": ANALYSIS + "gain_db = 26\n"},
              [f"la tt cfac=0.8 rfac=0.8 wireload={factor}.0: gain_db=26" for factor in wireload.FACTORS])
    problems = read_all(out)[("tt", "la")]["problems"]
    assert any(problem.startswith("no log of la tt cfac=1.0 rfac=1.0 wireload=1.0") for problem in problems)


# The document

def test_missing_run_is_reported_and_fails(tmp_path):
    out = str(tmp_path / "out")
    fake_corner(out, blocks={name: figures for name, figures in BLOCKS.items() if name != "demux"})
    path = document(tmp_path, "`lane.eye_height_mv` loses height to the doubled loads.")
    assert wireload.main(["--report-only", "--corners", "tt", "--out", out, "--document", str(path)]) == 1
    text = path.read_text()
    assert "- `demux` at tt: not run" in text and "| tt | `demux` | 1×, 2× | `–` | – | not run |" in text


def test_flagged_margin_needs_a_sentence(tmp_path):
    out = str(tmp_path / "out")
    fake_corner(out)
    path = document(tmp_path)
    arguments = ["--report-only", "--corners", "tt", "--out", out, "--document", str(path)]
    assert wireload.main(arguments) == 1
    text = path.read_text()
    assert "- `lane.eye_height_mv` at tt: moved +40.0 % of its distance to ≥ 50 mVppd" in text
    assert wireload.unexplained(text, ["lane.eye_height_mv"]) == ["lane.eye_height_mv"]
    path.write_text(text + "Doubled loads slow `lane.eye_height_mv`'s settling.\n")
    assert wireload.main(arguments) == 0
    assert "Doubled loads slow" in path.read_text()


def test_a_sentence_must_name_the_whole_figure():
    text = (f"{wireload.BEGIN}\n- `tia.bandwidth_ghz` flagged\n{wireload.END}\n\n{wireload.WHY_HEADING}\n\n"
            "The `lane.eye_height_mv` falls; bandwidth_ghz too.\n\n## Later\n\n`clock.range_ps` here.\n")
    assert wireload.unexplained(text, ["lane.eye_height_mv", "tia.bandwidth_ghz", "clock.range_ps"]) == [
        "tia.bandwidth_ghz", "clock.range_ps"]
    assert wireload.unexplained("no heading", ["lane.errors"]) == ["lane.errors"]


def test_document_without_markers_fails(tmp_path):
    path = tmp_path / "wireload.md"
    path.write_text("# Wire load\n")
    with pytest.raises(wireload.WireloadError):
        wireload.write_section("text", str(path))


# A run through a stand-in for the sign-off tool

SIGNOFF = """#!/usr/bin/env python3
import os, sys
arguments = sys.argv[1:]
out = arguments[arguments.index("--out") + 1]
if os.environ.get("OPENBLAS_NUM_THREADS") != "1" or os.environ.get("OMP_NUM_THREADS") != "1":
    sys.exit("SIGNOFF ERROR: more than one thread")
for factor, bandwidth in (("1.0", 11.6), ("2.0", 11.1)):
    folder = os.path.join(out, "spec", "tia", "tt_wireload_" + factor)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Doing analysis at TEMP = 25.000000\\nbandwidth_ghz = %g\\n" % bandwidth)
    print("tia tt wireload=%s: bandwidth_ghz=%g" % (factor, bandwidth))
print(" ".join(arguments))
"""


def test_a_run_is_timed_with_one_thread_and_read(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text(SIGNOFF)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "8")
    out = str(tmp_path / "out")
    result = wireload.run_one(CONFIG, wireload.Run("tt", "tia"), out)
    assert result["problems"] == []
    assert result["figures"] == {1: {"bandwidth_ghz": 11.6}, 2: {"bandwidth_ghz": 11.1}}
    assert result["cpu_minutes"] is not None and result["record"]["exit_code"] == 0
    assert result["record"]["command"] == ("signoff sim signoff/kauri.toml tia --corner tt -j 1 --at wireload=1,2 "
                                           "--out OUT/tt/tia/signoff")
