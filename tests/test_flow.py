"""Flow bench: its report readers against reports with known answers, and the planted layout fault."""
import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

FAULT = os.path.join(HERE, "faults", "flow_clk500_default_edges.patch")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def blocks(text):
    return [block for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE) if block.strip()]


# Clocks and constraints

def test_clock_report_gives_both_periods():
    clocks = flow.clock_properties(case("flow_clocks.rpt"))
    assert clocks["clk1g"] == (1000.0, 0.0, 500.0)
    assert clocks["clk500"] == (2000.0, 500.0, 1500.0)


def test_clock_report_without_clk500_fails():
    text = "\n".join(line for line in case("flow_clocks.rpt").splitlines() if not line.startswith("clk500"))
    with pytest.raises(flow.FlowError, match="no clock clk500"):
        flow.clock_properties(text)


def test_garbled_clock_report_fails():
    text = case("flow_clocks.rpt").replace("2000.00      500.00   1500.00", "2000.00 (virtual)")
    with pytest.raises(flow.FlowError):
        flow.clock_properties(text)


def test_derate_of_the_constraints_as_written():
    assert flow.derate_pct(case("flow_constraints.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, least", [("0.9500", "1.0200", 2.0), ("0.9700", "1.0500", 3.0)])
def test_derate_is_the_lesser_side(early, late, least):
    text = case("flow_constraints.sdc").replace("-early 0.9500", f"-early {early}").replace("-late 1.0500",
                                                                                              f"-late {late}")
    assert flow.derate_pct(text) == pytest.approx(least)


def test_derate_on_cells_only_leaves_nets_underated():
    text = case("flow_constraints.sdc").replace("set_timing_derate -early", "set_timing_derate -cell_delay -early")
    text = text.replace("set_timing_derate -late", "set_timing_derate -cell_delay -late")
    assert flow.derate_pct(text) == 0


def test_missing_derate_reads_zero():
    text = re.sub(r"^set_timing_derate.*$", "", case("flow_constraints.sdc"), flags=re.MULTILINE)
    assert flow.derate_pct(text) == 0


def test_derate_on_named_cells_fails():
    text = case("flow_constraints.sdc") + "set_timing_derate -late 1.1000 [get_cells {u_deser2}]\n"
    with pytest.raises(flow.FlowError, match="unread derate"):
        flow.derate_pct(text)


def test_clock_figures_of_the_generated_file():
    text = ("set divider_delay_early_ps 7.31\nset divider_delay_late_ps 16.62\n"
            "set tree_clock_to_d16_min_ps 13.36\nset tree_clock_to_d16_max_ps 39.55\n")
    figures = flow.clock_figures(text)
    assert figures["divider_delay_early_ps"] == pytest.approx(7.31)
    assert figures["tree_clock_to_d16_max_ps"] == pytest.approx(39.55)


def test_clock_figures_missing_one_fail():
    with pytest.raises(flow.FlowError, match="divider_delay_late_ps 0 times"):
        flow.clock_figures("set divider_delay_early_ps 7.31\nset tree_clock_to_d16_min_ps 13.36\n"
                           "set tree_clock_to_d16_max_ps 39.55\n")


def test_committed_clock_figures_are_read():
    with open(flow.CLOCK_FIGURES) as handle:
        figures = flow.clock_figures(handle.read())
    assert figures["divider_delay_early_ps"] <= figures["divider_delay_late_ps"]
    assert figures["tree_clock_to_d16_min_ps"] <= figures["tree_clock_to_d16_max_ps"]


# Crossing

def test_crossing_window_of_the_lane():
    slack, error = flow.crossing(case("flow_crossing.rpt"), 500 + 7.31)
    assert slack == pytest.approx(325.60)
    assert error == pytest.approx(0, abs=1e-6)


def test_crossing_window_error_has_both_signs():
    text = case("flow_crossing.rpt")
    assert flow.crossing(text, 520.0)[1] == pytest.approx(12.69)
    assert flow.crossing(text, 495.0)[1] == pytest.approx(12.31)


def test_default_edges_give_a_whole_period():
    slack, error = flow.crossing(case("flow_crossing_default_edges.rpt"), 500 + 7.31)
    assert error == pytest.approx(500.0)
    assert error > flow.CROSSING_TOLERANCE_PS
    assert slack == pytest.approx(825.60)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_slack_is_the_worst_in_either_order(order):
    text = "".join(blocks(case("flow_crossing.rpt"))[::order])
    assert flow.crossing(text, 507.31)[0] == pytest.approx(325.60)


def test_crossing_window_error_is_the_worst_path():
    paths = blocks(case("flow_crossing.rpt"))
    late = paths[3].replace("   7.31  507.31   clock source latency", "  37.31  537.31   clock source latency")
    for text in ("".join(paths[:3] + [late]), "".join([late] + paths[:3])):
        assert flow.crossing(text, 507.31)[1] == pytest.approx(30.0)


def test_crossing_without_a_corner_fails():
    text = "".join(block for block in blocks(case("flow_crossing.rpt")) if "Corner: fast" not in block)
    with pytest.raises(flow.FlowError, match="no path at corner fast"):
        flow.crossing(text, 507.31)


def test_crossing_cut_short_fails():
    with pytest.raises(flow.FlowError, match="two source latencies"):
        flow.crossing(case("flow_crossing_garbled.rpt"), 507.31)


def test_crossing_after_a_timer_warning_is_read():
    text = "Warning 1062: generated clock clk500 source pin clk500_i missing paths from master clock clk1g.\n"
    assert flow.crossing(text + case("flow_crossing.rpt"), 507.31)[0] == pytest.approx(325.60)


def test_crossing_after_other_text_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.crossing("Error: no such clock\n" + case("flow_crossing.rpt"), 507.31)


def test_crossing_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.crossing("No paths found.\n", 507.31)


def test_crossing_between_other_clocks_fails():
    text = case("flow_crossing.rpt").replace("clock clk500 (rise edge)", "clock clk1g (rise edge)")
    with pytest.raises(flow.FlowError, match="from clk1g to clk1g"):
        flow.crossing(text, 507.31)


def test_slack_marked_against_its_sign_fails():
    text = case("flow_crossing.rpt").replace("325.60   slack (MET)", "-325.60   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.crossing(text, 507.31)


# Reports that are missing

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no clock report"):
        flow.read(str(tmp_path / "kauri_final_clocks.rpt"), "clock report")


def test_empty_report_fails(tmp_path):
    path = tmp_path / "kauri_final_clocks.rpt"
    path.write_text("\n")
    with pytest.raises(flow.FlowError, match="empty"):
        flow.read(str(path), "clock report")


# Cores

def test_cores_are_capped(monkeypatch):
    monkeypatch.delenv("NUM_CORES", raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert flow.cores() == flow.CORE_CAP
    monkeypatch.setattr(os, "cpu_count", lambda: 1)
    assert flow.cores() == 1


def test_cores_follow_num_cores(monkeypatch):
    monkeypatch.setenv("NUM_CORES", "3")
    assert flow.cores() == 3
    monkeypatch.setenv("NUM_CORES", "two")
    with pytest.raises(flow.FlowError):
        flow.cores()


# Planted layout fault

def test_fault_patch_applies_to_a_copy_of_the_flow(tmp_path):
    shutil.copytree(os.path.join(ROOT, "flow"), tmp_path / "flow")
    with open(FAULT) as handle:
        first = handle.readline()
    assert first.startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", FAULT], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower() and "offset" not in result.stdout.lower(), result.stdout
    with open(tmp_path / "flow" / "constraint.sdc") as handle:
        patched = handle.read()
    assert re.search(r"^create_clock -name clk500 -period 2000 \[get_ports clk500_i\]$", patched, re.MULTILINE)
    assert "create_generated_clock" not in patched


# The constraints alone, timed by OpenSTA on a netlist of one crossing register pair

STA_SCRIPT = """
set lib {lib}
define_corners slow fast
read_liberty -corner slow $lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
read_liberty -corner slow $lib/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz
read_liberty -corner fast $lib/asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib
read_liberty -corner fast $lib/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz
read_verilog {netlist}
link_design rx_logic
set ::env(KAURI_FLOW_DIR) {flow}
read_sdc {flow}/constraint.sdc
set_propagated_clock [all_clocks]
report_clock_properties > {out}/clocks.rpt
write_sdc -no_timestamp {out}/constraints.sdc
# the crossing as the flow's report script asks for it
foreach corner {{slow fast}} {{
  report_checks -path_delay max -from [get_clocks clk1g] -to [get_clocks clk500] -corner $corner \\
    -format full_clock_expanded -digits 2 >> {out}/crossing.rpt
}}
"""


def time_constraints(flow_folder, out):
    """Time the crossing pair under a flow folder's constraints; the window error in ps, periods and derate."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is needed")
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    script = out / "crossing.tcl"
    script.write_text(STA_SCRIPT.format(lib=os.path.join(home, "platforms", "asap7", "lib", "NLDM"),
                                        netlist=os.path.join(CASES, "flow_crossing_netlist.v"),
                                        flow=flow_folder, out=out))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0 and "Error" not in result.stdout, result.stdout + result.stderr
    with open(os.path.join(flow_folder, "clock_figures.tcl")) as handle:
        lane = flow.clock_figures(handle.read())
    clocks = flow.clock_properties((out / "clocks.rpt").read_text())
    expected = clocks["clk1g"][0] / 2 + lane["divider_delay_early_ps"]
    _, error = flow.crossing((out / "crossing.rpt").read_text(), expected)
    return error, clocks, flow.derate_pct((out / "constraints.sdc").read_text())


def test_constraints_check_the_lane_crossing(tmp_path):
    error, clocks, derate = time_constraints(os.path.join(ROOT, "flow"), tmp_path)
    assert error < 1
    assert clocks["clk1g"][0] == pytest.approx(1000)
    assert clocks["clk500"] == (pytest.approx(2000), pytest.approx(500), pytest.approx(1500))
    assert derate == pytest.approx(5.0)


def test_fault_moves_the_crossing_window(tmp_path):
    shutil.copytree(os.path.join(ROOT, "flow"), tmp_path / "flow")
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", FAULT], cwd=tmp_path, check=True,
                   capture_output=True)
    out = tmp_path / "timing"
    out.mkdir()
    error, clocks, _ = time_constraints(str(tmp_path / "flow"), out)
    assert error == pytest.approx(500, abs=1)
    assert clocks["clk500"][1] == pytest.approx(0)


# Layout checks and size

def test_route_report_counts_each_violation():
    assert flow.route_violations(case("flow_route_drc.rpt")) == 3


def test_clean_route_report_is_empty():
    assert flow.route_violations("") == 0


def test_route_report_cut_short_fails():
    text = case("flow_route_drc.rpt").rsplit("\tbbox", 1)[0]
    with pytest.raises(flow.FlowError, match="3 violation types and 2 boxes"):
        flow.route_violations(text)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no route DRC report"):
        flow.read_route_report(str(tmp_path / "5_route_drc.rpt"))


def test_design_size_leaves_out_fill_and_tap_cells():
    cells, area = flow.design_size(case("flow_final_report.log"))
    assert cells == 37892 - 4120 - 836
    assert area == pytest.approx(4425)


def test_design_size_without_the_area_fails():
    text = case("flow_final_report.log").replace("Design area", "Area")
    with pytest.raises(flow.FlowError, match="area 0 times"):
        flow.design_size(text)


def test_design_size_with_a_garbled_row_fails():
    text = case("flow_final_report.log").replace("  Inverter                               3805",
                                                 "  Inverter                               many")
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.design_size(text)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_of_a_corner_in_either_order(order):
    text = "".join(blocks(case("flow_crossing.rpt"))[::order])
    assert flow.worst_slack(text) == pytest.approx(325.60)
