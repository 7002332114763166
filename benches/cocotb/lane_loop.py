"""Lane loop: the logic's codes drive the lane model, and the model's words feed the logic."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import training
from detectors import with_detector
from model.parameters import Parameters
from training import (CODES_A, CODES_B, COMMAND, CTLE_EDGES, CTLE_INDEX, STATUS, TRAIN_TIME, delay_code,
                      merged_conditions, model_for, signed)

CLK1G_PS = 1000
CLK500_PS = 2000
# clk500 rises this long after a fall of clk1g
CLK500_LAG_PS = 30
# Reset is released this far into a clk500 period, 220 ps from either clock's nearest edge
RESET_RELEASE_PS = 750
RESET_CYCLES = 4

# States of rx_ctrl, in the order of its state_e
CTRL_STATES = ["StIdle", "StBegin", "StEngine", "StLock", "StLockWait", "StCentre", "StJudge", "StJudgeWait",
               "StKeep", "StKeepWait", "StCheck", "StCheckWait", "StScanBegin", "StScan"]


class LoopError(Exception):
    """A loop that cannot go on."""


def now_ns():
    return get_sim_time(unit="ps") / 1000.0


def read_codes(dut):
    """The codes that the logic drives on the lane, the delay code from its thermometer lines."""
    return {
        "meandac": int(dut.meandac_o.value),
        "offset": signed(int(dut.offset_o.value), 8),
        "autozero": int(dut.autozero_o.value),
        "trim_even": signed(int(dut.trim_even_o.value), 8),
        "trim_odd": signed(int(dut.trim_odd_o.value), 8),
        "ctle": int(dut.ctle_o.value),
        "delay": delay_code(int(dut.delay_lines_o.value)),
    }


class Host:
    """An APB3 host on clk500, driving on its falling edges."""

    def __init__(self, dut):
        self.dut = dut

    async def transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.clk500_i)
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = write
        dut.paddr_i.value = address
        dut.pwdata_i.value = data
        await FallingEdge(dut.clk500_i)
        dut.penable_i.value = 1
        await FallingEdge(dut.clk500_i)
        result = int(dut.prdata_o.value), int(dut.pslverr_o.value)
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        return result

    async def read(self, address):
        return (await self.transfer(address, 0))[0]

    async def write(self, address, data):
        """Write, and return PSLVERR."""
        return (await self.transfer(address, 1, data))[1]


class Lane:
    """The model behind the logic: each pair of clk1g cycles takes the codes that the logic drives and launches the
    model's next two d16 words, each as clk1g rises.

    The logic's codes change only as clk500 rises, 30 ps after a clk1g fall, so both words of a pair are made at the
    codes that hold while they are sent. Codes act from the next word, as the model applies them."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.codes = None
        self.samples = []
        self.windows = []
        self.words = 0
        self.task = None
        self.changed = True

    async def drive(self):
        dut = self.dut
        pending = []
        while True:
            await RisingEdge(dut.clk1g_i)
            if not pending:
                if self.changed:
                    self.changed = False
                    codes = read_codes(dut)
                    if codes != self.codes:
                        self.model.set_codes(**codes)
                        self.codes = codes
                        self.samples.append([now_ns()] + [codes[name] for name in training.CODE_NAMES])
                pending = [int(word) for word in self.model.next_words(2)]
                self.words += 2
            dut.d16_i.value = pending.pop(0)

    async def watch_codes(self):
        """Mark the codes as changed whenever any code output moves, so that the driver reads them only then."""
        dut = self.dut
        outputs = [getattr(dut, f"{name}_o") for name in training.CODE_NAMES if name != "delay"]
        outputs.append(dut.delay_lines_o)
        while True:
            await First(*[Edge(output) for output in outputs])
            self.changed = True

    async def watch_windows(self):
        """Record each window's errors of slicer E and O as it ends, with the step that ran it."""
        dut = self.dut
        while True:
            await RisingEdge(dut.u_win_count.done_o)
            await ReadOnly()
            self.windows.append([now_ns(), int(dut.u_rx_ctrl.step_o.value), int(dut.u_win_count.error_even_o.value),
                                 int(dut.u_win_count.error_odd_o.value)])

    def start(self):
        # the pair of words begins at the clk1g rise that follows a clk500 rise
        cocotb.start_soon(self.watch_codes())
        self.task = cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_windows())

    def stop(self):
        """Stop feeding words; d16 holds its last word."""
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def trace(self):
        return {"codes": self.samples, "windows": self.windows}


