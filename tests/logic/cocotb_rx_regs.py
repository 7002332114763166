"""APB register block: read-back, overrides, commands, writes refused while busy and the scan store's rotation."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from logic_bench import from_signed, reset, start_clock

COMMAND, CHECKER, STATUS, OVERRIDE, SET_A, SET_B, CODES_A, CODES_B = range(0, 0x20, 4)
ERRORS_EVEN, ERRORS_ODD, WORDS, TRAIN_TIME, CTLE_INDEX, CTLE_EDGES, SCAN_INDEX, SCAN_EDGES = range(0x20, 0x40, 4)
SCAN_ERRORS, TIMEOUT = 0x40, 0x44
REFUSED = 1 << 16
SIGNAL, LOSS_OF_LOCK, LOSS_OF_SIGNAL = 1 << 12, 1 << 17, 1 << 18

TRAINED = {"train_meandac_i": 301, "train_offset_i": from_signed(-45, 8), "train_autozero_i": 0,
           "train_trim_even_i": from_signed(17, 8), "train_trim_odd_i": from_signed(-23, 8), "train_ctle_i": 11,
           "train_delay_i": 37}


class Apb:
    """An APB3 host that checks every transfer's timing."""

    def __init__(self, dut):
        self.dut = dut
        self.pulses = []

    async def transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = write
        dut.paddr_i.value = address
        dut.pwdata_i.value = data
        await FallingEdge(dut.clk_i)
        dut.penable_i.value = 1
        await FallingEdge(dut.clk_i)
        assert int(dut.pready_o.value) == 1
        result = int(dut.prdata_o.value), int(dut.pslverr_o.value)
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        return result

    async def write(self, address, data):
        return (await self.transfer(address, 1, data))[1]

    async def burst(self, addresses):
        """Reads back to back, each setup phase in the cycle after the last access phase; a list of data."""
        dut = self.dut
        data = []
        await FallingEdge(dut.clk_i)
        for address in addresses:
            dut.psel_i.value = 1
            dut.penable_i.value = 0
            dut.pwrite_i.value = 0
            dut.paddr_i.value = address
            await FallingEdge(dut.clk_i)
            dut.penable_i.value = 1
            await FallingEdge(dut.clk_i)
            assert int(dut.pslverr_o.value) == 0, f"read of {address:#04x} flagged an error"
            data.append(int(dut.prdata_o.value))
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        return data

    async def read(self, address):
        data, error = await self.transfer(address, 0)
        assert error == 0, f"read of {address:#04x} flagged an error"
        return data


async def setup(dut):
    await start_clock(dut)
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i", "train_busy_i", "scan_busy_i",
                 "status_i", "step_i", "scan_status_i", "train_cycles_i", "locked_i", "lost_lock_i", "signal_i",
                 "signal_done_i", "error_even_i", "error_odd_i", "words_i", "ctle_edges_i", "scan_index_i",
                 "scan_edges_i", "scan_errors_i", "delay_code_i"):
        getattr(dut, name).value = 0
    for name, value in TRAINED.items():
        getattr(dut, name).value = value
    await reset(dut)
    apb = Apb(dut)
    cocotb.start_soon(watch_commands(dut, apb))
    return apb


async def watch_commands(dut, apb):
    while True:
        await FallingEdge(dut.clk_i)
        for name in ("train_start_o", "scan_start_o", "reseed_o", "clear_o"):
            if int(getattr(dut, name).value):
                apb.pulses.append(name)


def lane_codes(dut):
    return (int(dut.meandac_o.value), int(dut.offset_o.value), int(dut.autozero_o.value),
            int(dut.trim_even_o.value), int(dut.trim_odd_o.value), int(dut.ctle_o.value), int(dut.delay_o.value))


@cocotb.test()
async def trained_codes_reach_the_lane_and_read_back(dut):
    dut._log.info("rx_regs: training's codes on the lane pins and in CODES_A and CODES_B")
    apb = await setup(dut)
    dut.delay_code_i.value = 36
    await FallingEdge(dut.clk_i)
    assert lane_codes(dut) == (301, from_signed(-45, 8), 0, from_signed(17, 8), from_signed(-23, 8), 11, 37)
    assert await apb.read(CODES_A) == 301 | from_signed(-45, 8) << 16
    assert await apb.read(CODES_B) == from_signed(17, 8) | from_signed(-23, 8) << 8 | 11 << 16 | 36 << 24


