"""One training of the logic against the lane model, for train()."""
import json
import os

import cocotb

from lane_loop import case_conditions, load_model, run_training, start_lane


@cocotb.test()
async def training(dut):
    conditions = case_conditions()
    _, model = load_model(conditions)
    dut._log.info(f"training: mean {conditions['mean_ua']} uA, swing {conditions['swing_uapp']} uApp, "
                  f"data phase {conditions['data_phase_ui']} UI, offsets {conditions['offsets']}")
    lane, host = await start_lane(dut, model)
    raw = await run_training(dut, lane, host, conditions["limit_us"])
    raw["conditions"] = conditions
    with open(os.environ["KAURI_RESULT"], "w") as handle:
        json.dump(raw, handle)
    dut._log.info(f"training: STATUS {raw['registers']['status']:#x}, TRAIN_TIME {raw['registers']['train_time']}, "
                  f"{lane.words} words")
