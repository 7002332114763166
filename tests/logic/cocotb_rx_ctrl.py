"""Training sequence against stand-in searches whose answers each case sets."""
import cocotb
from cocotb.triggers import ClockCycles, FallingEdge
from cocotb.utils import get_sim_time

from logic_bench import CLK500_PS, from_signed, reset, start_clock, to_signed
from logic_time import step_limits

IDLE, BUSY, DONE, NO_SIGNAL, MEAN_RAIL, OFFSET_RAIL, TRIM_RAIL, NO_EYE, LOCK_LOST, STEP_TIMEOUT, TRAIN_TIMEOUT = \
    range(11)
STEP_1B = 8
OP_ZERO, OP_COARSE_MEAN, OP_COARSE_TRIM, OP_FINE_MEAN, OP_TRIM, OP_LOAD_OFFSET = range(6)
LOCK_CTLE = (8, 12, 4, 15, 0)

# Time-outs of each step in clk500 cycles, a quarter above its worst case, from the table in the training guide
STEP_LIMITS = step_limits()
TRAIN_LIMIT = 50000
SCAN_LIMIT = 151840
# Errors of a 64-word window that still count as open
SHORT_OPEN_ERRORS = 4
# StJudge in the order of rx_ctrl's state_e, and trims that the offset calibration hands over
ST_JUDGE = 6
CAL_TRIMS = (37, -5)

CAL_STEP = {OP_ZERO: 0, OP_COARSE_MEAN: 1, OP_COARSE_TRIM: STEP_1B, OP_FINE_MEAN: 3}


class Case:
    """What each stand-in answers: the lock point, flags by step, failing checks and stalls."""

    def __init__(self, lock=(4, 40), flags=None, failing_checks=None, check_ones=1032, judge_ones=1032,
                 stall=None, duration=None, realign=(), marginal=0, marginal_steps=(2,)):
        self.lock = lock
        self.flags = flags or {}
        self.failing_checks = dict(failing_checks or {})
        self.check_ones = check_ones
        self.judge_ones = judge_ones
        self.stall = stall
        self.duration = duration or (lambda step: 10)
        self.realign = realign
        self.marginal = marginal
        self.marginal_steps = marginal_steps


