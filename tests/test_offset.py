"""Slicer offset bench against stand-in slicers with known offsets."""
import os
import stat
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import offset  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

LSB = 2e-3


def stand_in(offsets, lsb=LSB, memory=0.0):
    """Probe decisions of stand-in slicers at zero input: a slicer decides one when zero lies above its threshold,
    the offset less the trim code's shift, moved up by half the memory after a one and down after a zero."""
    def probe_decisions(step, codes):
        decided = {}
        for label, code in codes.items():
            last = 0
            cycles = []
            for _ in range(offset.PROBE_CYCLES):
                threshold = offsets[label] - code * lsb + (memory / 2 if last else -memory / 2)
                last = int(0.0 > threshold)
                cycles.append(last)
            decided[label] = np.array(cycles)
        return decided
    return probe_decisions


# Trim search

def test_trim_search_finds_a_positive_offset_with_the_logic_probes():
    searches = offset.trim_search(["a"], stand_in({"a": 10.5e-3}))
    search = searches["a"]
    assert [code for code, _ in search.probes] == [0, 64, 32, 16, 8, 4, 6, 5]
    assert [passed for _, passed in search.probes] == [True, False, False, False, False, True, False, True]
    assert search.code == 6
    assert not search.rail


def test_trim_search_finds_a_negative_offset():
    search = offset.trim_search(["b"], stand_in({"b": -7.3e-3}))["b"]
    assert search.code == -3
    assert not search.rail
    assert [code for code, _ in search.probes][:3] == [0, -64, -32]


def test_trim_search_leaves_each_slicer_within_one_step_below_zero():
    offsets = {label: value for label, value in enumerate(np.linspace(-40e-3, 40e-3, 17) + 0.3e-3)}
    searches = offset.trim_search(list(offsets), stand_in(offsets))
    for label, value in offsets.items():
        residual = value - searches[label].code * LSB
        assert -LSB <= residual < 0, (label, value, searches[label].code)
        assert np.sign(searches[label].code) == np.sign(value)


def test_trim_search_passes_a_slicer_that_alternates():
    # Half ones pass, as the logic's window with at most half ones does
    assert offset.probe_passes([1, 0, 1, 0])
    assert offset.probe_passes([0, 0, 0, 0])
    assert not offset.probe_passes([1, 1, 0, 1])
    memory = 3e-3
    search = offset.trim_search(["m"], stand_in({"m": 4.2e-3}, memory=memory))["m"]
    assert search.code == int(np.floor((4.2e-3 + memory / 2) / LSB)) + 1


def test_probe_refuses_decisions_that_are_not_bits():
    with pytest.raises(offset.OffsetError):
        offset.probe_passes([])
    with pytest.raises(offset.OffsetError):
        offset.probe_passes([0, 2, 1, 0])


def test_trim_search_at_the_top_rail():
    search = offset.trim_search(["high"], stand_in({"high": 0.4}))["high"]
    assert search.code == 127
    assert search.rail
    assert all(passed for _, passed in search.probes)


def test_trim_search_at_the_bottom_rail():
    search = offset.trim_search(["low"], stand_in({"low": -0.4}))["low"]
    assert search.code == -127
    assert search.rail
    assert not any(passed for _, passed in search.probes)


def test_search_helpers_match_the_logic():
    assert offset.midpoint(-128, 128) == 0
    assert offset.midpoint(4, 8) == 6
    assert offset.midpoint(-8, -5) == -7
    assert offset.searching(5, 6) is False
    assert offset.searching(4, 6) is True
    assert offset.to_signed(128) == 127
    assert offset.to_signed(-129) == -128


# Ramps and worst values

def ramp_decisions(inputs, after_zero, after_one):
    """Decisions of a stand-in slicer whose threshold depends on its last decision."""
    last = 0
    decided = []
    for value in inputs:
        last = int(value > (after_one if last else after_zero))
        decided.append(last)
    return np.array(decided)


def test_flip_point_on_a_rising_ramp_of_either_sign():
    ramp = np.arange(-10e-3, 10.5e-3, 1e-3)
    point, bracket = offset.flip_point(ramp, ramp_decisions(ramp, 3.4e-3, 3.4e-3))
    assert bracket == pytest.approx((3e-3, 4e-3), abs=1e-12)
    assert point == pytest.approx(3.5e-3, abs=1e-12)
    point, _ = offset.flip_point(ramp, ramp_decisions(ramp, -6.2e-3, -6.2e-3))
    assert point == pytest.approx(-6.5e-3, abs=1e-12)


