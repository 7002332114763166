"""The whole logic trained against a lane reduced to an eye of known centre."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Edge, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from logic_bench import prbs_bits, to_signed
from logic_time import step_of, worst_case

COMMAND, CHECKER, STATUS, ERRORS_EVEN = 0x00, 0x04, 0x08, 0x20
CODES_A, CODES_B, TRAIN_TIME, SCAN_INDEX, SCAN_EDGES, SCAN_ERRORS = 0x18, 0x1C, 0x2C, 0x38, 0x3C, 0x40
DONE, NO_SIGNAL, NO_EYE, LOCK_LOST = 2, 3, 7, 8
LOCKED, SIGNAL, LOSS_OF_LOCK, LOSS_OF_SIGNAL = 1 << 11, 1 << 12, 1 << 17, 1 << 18
STEP_1B = 8
CLK500_NS = 2.0


class LanePlant:
    """Sixteen slicer decisions a nanosecond from the lane's codes, around an eye whose centre the test knows.

    The delay code moves the sampling point by one step of a unit interval of ui steps, and each CTLE code adds
    its own group delay. A sampling point in eye n sees the bit stream moved by n bits. The eye is open for
    width steps, diamond-shaped, and as tall as the CTLE code allows (code 11 the most). A one or a zero that
    follows three bits of the other value reaches only 0.8 of the height. Between eyes a bit is sampled mid
    transition, anywhere from minus to plus the height. Each slicer decides on its own threshold, moved one
    step per LSB by the mean DAC, the offset DAC and its own trim, plus Gaussian noise.
    """

    def __init__(self, phase=7, mean_centre=150, trim_centres=(15, -12), offset_zero=-20, noise=1.5, seed=1):
        self.ui = 20
        self.width = 14
        self.phase0 = phase
        self.mean_centre = mean_centre
        self.trim_centres = trim_centres
        self.offset_zero = offset_zero
        self.light = True
        self.bits = prbs_bits(7, 127)
        self.weak = [self.bits[i] != self.bits[i - 1] and self.bits[i - 1] == self.bits[i - 2] == self.bits[i - 3]
                     for i in range(127)]
        generator = random.Random(seed)
        self.noise = [generator.gauss(0.0, noise) for _ in range(4093)]
        self.transition = [generator.uniform(-1.0, 1.0) for _ in range(4091)]
        self.position = 0
        self.state = None

    def height(self, ctle):
        return max(0.0, 30.0 - 3.0 * abs(ctle - 11))

    def group_delay(self, ctle):
        return self.phase0 + (ctle - 8) // 2

    def offset_centre(self, ctle):
        return self.offset_zero + 2 * (ctle - 8)

    def shift(self, slicer, codes):
        """A slicer's threshold offset from its eye's centre, in steps; positive reads more ones."""
        return ((self.mean_centre - codes["meandac"]) + (codes["trims"][slicer] - self.trim_centres[slicer])
                + (codes["offset"] - self.offset_centre(codes["ctle"])))

    def eye_centre_delays(self, ctle):
        """Delay codes at the centre of each eye for a CTLE code."""
        middle = (self.width - 1) / 2
        return [n * self.ui + middle - self.group_delay(ctle) for n in range(-1, 5)]

    def apply(self, codes):
        position = codes["delay"] + self.group_delay(codes["ctle"])
        eye, place = divmod(position, self.ui)
        middle = (self.width - 1) / 2
        opening = self.height(codes["ctle"]) * (1 - abs(place - middle) / (middle + 1))
        autozero_shift = [(codes["offset"] - self.offset_zero) + (codes["trims"][s] - self.trim_centres[s]) / 4
                          for s in (0, 1)]
        self.state = (eye, place < self.width and opening > 0, opening, self.height(codes["ctle"]),
                      [self.shift(s, codes) for s in (0, 1)], codes["autozero"], autozero_shift)

    def word(self):
        """The next sixteen decisions, the oldest in bit 0."""
        eye, is_open, opening, height, shifts, autozero, autozero_shift = self.state
        value = 0
        for j in range(16):
            k = self.position + j
            slicer = j & 1
            noise = self.noise[k % 4093]
            if not self.light:
                decision = 0
            elif autozero:
                decision = autozero_shift[slicer] + noise > 0
            elif not is_open:
                decision = height * self.transition[k % 4091] + shifts[slicer] + noise > 0
            else:
                index = (k + eye) % 127
                level = opening * (0.8 if self.weak[index] else 1.0)
                decision = (level if self.bits[index] else -level) + shifts[slicer] + noise > 0
            value |= int(decision) << j
        self.position += 16
        return value


def read_codes(dut):
    return {
        "meandac": int(dut.meandac_o.value),
        "offset": to_signed(int(dut.offset_o.value), 8),
        "autozero": int(dut.autozero_o.value),
        "trims": (to_signed(int(dut.trim_even_o.value), 8), to_signed(int(dut.trim_odd_o.value), 8)),
        "ctle": int(dut.ctle_o.value),
        "delay": bin(int(dut.delay_lines_o.value)).count("1"),
    }


async def drive_lane(dut, plant):
    """Launch d16 as clk1g rises, from the codes that the logic drives, read once a clk500 cycle."""
    while True:
        await RisingEdge(dut.clk1g_i)
        plant.apply(read_codes(dut))
        dut.d16_i.value = plant.word()
        await RisingEdge(dut.clk1g_i)
        dut.d16_i.value = plant.word()


class WindowTally:
    """Each step's windows of 128 and of 64 words, the cycles its windows held their settling while the delay line
    walked, the control cycles beyond the hand-over that a window's 146 or 82 cycles hold, and its whole cycles. As
    in the worst-case table, a step runs from the end of the last window before it, or from the start of training,
    to the end of its own last window."""

    def __init__(self):
        self.steps = {}
        self.began = None
        self.last_done = None

    def entry(self, step):
        return self.steps.setdefault(step, {"long": 0, "short": 0, "walk": 0, "control": 0, "ended": None})

    async def run(self, dut):
        counter = dut.u_win_count
        await RisingEdge(dut.busy_o)
        self.began = self.last_done = get_sim_time(unit="ps") / 2000
        while True:
            await RisingEdge(counter.start_i)
            began = get_sim_time(unit="ps") / 2000
            await ReadOnly()
            short = int(counter.short_i.value)
            entry = self.entry(int(dut.u_rx_ctrl.step_o.value))
            entry["control"] += round(began - self.last_done) - 1
            await RisingEdge(counter.done_o)
            ended = get_sim_time(unit="ps") / 2000
            length = round(ended - began) + 1
            self.last_done = ended
            entry["short" if short else "long"] += 1
            entry["walk"] += max(0, length - (82 if short else 146))
            entry["ended"] = ended

    def step_cycles(self):
        """Each step's whole cycles."""
        order = sorted(self.steps.items(), key=lambda item: item[1]["ended"])
        starts = [self.began] + [entry["ended"] for _, entry in order[:-1]]
        return {step: round(entry["ended"] - start) for (step, entry), start in zip(order, starts)}


