"""Block measurements: log checks, data files, netlist parsing and code lines against known answers."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import measure  # noqa: E402
from model.measure import (MeasurementError, Measurements, autozero_leak, autozero_nets, check_log,  # noqa: E402
                           crossings, edge_phase, instance, log_figures, ramp_flip, read_columns, subckt_ports,
                           swept_code_sources)

CASES = os.path.join(HERE, "cases")

CLEAN = """
Circuit: kauri front end, small signal
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xla.xstage1.npeakn#t
Note: Dynamic gmin stepping completed
dac_current = 0.000150092
la_output_common = 0.46792
"""


# Logs

def test_clean_log_passes():
    check_log(CLEAN, 0)


@pytest.mark.parametrize("line", [
    "doAnalyses: DC:  Timestep too small;  vsweep = -0.2: trouble with node \"iref\"\ndc simulation(s) aborted",
    "Error: no such vector lainp",
    "Error on line 54 or its substitute:",
    "Unable to find definition of model nmos_lvt",
    "Error: unknown subckt: xctle.xautozero",
])
def test_aborted_or_failed_runs_raise_whatever_the_exit_code(line):
    with pytest.raises(MeasurementError):
        check_log(CLEAN + line + "\n", 0)


def test_singular_matrix_without_recovery_raises():
    text = "Circuit: x\nWarning: singular matrix:  check node n.xla.npeakn#t\nNote: Starting source stepping\n"
    with pytest.raises(MeasurementError):
        check_log(text, 0)


def test_nonzero_exit_raises():
    with pytest.raises(MeasurementError):
        check_log(CLEAN, 1)


def test_log_figures_need_each_name_once():
    assert log_figures(CLEAN, ["dac_current", "la_output_common"]) == {"dac_current": 0.000150092,
                                                                     "la_output_common": 0.46792}
    with pytest.raises(MeasurementError):
        log_figures(CLEAN, ["tia_noise_total"])
    with pytest.raises(MeasurementError):
        log_figures(CLEAN + "dac_current = 0.0001\n", ["dac_current"])
    with pytest.raises(MeasurementError):
        log_figures("dac_current = Failed\n", ["dac_current"])


# Data files

def test_read_columns_takes_every_other_column(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1 10 1 20\n2 11 2 21\n3 12 3 22\n")
    scale, values = read_columns(str(path), 2)
    assert scale.tolist() == [1, 2, 3]
    assert values.tolist() == [[10, 20], [11, 21], [12, 22]]


def test_missing_garbled_or_short_data_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(str(tmp_path / "absent.txt"), 1)
    with pytest.raises(MeasurementError):
        read_columns(os.path.join(CASES, "garbled_waves.txt"), 2)
    path = tmp_path / "nan.txt"
    path.write_text("1 10 1 nan\n2 11 2 21\n")
    with pytest.raises(MeasurementError):
        read_columns(str(path), 2)
    path.write_text("1 10 1 20\n2 11 2 21\n")
    with pytest.raises(MeasurementError):
        read_columns(str(path), 3)
    with pytest.raises(MeasurementError):
        read_columns(str(path), 2, rows=10)


def test_code_sweep_needs_every_code_once(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{code} {code * 1e-3} \n" for code in range(-3, 4)))
    assert np.allclose(measure.code_sweep(str(path), np.arange(-3, 4)), np.arange(-3, 4) * 1e-3)
    for codes in (np.arange(-3, 5), np.arange(-3, 3), np.arange(-2, 5)):
        with pytest.raises(MeasurementError):
            measure.code_sweep(str(path), codes)
    with pytest.raises(MeasurementError):
        measure.code_sweep(str(tmp_path / "absent.txt"), np.arange(-3, 4))


# Netlists and codes

def test_ports_follow_continuation_lines():
    ports = subckt_ports(os.path.join(ROOT, "analog/rx_lane.sp"), "rx_lane")
    assert ports[:3] == ["vdd", "vss", "pad"]
    assert ports[-2:] == ["clk1g", "clk500"]
    assert [port for port in ports if port.startswith("dly")] == [f"dly{k}" for k in range(1, 64)]


def test_instance_ties_ports_by_name_and_vss_to_ground():
    line = instance("tiaa", os.path.join(ROOT, "analog/tia_half.sp"), "tia_half", {"in": "pad", "out": "tiaa"})
    assert line == "Xtiaa pad tiaa vb1 vb2 vdd 0 tia_half"
    with pytest.raises(MeasurementError):
        instance("none", os.path.join(ROOT, "analog/tia_half.sp"), "no_such_cell", {})


def evaluate_line(line, control):
    """The level of a swept code line's B source for a control voltage, with vdd = 1."""
    expression = line.split("v=", 1)[1].replace("{vdd}", "1").replace(f"v(value)", repr(float(control)))
    return eval(expression, {"floor": math.floor})


