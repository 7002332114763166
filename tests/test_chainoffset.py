"""Chain offset measurements against made-up chains with known answers."""
import os
import stat
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import chainoffset as co  # noqa: E402

LSB_V = 0.6e-3
DAC_UA = 150.0


# A made-up chain: linear TIA and CTLE stages, limiting LA stages and a linear offset DAC

def made_up_chain(offsets_ua, gain_v_per_ua, la_thresholds_v, autozero_input_v, leak=0.0):
    """Stage outputs over the program for one chain, from known stage offsets at the pad.

    offsets_ua holds the TIA's and each CTLE stage's offset; the LA stages' offsets follow from their thresholds.
    With autozero on, CTLE2's input keeps the leak's share of CTLE1's output, and each stage after it has unit gain.
    """
    crossing = DAC_UA
    crossings = {}
    for stage in ("tia", "ctle1", "ctle2", "ctle3"):
        crossing += offsets_ua[stage]
        crossings[stage] = crossing
    first_threshold, second_threshold = la_thresholds_v
    return crossings, gain_v_per_ua, first_threshold, second_threshold, autozero_input_v, leak


def dac_current(point):
    """The made-up mean DAC: DAC_UA at the bench's code, in proportion to the code."""
    return DAC_UA * co.mean_code(point) / co.MEAN_CODE


def chain_waves(program, label, chain):
    """Every vector of one chain at every point of the program."""
    crossings, gain, first_threshold, second_threshold, autozero_input, leak = chain
    waves = {f"{key}_{label}": np.zeros(len(program.points)) for key in co.stage_vectors(label)}
    for index, point in enumerate(program.points):
        # the photocurrent balances half B's mean DAC and test current
        dac = dac_current(point)
        excess = point["photo"] - point["trim"] - (dac - DAC_UA)
        if point["autozero"] > 0.5:
            left = leak * gain * (excess - crossings["ctle1"])
            outputs = {"tia": gain * (excess - crossings["tia"]), "ctle1": left, "ctle2": left}
            la_input = autozero_input + left + LSB_V * point["offset"]
        else:
            # the DAC shifts the LA input
            outputs = {stage: gain * (excess - crossings[stage]) for stage in ("tia", "ctle1", "ctle2")}
            la_input = gain * (excess - crossings["ctle3"]) + LSB_V * point["offset"]
        outputs["ctle3"] = la_input
        outputs["la1"] = 0.15 * np.tanh((la_input - first_threshold) / 0.03)
        outputs["la2"] = 0.16 * np.tanh((la_input - second_threshold) / 0.015)
        outputs["dac"] = dac * 1e-6
        for key, value in outputs.items():
            waves[f"{key}_{label}"][index] = value
    return waves


def program_and_waves(chains):
    program = co.chain_program(co.SEED_OFFSET_CODES, with_balance=True)
    waves = {}
    for code, chain in chains.items():
        waves.update(chain_waves(program, co.chain_label("1", code), chain))
    return program, waves


POSITIVE = {"tia": 4.0, "ctle1": 20.0, "ctle2": -35.0, "ctle3": 15.0}
NEGATIVE = {"tia": -6.0, "ctle1": -25.0, "ctle2": 30.0, "ctle3": -40.0}


def known_chains():
    return {
        0: made_up_chain(POSITIVE, 0.4e-3, (3e-3, 5e-3), -12e-3),
        8: made_up_chain(NEGATIVE, 0.25e-3, (-4e-3, -7e-3), 9e-3),
        15: made_up_chain(POSITIVE, 0.12e-3, (2e-3, -1e-3), 20e-3),
    }