class StandIns:
    """The searches, the counting window and the scan, as seen by rx_ctrl."""

    KEPT_CTLE = 11
    KEPT_OFFSET = -23
    CENTRE = 37

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.calls = []
        self.attempts = []
        self.checks = []
        self.pending = {}
        self.locked = False
        self.cycle = 0
        self.step_began = {}
        self.busy_ended = None
        self.ctle_codes = set()
        self.delays = set()
        self.stalled = False
        self.aborted = 0
        self.judged_trims = []

    def restart(self, case):
        """Forget the last training and answer the next one from case, the searches idle as after an abort."""
        self.case = case
        self.pending = {}
        self.aborted = 0
        for name in ("ctle_busy_i", "phase_busy_i", "scan_busy_i"):
            getattr(self.dut, name).value = 0
        self.calls = []
        self.attempts = []
        self.checks = []
        self.locked = False
        self.step_began = {}
        self.busy_ended = None
        self.ctle_codes = set()
        self.delays = set()
        self.judged_trims = []

    def step(self):
        return int(self.dut.step_o.value)

    def now(self):
        return int(get_sim_time(unit="ps") // CLK500_PS)

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_i)
            if self.stalled:
                # Sleep through a stall until the training or scan gives up
                await FallingEdge(dut.scan_busy_o if self.case.stall == "scan" else dut.busy_o)
                self.busy_ended = self.now()
                await FallingEdge(dut.clk_i)
                self.aborted = int(dut.abort_o.value)
                self.stalled = False
            if len(self.pending) == 1:
                name, (countdown, finish) = next(iter(self.pending.items()))
                if countdown > 3 and name != "window":
                    # Skip ahead while a long search runs, since rx_ctrl starts nothing meanwhile
                    await ClockCycles(dut.clk_i, countdown - 2, rising=False)
                    self.pending[name] = (2, finish)
            self.cycle = self.now()
            step = self.step()
            if int(dut.busy_o.value) and step not in self.step_began:
                self.step_began[step] = self.cycle
            if self.busy_ended is None and self.step_began and not int(dut.busy_o.value):
                self.busy_ended = self.cycle
            for name in ("cal_done_i", "ctle_done_i", "phase_done_i", "scan_done_i", "win_done_i"):
                getattr(dut, name).value = 0
            for name in ("ctle", "phase", "scan"):
                if name not in self.pending and getattr(self, f"{name}_ending", False):
                    getattr(dut, f"{name}_busy_i").value = 0
                    setattr(self, f"{name}_ending", False)
            finished = []
            for name, (countdown, finish) in self.pending.items():
                countdown -= 1
                if countdown == 0:
                    finish()
                    finished.append(name)
                else:
                    self.pending[name] = (countdown, finish)
            for name in finished:
                del self.pending[name]
            if int(dut.ctle_busy_i.value):
                self.ctle_codes.add((int(dut.ctle_o.value), to_signed(int(dut.offset_o.value), 8)))
            if int(dut.phase_busy_i.value):
                self.delays.add(int(dut.delay_o.value))
            self.sample_starts(step)

    def later(self, name, step, finish):
        if self.case.stall == step and name != "scan" or (self.case.stall == "scan" and name == "scan"):
            self.stalled = True
            return
        self.pending[name] = (self.case.duration(step), finish)

    def sample_starts(self, step):
        dut = self.dut
        if int(dut.cal_start_o.value):
            op = int(dut.cal_op_o.value)
            self.calls.append(("cal", op))
            cal_step = CAL_STEP.get(op, step)
            if op == OP_LOAD_OFFSET:
                # loading the kept offset opens no window and takes no time of its own
                self.calls[-1] = ("cal", op, to_signed(int(dut.cal_offset_o.value), 8))
                cal_step = "load"
            flag = self.case.flags.get(cal_step)

            def finish():
                dut.cal_rail_i.value = int(flag == "rail")
                dut.cal_no_signal_i.value = int(flag == "no_signal")
                if op == OP_LOAD_OFFSET:
                    dut.cal_offset_i.value = from_signed(self.KEPT_OFFSET, 8)
                dut.cal_done_i.value = 1
            self.later("cal", cal_step, finish)

        if int(dut.ctle_start_o.value):
            self.calls.append(("ctle", int(dut.start_ctle_o.value)))
            dut.ctle_busy_i.value = 1
            dut.ctle_code_i.value = 3
            dut.ctle_offset_i.value = from_signed(50, 8)
            flag = self.case.flags.get(5)

            def finish():
                dut.ctle_code_i.value = self.KEPT_CTLE
                dut.ctle_offset_i.value = from_signed(self.KEPT_OFFSET, 8)
                dut.ctle_no_eye_i.value = int(flag == "no_eye")
                dut.ctle_rail_i.value = int(flag == "rail")
                dut.ctle_done_i.value = 1
                self.ctle_ending = True
            self.later("ctle", 5, finish)

        if int(dut.phase_start_o.value):
            rule = int(dut.phase_rule_o.value)
            self.calls.append(("phase", rule, int(dut.start_delay_o.value), int(dut.phase_tolerance_o.value)))
            dut.phase_busy_i.value = 1
            dut.phase_delay_i.value = 60

            def finish():
                dut.phase_delay_i.value = self.CENTRE
                dut.phase_realign_i.value = int(step in self.case.realign)
                dut.phase_done_i.value = 1
                self.phase_ending = True
            self.later("phase", step, finish)

        if int(dut.scan_start_o.value):
            self.calls.append(("scan",))
            dut.scan_busy_i.value = 1

            def finish():
                dut.scan_done_i.value = 1
                self.scan_ending = True
            self.later("scan", None, finish)

        if int(dut.win_start_o.value):
            self.window(step)

    def window(self, step):
        """Answer a window of rx_ctrl's own from the codes it holds when the window ends."""
        dut = self.dut
        short = int(dut.win_short_o.value)
        reseed = int(dut.win_reseed_o.value)
        judging = int(dut.state_q.value) == ST_JUDGE
        if judging:
            self.judged_trims.append(tuple(to_signed(int(trim.value), 8) for trim in (dut.trim_even_o, dut.trim_odd_o)))
        if self.case.stall == step and short:
            self.stalled = True
            return

        def finish():
            if short:
                attempt = (int(dut.ctle_o.value), int(dut.delay_o.value))
                self.attempts.append(attempt)
                passed = attempt == self.case.lock
                self.locked = self.locked or passed
                ones = self.case.judge_ones
            elif judging:
                self.calls.append(("judge",))
                passed, ones = False, self.case.judge_ones
            else:
                self.checks.append((step, reseed))
                remaining = self.case.failing_checks.get(step, 0)
                passed = remaining == 0
                if remaining:
                    self.case.failing_checks[step] = remaining - 1
                ones = self.case.check_ones
            floor = self.case.marginal if short or step in self.case.marginal_steps else 0
            dut.win_error_even_i.value = floor if passed else 40
            dut.win_error_odd_i.value = floor // 2 if passed else 17
            dut.win_ones_even_i.value = ones
            dut.win_ones_odd_i.value = ones
            dut.win_done_i.value = 1
        self.pending["window"] = (4 if short else 20, finish)


