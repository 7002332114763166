"""The logic's loops closed around the lane model, one case a test."""
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, Timer
from cocotb.utils import get_sim_time

import trained_lane
import training
from lane_loop import (case_conditions, decoded, load_model, read_codes, run_training, start_lane, wait_for_state,
                       wait_for_step)
from training import (CHECKER, CLK500_NS, COMMAND, DONE, ERRORS_EVEN, ERRORS_ODD, LOCK_LOST, MEAN_RAIL, NO_EYE,
                      NO_SIGNAL, OVERRIDE, SCAN_EDGES, SCAN_ERRORS, SCAN_INDEX, SET_A, STATUS, STEP_TIMEOUT, WORDS,
                      signed)

# Time-outs of each step in clk500 cycles, a quarter above its worst case, as the training guide's table gives them
STEP_LIMITS = {0: 821, 1: 927, 8: 825, 2: 7977, 3: 2562, 4: 2562, 5: 34066, 6: 2562, 7: 3447}
STEP_1B = 8
# The TIMEOUT register (the register guide), and the shift that the time-out cases write to it: every step's time-out
# shifted right by 5 falls well inside the step on the model's lane
TIMEOUT = 0x44
TIMEOUT_SHIFT = 5

# Words the checker cases count, and the error rate a locked checker may see on the trained lane
CHECK_WORDS = 1000
CHECK_RATE = 1e-3
SCAN_LIMIT_US = 400.0
# An edge search stops where a 2048-bit window first meets an error, about ln 2 / 2048 a bit. At the trained delay
# code the model's own words must hold at most ten times that at each edge the scan found, over 8 windows, and some
# error 16 codes beyond it.
EDGE_WINDOWS = 8
EDGE_RATE_MOST = 10 * 0.693 / 2048
EDGE_OUTSIDE = 16
# Windows a fresh model runs before it counts. Its slowest fitted poles leave a tail of about 2 us after the data
# starts, which a model that trained for 40 us has long passed; at tt the first 8 windows held twice the errors of
# the next 56.
SETTLE_WINDOWS = 16


def inputs():
    with open(os.environ["KAURI_CASE_INPUTS"]) as handle:
        return json.load(handle)


# The cocotb test that runs, so that each case's record names it
running = {"test": None}


def case_test(function):
    """A cocotb test whose cases record its name."""
    async def test(dut):
        running["test"] = function.__name__
        await function(dut)
    test.__name__ = test.__qualname__ = function.__name__
    test.__doc__ = function.__doc__
    return cocotb.test()(test)


def record(name, passed, message="", figures=None):
    """Append a case's verdict to the bench's record."""
    entry = {"case": name, "test": running["test"], "passed": bool(passed), "message": message,
             "figures": figures or {}}
    with open(os.environ["KAURI_CASES"], "a") as handle:
        handle.write(json.dumps(entry) + "\n")


async def checked(dut, name, body):
    """Run a case, record its verdict, and fail the test on any failure."""
    dut._log.info(f"case {name}: starting")
    try:
        figures = await body()
    except Exception as error:
        record(name, False, f"{type(error).__name__}: {error}")
        dut._log.info(f"case {name}: FAILED: {error}")
        raise AssertionError(f"{name}: {error}") from error
    record(name, True, "", figures)
    dut._log.info(f"case {name}: passed {figures}")


async def lane_with(dut, changes=None):
    conditions = case_conditions(changes)
    parameters, model = load_model(conditions)
    lane, host = await start_lane(dut, model)
    return parameters, conditions, lane, host


def folder():
    return os.path.dirname(os.environ["KAURI_CASES"])


async def trained(dut, name, changes=None):
    """Train from reset under a case's conditions; return the parameters, conditions, lane, host and result."""
    parameters, conditions, lane, host = await lane_with(dut, changes)
    raw = await run_training(dut, lane, host, conditions["limit_us"])
    result = decoded(raw, folder(), name)
    dut._log.info(f"case {name}: {result['status_name']} in step {result['step_name']}, codes {result['codes']}")
    return parameters, conditions, lane, host, result


