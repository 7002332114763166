"""Delay line control: a thermometer code that walks one line a cycle."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import reset, start_clock


def thermometer(code):
    """Lines 1 to 63 as bits 0 to 62, line k high when k is at most the code."""
    return (1 << code) - 1


async def setup(dut):
    await start_clock(dut)
    dut.target_i.value = 0
    await reset(dut)


async def watch(dut, cycles, history):
    """Record code, lines and arrival each cycle, and check the walk."""
    for _ in range(cycles):
        await FallingEdge(dut.clk_i)
        code = int(dut.code_o.value)
        lines = int(dut.lines_o.value)
        history.append((code, lines, int(dut.arrived_o.value), int(dut.target_i.value)))
        assert lines == thermometer(code), f"lines {lines:#x} are not the thermometer code of {code}"
        if len(history) > 1:
            previous_code, previous_lines = history[-2][:2]
            assert abs(code - previous_code) <= 1, f"code jumped from {previous_code} to {code}"
            assert bin(lines ^ previous_lines).count("1") <= 1, "more than one line moved in a cycle"


@cocotb.test()
async def reset_leaves_every_line_low(dut):
    dut._log.info("delay_ctl: lines after reset")
    await setup(dut)
    await FallingEdge(dut.clk_i)
    assert int(dut.lines_o.value) == 0 and int(dut.code_o.value) == 0


@cocotb.test()
async def full_range_walks_take_63_cycles(dut):
    dut._log.info("delay_ctl: 0 to 63 and back, one line a cycle")
    await setup(dut)
    history = []
    dut.target_i.value = 63
    await watch(dut, 70, history)
    arrival = next(i for i, entry in enumerate(history) if entry[0] == 63) + 1
    assert arrival == 63, f"reached 63 after {arrival} cycles"
    assert int(dut.lines_o.value) == thermometer(63)
    dut.target_i.value = 0
    history.clear()
    await watch(dut, 70, history)
    assert next(i for i, entry in enumerate(history) if entry[0] == 0) + 1 == 63
    assert int(dut.arrived_o.value) == 1


@cocotb.test()
async def random_targets_never_jump(dut):
    dut._log.info("delay_ctl: 200 random targets, some changed mid-walk")
    await setup(dut)
    generator = random.Random(3)
    history = []
    for _ in range(200):
        dut.target_i.value = generator.randrange(64)
        await watch(dut, generator.randrange(1, 40), history)
    dut.target_i.value = 31
    await watch(dut, 70, history)
    moves = sum(1 for a, b in zip(history, history[1:]) if a[0] != b[0])
    dut._log.info(f"delay_ctl: {moves} single-line moves checked")
    assert moves > 1000
    assert history[-1][0] == 31 and history[-1][2] == 1


@cocotb.test()
async def arrival_reads_only_at_the_target(dut):
    dut._log.info("delay_ctl: arrived is low while the line walks")
    await setup(dut)
    history = []
    dut.target_i.value = 20
    await watch(dut, 25, history)
    for code, _, arrived, target in history:
        assert arrived == int(code == target), f"arrived {arrived} at code {code} for target {target}"