def load_model(conditions):
    """The lane model from the parameter file that the runner wrote, at the case's stimulus and offsets, with the
    case's detector variant if it names one."""
    parameters = Parameters.from_json(os.environ["KAURI_PARAMETERS"])
    if conditions.get("detector"):
        parameters = with_detector(parameters, conditions["detector"])
    start = {"meandac": 256, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": 8, "delay": 0}
    return parameters, model_for(parameters, start, conditions, seed=conditions["seed"])


def case_conditions(changes=None):
    """The runner's conditions file, if any, with a case's changes."""
    base = {}
    path = os.environ.get("KAURI_CONDITIONS")
    if path:
        with open(path) as handle:
            base = json.load(handle)
    base.update(changes or {})
    return merged_conditions(base)


async def start_lane(dut, model):
    """Clocks, reset released away from every clock edge, and the model feeding d16; returns the lane and host."""
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i", "d16_i"):
        getattr(dut, name).value = 0
    dut.rst_ni.value = 0
    began = get_sim_time(unit="ps")
    # both clocks toggle in the simulator, with no Python between their edges
    Clock(dut.clk1g_i, CLK1G_PS, unit="ps", impl="gpi").start(start_high=True)
    await Timer(CLK1G_PS // 2 + CLK500_LAG_PS, unit="ps")
    Clock(dut.clk500_i, CLK500_PS, unit="ps", impl="gpi").start(start_high=True)
    first_rise = began + CLK1G_PS // 2 + CLK500_LAG_PS
    await Timer(RESET_CYCLES * CLK500_PS + RESET_RELEASE_PS, unit="ps")
    released = get_sim_time(unit="ps")
    for period, edge in ((CLK1G_PS // 2, began), (CLK500_PS // 2, first_rise)):
        gap = (released - edge) % period
        if min(gap, period - gap) < 200:
            raise LoopError(f"reset released {min(gap, period - gap)} ps from a clock edge")
    dut.rst_ni.value = 1
    await RisingEdge(dut.clk500_i)
    lane = Lane(dut, model)
    lane.start()
    await ClockCycles(dut.clk500_i, 4)
    return lane, Host(dut)


async def run_training(dut, lane, host, limit_us=120.0):
    """Start training through COMMAND, wait for it to end, and read the raw registers and ports."""
    if int(dut.busy_o.value):
        raise LoopError("the logic is busy before training starts")
    if await host.write(COMMAND, 1):
        raise LoopError("the START write was refused")
    for _ in range(8):
        if int(dut.busy_o.value):
            break
        await RisingEdge(dut.clk500_i)
    else:
        raise LoopError("training did not start")
    # Count clk500 cycles to the limit, so that a case may cancel this task at any edge
    for _ in range(int(round(limit_us * 1000.0 / training.CLK500_NS))):
        await RisingEdge(dut.clk500_i)
        if not int(dut.busy_o.value):
            break
    else:
        raise LoopError(f"training still ran after {limit_us} us")
    ended = now_ns()
    raw = await read_raw(dut, lane, host)
    raw["ended_ns"] = ended
    return raw


async def read_raw(dut, lane, host):
    """The registers and ports that read_result decodes."""
    registers = {"status": await host.read(STATUS), "train_time": await host.read(TRAIN_TIME),
                 "codes_a": await host.read(CODES_A), "codes_b": await host.read(CODES_B)}
    ports = {name: int(getattr(dut, f"{name}_o").value) for name in training.CODE_NAMES if name != "delay"}
    ports["delay_lines"] = int(dut.delay_lines_o.value)
    # the last CTLE search's offset edges at each code, lower and upper
    edges = []
    for code in range(16):
        if await host.write(CTLE_INDEX, code):
            raise LoopError("a write to CTLE_INDEX was refused after training")
        word = await host.read(CTLE_EDGES)
        edges.append([signed(word >> 8, 8), signed(word, 8)])
    return {"registers": registers, "ports": ports, "trace": lane.trace(), "words": lane.words, "ctle_edges": edges}


def decoded(raw, folder, name):
    """Write a raw result and decode it as the runner does."""
    path = os.path.join(folder, f"{name}.json")
    with open(path, "w") as handle:
        json.dump(raw, handle)
    return training.read_result(path)


async def training_started(dut):
    if not int(dut.busy_o.value):
        await RisingEdge(dut.busy_o)


async def wait_for_state(dut, step, state, limit_cycles=60000):
    """Wait, a clk500 cycle at a time, until rx_ctrl is in a state of a step; False if training ends first."""
    index = CTRL_STATES.index(state)
    await training_started(dut)
    for _ in range(limit_cycles):
        await RisingEdge(dut.clk500_i)
        await ReadOnly()
        if int(dut.u_rx_ctrl.step_o.value) == step and int(dut.u_rx_ctrl.state_q.value) == index:
            await FallingEdge(dut.clk500_i)
            return True
        if not int(dut.busy_o.value):
            await FallingEdge(dut.clk500_i)
            return False
    return False


async def wait_for_step(dut, step, limit_cycles=60000):
    """Wait until training runs the step; False if it ends first."""
    await training_started(dut)
    for _ in range(limit_cycles):
        await RisingEdge(dut.clk500_i)
        await ReadOnly()
        if int(dut.u_rx_ctrl.step_o.value) == step:
            await FallingEdge(dut.clk500_i)
            return True
        if not int(dut.busy_o.value):
            await FallingEdge(dut.clk500_i)
            return False
    return False