def done_figures(parameters, conditions, result, ranked=False):
    """Judge a training that must end done, then count the trained lane's own errors over 1e5 bits a slicer, and
    with ranked compare its CTLE code with the model's best at 1e-12; raise on any miss, with every figure."""
    assert result["status"] == DONE, (f"training ended in status {result['status']} ({result['status_name']}) in "
                                      f"step {result['step_name']}")
    assert result["train_time_us"] is not None and result["train_time_us"] <= 100.0, \
        f"training took {result['train_time_us']} us"
    failures, figures = training.judge_training(parameters, result["codes"], conditions)
    figures["train_time_us"] = result["train_time_us"]
    errors, bits = trained_lane.lane_errors(parameters, result["codes"], conditions, seed=conditions["seed"] + 300)
    figures.update({"lane_errors": errors, "lane_bits_a_slicer": bits})
    failure = trained_lane.error_failure(errors, bits)
    if failure:
        failures.append(failure)
    if ranked:
        openings, code = trained_lane.code_figures(parameters, result["codes"], conditions["swing_uapp"])
        figures.update(code)
        failure = trained_lane.code_failure(result["codes"]["ctle"], openings)
        if failure:
            failures.append(failure)
    assert not failures, "; ".join(failures) + f"; figures {figures}"
    return figures


def ends_in(result, allowed):
    """Raise unless the status and step are among the allowed pairs; a failing status must have no time."""
    pair = (result["status"], result["step"])
    assert pair in allowed, (f"training ended in status {result['status']} ({result['status_name']}) in step "
                             f"{result['step_name']}, expected one of {sorted(allowed)}")
    if result["status"] != DONE:
        assert result["train_time_us"] is None, "a training that failed reported a training time"
    return {"status": result["status"], "step": result["step"]}


# Training at four data phases, with the scan and the checker's patterns on the first

async def training_at_phase(dut, phase):
    async def body():
        parameters, conditions, _, _, result = await trained(dut, f"phase_{phase}", {"data_phase_ui": phase})
        return done_figures(parameters, conditions, result) | {"codes": result["codes"]}
    await checked(dut, f"training at data phase {phase} UI", body)


async def read_scan(dut, host, codes):
    """Run the margin scan and read, at every delay code, each slicer's upper and lower trim edges and errors."""
    assert await host.write(COMMAND, 2) == 0, "the SCAN write was refused"
    await ClockCycles(dut.clk500_i, 4)
    for _ in range(int(SCAN_LIMIT_US * 1000 / CLK500_NS / 1000)):
        if (await host.read(STATUS) >> 9) & 3 != 1:
            break
        await ClockCycles(dut.clk500_i, 1000)
    scan_status = (await host.read(STATUS) >> 9) & 3
    assert scan_status == 2, f"the scan ended in scan status {scan_status}, not done"
    assert read_codes(dut)["delay"] == codes["delay"], "the scan did not return to the trained delay code"
    # Read the store in order, each read of SCAN_ERRORS moving it on by one, and once more to see it wrap
    scan = np.zeros((64, 2, 3), dtype=int)
    first_edges = None
    for delay in range(64):
        index = await host.read(SCAN_INDEX)
        assert index == delay, f"read {delay} of the scan's store shows delay code {index}"
        edges = await host.read(SCAN_EDGES)
        errors = await host.read(SCAN_ERRORS)
        first_edges = edges if delay == 0 else first_edges
        for slicer in (0, 1):
            scan[delay, slicer] = (signed(edges >> (16 * slicer), 8), signed(edges >> (16 * slicer + 8), 8),
                                   (errors >> (16 * slicer)) & 0xFFF)
    index, edges = await host.read(SCAN_INDEX), await host.read(SCAN_EDGES)
    assert (index, edges) == (0, first_edges), \
        f"the 65th read of the scan's store shows delay code {index} and edges {edges:#x}, not code 0's"
    return scan


def settled(model):
    """The model after the windows of its start-up tail."""
    for _ in range(SETTLE_WINDOWS):
        training.model_window_errors(model)
    return model


def model_bathtub(parameters, codes, conditions):
    """The model's own errors of each slicer in a 2048-bit window at the trained trims, at every delay code."""
    model = settled(training.model_for(parameters, codes, conditions, seed=conditions["seed"] + 100))
    errors = np.zeros((64, 2), dtype=int)
    for delay in range(64):
        model.set_codes(delay=delay)
        errors[delay] = training.model_window_errors(model)
    return errors