@pytest.mark.parametrize("width, signed, values", [(9, False, [0, 1, 141, 300, 511]),
                                                   (8, True, [-128, -57, -1, 0, 1, 64, 127])])
def test_swept_code_lines_give_each_bit(width, signed, values):
    lines = swept_code_sources("b", width, "value", signed=signed)
    for value in values:
        word = value % (1 << width)
        levels = [evaluate_line(line, value) for line in lines]
        assert levels == [(word >> bit) & 1 for bit in reversed(range(width))]


# Slicer ramps

def test_ramp_flip_brackets_a_rising_and_a_falling_edge():
    values = np.array([-6.0, -4.0, -2.0, 0.0, 2.0])
    assert ramp_flip(values, [0, 0, 0, 1, 1], 0) == (-2.0, 0.0)
    assert ramp_flip(values[::-1], [1, 1, 0, 0, 0], 1) == (-2.0, 0.0)
    assert ramp_flip(values[::-1], [1, 1, 1, 1, 0], 1) == (-6.0, -4.0)


def test_ramp_flip_takes_the_first_change_where_the_decisions_toggle():
    values = np.array([-6.0, -4.0, -2.0, 0.0, 2.0])
    assert ramp_flip(values, [0, 1, 0, 1, 1], 0) == (-6.0, -4.0)
    assert ramp_flip(values[::-1], [1, 1, 0, 1, 0], 1) == (-2.0, 0.0)


@pytest.mark.parametrize("decisions, first", [
    ([0, 0, 0, 0, 0], 0),
    ([1, 1, 1, 1, 1], 1),
    ([0, 1, 0, 1, 0], 0),
    ([1, 1, 0, 0, 0], 0),
    ([0], 0),
])
def test_ramp_flip_refuses_a_ramp_that_does_not_cross(decisions, first):
    assert ramp_flip(np.arange(len(decisions), dtype=float), decisions, first) is None


def test_ramp_edges_give_both_brackets_and_refuse_a_ramp_that_never_falls():
    # rising between -200.3 and -198.2 mV, falling between -204.7 and -206.9 mV
    up = np.array([-204.7, -202.5, -200.3, -198.2]) * 1e-3
    down = np.array([-200.4, -202.5, -204.7, -206.9]) * 1e-3
    values = np.concatenate([up, down])
    rising, falling = measure.ramp_edges(96, values, [0, 0, 0, 1, 1, 1, 1, 0], 4, "fine")
    assert rising == pytest.approx((-200.3e-3, -198.2e-3))
    assert falling == pytest.approx((-206.9e-3, -204.7e-3))
    # the slicer's falling edge lies below the ramp, as it did at ff_cold
    with pytest.raises(MeasurementError):
        measure.ramp_edges(96, values, [0, 0, 0, 1, 1, 1, 1, 1], 4, "fine")


# Autozero switch

def leak_figures(off, on):
    return {"autozero_off_up": off / 2 + 1e-4, "autozero_off_down": -off / 2 + 1e-4,
            "autozero_on_up": on / 2 - 2e-5, "autozero_on_down": -on / 2 - 2e-5,
            "autozero_off_points": 2.0, "autozero_on_points": 2.0}


def test_autozero_leak_of_known_swings():
    assert autozero_leak(leak_figures(6.6e-3, 1.0e-3)) == pytest.approx(1.0e-3 / 6.6e-3, rel=1e-9)
    assert autozero_leak(leak_figures(-6.6e-3, -1.0e-3)) == pytest.approx(1.0e-3 / 6.6e-3, rel=1e-9)
    assert autozero_leak(leak_figures(6.6e-3, 0.0)) == 0.0


@pytest.mark.parametrize("off, on", [(6.6e-3, -1.0e-3), (6.6e-3, 6.6e-3), (1.0e-3, 1.2e-3), (0.2e-3, 0.03e-3)])
def test_autozero_leak_refuses_a_sign_change_no_attenuation_or_no_swing(off, on):
    with pytest.raises(MeasurementError):
        autozero_leak(leak_figures(off, on))