@cocotb.test()
async def each_override_bit_moves_its_own_code(dut):
    dut._log.info("rx_regs: override bits one at a time")
    apb = await setup(dut)
    assert await apb.write(SET_A, 77 | from_signed(90, 8) << 16 | 1 << 24) == 0
    assert await apb.write(SET_B, from_signed(-5, 8) | from_signed(6, 8) << 8 | 2 << 16 | 50 << 24) == 0
    overridden = (77, from_signed(90, 8), 1, from_signed(-5, 8), from_signed(6, 8), 2, 50)
    trained = lane_codes(dut)
    for bit in range(7):
        assert await apb.write(OVERRIDE, 1 << bit) == 0
        await FallingEdge(dut.clk_i)
        codes = lane_codes(dut)
        expected = tuple(overridden[i] if i == bit else trained[i] for i in range(7))
        assert codes == expected, f"override bit {bit}: codes {codes}, expected {expected}"
    assert await apb.read(OVERRIDE) == 1 << 6


@cocotb.test()
async def registers_read_back_with_reserved_bits_zero(dut):
    dut._log.info("rx_regs: writable registers read back what was written")
    apb = await setup(dut)
    for address, written, expected in ((CHECKER, 0xFFFFFFFF, 0x3), (OVERRIDE, 0xFFFFFFFF, 0x7F),
                                       (SET_A, 0xFFFFFFFF, 0x01FF01FF), (SET_B, 0xFFFFFFFF, 0x3F0FFFFF),
                                       (CTLE_INDEX, 0xFFFFFFFF, 0xF), (TIMEOUT, 0xFFFFFFFF, 0xFF)):
        assert await apb.write(address, written) == 0
        value = await apb.read(address)
        assert value == expected, f"register {address:#04x} read {value:#010x}"
    assert int(dut.prbs15_o.value) == 1 and int(dut.invert_o.value) == 1
    assert int(dut.ctle_index_o.value) == 15
    assert int(dut.timeout_step_o.value) == 15 and int(dut.timeout_shift_o.value) == 15


@cocotb.test()
async def timeout_fields_reach_the_sequence(dut):
    dut._log.info("rx_regs: TIMEOUT resets to full time-outs and drives its step and shift apart")
    apb = await setup(dut)
    assert await apb.read(TIMEOUT) == 0
    assert (int(dut.timeout_step_o.value), int(dut.timeout_shift_o.value)) == (0, 0)
    assert await apb.write(TIMEOUT, 0x45) == 0
    assert (int(dut.timeout_step_o.value), int(dut.timeout_shift_o.value)) == (5, 4)
    dut.train_busy_i.value = 1
    assert await apb.write(TIMEOUT, 0x31) == 1, "a TIMEOUT write while busy was not refused"
    assert (int(dut.timeout_step_o.value), int(dut.timeout_shift_o.value)) == (5, 4)
    dut.train_busy_i.value = 0


@cocotb.test()
async def commands_pulse_once(dut):
    dut._log.info("rx_regs: each command bit pulses its output for one cycle")
    apb = await setup(dut)
    for bit, name in enumerate(("train_start_o", "scan_start_o", "reseed_o", "clear_o")):
        apb.pulses.clear()
        assert await apb.write(COMMAND, 1 << bit) == 0
        for _ in range(3):
            await FallingEdge(dut.clk_i)
        assert apb.pulses == [name], f"command bit {bit} gave {apb.pulses}"
    assert await apb.read(COMMAND) == 0


@cocotb.test()
async def status_and_results_read_through(dut):
    dut._log.info("rx_regs: status fields, counters and results")
    apb = await setup(dut)
    dut.status_i.value = 8
    dut.step_i.value = 6
    dut.scan_status_i.value = 2
    dut.locked_i.value = 1
    dut.train_cycles_i.value = 48123
    dut.error_even_i.value = 0x12345678
    dut.error_odd_i.value = 0x0BADCAFE
    dut.words_i.value = 0xFFFFFFFF
    dut.ctle_edges_i.value = 0xE214
    dut.scan_index_i.value = 45
    dut.scan_edges_i.value = 0x89ABCDEF
    dut.scan_errors_i.value = 0x123456
    assert await apb.read(STATUS) == 8 | 6 << 4 | 2 << 9 | 1 << 11
    assert await apb.read(TRAIN_TIME) == 48123
    assert await apb.read(ERRORS_EVEN) == 0x12345678
    assert await apb.read(ERRORS_ODD) == 0x0BADCAFE
    assert await apb.read(WORDS) == 0xFFFFFFFF
    assert await apb.read(CTLE_EDGES) == 0xE214
    assert await apb.read(SCAN_INDEX) == 45
    assert await apb.read(SCAN_EDGES) == 0x89ABCDEF
    assert await apb.read(SCAN_ERRORS) == 0x456 | 0x123 << 16