def test_made_up_chain_gives_each_stage_offset_of_either_sign():
    program, waves = program_and_waves(known_chains())
    found = co.measure(program, waves, "1")
    for code, expected in ((0, POSITIVE), (8, NEGATIVE), (15, POSITIVE)):
        for stage, value in expected.items():
            assert found[code]["offsets"][stage] == pytest.approx(value, abs=0.05), (code, stage)
    # the LA stages' offsets at the pad are their thresholds over the gain
    # The LA stages limit, so their thresholds are interpolated between offset codes 8 apart.
    assert found[0]["offsets"]["la1"] == pytest.approx(3e-3 / 0.4e-3, abs=0.5)
    assert found[0]["offsets"]["la2"] == pytest.approx(2e-3 / 0.4e-3, abs=0.5)
    assert found[8]["offsets"]["la1"] == pytest.approx(-4e-3 / 0.25e-3, abs=0.5)
    assert found[8]["offsets"]["la2"] == pytest.approx(-3e-3 / 0.25e-3, abs=0.5)
    assert found[15]["offsets"]["la2"] == pytest.approx(-3e-3 / 0.12e-3, abs=0.5)


def test_made_up_chain_gives_the_need_at_the_la_input():
    program, waves = program_and_waves(known_chains())
    found = co.measure(program, waves, "1")
    # the DAC must lift the LA input from the CTLE3 output at the TIA's balance to the LA's threshold
    ctle = sum(POSITIVE[stage] for stage in ("ctle1", "ctle2", "ctle3"))
    assert found[0]["need"] == pytest.approx(5e-3 + 0.4e-3 * ctle, abs=2e-5)
    ctle = sum(NEGATIVE[stage] for stage in ("ctle1", "ctle2", "ctle3"))
    assert found[8]["need"] == pytest.approx(-7e-3 + 0.25e-3 * ctle, abs=2e-5)
    assert found[0]["half"] == pytest.approx(0.4e-3 * 100, rel=1e-6)
    assert found[15]["half"] == pytest.approx(0.12e-3 * 100, rel=1e-6)


def test_made_up_chain_gives_the_autozero_code_and_reach():
    program, waves = program_and_waves(known_chains())
    found = co.measure(program, waves, "1")
    # autozero balances where the LA input reaches the LA's threshold
    assert found[0]["autozero_code"] == round((5e-3 + 12e-3) / LSB_V)
    assert found[8]["autozero_code"] == round((-7e-3 - 9e-3) / LSB_V)
    assert found[15]["autozero_code"] == round((-1e-3 - 20e-3) / LSB_V)
    assert found[8]["reach"]["positive"] == pytest.approx(127 * LSB_V)
    assert found[8]["reach"]["negative"] == pytest.approx(128 * LSB_V)
    assert found[8]["reach"]["lsb"] == pytest.approx(LSB_V)


def test_made_up_chain_gives_half_b_current_after_autozero():
    program, waves = program_and_waves(known_chains())
    found = co.measure(program, waves, "1")
    code_zeroed = round((-7e-3 - 9e-3) / LSB_V)
    for code, (crossings, gain, _, threshold, _, _) in known_chains().items():
        for mean in co.MEANS_UA:
            # balance where gain (mean - current - crossing) + shift reaches the threshold
            current = mean - (crossings["ctle3"] - DAC_UA) - (threshold - LSB_V * code_zeroed) / gain
            assert found[code]["pad"][mean] == pytest.approx(current, abs=0.1), (code, mean)


LEAK = 0.15
LEAK_GAINS = {0: 0.4e-3, 8: 0.25e-3, 15: 0.12e-3}
LEAK_THRESHOLDS = {0: 4e-3, 8: -3e-3, 15: 1e-3}


def leaky_chains():
    """One chain at three CTLE codes, whose autozero switch leaves 15 % of CTLE1's output."""
    chains = {}
    for code, gain in LEAK_GAINS.items():
        crossings = made_up_chain(POSITIVE, gain, (0.0, 0.0), 0.0)[0]
        # with CTLE2's input at zero, the LA input is CTLE2's and CTLE3's offset
        offsets = gain * (crossings["ctle1"] - crossings["ctle3"])
        chains[code] = made_up_chain(POSITIVE, gain, (LEAK_THRESHOLDS[code], LEAK_THRESHOLDS[code]), offsets, LEAK)
    return chains