def model_errors_at(parameters, codes, conditions, trims, windows=EDGE_WINDOWS):
    """The model's own errors of each slicer over several 2048-bit windows, with the trims set as given."""
    model = settled(training.model_for(parameters, {**codes, "trim_even": trims[0], "trim_odd": trims[1]},
                                       conditions, seed=conditions["seed"] + 200))
    counts = np.zeros(2, dtype=int)
    for _ in range(windows):
        counts += training.model_window_errors(model)
    return counts


async def scan_against_contour(dut, parameters, conditions, result, host):
    """The margin scan against the model's own contour.

    Over every delay code, the delay codes where the scan reads errors at the trained trims must match those where
    the model's own noisy words hold errors in a window of the same size, to within 2 codes of where the model's
    changes. Every error-free trim range must lie inside the model's noiseless eye at the slicers. At the trained
    delay code, each slicer's edges must lie within 12 codes of the model's own, swept in steps of 4."""
    codes = result["codes"]
    scan = await read_scan(dut, host, codes)
    misses, figures = compare_scan(parameters, codes, conditions, scan)
    assert not misses, f"{len(misses)} misses: " + "; ".join(misses[:6])
    return figures


def compare_scan(parameters, codes, conditions, scan):
    """Misses and figures of a scan against the model's own contour."""
    contour = training.slicer_contour(parameters, codes, conditions)
    bathtub = model_bathtub(parameters, codes, conditions)
    lsb = parameters.trim_lsb * 1e3
    misses = []
    for slicer, name in enumerate(("even", "odd")):
        threshold = training.slicer_threshold_mv(parameters, codes, conditions, slicer=name)
        model_closed = bathtub[:, slicer] > 0
        scan_closed = scan[:, slicer, 2] > 0
        for delay in range(64):
            nearby = model_closed[max(0, delay - 2):delay + 3]
            if scan_closed[delay] not in nearby:
                misses.append(f"slicer {name} at delay {delay}: the scan reads {scan[delay, slicer, 2]} errors, the "
                              f"model {bathtub[delay, slicer]} here and {'none' if scan_closed[delay] else 'some'} "
                              f"within 2 codes")
            upper, lower, counted = scan[delay, slicer]
            if counted == 0 and upper > lower:
                # error-free thresholds, lowest at the upper trim edge
                lowest = threshold - (upper - codes[f"trim_{name}"]) * lsb
                highest = threshold - (lower - codes[f"trim_{name}"]) * lsb
                one, zero = contour[delay, 2 * slicer], contour[delay, 2 * slicer + 1]
                if highest > one + 2 * lsb or lowest < zero - 2 * lsb:
                    misses.append(f"slicer {name} at delay {delay}: error-free thresholds {lowest:.1f} to "
                                  f"{highest:.1f} mV lie outside the model's noiseless eye {zero:.1f} to {one:.1f} mV")

    # at the trained delay, the model's own error rate at the scan's edges and beyond them
    upper, lower = scan[codes["delay"], :, 0], scan[codes["delay"], :, 1]
    outside = EDGE_OUTSIDE
    rates = {"upper": model_errors_at(parameters, codes, conditions, upper),
             "lower": model_errors_at(parameters, codes, conditions, lower),
             "beyond upper": model_errors_at(parameters, codes, conditions, np.minimum(upper + outside, 127)),
             "beyond lower": model_errors_at(parameters, codes, conditions, np.maximum(lower - outside, -128))}
    bits = EDGE_WINDOWS * 2048
    for slicer, name in enumerate(("even", "odd")):
        for edge in ("upper", "lower"):
            if rates[edge][slicer] > EDGE_RATE_MOST * bits:
                misses.append(f"slicer {name}: the model reads {rates[edge][slicer]} errors in {bits} bits at the "
                              f"scan's {edge} edge, where an edge search meets its first error in about 2048")
            if rates[f"beyond {edge}"][slicer] == 0:
                misses.append(f"slicer {name}: the model reads no error in {bits} bits {outside} codes beyond the "
                              f"scan's {edge} edge")
    edges = {name: [int(value) for value in counts] for name, counts in rates.items()}
    with open(os.path.join(folder(), "scan.json"), "w") as handle:
        json.dump({"codes": codes, "scan": scan.tolist(), "model_errors": bathtub.tolist(),
                   "model_edges": edges, "contour_mv": contour.tolist()}, handle)
    return misses, {"scan_closed_codes": int((scan[:, :, 2] > 0).sum()), "model_closed_codes": int((bathtub > 0).sum()),
            "scan_edges_at_trained_delay": scan[codes["delay"], :, :2].tolist(), "model_errors_at_edges": edges}


