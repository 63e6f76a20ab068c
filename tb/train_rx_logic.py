# ------------------------------------------------------------------------------
# train_rx_logic.py  one training of rx_logic on the lane model
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from model.figures import BlockFigures
from tb.bench import Scenario, start, wait_trained


@cocotb.test()
async def train(dut):
    figures = BlockFigures.load(os.environ["LOGIC_FIGURES"])
    seed = int(os.environ["LOGIC_SEED"])
    lane = await start(dut, Scenario(figures=figures, rotation_seed=seed))
    result = await wait_trained(dut, lane)
    lane.running = False
    codes = result.codes()
    codes["framed"] = int(result.framed)
    codes["step_violations"] = result.step_violations
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(codes, handle, indent=1)