INPUTS = ("train_start_i", "scan_start_i", "timeout_step_i", "timeout_shift_i", "cal_done_i", "cal_rail_i",
          "cal_no_signal_i", "cal_win_start_i", "cal_win_short_i", "cal_win_stop_i", "cal_win_mask_i",
          "cal_meandac_i", "cal_offset_i", "cal_autozero_i", "cal_trim_even_i", "cal_trim_odd_i", "ctle_busy_i",
          "ctle_done_i", "ctle_no_eye_i", "ctle_rail_i", "ctle_win_start_i", "ctle_code_i", "ctle_offset_i",
          "phase_busy_i", "phase_done_i", "phase_realign_i", "phase_win_start_i", "phase_win_short_i",
          "phase_win_stop_i", "phase_win_reseed_i", "phase_delay_i", "scan_busy_i", "scan_done_i", "scan_win_start_i",
          "scan_win_stop_i", "scan_win_mask_i", "scan_win_reseed_i", "scan_trim_even_i", "scan_trim_odd_i",
          "scan_delay_i", "win_done_i", "win_error_even_i", "win_error_odd_i")


async def setup(dut, case=None):
    await start_clock(dut)
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.win_ones_even_i.value = 1032
    dut.win_ones_odd_i.value = 1032
    dut.cal_trim_even_i.value = from_signed(CAL_TRIMS[0], 8)
    dut.cal_trim_odd_i.value = from_signed(CAL_TRIMS[1], 8)
    await reset(dut)
    stand_ins = StandIns(dut, case or Case())
    cocotb.start_soon(stand_ins.run())
    return stand_ins


async def command(dut, name):
    await FallingEdge(dut.clk_i)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk_i)
    getattr(dut, name).value = 0


async def train(dut, stand_ins, case, limit=200000):
    stand_ins.restart(case)
    await command(dut, "train_start_i")
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        if not int(dut.busy_o.value):
            await FallingEdge(dut.clk_i)
            return stand_ins, int(dut.status_o.value), int(dut.step_o.value)
    raise AssertionError("training never ended")