async def checker_pattern(dut, lane, host, pattern, inverted):
    """Switch the lane to a pattern, set the checker to it and to the wrong one, and count each's errors."""
    lane.model.set_input(pattern=pattern, inverted=inverted)
    right = (pattern == "prbs15") | (inverted << 1)
    wrong = right ^ (1 if pattern == "prbs15" else 2)
    rates = {}
    for label, setting in (("matched", right), ("mismatched", wrong)):
        assert await host.write(CHECKER, setting) == 0
        assert await host.write(COMMAND, 4) == 0
        await ClockCycles(dut.clk500_i, 40)
        assert await host.write(COMMAND, 8) == 0
        await ClockCycles(dut.clk500_i, CHECK_WORDS)
        errors = await host.read(ERRORS_EVEN) + await host.read(ERRORS_ODD)
        words = await host.read(WORDS)
        locked = bool((await host.read(STATUS) >> 11) & 1)
        assert words >= 0.99 * CHECK_WORDS, f"{label}: only {words} words counted"
        rates[label] = (errors / (32 * words), locked)
    matched, mismatched = rates["matched"], rates["mismatched"]
    assert matched[1] and matched[0] <= CHECK_RATE, (f"the checker set to the pattern reads an error rate of "
                                                     f"{matched[0]:.2e}, locked {matched[1]}")
    assert mismatched[0] > 0.1, (f"the checker set to the wrong pattern reads an error rate of only "
                                 f"{mismatched[0]:.2e}, so it cannot tell the patterns apart")
    lane.model.set_input(pattern="prbs7", inverted=False)
    assert await host.write(CHECKER, 0) == 0
    return {"error_rate": matched[0], "wrong_pattern_error_rate": mismatched[0]}


@case_test
async def phase_0_then_scan_and_patterns(dut):
    """Training at the lane's own data phase, then the margin scan and the checker's patterns on its codes."""
    state = {}

    async def training_case():
        parameters, conditions, lane, host, result = await trained(dut, "phase_0", {"data_phase_ui": 0.0})
        state.update(parameters=parameters, conditions=conditions, lane=lane, host=host, result=result)
        return done_figures(parameters, conditions, result) | {"codes": result["codes"]}

    async def kept_code_case():
        codes = state["result"]["codes"]
        openings, figures = trained_lane.code_figures(state["parameters"], codes, state["conditions"]["swing_uapp"])
        failure = trained_lane.code_failure(codes["ctle"], openings)
        assert not failure, f"{failure}; figures {figures}"
        return figures

    async def needs_training(body):
        assert state and state["result"]["status"] == DONE, "no trained lane to run on"
        return await body()

    failed = []
    for name, body in (
            ("training at data phase 0 UI", training_case),
            ("kept CTLE code within one code of the model's best at 1e-12",
             lambda: needs_training(kept_code_case)),
            ("margin scan against the model's contour",
             lambda: needs_training(lambda: scan_against_contour(dut, state["parameters"], state["conditions"],
                                                                 state["result"], state["host"]))),
            ("PRBS15 on the checker",
             lambda: needs_training(lambda: checker_pattern(dut, state["lane"], state["host"], "prbs15", False))),
            ("inverted PRBS7 on the checker",
             lambda: needs_training(lambda: checker_pattern(dut, state["lane"], state["host"], "prbs7", True)))):
        try:
            await checked(dut, name, body)
        except AssertionError as error:
            failed.append(str(error))
    assert not failed, "; ".join(failed)


@case_test
async def phase_0_25(dut):
    await training_at_phase(dut, 0.25)


@case_test
async def phase_0_5(dut):
    await training_at_phase(dut, 0.5)


@case_test
async def phase_0_75(dut):
    await training_at_phase(dut, 0.75)


# Detectors across the specification's slope range and a lighter one, each in tests/cases/detectors.json. The
# lighter detector's best code lies furthest from the lock code, so its case also ranks the kept CTLE code.