class DelayWatch:
    """Every change of the 63 delay lines, each of which must move one line and come a clk500 cycle apart."""

    def __init__(self):
        self.moves = 0
        self.faults = []

    async def run(self, dut):
        lines = int(dut.delay_lines_o.value)
        last = None
        while True:
            await Edge(dut.delay_lines_o)
            now = get_sim_time(unit="ps")
            value = int(dut.delay_lines_o.value)
            if bin(value ^ lines).count("1") != 1 or value & (value + 1):
                self.faults.append(f"lines {lines:#x} to {value:#x} at {now} ps")
            if last is not None and now - last < 2000:
                self.faults.append(f"two moves {now - last} ps apart at {now} ps")
            lines, last = value, now
            self.moves += 1


class Host:
    """An APB3 host on clk500."""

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
        return (await self.transfer(address, 1, data))[1]


async def setup(dut, plant):
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i", "d16_i"):
        getattr(dut, name).value = 0
    dut.rst_ni.value = 0
    Clock(dut.clk1g_i, 1000, unit="ps", impl="gpi").start(start_high=True)
    await Timer(530, unit="ps")
    Clock(dut.clk500_i, 2000, unit="ps", impl="gpi").start(start_high=True)
    await ClockCycles(dut.clk500_i, 4)
    dut.rst_ni.value = 1
    cocotb.start_soon(drive_lane(dut, plant))
    await ClockCycles(dut.clk500_i, 4)
    return Host(dut)


async def train(dut, host, watch=None, limit_us=120):
    """Start training and wait for it to end; watch(step) runs as each step begins."""
    assert await host.write(COMMAND, 1) == 0
    await ClockCycles(dut.clk500_i, 2)
    seen = set()
    poll = 8 if watch is not None else 256
    for _ in range(int(limit_us * 1000 / CLK500_NS / poll)):
        await ClockCycles(dut.clk500_i, poll, rising=False)
        if watch is not None:
            step = (int(dut.u_rx_ctrl.step_o.value))
            if step not in seen:
                seen.add(step)
                watch(step)
        if not int(dut.busy_o.value):
            break
    status = await host.read(STATUS)
    cycles = await host.read(TRAIN_TIME)
    return status & 0xF, (status >> 4) & 0xF, cycles * CLK500_NS / 1000