def lock_order():
    """Every lock attempt in order: CTLE codes 8, 12, 4, 15, 0, the delay walked up and then down."""
    order = []
    for index, ctle in enumerate(LOCK_CTLE):
        delays = range(0, 64, 8) if index % 2 == 0 else range(56, -1, -8)
        order.extend((ctle, delay) for delay in delays)
    return order


@cocotb.test()
async def training_runs_every_step_in_order(dut):
    dut._log.info("rx_ctrl: a training in which every step succeeds")
    stand_ins, status, step = await train(dut, await setup(dut), Case(lock=(4, 40)))
    assert (status, step) == (DONE, 7), f"status {status} in step {step}"
    expected_attempts = lock_order()[:lock_order().index((4, 40)) + 1]
    assert stand_ins.attempts == expected_attempts, f"lock attempts {stand_ins.attempts}"
    expected_calls = [("cal", OP_ZERO), ("cal", OP_COARSE_MEAN), ("cal", OP_COARSE_TRIM), ("phase", 1, 40, 16),
                      ("cal", OP_FINE_MEAN), ("cal", OP_TRIM), ("ctle", 4),
                      ("cal", OP_LOAD_OFFSET, StandIns.KEPT_OFFSET), ("cal", OP_TRIM),
                      ("phase", 1, StandIns.CENTRE, SHORT_OPEN_ERRORS)]
    assert stand_ins.calls == expected_calls, f"calls {stand_ins.calls}"
    assert stand_ins.checks == [(2, 0), (3, 0), (4, 0), (5, 0), (6, 0), (7, 0)], f"checks {stand_ins.checks}"
    assert int(dut.ctle_o.value) == StandIns.KEPT_CTLE and int(dut.delay_o.value) == StandIns.CENTRE
    assert 0 < int(dut.train_cycles_o.value) < TRAIN_LIMIT
    kept = (StandIns.KEPT_CTLE, StandIns.KEPT_OFFSET)
    assert (3, 50) in stand_ins.ctle_codes and stand_ins.ctle_codes <= {(3, 50), kept}, \
        f"codes while the CTLE search ran: {stand_ins.ctle_codes}"
    assert 60 in stand_ins.delays and stand_ins.delays <= {60, StandIns.CENTRE}, \
        f"delay codes while the delay search ran: {stand_ins.delays}"


@cocotb.test()
async def engine_windows_pass_through(dut):
    dut._log.info("rx_ctrl: window requests of the searches reach the counting window")
    await setup(dut, Case(stall="none"))
    for source, short, stop, mask, reseed in (("cal", 0, 2, 1, 0), ("cal", 1, 0, 3, 0), ("scan", 0, 0, 3, 1),
                                              ("phase", 1, 0, 3, 1), ("phase", 0, 1, 3, 0), ("ctle", 0, 1, 3, 0)):
        await FallingEdge(dut.clk_i)
        getattr(dut, f"{source}_win_start_i").value = 1
        if source in ("cal", "phase"):
            getattr(dut, f"{source}_win_short_i").value = short
        if source in ("cal", "scan", "phase"):
            getattr(dut, f"{source}_win_stop_i").value = stop
        if source in ("cal", "scan"):
            getattr(dut, f"{source}_win_mask_i").value = mask
        if source in ("phase", "scan"):
            getattr(dut, f"{source}_win_reseed_i").value = reseed
        await FallingEdge(dut.clk_i)
        seen = tuple(int(getattr(dut, f"win_{name}_o").value) for name in ("start", "short", "stop", "mask", "reseed"))
        getattr(dut, f"{source}_win_start_i").value = 0
        assert seen == (1, short, stop, mask, reseed), f"{source}: window request {seen}"


