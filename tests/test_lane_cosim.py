"""The lane's logic through d_cosim: one register's delay and the bit map."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

VDD = 0.7
OLDER = 0x1234
NEWER = 0xBEEF


def data_line(bit):
    """PWL points of d16 line bit: the older word, then the newer one, each set 100 ps after clk1g rises."""
    older, newer = (OLDER >> bit) & 1, (NEWER >> bit) & 1
    points = [(0.0, 0), (0.6e-9, 0), (0.61e-9, older), (1.6e-9, older), (1.61e-9, newer), (2.6e-9, newer),
              (2.61e-9, 0)]
    return " ".join(f"{time:.4e} {level * VDD:.3g}" for time, level in points)


def run_logic(folder, clk500_edge, armed=True, step=lane.TIME_STEP):
    """Run the lane's logic alone through d_cosim and return time, clk500, the word lines and the flag."""
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice and iverilog are needed")
    lane.compile_logic(str(folder), [(NEWER << 16) | OLDER] + [0] * 31)
    lines = "\n".join(f"Vd{bit} d{bit} 0 pwl({data_line(bit)})" for bit in range(16))
    armed_source = f"pwl(0 0 1n 0 1.01n {VDD})" if armed else "0"
    vectors = "v(clk500) " + " ".join(f"v(word{bit})" for bit in range(32)) + " v(last_word)"
    deck = f"""Lane logic through d_cosim
Vclk1g clk1g 0 pulse(0 {VDD} 0.5n 10p 10p 490p 1n)
Vclk500 clk500 0 pulse(0 {VDD} {clk500_edge - 5e-12:.6e} 10p 10p 990p 2n)
Vrst_n rst_n 0 pulse(0 {VDD} 200p 10p 10p 1 2)
Varmed armed 0 {armed_source}
{lines}
{lane.logic_lines(VDD)}
.tran {step:.3g} 4.5n 0 {step:.3g}
.control
run
wrdata logic_waves.txt {vectors}
.endc
.end
"""
    (folder / "logic.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True)
    lane.check_log(result.stdout + result.stderr, result.returncode)
    data = np.loadtxt(folder / "logic_waves.txt", ndmin=2)
    time = data[:, 0]
    return time, data[:, 1], [data[:, 2 * bit + 3] for bit in range(32)], data[:, 67]


@pytest.mark.parametrize("edge", [3.03e-9, 3.33e-9])
def test_register_output_follows_the_clock_edge_within_5_ps(tmp_path, edge):
    time, clock, lines, _ = run_logic(tmp_path, edge)
    words = lane.registered_words(time, clock, lines, VDD / 2)
    registered = [(moment, output) for moment, output, bits in words if lane.word_value(bits)]
    assert len(registered) == 1
    moment, output = registered[0]
    assert moment == pytest.approx(edge, abs=1e-12)
    assert output == pytest.approx(edge, abs=5e-12)


def test_word_holds_the_older_half_at_bit_zero(tmp_path):
    time, clock, lines, _ = run_logic(tmp_path, 3.03e-9)
    values = [lane.word_value(bits) for _, _, bits in lane.registered_words(time, clock, lines, VDD / 2)]
    assert values == [(NEWER << 16) | OLDER]


def test_flag_rises_on_a_last_word_only_when_armed(tmp_path):
    armed, idle = tmp_path / "armed", tmp_path / "idle"
    armed.mkdir()
    idle.mkdir()
    time, _, _, flag = run_logic(armed, 3.03e-9)
    rises = lane.crossings(time, flag, VDD / 2, "rise")
    # the flag's slow edge crosses half the supply 50 ps after the word registers
    assert len(rises) == 1 and rises[0] == pytest.approx(3.03e-9 + 50e-12, abs=5e-12)
    time, _, _, flag = run_logic(idle, 3.03e-9, armed=False)
    assert len(lane.crossings(time, flag, VDD / 2, "rise")) == 0