def test_leak_moves_the_autozero_code_and_the_trained_half_b_current():
    program, waves = program_and_waves(leaky_chains())
    found = co.measure(program, waves, "1")
    crossings = leaky_chains()[8][0]
    gain = LEAK_GAINS[8]
    threshold = LEAK_THRESHOLDS[8]
    dac_autozero = DAC_UA * co.AUTOZERO_MEAN_CODE / co.MEAN_CODE
    assert found[8]["leak"] == pytest.approx(LEAK, rel=1e-6)
    assert found[0]["leak"] == pytest.approx(LEAK, rel=1e-6)
    for mean in co.MEANS_UA:
        # autozero sees the leak's share of CTLE1's output with the mean DAC at its autozero code
        excess = mean - (dac_autozero - DAC_UA)
        la_input = gain * (crossings["ctle1"] - crossings["ctle3"]) + LEAK * gain * (excess - crossings["ctle1"])
        code = int(np.rint((threshold - la_input) / LSB_V))
        assert found[8]["zeroed"][mean] == code, mean
        # the pad's DAC balances the chain at code 8 with that code's shift
        # The bench takes the LA's threshold between sweep points, a few microvolts off the made-up one.
        pad = mean + DAC_UA - crossings["ctle3"] - (threshold - LSB_V * code) / gain
        assert found[8]["pad"][mean] == pytest.approx(pad, abs=0.05), mean
        # within a code's rounding it settles at the mean less the front's offset plus the leak's share
        front = crossings["ctle1"] - DAC_UA
        assert pad == pytest.approx(mean - (1 - LEAK) * front + LEAK * (dac_autozero - mean), abs=LSB_V / gain)
        # every other code must shift the LA input from where that current leaves it
        for other, other_gain in LEAK_GAINS.items():
            left = other_gain * (mean - (pad - DAC_UA) - crossings["ctle3"])
            assert found[other]["trained_need"][mean] == pytest.approx(LEAK_THRESHOLDS[other] - left, abs=2e-5)


def test_leak_is_the_ratio_of_changes_in_either_order():
    assert co.autozero_leak(0.002, 0.017, 0.010, 0.110) == pytest.approx(0.15)
    assert co.autozero_leak(0.017, 0.002, 0.110, 0.010) == pytest.approx(0.15)
    assert co.autozero_leak(0.0, 0.030, 0.0, 0.100) == pytest.approx(0.30)
    with pytest.raises(co.ChainError):
        co.autozero_leak(0.0, 0.0, 0.050, 0.0505)


def test_leak_autozero_code_moves_the_transfer_to_the_autozero_input():
    codes = np.arange(-128, 128, dtype=float)
    la_input = 1e-3 + LSB_V * codes
    # from 5 mV at code 0 the DAC must step down to -2 mV: 11.67 codes down
    assert co.leak_autozero_code(codes, la_input, 5e-3, -2e-3) == -12
    assert co.leak_autozero_code(codes, la_input, -5e-3, 2e-3) == 12
    with pytest.raises(co.ChainError):
        co.leak_autozero_code(codes, la_input, 0.2, 0.0)


def test_trained_need_reads_the_la_input_at_half_b_current():
    trim = np.arange(-400.0, 441.0, 40.0)
    dac = np.full_like(trim, 150.0)
    la_input = 0.25e-3 * (200.0 - trim - 150.0)
    # half B at 230 uA leaves 0.25 mV/uA x (200 - 80 - 150) = -7.5 mV, so 2 mV needs +9.5 mV
    assert co.trained_need(trim, la_input, dac, 2e-3, 230.0) == pytest.approx(9.5e-3)
    with pytest.raises(co.ChainError):
        co.trained_need(trim[::-1], la_input, dac, 2e-3, 230.0)
    with pytest.raises(co.ChainError):
        co.trained_need(trim, la_input, dac, 2e-3, 900.0)