@cocotb.test()
async def lock_tolerates_a_marginal_slicer(dut):
    dut._log.info("rx_ctrl: lock and its check with 12 errors a window, as the coarse steps leave them")
    stand_ins, status, step = await train(dut, await setup(dut), Case(marginal=12))
    assert (status, step) == (DONE, 7), f"status {status} in step {step}"
    dut._log.info("rx_ctrl: the same errors at the check of step 3 lose lock")
    _, status, step = await train(dut, stand_ins, Case(marginal=12, marginal_steps=(2, 3)))
    assert (status, step) == (LOCK_LOST, 3)
    dut._log.info("rx_ctrl: a check of step 3 holds 8 errors of a slicer and fails at 9")
    _, status, step = await train(dut, stand_ins, Case(marginal=8, marginal_steps=(2, 3)))
    assert (status, step) == (DONE, 7), f"status {status} in step {step} at 8 errors"
    _, status, step = await train(dut, stand_ins, Case(marginal=9, marginal_steps=(2, 3)))
    assert (status, step) == (LOCK_LOST, 3), f"status {status} in step {step} at 9 errors"
    _, status, step = await train(dut, stand_ins, Case(marginal=40))
    assert (status, step) == (NO_EYE, 2), "a lock attempt with 40 errors was accepted"


@cocotb.test()
async def reseed_rescues_a_failing_check(dut):
    dut._log.info("rx_ctrl: one failing check in step 4, passed after a re-seed")
    stand_ins, status, step = await train(dut, await setup(dut), Case(failing_checks={4: 1}))
    assert (status, step) == (DONE, 7)
    assert (4, 0) in stand_ins.checks and (4, 1) in stand_ins.checks


@cocotb.test()
async def lock_lost_names_its_step(dut):
    dut._log.info("rx_ctrl: two failing checks in step 6")
    stand_ins, status, step = await train(dut, await setup(dut), Case(failing_checks={6: 2}))
    assert (status, step) == (LOCK_LOST, 6)
    assert stand_ins.checks[-2:] == [(6, 0), (6, 1)]


@cocotb.test()
async def light_lost_before_the_last_check_reads_no_signal(dut):
    dut._log.info("rx_ctrl: the last check sees no ones")
    _, status, step = await train(dut, await setup(dut), Case(failing_checks={7: 2}, check_ones=0))
    assert (status, step) == (NO_SIGNAL, 7), "light lost must never end in success"


@cocotb.test()
async def realigned_centring_reseeds_its_check(dut):
    dut._log.info("rx_ctrl: step 7 moved to another eye, so its check seeds the checker")
    stand_ins, status, _ = await train(dut, await setup(dut), Case(realign=(7,)))
    assert status == DONE and stand_ins.checks[-1] == (7, 1) and (2, 0) in stand_ins.checks
    dut._log.info("rx_ctrl: step 2 moved to another eye by the rule for code 0, so its check seeds the checker")
    _, status, _ = await train(dut, stand_ins, Case(realign=(2,)))
    assert status == DONE and (2, 1) in stand_ins.checks and (2, 0) not in stand_ins.checks
    assert stand_ins.checks[-1] == (7, 0)


@cocotb.test()
async def failing_searches_end_in_their_status(dut):
    cases = [
        ({0: "rail"}, OFFSET_RAIL, 0),
        ({1: "no_signal"}, NO_SIGNAL, 1),
        ({1: "rail"}, MEAN_RAIL, 1),
        ({STEP_1B: "rail"}, TRIM_RAIL, STEP_1B),
        ({3: "rail"}, MEAN_RAIL, 3),
        ({4: "rail"}, TRIM_RAIL, 4),
        ({5: "no_eye"}, NO_EYE, 5),
        ({5: "rail"}, OFFSET_RAIL, 5),
        ({6: "rail"}, TRIM_RAIL, 6),
    ]
    stand_ins = await setup(dut)
    for flags, expected_status, expected_step in cases:
        dut._log.info(f"rx_ctrl: search flags {flags}")
        _, status, step = await train(dut, stand_ins, Case(flags=flags))
        assert (status, step) == (expected_status, expected_step), f"{flags}: status {status} in step {step}"