async def detector_case(dut, name, ranked=False):
    async def body():
        parameters, conditions, _, _, result = await trained(dut, f"detector_{name}", {"detector": name})
        return done_figures(parameters, conditions, result, ranked=ranked) | {"codes": result["codes"]}
    await checked(dut, f"training on the {name} detector" + (", kept CTLE code against the best" if ranked else ""),
                  body)


@case_test
async def detector_slope_5db(dut):
    await detector_case(dut, "slope_5db")


@case_test
async def detector_slope_10db(dut):
    await detector_case(dut, "slope_10db")


@case_test
async def detector_lighter(dut):
    await detector_case(dut, "lighter", ranked=True)


# Offsets

@case_test
async def opposite_slicer_offsets(dut):
    """Slicer offsets of 4 sigma and opposite signs, the trim's specified coverage beside half the LA's swing."""
    offset = 4 * inputs()["slicer_sigma_mv"]

    async def body():
        changes = {"offsets": {"slicer_even_mv": offset, "slicer_odd_mv": -offset}}
        parameters, conditions, _, _, result = await trained(dut, "slicer_offsets", changes)
        figures = done_figures(parameters, conditions, result)
        lsb = parameters.trim_lsb * 1e3
        # a positive offset raises the threshold, so its trim rises to lower it again
        expected = 2 * offset / lsb
        moved = result["codes"]["trim_even"] - result["codes"]["trim_odd"]
        assert abs(moved - expected) <= 8, (f"the trims differ by {moved} codes, the offsets by {expected:.1f} "
                                            f"codes")
        return figures | {"offset_mv": offset, "trim_difference": moved, "expected_difference": expected}
    await checked(dut, f"opposite slicer offsets of +-{offset:.1f} mV", body)


async def chain_offset(dut, sign):
    sigma = inputs()["chain_sigma_mv"]

    async def body():
        changes = {"offsets": {"la_input_mv": sign * 3 * sigma}}
        parameters, conditions, _, _, result = await trained(dut, f"chain_offset_{sign:+d}", changes)
        return done_figures(parameters, conditions, result) | {"la_input_offset_mv": sign * 3 * sigma,
                                                              "offset_code": result["codes"]["offset"]}
    await checked(dut, f"chain offset of {sign * 3 * sigma:+.1f} mV at the LA's input", body)


@case_test
async def chain_offset_positive(dut):
    await chain_offset(dut, +1)


@case_test
async def chain_offset_negative(dut):
    await chain_offset(dut, -1)


# Loss of light and a mean past the mean DAC

@case_test
async def light_lost_before_the_last_check(dut):
    async def body():
        parameters, conditions, lane, host = await lane_with(dut)
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        reached = await wait_for_step(dut, 7) and await wait_for_state(dut, 7, "StCheck")
        assert reached, "training ended before the last check"
        lane.model.set_input(light=False)
        dut._log.info("case: the light goes out as the last check begins")
        result = decoded(await task, folder(), "light_last_check")
        return ends_in(result, {(NO_SIGNAL, 7), (LOCK_LOST, 7)})
    await checked(dut, "light lost just before the last check", body)


@case_test
async def light_lost_before_a_checker_restart(dut):
    async def body():
        parameters, conditions, lane, host = await lane_with(dut)
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        assert await wait_for_state(dut, 3, "StCheckWait"), "training ended before the check of step 3"
        # into the check window's counted words, so that it fails and the checker is seeded again
        await ClockCycles(dut.clk500_i, 40)
        lane.model.set_input(light=False)
        dut._log.info("case: the light goes out inside the check of step 3, before the checker is seeded again")
        result = decoded(await task, folder(), "light_restart")
        return ends_in(result, {(NO_SIGNAL, 3), (LOCK_LOST, 3)})
    await checked(dut, "light lost before a restart of the checker", body)


# STATUS bits of the checker and the signal monitor (the register guide)
LOCKED, SIGNAL, LOSS_OF_LOCK, LOSS_OF_SIGNAL = 1 << 11, 1 << 12, 1 << 17, 1 << 18
LOSSES = LOSS_OF_LOCK | LOSS_OF_SIGNAL
# Cycles the trained lane runs in the dark, then with its light back before the loss bits are cleared: the model's
# slowest poles leave a tail of about 2 us, and two windows of the signal monitor take 256 cycles
DARK_CYCLES = 1000
RETURN_CYCLES = 5000
CLEARED_CYCLES = 300