def test_coverage_margins_of_each_sign():
    # a need of +10 mV and a half swing of 30 mV: up to 40 mV and down to -20 mV
    assert co.coverage_margins(0.075, 0.070, 0.010, 0.030) == pytest.approx((0.035, 0.050))
    assert co.coverage_margins(0.075, 0.070, -0.010, 0.030) == pytest.approx((0.055, 0.030))
    assert min(co.coverage_margins(0.030, 0.070, 0.010, 0.030)) == pytest.approx(-0.010)


# Pieces

def test_zero_crossing_in_either_direction():
    x = np.linspace(-10, 10, 21)
    assert co.zero_crossing(x, 2.0 * (x - 3.3)) == pytest.approx(3.3)
    assert co.zero_crossing(x, -0.5 * (x + 4.7)) == pytest.approx(-4.7)


def test_zero_crossing_fails_without_a_crossing_or_an_increasing_sweep():
    x = np.linspace(0, 1, 11)
    with pytest.raises(co.ChainError):
        co.zero_crossing(x, x + 1.0)
    with pytest.raises(co.ChainError):
        co.zero_crossing(x[::-1], x - 0.5)
    with pytest.raises(co.ChainError):
        co.zero_crossing(x, x[:5])


def test_interpolate_refuses_a_point_outside_the_sweep():
    with pytest.raises(co.ChainError):
        co.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)


def test_spread_keeps_the_sign_of_the_worst_in_either_order():
    assert co.spread([3.0, -5.0, 4.0])[1] == -5.0
    assert co.spread([-3.0, 5.0, -4.0])[1] == 5.0
    assert co.spread([1.0, 3.0])[0] == pytest.approx(np.sqrt(2.0))
    with pytest.raises(co.ChainError):
        co.spread([1.0])


def test_autozero_code_rounds_to_the_nearest_code():
    # the LA's output limits about 15 codes either side of its crossing
    codes = np.arange(-128, 128, 8, dtype=float)
    assert co.autozero_code(codes, np.tanh((codes - 13.4) / 15)) == 13
    assert co.autozero_code(codes, -np.tanh((codes + 20.6) / 15)) == -21


def test_dac_reach_finds_each_full_scale_and_a_step_back():
    codes = np.arange(-128, 128, dtype=float)
    la_input = 1e-3 + LSB_V * codes
    reach = co.dac_reach(codes, la_input)
    assert reach["positive"] == pytest.approx(127 * LSB_V)
    assert reach["negative"] == pytest.approx(128 * LSB_V)
    assert reach["step_min"] == pytest.approx(LSB_V)
    la_input[200] -= 2 * LSB_V
    assert co.dac_reach(codes, la_input)["step_min"] < 0
    with pytest.raises(co.ChainError):
        co.dac_reach(codes[1:], la_input[1:])


def test_draws_have_sigma_25_mv_over_root_fins():
    rng = np.random.default_rng(7)
    draws = [float(co.draw_device("Nx d g s b nmos_lvt nfin=4", rng).split("delvtrand=")[1]) for _ in range(4000)]
    assert np.std(draws) == pytest.approx(0.0125, rel=0.05)
    assert abs(np.mean(draws)) < 0.001


def test_draws_refuse_a_device_without_fins_or_with_a_shift():
    rng = np.random.default_rng(1)
    with pytest.raises(co.ChainError):
        co.draw_device("Nx d g s b nmos_lvt", rng)
    with pytest.raises(co.ChainError):
        co.draw_device("Nx d g s b nmos_lvt nfin=2 delvtrand=0.01", rng)


NETLIST = """* two leaves and a parent
.subckt leaf a b vdd vss
N1 a b vss vss nmos_lvt nfin=4 $ label
R1 a b {1k*rfac}
.ends leaf
.subckt other a vdd vss
N2 a a vss vss nmos_lvt nfin=16
.ends other
"""
PARENT = """.subckt pair a b vdd vss
Xone a b vdd vss leaf
Xtwo b a vdd vss leaf
Xthree a vdd vss other
.ends pair
"""