@cocotb.test()
async def a_dark_input_comes_before_a_failing_verdict(dut):
    cases = [
        ({STEP_1B: "rail"}, STEP_1B),
        ({3: "rail"}, 3),
        ({4: "rail"}, 4),
        ({5: "no_eye"}, 5),
        ({5: "rail"}, 5),
        ({6: "rail"}, 6),
    ]
    stand_ins = await setup(dut)
    for flags, expected_step in cases:
        dut._log.info(f"rx_ctrl: search flags {flags}, then a judging window with 20 ones of each slicer")
        _, status, step = await train(dut, stand_ins, Case(flags=flags, judge_ones=20))
        assert (status, step) == (NO_SIGNAL, expected_step), f"{flags}: status {status} in step {step}"
        assert stand_ins.calls[-1] == ("judge",), f"{flags}: no judging window ended the training"
        assert stand_ins.judged_trims == [(0, 0)], f"{flags}: judged at trims {stand_ins.judged_trims}"
        trims = (to_signed(int(dut.trim_even_o.value), 8), to_signed(int(dut.trim_odd_o.value), 8))
        assert trims == CAL_TRIMS, f"{flags}: the trims read {trims} after the judging window"
    dut._log.info("rx_ctrl: the offset and coarse mean searches keep their own verdicts, the input shorted in step 0, "
                  "and the coarse trims' own test of the dark needs no window")
    for flags, expected in (({0: "rail"}, (OFFSET_RAIL, 0)), ({1: "rail"}, (MEAN_RAIL, 1)),
                            ({STEP_1B: "no_signal"}, (NO_SIGNAL, STEP_1B))):
        _, status, step = await train(dut, stand_ins, Case(flags=flags, judge_ones=20))
        assert (status, step) == expected, f"{flags}: status {status} in step {step}"
        assert ("judge",) not in stand_ins.calls, f"{flags}: a judging window ran"


@cocotb.test()
async def the_judging_window_is_not_a_step_time_out(dut):
    limit = STEP_LIMITS[4]
    dut._log.info(f"rx_ctrl: a trim search that rails 10 cycles before step 4's time-out of {limit} cycles")
    case = Case(flags={4: "rail"}, duration=lambda step: limit - 10 if step == 4 else 10)
    stand_ins, status, step = await train(dut, await setup(dut), case)
    took = stand_ins.busy_ended - stand_ins.step_began[4]
    dut._log.info(f"rx_ctrl: status {status} in step {step} after {took} cycles of step 4")
    assert took > limit, "the case must run past the step's time-out to test it"
    assert (status, step) == (TRIM_RAIL, 4), f"status {status} in step {step}"


@cocotb.test()
async def no_lock_at_any_code(dut):
    dut._log.info("rx_ctrl: no lock attempt succeeds, with light and without")
    stand_ins = await setup(dut)
    _, status, step = await train(dut, stand_ins, Case(lock=None))
    assert (status, step) == (NO_EYE, 2)
    assert stand_ins.attempts == lock_order(), "not every CTLE and delay code was tried"
    assert stand_ins.calls[-1] == ("judge",)
    _, status, step = await train(dut, stand_ins, Case(lock=None, judge_ones=20))
    assert (status, step) == (NO_SIGNAL, 2)


@cocotb.test()
async def every_step_times_out(dut):
    stand_ins = await setup(dut)
    for stall, limit in STEP_LIMITS.items():
        dut._log.info(f"rx_ctrl: step {stall} never ends")
        _, status, step = await train(dut, stand_ins, Case(stall=stall))
        took = stand_ins.busy_ended - stand_ins.step_began[stall]
        dut._log.info(f"rx_ctrl: step {stall} timed out after {took} cycles against a limit of {limit}")
        assert (status, step) == (STEP_TIMEOUT, stall), f"stall in step {stall}: status {status} in step {step}"
        assert limit <= took <= limit + 3, f"step {stall} timed out after {took} cycles"
        assert stand_ins.aborted == 1, "a time-out must abort the searches"
        if stall == 7:
            # the aborted centring lets go of the delay code, which must stay where it stood
            dut.phase_busy_i.value = 0
            await FallingEdge(dut.clk_i)
            assert int(dut.delay_o.value) == 60, f"the delay code moved to {int(dut.delay_o.value)} after the time-out"