@pytest.mark.parametrize("points", [1.0, 3.0])
def test_autozero_leak_refuses_a_sweep_of_other_than_two_points(points):
    figures = {**leak_figures(6.6e-3, 1.0e-3), "autozero_on_points": points}
    with pytest.raises(MeasurementError):
        autozero_leak(figures)


def switch_netlist(tmp_path, ports):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt autozero {ports}\nR1 inp inn 1k\n.ends autozero\n")
    return str(path)


def test_autozero_nets_follow_the_parent_and_the_switch_ports(tmp_path):
    line = next(line for line in open(os.path.join(ROOT, "analog/ctle.sp")) if line.lower().startswith("xautozero"))
    first, second = line.split()[1:3]
    assert autozero_nets(switch_netlist(tmp_path, "inp inn enable vdd vss")) == (first, second)
    assert autozero_nets(switch_netlist(tmp_path, "inn inp enable vdd vss")) == (second, first)
    with pytest.raises(MeasurementError):
        autozero_nets(switch_netlist(tmp_path, "a b enable vdd vss"))
    (tmp_path / "cells.spice").write_text("* no switch\n")
    with pytest.raises(MeasurementError):
        autozero_nets(str(tmp_path / "cells.spice"))


# Edges

def test_crossings_of_a_known_sine():
    frequency, lag = 4e9, 0.3
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(2 * np.pi * frequency * time - lag)
    rises = crossings(time, wave, 0.0, "rise")
    falls = crossings(time, wave, 0.0, "fall")
    shift = lag / (2 * np.pi * frequency)
    assert np.allclose(rises, shift + np.arange(4) / frequency, atol=1e-15)
    assert np.allclose(falls, shift + (np.arange(4) + 0.5) / frequency, atol=1e-15)


def test_edge_phase_needs_exactly_one_edge():
    edges = np.array([100e-12, 225e-12, 350e-12])
    assert edge_phase(edges, 200e-12, 325e-12) == pytest.approx(100e-12)
    with pytest.raises(MeasurementError):
        edge_phase(edges, 0.0, 300e-12)
    with pytest.raises(MeasurementError):
        edge_phase(edges, 400e-12, 500e-12)


# The measurement set

def complete_measurements():
    count = 20
    frequency = np.logspace(4, 11, count)
    response = np.ones(count, dtype=complex)
    return Measurements(
        vdd=0.7, frequency=frequency, detector_response=response, tia_mean=np.array([150e-6, 300e-6]),
        tia_response=np.vstack([response, response]), tia_noise_frequency=frequency,
        tia_noise_density=np.ones(count) * 1e-11, tia_noise_rms=2e-6, ctle_response=np.vstack([response] * 16),
        la_first_response=response, la_second_response=response, la_sweep_input=np.linspace(-0.2, 0.2, 5),
        la_sweep_middle=np.linspace(-0.1, 0.1, 5), la_sweep_output=np.linspace(-0.15, 0.15, 5),
        la_output_common=0.45, meandac_code=np.arange(512), meandac_current=np.arange(512) * 1e-6,
        slicer_trim_code=np.array([-96, 0, 96]), slicer_trim_threshold=np.array([0.16, 0.0, -0.16]),
        slicer_hysteresis=np.array([-2e-3, 0.0, 5e-3]), slicer_aperture_step=np.zeros(3),
        slicer_aperture_level=np.zeros(3),
        slicer_aperture_decision=np.zeros(3), slicer_resolve_time=np.array([24e-12, 19e-12]),
        slicer_resolve_input=np.array([1e-3, 10e-3]), slicer_noise_density=4e-9,
        clock_code=np.array([0, 32, 63]), clock_rise=np.array([39e-12, 99e-12, 33e-12]),
        clock_complement_rise=np.array([101e-12, 37e-12, 96e-12]), clock_first_rise=np.array([289e-12, 349e-12,
                                                                                            408e-12]),
        datapath_code=12, datapath_bits=np.ones(4), datapath_start=0.4e-9, datapath_mean_dac=150.0,
        datapath_time=np.linspace(0, 1e-9, 10), datapath_output=np.zeros(10), datapath_input=np.zeros(10),
        datapath_middle=np.zeros(10), autozero_leak=0.15, chain_noise_code=np.array([0, 5, 10, 15]),
        chain_noise_frequency=frequency, chain_noise_stages=np.array(["tia_a", "ctle1"]),
        chain_noise_stage_density=np.full((4, 2, count), 1e-8), chain_noise_transimpedance=np.ones((4, count)),
        offset_code=np.array([-128, 0, 127]), offset_voltage=np.array([-0.08, 0, 0.08]))