def test_every_instance_gets_its_own_draw():
    leaves = co.subcircuits(NETLIST)
    parents = co.subcircuits(PARENT)
    written = []
    name = co.uniquify("pair", "s3", leaves, parents, np.random.default_rng(3), written)
    copies = co.subcircuits("\n".join(written))
    assert name == "pair_s3" and set(copies) == {"pair_s3", "leaf_s3_xone", "leaf_s3_xtwo", "other_s3_xthree"}
    assert copies["pair_s3"][1][0].split()[-1] == "leaf_s3_xone"
    first = copies["leaf_s3_xone"][1][0]
    second = copies["leaf_s3_xtwo"][1][0]
    assert "delvtrand=" in first and first != second
    assert copies["leaf_s3_xone"][1][1] == "R1 a b {1k*rfac}"


def test_a_seed_draws_the_same_chain_every_time():
    leaves = co.subcircuits(NETLIST)
    parents = co.subcircuits(PARENT)
    again = []
    co.uniquify("pair", "s3", leaves, parents, np.random.default_rng(3), again)
    other = []
    co.uniquify("pair", "s3", leaves, parents, np.random.default_rng(4), other)
    first = []
    co.uniquify("pair", "s3", leaves, parents, np.random.default_rng(3), first)
    assert first == again and first != other


def test_a_missing_subcircuit_fails():
    with pytest.raises(co.ChainError):
        co.uniquify("absent", "s1", co.subcircuits(NETLIST), {}, np.random.default_rng(1), [])
    with pytest.raises(co.ChainError):
        co.subcircuits(".subckt open a b\nR1 a b 1k\n")


def test_program_tables_keep_only_the_bends():
    program = co.Program(autozero=1, photo=150, offset=-128)
    program.sweep(("autozero",), "offset", [-128, -120, -112])
    program.ramp(points=4, autozero=0)
    assert program.table("offset") == [(0, -128.0), (2, -112.0), (6, -112.0)]
    assert program.table("autozero") == [(0, 1.0), (2, 1.0), (6, 0.0)]


# Logs and files

def test_check_log_fails_on_an_abort_with_exit_code_zero():
    with pytest.raises(co.ChainError):
        co.check_log("Error: no such vector v(x)\n", 0)
    with pytest.raises(co.ChainError):
        co.check_log("doAnalyses: iteration limit reached\n", 0)
    with pytest.raises(co.ChainError):
        co.check_log("clean\n", 1)


def test_check_log_fails_on_a_singular_matrix_never_recovered():
    co.check_log("Warning: singular matrix\nNote: Dynamic gmin stepping completed\n", 0)
    with pytest.raises(co.ChainError):
        co.check_log("Warning: singular matrix\nNote: Starting source stepping\n", 0)