@cocotb.test()
async def timeout_register_shortens_one_step(dut):
    stand_ins = await setup(dut)
    shift = 3
    for stall, limit in STEP_LIMITS.items():
        dut._log.info(f"rx_ctrl: step {stall} never ends, its time-out shifted right by {shift}")
        dut.timeout_step_i.value = stall
        dut.timeout_shift_i.value = shift
        _, status, step = await train(dut, stand_ins, Case(stall=stall))
        took = stand_ins.busy_ended - stand_ins.step_began[stall]
        assert (status, step) == (STEP_TIMEOUT, stall), f"stall in step {stall}: status {status} in step {step}"
        assert limit >> shift <= took <= (limit >> shift) + 3, \
            f"step {stall} timed out after {took} cycles, its limit shifted is {limit >> shift}"
    dut._log.info("rx_ctrl: a shift for step 5 leaves the stalled step 4 its full time-out")
    dut.timeout_step_i.value = 5
    dut.timeout_shift_i.value = 6
    _, status, step = await train(dut, stand_ins, Case(stall=4))
    took = stand_ins.busy_ended - stand_ins.step_began[4]
    assert (status, step) == (STEP_TIMEOUT, 4) and STEP_LIMITS[4] <= took <= STEP_LIMITS[4] + 3, \
        f"step 4 timed out after {took} cycles with status {status} in step {step}"
    dut._log.info("rx_ctrl: a shift of 15 ends step 1 at once")
    dut.timeout_step_i.value = 1
    dut.timeout_shift_i.value = 15
    _, status, step = await train(dut, stand_ins, Case(stall=1))
    took = stand_ins.busy_ended - stand_ins.step_began[1]
    assert (status, step) == (STEP_TIMEOUT, 1) and took <= 3, f"step 1 took {took} cycles, status {status}"
    dut.timeout_step_i.value = 0
    dut.timeout_shift_i.value = 0


@cocotb.test()
async def whole_training_times_out_at_100_us(dut):
    dut._log.info("rx_ctrl: every search takes 95 % of its step's time-out, less 20 cycles for its checks")
    case = Case(duration=lambda step: (STEP_LIMITS[step] * 95) // 100 - 20 if step in STEP_LIMITS else 10)
    _, status, step = await train(dut, await setup(dut), case)
    cycles = int(dut.train_cycles_o.value)
    dut._log.info(f"rx_ctrl: training ended with status {status} in step {step} after {cycles} cycles")
    assert status == TRAIN_TIMEOUT, f"status {status} in step {step}"
    assert cycles == TRAIN_LIMIT


@cocotb.test()
async def scan_runs_and_times_out(dut):
    dut._log.info("rx_ctrl: a scan that ends, then one that never does")
    stand_ins = await setup(dut, Case())
    await command(dut, "scan_start_i")
    while int(dut.scan_busy_o.value):
        await FallingEdge(dut.clk_i)
    assert stand_ins.calls == [("scan",)] and int(dut.scan_status_o.value) == 2
    stand_ins.case.stall = "scan"
    await command(dut, "scan_start_i")
    began = stand_ins.now()
    await FallingEdge(dut.scan_busy_o)
    cycles = stand_ins.now() - began
    dut._log.info(f"rx_ctrl: the scan timed out after {cycles} cycles")
    assert int(dut.scan_status_o.value) == 3 and SCAN_LIMIT <= cycles <= SCAN_LIMIT + 3