def test_flip_point_fails_without_a_flip():
    ramp = np.arange(-5e-3, 5.5e-3, 1e-3)
    with pytest.raises(offset.OffsetError):
        offset.flip_point(ramp, np.zeros(len(ramp), dtype=int))
    with pytest.raises(offset.OffsetError):
        offset.flip_point(ramp, np.ones(len(ramp), dtype=int))


def test_flip_point_after_zeros_ignores_the_memory_of_a_one():
    # A ramp up reads the threshold after zeros, however a one would move the next threshold
    ramp = offset.rising_ramp(-6e-3, 6e-3, 1e-3)
    assert len(ramp) == 13
    point, _ = offset.flip_point(ramp, ramp_decisions(ramp, 2.3e-3, -0.6e-3))
    assert point == pytest.approx(2.5e-3, abs=1e-12)


def test_rising_ramp_needs_whole_steps():
    assert offset.rising_ramp(-2e-3, 2e-3, 1e-3) == pytest.approx([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    with pytest.raises(offset.OffsetError):
        offset.rising_ramp(0.0, 2.5e-3, 1e-3)
    with pytest.raises(offset.OffsetError):
        offset.rising_ramp(0.0, 1e-3, 1e-3)


def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert offset.worst_magnitude([1e-3, -3e-3, 2e-3]) == pytest.approx(-3e-3)
    assert offset.worst_magnitude([2e-3, 1e-3, -3e-3]) == pytest.approx(-3e-3)
    assert offset.worst_magnitude([2.5e-3, -2.4e-3]) == pytest.approx(2.5e-3)
    assert offset.worst_magnitude([-2.4e-3, 2.5e-3]) == pytest.approx(2.5e-3)
    with pytest.raises(offset.OffsetError):
        offset.worst_magnitude([])
    with pytest.raises(offset.OffsetError):
        offset.worst_magnitude([1e-3, float("nan")])


# Netlist

def test_trim_nets_are_twos_complement_most_significant_first():
    assert offset.trim_nets(0) == ["0"] * 8
    assert offset.trim_nets(-1) == ["vdd"] * 8
    assert offset.trim_nets(5) == ["0"] * 5 + ["vdd", "0", "vdd"]
    assert offset.trim_nets(-128) == ["vdd"] + ["0"] * 7
    with pytest.raises(offset.OffsetError):
        offset.trim_nets(128)


def test_each_seed_draws_its_own_slicer_the_same_every_time():
    with open(os.path.join(ROOT, "analog", "slicer.sp")) as handle:
        leaves = offset.subcircuits(handle.read())
    first, names = offset.slicer_copies([1, 2], leaves)
    again, _ = offset.slicer_copies([1, 2], leaves)
    assert first == again
    assert names == {1: "slicer_s1", 2: "slicer_s2"}
    one, two = first.split("\n\n")
    devices = [line for line in one.splitlines() if line[0] in "Nn"]
    assert devices and all("delvtrand=" in line for line in devices)
    assert one.replace("slicer_s1", "") != two.replace("slicer_s2", "")


def test_seeds_alternate_between_slicer_e_and_o_loads():
    assert [offset.place(seed) for seed in (1, 2, 3, 4)] == ["e", "o", "e", "o"]
    slicer_e = "\n".join(offset.slicer_lines(1, "slicer_s1", 0, [0.0, 1e-3]))
    slicer_o = "\n".join(offset.slicer_lines(2, "slicer_s2", 0, [0.0, 1e-3]))
    assert "tspc_dff" in slicer_e and "tspc_demux2" not in slicer_e
    assert "tspc_demux2" in slicer_o and "tspc_dff" not in slicer_o
    assert "Xslicer1 inp1 inn1 clock1 q1 qb1 0 0 0 0 0 0 0 0 vdd 0 slicer_s1" in slicer_e


# Files and logs

def write_waves(path, time, columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.6e} {column[index]:.6e}" for column in columns) + "\n")


def test_read_cycles_takes_inputs_at_edges_and_decisions_after_them(tmp_path):
    count = 3
    time = np.arange(0.0, offset.read_moments(count)[1][-1] + 2 * offset.GRID, offset.GRID)
    decisions = {1: [0, 1, 1], 2: [1, 0, 1]}
    inputs = {1: [-1e-3, 2e-3, 3e-3], 2: [4e-3, -5e-3, 6e-3]}
    columns = []
    for seed in (1, 2):
        edges, _ = offset.read_moments(count)
        level = np.zeros(len(time))
        for edge, decision in zip(edges, decisions[seed]):
            level[time >= edge + 40e-12] = 0.7 * decision
        columns.append(level)
    for seed in (1, 2):
        edges, _ = offset.read_moments(count)
        columns.append(np.interp(time, edges, inputs[seed]))
    path = tmp_path / "waves.txt"
    write_waves(path, time, columns)
    sampled, decided = offset.read_cycles(str(path), [1, 2], count, 0.7)
    for seed in (1, 2):
        assert decided[seed].tolist() == decisions[seed]
        assert sampled[seed] == pytest.approx(inputs[seed], abs=1e-9)


def test_read_cycles_fails_on_a_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError):
        offset.read_cycles(str(tmp_path / "absent.txt"), [1], 2, 0.7)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0\n1e-12 x 1e-12 0\n2e-12 0 2e-12 0\n")
    with pytest.raises(MeasurementError):
        offset.read_cycles(str(garbled), [1], 2, 0.7)
    short = tmp_path / "short.txt"
    write_waves(short, np.arange(0.0, 200e-12, offset.GRID), [np.zeros(16), np.zeros(16)])
    with pytest.raises(offset.OffsetError):
        offset.read_cycles(str(short), [1], 2, 0.7)
    columns = tmp_path / "columns.txt"
    write_waves(columns, np.arange(0.0, 600e-12, offset.GRID), [np.zeros(48)] * 3)
    with pytest.raises(MeasurementError):
        offset.read_cycles(str(columns), [1], 2, 0.7)


# The whole bench on a stand-in ngspice

# Stand-in slicers: seed s has offset (s - 16.5) * 1.3 mV, a trim step of 2 mV and 0.6 mV of memory, so that its
# threshold after zeros lies 0.3 mV below its offset
FAKE_NGSPICE = r'''
import re
import sys

import numpy as np

OFFSET_PER_SEED = 1.3e-3
LSB = 2e-3
MEMORY = 0.6e-3
PERIOD = 125e-12
FIRST = 100e-12
VDD = 0.7

deck = open(sys.argv[-1]).read()
if MODE == "abort":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    sys.exit(0)
if MODE == "silent":
    sys.exit(0)
if deck.startswith("Kauri LA operating point"):
    print("la_common = 0.455")
    print("output_impedance_at_v(outp,outn) = 7.0e+02")
    sys.exit(0)
stepping = "source" if re.search(r"^\.option .*\bgminsteps=0\b", deck, re.M) else "gmin"
if MODE == "source_fails" and stepping == "source":
    print("Warning: source stepping failed")
    print("Note: Transient op started")
if MODE == "no_op":
    print("Warning: singular matrix:  check node xslicer1.tail")
    print(f"Warning: {stepping} stepping failed")
    print("Error: Transient op failed, timestep too small")
    sys.exit(0)
deck = re.sub(r"\n\+", " ", deck)
grid, stop = [float(x) for x in re.search(r"^\.tran (\S+) (\S+)", deck, re.M).groups()]
output, vectors = re.search(r"^wrdata (\S+) (.*)$", deck, re.M).groups()
time = np.arange(0.0, stop + grid / 2, grid)
columns = {}
for seed, bits in re.findall(r"^Xslicer(\d+) \S+ \S+ \S+ \S+ \S+ ((?:\S+ ){8})vdd 0", deck, re.M):
    seed = int(seed)
    word = int("".join("1" if bit == "vdd" else "0" for bit in bits.split()), 2)
    code = word - 256 if word > 127 else word
    counter, table = re.search(rf"^Binput{seed} input{seed} 0 v=pwl\(v\((\w+)\),(.*)\)$", deck, re.M).groups()
    numbers = [float(x) for x in table.split(",")]
    values = [y for x, y in zip(numbers[0::2], numbers[1::2]) if abs(x) < 1e5]
    edges = FIRST + PERIOD * np.arange(len(values))
    threshold = (seed - 16.5) * OFFSET_PER_SEED - code * LSB
    # a transient start after failed source stepping leaves every slicer 5 mV off
    if MODE == "source_fails" and stepping == "source":
        threshold += 5e-3
    last = 0
    q = np.zeros(len(time))
    for edge, value in zip(edges, values):
        last = int(value > threshold + (MEMORY / 2 if last else -MEMORY / 2))
        q[time >= edge + 50e-12] = VDD * last
    columns[f"v(q{seed})"] = q
    columns[f"v(input{seed})"] = np.interp(time, edges, values)
if MODE == "garble":
    open(output, "w").write("0 garbled\n")
    sys.exit(0)
with open(output, "w") as handle:
    for index, moment in enumerate(time):
        handle.write(" ".join(f"{moment:.6e} {columns[name][index]:.6e}" for name in vectors.split()) + "\n")
'''


def run_fake_bench(tmp_path, mode):
    binary = tmp_path / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text(f"#!{sys.executable}\nMODE = {mode!r}\n" + FAKE_NGSPICE)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    with open(netlist, "w") as handle:
        for name in ("slicer", "tspc_dff", "tspc_demux2", "bias", "la_stage", "offsetdac"):
            with open(os.path.join(ROOT, "analog", f"{name}.sp")) as cell:
                handle.write(cell.read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
                       PATH=str(binary) + os.pathsep + os.environ["PATH"])
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_gives_the_stand_in_slicers_offsets(tmp_path):
    result = run_fake_bench(tmp_path, "clean")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    seeds = np.arange(1, 33)
    offsets = (seeds - 16.5) * 1.3e-3
    codes = np.floor((offsets + 0.3e-3) / LSB).astype(int) + 1
    before = offsets - 0.3e-3
    after = offsets - codes * LSB - 0.3e-3
    assert figures["samples"] == 32
    assert figures["rails"] == 0
    assert figures["before_trim_mv"] == pytest.approx(1e3 * np.max(np.abs(before)), abs=1e3 * offset.BEFORE_STEP / 2)
    assert figures["after_trim_mv"] == pytest.approx(1e3 * np.max(np.abs(after)), abs=1e3 * offset.AFTER_STEP / 2)
    for seed, code in zip(seeds, codes):
        assert f"seed {seed} slicer {'E' if seed % 2 else 'O'}:" in result.stderr
        assert f"code {code}," in result.stderr.split(f"seed {seed} slicer")[1].split("\n")[0]
    assert figures["cpu_s"] > 0


def test_bench_repeats_a_run_whose_source_stepping_failed_with_gmin_stepping(tmp_path):
    for name in ("clean", "fallback"):
        (tmp_path / name).mkdir()
    clean = printed(run_fake_bench(tmp_path / "clean", "clean").stdout)
    result = run_fake_bench(tmp_path / "fallback", "source_fails")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    for name in ("before_trim_mv", "after_trim_mv", "after_trim_worst_signed_mv", "before_trim_sigma_mv", "rails"):
        assert figures[name] == clean[name], name
    assert result.stderr.count("so the run is repeated with gmin stepping") == 10


def test_bench_fails_when_neither_stepping_finds_the_operating_point(tmp_path):
    result = run_fake_bench(tmp_path, "no_op")
    assert result.returncode != 0
    assert "Transient op failed" in result.stderr
    assert "repeated with gmin stepping" in result.stderr
    assert " = " not in result.stdout


def test_source_stepping_failure_is_read_from_the_log():
    assert offset.source_stepping_failed("Note: Starting source stepping\nWarning: source stepping failed\n")
    assert not offset.source_stepping_failed("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not offset.source_stepping_failed("Warning: Dynamic gmin stepping failed\n")


def test_each_run_asks_for_source_stepping_first_and_gmin_stepping_second():
    decks = []
    for stepping in (offset.SOURCE_STEPPING, offset.GMIN_STEPPING):
        deck, _ = offset.cycles_deck("t", "h", "c", "", {1: "slicer_s1"}, {1: 0}, {1: np.zeros(3)},
                                     {"source_ohms": 350.0, "common": 0.45}, "o.txt", 2e-12, stepping)
        decks.append([line for line in deck.splitlines() if line.startswith(".option")])
    assert decks[0] == [".option klu rshunt=1e9 gminsteps=0"]
    assert decks[1] == [".option klu rshunt=1e9"]


def test_bench_fails_when_ngspice_aborts_with_exit_code_zero(tmp_path):
    result = run_fake_bench(tmp_path, "abort")
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_on_a_log_without_its_figures(tmp_path):
    result = run_fake_bench(tmp_path, "silent")
    assert result.returncode != 0
    assert "la_common" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_on_a_garbled_waveform_file(tmp_path):
    result = run_fake_bench(tmp_path, "garble")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_bench_fails_without_its_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert " = " not in result.stdout