def test_read_waves_fails_on_a_missing_short_or_garbled_file(tmp_path):
    names = ["a", "b"]
    with pytest.raises(co.ChainError):
        co.read_waves(str(tmp_path / "absent.txt"), names, 3)
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n2 5 2 6\n")
    waves = co.read_waves(str(good), names, 3)
    assert list(waves["b"]) == [2, 4, 6]
    with pytest.raises(co.ChainError):
        co.read_waves(str(good), names, 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1 x 1 4\n2 5 2 6\n")
    with pytest.raises(co.ChainError):
        co.read_waves(str(garbled), names, 3)
    infinite = tmp_path / "infinite.txt"
    infinite.write_text("0 1 0 2\n1 nan 1 4\n2 5 2 6\n")
    with pytest.raises(co.ChainError):
        co.read_waves(str(infinite), names, 3)


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that runs a shell script."""
    binary = folder / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(binary)


def run_bench(tmp_path, binary):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    with open(netlist, "w") as handle:
        for name in ("tia_half", "meandac", "bias", "ctle_stage", "la_stage", "offsetdac", "autozero"):
            with open(os.path.join(ROOT, "analog", f"{name}.sp")) as cell:
                handle.write(cell.read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", PATH=binary + os.pathsep + os.environ["PATH"])
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "chainoffset.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def test_bench_fails_when_ngspice_aborts_with_exit_code_zero(tmp_path):
    result = run_bench(tmp_path, fake_ngspice(tmp_path, "echo 'Error: no such vector'\nexit 0\n"))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_when_ngspice_writes_no_sweep(tmp_path):
    result = run_bench(tmp_path, fake_ngspice(tmp_path, "echo 'Note: done'\nexit 0\n"))
    assert result.returncode != 0
    assert "missing sweep file" in result.stderr


def test_bench_fails_without_its_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "chainoffset.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


def test_stage_offsets_beyond_the_sweep_come_from_the_gain():
    photo = np.arange(0.0, 401.0, 50.0)
    dac = np.full_like(photo, 150.0)
    outputs = {"tia": 0.3e-3 * (photo - 160.0), "ctle1": 0.3e-3 * (photo - 140.0),
               "ctle2": 0.2e-3 * (photo - 900.0), "ctle3": 0.1e-3 * (photo + 300.0)}
    offsets, balance = co.stage_offsets(photo, outputs, dac, {"la1": 0.02, "la2": 0.025})
    assert balance == pytest.approx(160.0)
    assert offsets["tia"] == pytest.approx(10.0)
    assert offsets["ctle1"] == pytest.approx(-20.0)
    assert offsets["ctle2"] == pytest.approx(900.0 - 140.0)
    assert offsets["ctle3"] == pytest.approx(-300.0 - 900.0)
    assert offsets["la1"] == pytest.approx(0.02 / 0.1e-3)
    assert offsets["la2"] == pytest.approx(0.005 / 0.1e-3)
    with pytest.raises(co.ChainError):
        co.stage_offsets(photo, dict(outputs, ctle2=-outputs["ctle2"]), dac, {"la1": 0.0, "la2": 0.0})


# The whole bench on made-up chains, through a stand-in ngspice that writes their sweeps

FAKE_NGSPICE = r'''#!PYTHON
"""Stand-in ngspice: writes the sweeps of made-up chains for the deck it is given."""
import re
import sys

import numpy as np

sys.path.insert(0, BENCHES)
import chainoffset as co

deck = open(sys.argv[-1]).read()
nominal = "chainoffset_nominal" in sys.argv[-1]
program = co.chain_program(co.NOMINAL_OFFSET_CODES if nominal else co.SEED_OFFSET_CODES, not nominal)
steps = int(re.search(r"dc vstep 0 (\d+) 1", deck).group(1)) + 1
assert steps == len(program.points)
match = re.search(r"wrdata (\S+) (.*)", deck)
path, names = match.group(1), match.group(2).split()
columns = []
for name in names:
    key, label = name.split("_", 1)
    seed, code = (int(part) for part in label.split("c"))
    gain = {0: 0.4e-3, 8: 0.25e-3, 15: 0.12e-3}[code]
    threshold = 0.003 * (seed % 5 - 2)
    crossings = {"tia": 150.0 + seed % 3, "ctle1": 150.0 + seed % 3 + 10.0, "ctle2": 140.0, "ctle3": 120.0 + seed}
    values = []
    for point in program.points:
        dac = 150.0 * co.mean_code(point) / co.MEAN_CODE
        excess = point["photo"] - point["trim"] - (dac - 150.0)
        if point["autozero"] > 0.5:
            left = LEAK * gain * (excess - crossings["ctle1"])
            la_input = 0.6e-3 * point["offset"] - 0.004 + left
            outputs = {"tia": gain * (excess - crossings["tia"]), "ctle1": left, "ctle2": left}
        else:
            outputs = {stage: gain * (excess - crossings[stage]) for stage in ("tia", "ctle1", "ctle2")}
            la_input = gain * (excess - crossings["ctle3"]) + 0.6e-3 * point["offset"]
        outputs["ctle3"] = la_input
        dead = seed == DEAD
        outputs["la1"] = 0.02 if dead else 0.15 * np.tanh((la_input - threshold) / 0.03)
        outputs["la2"] = 0.03 if dead else 0.16 * np.tanh((la_input - threshold) / 0.015)
        outputs["dac"] = dac * 1e-6
        values.append(outputs[key])
    columns += [np.arange(steps), np.array(values)]
np.savetxt(path, np.column_stack(columns))
print("Note: stand-in run")
'''


FAKE_LEAK = 0.16


def run_made_up_bench(tmp_path, dead):
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(FAKE_NGSPICE.replace("#!PYTHON", "#!" + sys.executable)
                      .replace("BENCHES", repr(os.path.join(ROOT, "benches"))).replace("DEAD", str(dead))
                      .replace("LEAK", repr(FAKE_LEAK)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return run_bench(tmp_path, str(binary))


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def test_bench_gives_the_made_up_chains_coverage(tmp_path):
    result = run_made_up_bench(tmp_path, dead=0)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["seeds"] == 32 and values["seeds_failed"] == 0
    # need = threshold less the LA input at the TIA's balance; the DAC reaches 127 and 128 steps of 0.6 mV
    # After training at each mean, the need is the threshold less the LA input at the trained half-B current.
    dac_autozero = 150.0 * co.AUTOZERO_MEAN_CODE / co.MEAN_CODE
    margins = []
    for seed in range(1, 33):
        threshold = 0.003 * (seed % 5 - 2)
        first, third = 150.0 + seed % 3 + 10.0, 120.0 + seed
        needs = {gain: [threshold - gain * ((150.0 + seed % 3) - third)] for gain in (0.4e-3, 0.25e-3, 0.12e-3)}
        for mean in co.MEANS_UA:
            left = FAKE_LEAK * 0.25e-3 * (mean - (dac_autozero - 150.0) - first)
            code = round((threshold + 0.004 - left) / 0.6e-3)
            pad = mean + 150.0 - third - (threshold - 0.6e-3 * code) / 0.25e-3
            for gain in needs:
                needs[gain].append(threshold - gain * (mean - (pad - 150.0) - third))
        for gain, values_of_gain in needs.items():
            half = gain * 100.0
            for need in values_of_gain:
                margins += [127 * 0.6e-3 - (need + half), 128 * 0.6e-3 - (half - need)]
    assert values["coverage_margin_mv"] == pytest.approx(min(margins) * 1e3, abs=0.05)
    assert values["dac_lsb_mv"] == pytest.approx(0.6, abs=0.001)
    assert values["autozero_leak_pct"] == pytest.approx(100 * FAKE_LEAK, abs=1e-6)
    # the autozero sweep at 150 uA and the bench's mean DAC code leaves the leak's share of -11 uA of CTLE1
    left = FAKE_LEAK * 0.25e-3 * (150.0 - (150.0 + 7 % 3 + 10.0))
    assert values["offset_code_c8_s7"] == round((0.003 * (7 % 5 - 2) + 0.004 - left) / 0.6e-3)


def test_bench_fails_when_a_chain_never_balances(tmp_path):
    result = run_made_up_bench(tmp_path, dead=3)
    assert result.returncode != 0
    values = printed(result.stdout)
    assert values["seeds"] == 31 and values["seeds_failed"] == 1
    assert "coverage_margin_mv" not in values
    assert "seed 3" in result.stderr


def test_la_thresholds_fail_for_a_stage_that_never_crosses():
    la_input = np.linspace(-0.07, 0.07, 33)
    thresholds = co.la_thresholds(la_input, np.tanh((la_input - 0.01) / 0.03), np.tanh((la_input + 0.02) / 0.015))
    assert thresholds["la1"] == pytest.approx(0.01, abs=2e-4)
    assert thresholds["la2"] == pytest.approx(-0.02, abs=2e-4)
    with pytest.raises(co.ChainError, match="la1 output stays"):
        co.la_thresholds(la_input, 0.02 + 0.01 * la_input, np.tanh(la_input / 0.015))