def check_against_the_table(dut, tally, train_cycles):
    """Each step's windows, walks, control cycles and whole cycles within its rows of the worst-case table."""
    bounds = {}
    for name, *figures in worst_case()[:-1]:
        step = step_of(name)
        bounds[step] = [a + b for a, b in zip(bounds.get(step, [0] * 6), figures)]
    cycles = tally.step_cycles()
    for step, entry in sorted(tally.steps.items()):
        long, short, walk, control, worst, _ = bounds[step]
        dut._log.info(f"rx_logic: step {step}: {entry['long']} windows of 128 words, {entry['short']} of 64, "
                      f"{entry['walk']} walk and {entry['control']} control cycles, {cycles[step]} cycles in all; "
                      f"the table allows {long}, {short}, {walk}, {control} and {worst}")
        assert entry["long"] <= long and entry["short"] <= short, f"step {step} ran more windows than the table"
        assert entry["walk"] <= walk, f"step {step} walked the delay line longer than the table allows"
        assert entry["control"] <= control, f"step {step} took more control cycles than the table allows"
        assert cycles[step] <= worst, f"step {step} took {cycles[step]} cycles, more than its worst case"
    assert 0 <= train_cycles - sum(cycles.values()) <= 4, \
        f"the steps took {sum(cycles.values())} cycles, TRAIN_TIME reads {train_cycles}"


async def check_trained(dut, host, plant):
    status, step, time_us = await train(dut, host)
    codes = read_codes(dut)
    dut._log.info(f"rx_logic: status {status} step {step} after {time_us:.2f} us, codes {codes}")
    assert status == DONE, f"training ended in status {status} at step {step}"
    assert time_us < 100.0
    assert codes["ctle"] == 11, f"kept CTLE code {codes['ctle']}, the widest eye is at 11"
    centres = plant.eye_centre_delays(codes["ctle"])
    nearest = min(centres, key=lambda centre: abs(centre - codes["delay"]))
    assert abs(codes["delay"] - nearest) <= 1, f"delay {codes['delay']} against the eye centre {nearest}"
    for slicer in (0, 1):
        shift = plant.shift(slicer, codes)
        assert abs(shift) <= 2, f"slicer {slicer} sits {shift} steps from its eye's centre"
    live = await host.read(CODES_B)
    assert (live >> 24) & 0x3F == codes["delay"] and (live >> 16) & 0xF == codes["ctle"]
    return codes


@cocotb.test()
async def trains_to_the_eye_centre(dut):
    dut._log.info("rx_logic: training at a data phase that puts delay code 0 inside the eye")
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)
    tally = WindowTally()
    cocotb.start_soon(tally.run(dut))
    watch = DelayWatch()
    cocotb.start_soon(watch.run(dut))
    codes = await check_trained(dut, host, plant)
    dut._log.info(f"rx_logic: the delay line moved {watch.moves} times, one line at a time")
    assert watch.moves > 50 and not watch.faults, f"delay line faults: {watch.faults[:5]}"
    check_against_the_table(dut, tally, await host.read(TRAIN_TIME))
    assert codes["delay"] > 10, "the code-0 rule did not move the delay into the next eye"


@cocotb.test()
async def trains_at_another_phase_with_offsets_swapped(dut):
    dut._log.info("rx_logic: another data phase, slicer offsets of the other signs, PRBS7 inverted")
    plant = LanePlant(phase=15, mean_centre=260, trim_centres=(-18, 22), offset_zero=31, seed=2)
    plant.bits = [1 - bit for bit in plant.bits]
    host = await setup(dut, plant)
    assert await host.write(CHECKER, 2) == 0
    await check_trained(dut, host, plant)


@cocotb.test()
async def light_lost_before_the_last_check_never_succeeds(dut):
    dut._log.info("rx_logic: the light goes out as step 7 begins")
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)

    def lose_light(step):
        if step == 7:
            plant.light = False
    status, step, _ = await train(dut, host, watch=lose_light)
    dut._log.info(f"rx_logic: status {status} in step {step}")
    assert status in (NO_SIGNAL, LOCK_LOST) and status != DONE, f"status {status} in step {step}"


@cocotb.test()
async def word_slip_in_the_ctle_search(dut):
    dut._log.info("rx_logic: the received stream loses two bits 10 us into step 5")
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)

    async def slip_later():
        await Timer(10, unit="us")
        plant.position += 2

    def slip(step):
        if step == 5:
            cocotb.start_soon(slip_later())
    status, step, time_us = await train(dut, host, watch=slip)
    dut._log.info(f"rx_logic: after the slip, status {status} in step {step} after {time_us:.2f} us")
    assert (status, step) in ((DONE, 7), (LOCK_LOST, 5), (NO_EYE, 5)), f"status {status} in step {step}"
    if status == DONE:
        codes = read_codes(dut)
        for slicer in (0, 1):
            assert abs(plant.shift(slicer, codes)) <= 2, "training ended done off the eye's centre"