def test_a_complete_set_passes_and_survives_a_file(tmp_path):
    measurements = complete_measurements()
    measurements.check()
    path = tmp_path / "measurements.npz"
    measurements.to_npz(path)
    again = Measurements.from_npz(path)
    assert np.array_equal(again.ctle_response, measurements.ctle_response)
    assert again.tia_noise_rms == measurements.tia_noise_rms


@pytest.mark.parametrize("name, value", [
    ("tia_noise_rms", float("nan")),
    ("frequency", None),
    ("meandac_current", np.zeros(0)),
    ("la_second_response", np.ones(19, dtype=complex)),
    ("ctle_response", np.ones((15, 20), dtype=complex)),
    ("clock_first_rise", np.array([289e-12])),
    ("datapath_middle", np.zeros(9)),
    ("offset_voltage", np.array([0.0, 0.1])),
    ("slicer_hysteresis", np.array([0.0, 5e-3])),
    ("autozero_leak", float("nan")),
    ("autozero_leak", None),
    ("tia_noise_rms", np.ones((3, 1)) * 2e-6),
    ("datapath_code", np.array([12, 12])),
    ("chain_noise_stage_density", np.full((4, 3, 20), 1e-8)),
    ("chain_noise_stage_density", np.full((4, 2, 20), np.inf)),
    ("chain_noise_transimpedance", np.ones((3, 20))),
    ("chain_noise_stages", np.array([])),
])
def test_a_missing_or_garbled_measurement_fails(name, value):
    measurements = complete_measurements()
    setattr(measurements, name, value)
    with pytest.raises(MeasurementError):
        measurements.check()


def test_measure_blocks_refuses_missing_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        measure.measure_blocks(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 0.7)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(MeasurementError):
        measure.measure_blocks(str(tmp_path), str(header), str(netlist), 0.7)


def test_front_end_deck_includes_the_corner_and_the_parents(tmp_path):
    # the leaf cells in one file, as the sign-off tool gives them
    netlist = tmp_path / "cells.spice"
    leaves = ["tia_half", "meandac", "bias", "ctle_stage", "la_stage", "slicer", "autozero", "offsetdac"]
    netlist.write_text("".join(open(os.path.join(ROOT, "analog", f"{leaf}.sp")).read() for leaf in leaves))
    netlist = str(netlist)
    text = measure.front_end_deck("/corner/header.spice", netlist, [150, 300])
    assert ".include /corner/header.spice" in text
    assert f".include {netlist}" in text
    for parent in ("analog/ctle.sp", "analog/la.sp", "benches/detector.sp"):
        assert re.search(rf"\.include \S*{re.escape(parent)}", text)
    assert "set num_threads=1" in text
    assert len(re.findall(r'^echo "retried ac_(code\d+|second)"', text, re.MULTILINE)) == 17


def cell_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    leaves = ["tia_half", "meandac", "bias", "ctle_stage", "la_stage", "slicer", "autozero", "offsetdac"]
    netlist.write_text("".join(open(os.path.join(ROOT, "analog", f"{leaf}.sp")).read() for leaf in leaves))
    return str(netlist)


def test_front_end_deck_retries_each_analysis_on_the_other_solver(tmp_path):
    text = measure.front_end_deck("/corner/header.spice", cell_netlist(tmp_path), [150, 300])
    circuit, control = text.split(".control")
    assert re.search(r"^\.option .*\bklu\b", circuit, re.MULTILINE)
    lines = control.splitlines()
    analyses = [index for index, line in enumerate(lines) if re.match(r"(op|ac|dc|noise|tran)\b", line)]
    first_tries = [index for index in analyses if lines[index - 1] == "setplot const"]
    assert len(first_tries) == 26 and 2 * len(first_tries) == len(analyses)
    for index in first_tries:
        assert lines[index + 1].startswith("if ")
        assert lines[index + 2].startswith('echo "retried ')
        assert lines[index + 3:index + 7] == ["option sparse", lines[index], "option klu", "end"]
    # the leak sweeps switch autozero on between them and restore it
    assert control.count("alter vautozero = $supply") == 1
    assert control.rindex("alter vautozero = 0") > control.index("alter vautozero = $supply")
    assert len(re.findall(r'^echo "autozero_(on|off)_(up|down|points) = ', control, re.MULTILINE)) == 6
    assert re.search(r"^dc voffsetvalue -128 127 1$", control, re.MULTILINE)
    # every operating point starts with gmin stepping
    assert lines.index("option noopiter") < analyses[0]