@cocotb.test()
async def write_while_busy_is_refused_and_flagged(dut):
    dut._log.info("rx_regs: writes during training and during a scan")
    apb = await setup(dut)
    for busy in ("train_busy_i", "scan_busy_i"):
        assert await apb.write(SET_A, 5) == 0
        getattr(dut, busy).value = 1
        apb.pulses.clear()
        assert await apb.write(SET_A, 99) == 1, "a write while busy was not refused"
        assert await apb.write(COMMAND, 1) == 1, "a start while busy was not refused"
        assert await apb.write(STATUS, REFUSED) == 1, "the flag was cleared while busy"
        assert await apb.read(SET_A) == 5, "a refused write changed the register"
        assert apb.pulses == [], f"a refused command pulsed {apb.pulses}"
        assert await apb.read(STATUS) & REFUSED, "the refused write was not flagged"
        getattr(dut, busy).value = 0
        assert await apb.read(STATUS) & REFUSED, "the flag did not stay"
        assert await apb.write(STATUS, REFUSED) == 0
        assert not await apb.read(STATUS) & REFUSED, "the flag did not clear"


@cocotb.test()
async def bad_addresses_and_read_only_writes_error(dut):
    dut._log.info("rx_regs: unmapped addresses and read-only registers")
    apb = await setup(dut)
    assert await apb.write(0x48, 1) == 1
    assert (await apb.transfer(0x80, 0))[1] == 1
    assert await apb.write(CODES_A, 1) == 1
    assert await apb.write(ERRORS_EVEN, 1) == 1
    assert await apb.write(SCAN_INDEX, 5) == 1
    assert not await apb.read(STATUS) & REFUSED, "an error that is not a busy write was flagged"


async def pulse(dut, name, signal=None):
    """Raise an input for one cycle, with the signal level the monitor gives beside it."""
    await FallingEdge(dut.clk_i)
    if signal is not None:
        dut.signal_i.value = signal
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk_i)
    getattr(dut, name).value = 0


async def loss_bits(apb):
    return await apb.read(STATUS) & (LOSS_OF_LOCK | LOSS_OF_SIGNAL)


@cocotb.test()
async def loss_bits_are_sticky_and_clear_on_one(dut):
    dut._log.info("rx_regs: loss of lock and of signal, each set by its event and cleared by writing 1")
    apb = await setup(dut)
    assert await loss_bits(apb) == 0, "a loss bit is set after reset"
    dut.signal_i.value = 1
    assert await apb.read(STATUS) & SIGNAL, "SIGNAL does not follow the monitor"
    await pulse(dut, "signal_done_i", signal=1)
    assert await loss_bits(apb) == 0, "a window with signal set the loss-of-signal bit"

    await pulse(dut, "lost_lock_i")
    assert await loss_bits(apb) == LOSS_OF_LOCK, "loss of lock did not set its bit alone"
    await pulse(dut, "signal_done_i", signal=0)
    dut.signal_i.value = 1
    assert await loss_bits(apb) == LOSS_OF_LOCK | LOSS_OF_SIGNAL, "a window with no signal did not set its bit"
    for _ in range(20):
        await FallingEdge(dut.clk_i)
    assert await loss_bits(apb) == LOSS_OF_LOCK | LOSS_OF_SIGNAL, "the bits did not stay"

    assert await apb.write(STATUS, 0) == 0
    assert await loss_bits(apb) == LOSS_OF_LOCK | LOSS_OF_SIGNAL, "writing 0 cleared a bit"
    assert await apb.write(STATUS, LOSS_OF_SIGNAL) == 0
    assert await loss_bits(apb) == LOSS_OF_LOCK, "writing 1 to loss of signal did not clear it alone"
    assert await apb.write(STATUS, LOSS_OF_LOCK | REFUSED) == 0
    assert await loss_bits(apb) == 0, "writing 1 to loss of lock did not clear it"


@cocotb.test()
async def loss_bits_ignore_training_and_the_scan(dut):
    dut._log.info("rx_regs: events while training or the scan runs set no loss bit")
    apb = await setup(dut)
    for busy in ("train_busy_i", "scan_busy_i"):
        getattr(dut, busy).value = 1
        await pulse(dut, "lost_lock_i")
        await pulse(dut, "signal_done_i", signal=0)
        getattr(dut, busy).value = 0
        assert await loss_bits(apb) == 0, f"an event while {busy} is high set a loss bit"