@case_test
async def light_lost_after_training(dut):
    async def body():
        _, _, lane, host, result = await trained(dut, "light_after_done")
        assert result["status"] == DONE, f"training ended in status {result['status_name']}, not done"
        assert await host.write(STATUS, LOSSES) == 0, "the write to clear the loss bits was refused"
        before = await host.read(STATUS)
        assert before & (LOCKED | SIGNAL) == LOCKED | SIGNAL, f"STATUS {before:#x} lacks LOCKED or SIGNAL"
        assert not before & LOSSES, f"STATUS {before:#x} holds a loss bit with the light on"
        errors = await host.read(ERRORS_EVEN) + await host.read(ERRORS_ODD)
        words = await host.read(WORDS)

        lane.model.set_input(light=False)
        dut._log.info(f"case: the light goes out after training, for {DARK_CYCLES} cycles")
        await ClockCycles(dut.clk500_i, DARK_CYCLES)
        dark = await host.read(STATUS)
        errors = await host.read(ERRORS_EVEN) + await host.read(ERRORS_ODD) - errors
        words = await host.read(WORDS) - words
        seeded = int(dut.u_prbs_chk.state_q.value) != 2
        dut._log.info(f"case: STATUS {before:#x} before and {dark:#x} in the dark, {errors} errors in {words} words")
        assert dark & 0xF == DONE, f"the training's status moved to {dark & 0xF}"
        assert not dark & LOCKED, "LOCKED stayed 1 in the dark"
        assert not dark & SIGNAL, "SIGNAL stayed 1 in the dark"
        assert dark & LOSS_OF_LOCK and dark & LOSS_OF_SIGNAL, f"a loss bit is not set in the dark: {dark:#x}"
        assert not seeded, "the checker was seeded again"
        assert await host.write(STATUS, 0) == 0 and await host.read(STATUS) & LOSSES == LOSSES, \
            "writing 0 cleared a loss bit"

        lane.model.set_input(light=True)
        await ClockCycles(dut.clk500_i, RETURN_CYCLES)
        back = await host.read(STATUS)
        assert back & LOSSES == LOSSES, f"a loss bit cleared itself when the light came back: {back:#x}"
        assert await host.write(STATUS, LOSSES) == 0, "the write to clear the loss bits was refused"
        await ClockCycles(dut.clk500_i, CLEARED_CYCLES)
        cleared = await host.read(STATUS)
        dut._log.info(f"case: STATUS {back:#x} with the light back, {cleared:#x} after writing 1 to the loss bits")
        assert not cleared & LOSSES, f"a loss bit did not clear with the light back: {cleared:#x}"
        return {"status_before": before, "status_dark": dark, "status_light_back": back, "status_cleared": cleared,
                "dark_error_ratio": errors / (32 * max(words, 1)), "relocked": bool(cleared & LOCKED)}
    await checked(dut, "light lost after training", body)


async def light_lost_at_step(dut, step):
    name = training.STEP_NAMES[step]

    async def body():
        _, conditions, lane, host = await lane_with(dut)
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        assert await wait_for_step(dut, step), f"training ended before step {name}"
        lane.model.set_input(light=False)
        dut._log.info(f"case: the light goes out as step {name} begins")
        result = decoded(await task, folder(), f"light_step_{name}")
        return ends_in(result, {(NO_SIGNAL, step)})
    await checked(dut, f"light lost in step {name}", body)


@case_test
async def light_lost_in_the_ctle_search(dut):
    await light_lost_at_step(dut, 5)


@case_test
async def light_lost_in_the_coarse_trims(dut):
    await light_lost_at_step(dut, STEP_1B)


@case_test
async def mean_past_the_dac_range(dut):
    mean = inputs()["dac_full_scale_ua"] + 100.0

    async def body():
        _, _, _, _, result = await trained(dut, "mean_past_dac", {"mean_ua": mean})
        return ends_in(result, {(MEAN_RAIL, 1)}) | {"mean_ua": mean}
    await checked(dut, f"mean photocurrent of {mean:.0f} uA, past the mean DAC", body)