@cocotb.test()
async def scan_draws_the_eye(dut):
    dut._log.info("rx_logic: margin scan after training")
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)
    codes = await check_trained(dut, host, plant)
    assert await host.write(COMMAND, 2) == 0
    await ClockCycles(dut.clk500_i, 4)
    while (await host.read(STATUS) >> 9) & 3 == 1:
        await ClockCycles(dut.clk500_i, 2000)
    assert (await host.read(STATUS) >> 9) & 3 == 2, "the scan did not end"
    opened = closed = 0
    for delay in range(64):
        assert await host.read(SCAN_INDEX) == delay, "the scan's store did not read its delay codes in order"
        edges = await host.read(SCAN_EDGES)
        errors = await host.read(SCAN_ERRORS)
        upper, lower = to_signed(edges & 0xFF, 8), to_signed((edges >> 8) & 0xFF, 8)
        place = (delay + plant.group_delay(codes["ctle"])) % plant.ui
        if 2 <= place <= plant.width - 3:
            opened += 1
            assert errors & 0xFFF == 0 and upper > lower + 4, f"delay {delay}: errors {errors:#x}, {lower} to {upper}"
        elif place >= plant.width + 1 and place <= plant.ui - 2:
            closed += 1
            assert errors & 0xFFF > 100, f"delay {delay} lies between eyes and read {errors & 0xFFF} errors"
    assert opened > 20 and closed > 10
    assert read_codes(dut)["delay"] == codes["delay"], "the scan did not return to the trained delay"


@cocotb.test()
async def light_lost_after_training_drops_lock_and_sets_the_loss_bits(dut):
    dut._log.info("rx_logic: train to done, then the light goes out")
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)
    await check_trained(dut, host, plant)
    assert await host.write(STATUS, LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0
    before = await host.read(STATUS)
    assert before & (LOCKED | SIGNAL) == LOCKED | SIGNAL, f"STATUS {before:#x} after training"
    assert before & (LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0, f"STATUS {before:#x} holds a loss with the light on"
    errors = await host.read(ERRORS_EVEN)
    plant.light = False
    await ClockCycles(dut.clk500_i, 400)
    after = await host.read(STATUS)
    climbed = await host.read(ERRORS_EVEN) - errors
    dut._log.info(f"rx_logic: STATUS {before:#x} before and {after:#x} after, {climbed} more errors of slicer E")
    assert after & 0xF == DONE, "the training's status changed"
    assert not after & LOCKED and not after & SIGNAL, f"LOCKED or SIGNAL stayed up: {after:#x}"
    assert after & LOSS_OF_LOCK and after & LOSS_OF_SIGNAL, f"a loss bit is not set: {after:#x}"
    assert int(dut.u_prbs_chk.state_q.value) == 2, "the checker was seeded again"
    # a dead input against the free-running prediction errs in about half of slicer E's 16 bits a word
    assert climbed > 4 * 400, f"the errors climbed by only {climbed} in 400 words"

    dut._log.info("rx_logic: the bits stay through a write of 0, then the light returns and 1 clears them")
    assert await host.write(STATUS, 0) == 0
    assert await host.read(STATUS) & (LOSS_OF_LOCK | LOSS_OF_SIGNAL) == LOSS_OF_LOCK | LOSS_OF_SIGNAL
    plant.light = True
    await ClockCycles(dut.clk500_i, 400)
    assert await host.write(STATUS, LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0
    await ClockCycles(dut.clk500_i, 400)
    cleared = await host.read(STATUS)
    dut._log.info(f"rx_logic: STATUS {cleared:#x} with the light back and the bits cleared")
    assert cleared & (LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0, f"a loss bit did not clear: {cleared:#x}"
    assert cleared & (LOCKED | SIGNAL) == LOCKED | SIGNAL, f"no lock or signal with the light back: {cleared:#x}"


async def light_lost_in_step(dut, lost_step):
    plant = LanePlant(phase=7)
    host = await setup(dut, plant)

    def lose_light(step):
        if step == lost_step:
            plant.light = False
    status, step, _ = await train(dut, host, watch=lose_light)
    dut._log.info(f"rx_logic: light lost in step {lost_step}, status {status} in step {step}")
    assert (status, step) == (NO_SIGNAL, lost_step), f"status {status} in step {step}"


@cocotb.test()
async def light_lost_in_the_coarse_trims_reads_no_signal(dut):
    await light_lost_in_step(dut, STEP_1B)


@cocotb.test()
async def light_lost_in_the_ctle_search_reads_no_signal(dut):
    await light_lost_in_step(dut, 5)
