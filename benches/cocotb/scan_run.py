"""One training and margin scan of the logic against the lane model, for benches/scan.py."""
import json
import os

import cocotb
from cocotb.triggers import ClockCycles

import training
from lane_loop import case_conditions, load_model, now_ns, read_raw, run_training, start_lane
from training import CODES_B, COMMAND, SCAN_EDGES, SCAN_ERRORS, SCAN_INDEX, STATUS

# The scan's own time-out is 151840 cycles (304 us); poll past it, so that a time-out shows as its status
SCAN_LIMIT_US = 400.0
POLL_CYCLES = 1000
SCAN_BUSY = 1


def write(name, record):
    with open(os.environ[name], "w") as handle:
        json.dump(record, handle)


@cocotb.test()
async def training_then_scan(dut):
    conditions = case_conditions()
    _, model = load_model(conditions)

    # Train as the product does
    dut._log.info(f"scan: training on the model, mean {conditions['mean_ua']} uA, swing "
                  f"{conditions['swing_uapp']} uApp")
    lane, host = await start_lane(dut, model)
    raw = await run_training(dut, lane, host, conditions["limit_us"])
    raw["conditions"] = conditions
    write("KAURI_RESULT", raw)
    status = raw["registers"]["status"] & 0xF
    dut._log.info(f"scan: training ended in status {status} ({training.STATUS_NAMES.get(status, 'unknown')})")
    if status != training.DONE:
        return

    # Start the scan and follow its delay code
    record = {"conditions": conditions, "started_ns": now_ns(), "scan_refused": await host.write(COMMAND, 2)}
    await ClockCycles(dut.clk500_i, 4)
    polls = int(SCAN_LIMIT_US * 1000 / training.CLK500_NS / POLL_CYCLES)
    shown = None
    for _ in range(polls):
        if (await host.read(STATUS) >> 9) & 3 != SCAN_BUSY:
            break
        delay = (await host.read(CODES_B) >> 24) & 0x3F
        if shown is None or delay // 8 != shown // 8:
            dut._log.info(f"scan: running, at delay code {delay}")
            shown = delay
        await ClockCycles(dut.clk500_i, POLL_CYCLES)

    # Read the store in order, each read of SCAN_ERRORS moving it on by one, and once more to see it wrap
    record["scan_status_word"] = await host.read(STATUS)
    record["ended_ns"] = now_ns()
    dut._log.info(f"scan: ended with STATUS {record['scan_status_word']:#x}, reading the 64 entries")
    after = await read_raw(dut, lane, host)
    record["after_scan"] = {"registers": after["registers"], "ports": after["ports"]}
    indices, edges, errors = [], [], []
    for _ in range(64):
        indices.append(await host.read(SCAN_INDEX))
        edges.append(await host.read(SCAN_EDGES))
        errors.append(await host.read(SCAN_ERRORS))
    record.update(scan_indices=indices, scan_edges=edges, scan_errors=errors,
                  wrap_index=await host.read(SCAN_INDEX), wrap_edges=await host.read(SCAN_EDGES), words=lane.words,
                  windows=lane.windows)
    write("KAURI_SCAN_RESULT", record)
    dut._log.info(f"scan: wrote the result, {lane.words} words in all")