def test_mean_dac_deck_sweeps_every_code_once_in_runs_that_append(tmp_path):
    control = measure.meandac_deck("/corner/header.spice", cell_netlist(tmp_path)).split(".control")[1]
    lines = control.splitlines()
    sweeps = [index for index, line in enumerate(lines) if line.startswith("dc ")]
    codes = []
    for index in sweeps:
        found = re.fullmatch(r"dc vdacvalue (\d+) (\d+) 1", lines[index])
        assert found and lines[index + 1] == "wrdata meandac.txt i(vdacsense)"
        codes += list(range(int(found.group(1)), int(found.group(2)) + 1))
    assert codes == list(range(512))
    assert lines.index("set appendwrite") < sweeps[0] and lines.index("option noopiter") < sweeps[0]


def test_tia_noise_deck_has_no_la_and_runs_on_sparse(tmp_path):
    text = measure.tia_noise_deck("/corner/header.spice", cell_netlist(tmp_path), 150)
    circuit, control = text.split(".control")
    assert not re.search(r"^X\S+ .* la\s*$", circuit, re.MULTILINE)
    assert re.search(r"^Xctle .* ctle\s*$", circuit, re.MULTILINE)
    assert not re.search(r"\bklu\b", circuit)
    assert len(re.findall(r"^noise v\(tiaa, tiab\) itest", control, re.MULTILINE)) == 1
    assert control.index("alter @iphoto[dc]") < control.index("\nnoise ")
    # the noise's own operating point starts from gmin stepping, on SPARSE
    lines = control.split("\n")
    noise = next(index for index, line in enumerate(lines) if line.startswith("noise "))
    assert lines[noise - 1] == "option noopiter"
    assert control.rindex("option sparse", 0, control.index("\nnoise ")) > control.rindex("option klu", 0,
                                                                                          control.index("\nnoise "))


# Retried analyses in the log

FAILED_TRY = """Warning: Dynamic gmin stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
boffset0#branch    nan    doAnalyses: AC:  Timestep too small; frequency = 1e+11: trouble with node "iref"
ac simulation(s) aborted
"""


def test_a_retried_analysis_passes_the_log_check():
    check_log(CLEAN + FAILED_TRY + "retried ac_code11\nNote: Dynamic gmin stepping completed\n", 0)


@pytest.mark.parametrize("log", [
    CLEAN + FAILED_TRY,
    CLEAN + FAILED_TRY + FAILED_TRY + "retried ac_code11\n",
    CLEAN + FAILED_TRY + "retried ac_code11\nError: no such vector tiaa\n",
    CLEAN + "retried ac_code11\n",
])
def test_an_abort_without_its_own_retry_fails_the_log_check(log):
    with pytest.raises(MeasurementError):
        check_log(log, 0)


def wire_capacitance(tmp_path, factor, cfac):
    """The value ngspice gives a wire load in a block deck's preamble at a wire-load factor."""
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.param vdd=0.7 rfac=1 cfac={cfac}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    loaded = measure.loaded_header(str(tmp_path), str(header), factor)
    deck = tmp_path / "load.sp"
    deck.write_text(measure.preamble("wire load", loaded, str(netlist), parents=False)
                    + "Rload node 0 1k\nCw_node node 0 {cw}\n.control\nop\nlet value = @cw_node[capacitance]\n"
                    + 'echo "capacitance = $&value"\n.endc\n.end\n')
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"capacitance = (\S+)", result.stdout)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


@pytest.mark.parametrize("factor", [1.0, 2.0])
@pytest.mark.parametrize("cfac", [0.8, 1.2])
def test_wire_load_factor_reaches_every_wire_capacitor(tmp_path, factor, cfac):
    assert wire_capacitance(tmp_path, factor, cfac) == pytest.approx(0.15e-15 * cfac * factor, rel=1e-6)


def test_wire_load_factor_must_be_positive(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    for factor in (0.0, -2.0, float("nan")):
        with pytest.raises(MeasurementError):
            measure.loaded_header(str(tmp_path), str(header), factor)