# A slip of the received stream

@case_test
async def word_slip_mid_training(dut):
    async def body():
        parameters, conditions, lane, host = await lane_with(dut)
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        assert await wait_for_step(dut, 5), "training ended before step 5"
        await Timer(8, unit="us")
        lane.model.slip(2)
        dut._log.info("case: the received stream loses two bits 8 us into step 5")
        result = decoded(await task, folder(), "slip")
        figures = ends_in(result, {(DONE, 7), (LOCK_LOST, 5), (NO_EYE, 5), (LOCK_LOST, 6)})
        if result["status"] == DONE:
            figures |= done_figures(parameters, conditions, result)
        return figures
    await checked(dut, "two bits slipped in the CTLE search", body)


# Time-outs

async def step_timeout(dut, step):
    """Shorten the step's time-out through the TIMEOUT register, train on the model's lane, and wait for the step
    to time out at its shortened limit while its searches still run."""
    async def body():
        parameters, conditions, lane, host = await lane_with(dut)
        setting = step | TIMEOUT_SHIFT << 4
        assert await host.write(TIMEOUT, setting) == 0, "the TIMEOUT write was refused"
        assert await host.read(TIMEOUT) == setting, "TIMEOUT did not read back"
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        assert await wait_for_step(dut, step), f"training ended before step {step}"
        began = get_sim_time(unit="ns")
        raw = await task
        ended = raw["ended_ns"]
        result = decoded(raw, folder(), f"timeout_{step}")
        figures = ends_in(result, {(STEP_TIMEOUT, step)})
        cycles = (ended - began) / CLK500_NS
        limit = STEP_LIMITS[step] >> TIMEOUT_SHIFT
        assert limit <= cycles <= limit + 4, f"the step timed out after {cycles:.0f} cycles, its limit is {limit}"
        assert await host.write(TIMEOUT, 0) == 0 and await host.read(TIMEOUT) == 0
        return figures | {"cycles": cycles, "limit": limit}
    await checked(dut, f"time-out of step {training.STEP_NAMES[step]}", body)


def timeout_test(step):
    async def test(dut):
        await step_timeout(dut, step)
    test.__name__ = test.__qualname__ = f"timeout_of_step_{training.STEP_NAMES[step]}"
    return case_test(test)


timeout_of_step_0 = timeout_test(0)
timeout_of_step_1 = timeout_test(1)
timeout_of_step_1b = timeout_test(STEP_1B)
timeout_of_step_2 = timeout_test(2)
timeout_of_step_3 = timeout_test(3)
timeout_of_step_4 = timeout_test(4)
timeout_of_step_5 = timeout_test(5)
timeout_of_step_6 = timeout_test(6)
timeout_of_step_7 = timeout_test(7)


# Registers

@case_test
async def write_while_busy(dut):
    async def body():
        parameters, conditions, lane, host = await lane_with(dut)
        task = cocotb.start_soon(run_training(dut, lane, host, conditions["limit_us"]))
        assert await wait_for_step(dut, 1), "training ended before step 1"
        before = read_codes(dut)
        assert await host.write(SET_A, 0x1FF) == 1, "a write to SET_A while busy was not refused"
        assert await host.write(OVERRIDE, 0x7F) == 1, "a write to OVERRIDE while busy was not refused"
        assert await host.write(COMMAND, 1) == 1, "a START while busy was not refused"
        status = await host.read(STATUS)
        assert (status >> 16) & 1, "the write-refused flag is not set"
        assert status & 0xF == training.BUSY and (status >> 8) & 1, f"the status moved to {status & 0xF}"
        assert await host.read(OVERRIDE) == 0 and await host.read(SET_A) == 0, "a refused write changed a register"
        assert await host.write(STATUS, 1 << 16) == 1 and (await host.read(STATUS) >> 16) & 1, \
            "the flag was cleared while busy"
        assert await wait_for_step(dut, STEP_1B), "training did not go on after the refused writes"
        after = read_codes(dut)
        assert after["meandac"] != 0x1FF or before["meandac"] == 0x1FF, "the refused override reached the lane"
        task.cancel()
        return {"status_after": status & 0xFFFF}
    await checked(dut, "register writes while training runs", body)