@cocotb.test()
async def an_event_wins_over_a_clear_in_its_cycle(dut):
    dut._log.info("rx_regs: a loss in the cycle that clears its bit leaves the bit set")
    apb = await setup(dut)
    await pulse(dut, "lost_lock_i")
    await pulse(dut, "signal_done_i", signal=0)
    assert await loss_bits(apb) == LOSS_OF_LOCK | LOSS_OF_SIGNAL

    async def events_in_the_access_cycle():
        # the write takes effect on the rising edge that ends its access phase, two falling edges after its start
        await FallingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        dut.lost_lock_i.value = 1
        dut.signal_done_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.lost_lock_i.value = 0
        dut.signal_done_i.value = 0
    cocotb.start_soon(events_in_the_access_cycle())
    assert await apb.write(STATUS, LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0
    assert await loss_bits(apb) == LOSS_OF_LOCK | LOSS_OF_SIGNAL, "a clear swallowed an event in its own cycle"
    assert await apb.write(STATUS, LOSS_OF_LOCK | LOSS_OF_SIGNAL) == 0
    assert await loss_bits(apb) == 0


class ScanStore:
    """A stand-in for the scan's rotating store: 64 entries of known value, the head moved by one at each rising
    edge that sees the rotate pulse."""

    def __init__(self, dut):
        self.dut = dut
        self.index = 0
        self.rotations = 0
        self.show()

    @staticmethod
    def edges(code):
        return 0x01000000 * (code + 1) | 0x00010000 * (200 - code) | 0x00000100 * (code ^ 0x5A) | code

    @staticmethod
    def errors(code):
        return (4095 - code) << 12 | (code * 37)

    def show(self):
        self.dut.scan_index_i.value = self.index
        self.dut.scan_edges_i.value = self.edges(self.index)
        self.dut.scan_errors_i.value = self.errors(self.index)

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_i)
            if int(dut.scan_rotate_o.value):
                await RisingEdge(dut.clk_i)
                self.index = (self.index + 1) % 64
                self.rotations += 1
                self.show()


def expected_errors(code):
    value = ScanStore.errors(code)
    return (value & 0xFFF) | (value >> 12) << 16


@cocotb.test()
async def scan_errors_reads_rotate_the_store_in_order(dut):
    dut._log.info("rx_regs: 65 reads of SCAN_INDEX, SCAN_EDGES and SCAN_ERRORS, then reads back to back")
    apb = await setup(dut)
    store = ScanStore(dut)
    cocotb.start_soon(store.run())
    for read in range(65):
        code = read % 64
        index = await apb.read(SCAN_INDEX)
        edges = await apb.read(SCAN_EDGES)
        assert store.rotations == read, f"read {read}: a read other than SCAN_ERRORS rotated the store"
        errors = await apb.read(SCAN_ERRORS)
        assert (index, edges, errors) == (code, ScanStore.edges(code), expected_errors(code)), \
            f"read {read}: index {index}, edges {edges:#010x}, errors {errors:#010x}, expected code {code}"
        await FallingEdge(dut.clk_i)
        assert store.rotations == read + 1, \
            f"read {read} of SCAN_ERRORS rotated the store {store.rotations - read} times"

    # each read's data is taken before its own rotation, so the next read back to back shows the next entry
    data = await apb.burst([SCAN_EDGES, SCAN_ERRORS, SCAN_INDEX, SCAN_EDGES, SCAN_ERRORS, SCAN_ERRORS, SCAN_INDEX])
    assert data == [ScanStore.edges(1), expected_errors(1), 2, ScanStore.edges(2), expected_errors(2),
                    expected_errors(3), 4], f"back-to-back reads gave {[hex(value) for value in data]}"


@cocotb.test()
async def reads_while_busy_do_not_rotate_and_the_index_is_read_only(dut):
    dut._log.info("rx_regs: SCAN_ERRORS read while training or the scan runs, and writes to SCAN_INDEX")
    apb = await setup(dut)
    store = ScanStore(dut)
    cocotb.start_soon(store.run())
    for busy in ("train_busy_i", "scan_busy_i"):
        getattr(dut, busy).value = 1
        for _ in range(3):
            assert await apb.read(SCAN_ERRORS) == expected_errors(0)
        getattr(dut, busy).value = 0
        await FallingEdge(dut.clk_i)
        assert store.rotations == 0, f"a read while {busy} is high rotated the store"
    assert await apb.write(SCAN_INDEX, 9) == 1, "a write to SCAN_INDEX did not flag an error"
    assert await apb.write(SCAN_ERRORS, 9) == 1, "a write to SCAN_ERRORS did not flag an error"
    await FallingEdge(dut.clk_i)
    assert store.rotations == 0 and await apb.read(SCAN_INDEX) == 0, "a write moved the store"
    assert not await apb.read(STATUS) & REFUSED, "a write to a read-only register was flagged as refused"
    assert await apb.read(SCAN_ERRORS) == expected_errors(0)
    await FallingEdge(dut.clk_i)
    assert store.rotations == 1 and await apb.read(SCAN_INDEX) == 1, "a read once idle did not rotate the store"
