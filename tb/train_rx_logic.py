# ------------------------------------------------------------------------------
# train_rx_logic.py  training, margin scan, idle and wake on the lane model
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from model.figures import BlockFigures
from tb.bench import Scenario, idle_wake, margin_scan, start, wait_trained
from tb.lane import BenchError

TRACE_CLOCKS = 64


@cocotb.test()
async def train(dut):
    figures = BlockFigures.load(os.environ["LOGIC_FIGURES"])
    seed = int(os.environ["LOGIC_SEED"])
    wake = {"0": False, "1": True}[os.environ["LOGIC_WAKE"]]
    lane = await start(dut, Scenario(figures=figures, rotation_seed=seed))
    trace = []
    result = await wait_trained(dut, lane, poll_clocks=TRACE_CLOCKS, trace=trace)
    codes = result.codes()
    codes["framed"] = int(result.framed)
    codes["step_violations"] = result.step_violations
    record = {"codes": codes, "trace": trace}

    # The scan and the wake run only on a trained lane. A bench error is kept
    # in the record, so that train.py fails with its reason.
    if result.failure == 0 and result.framed:
        try:
            record["scan"] = await margin_scan(dut, lane)
            if wake:
                record["wake"] = await idle_wake(dut, lane)
        except BenchError as error:
            record["error"] = str(error)
    record["step_violations"] = lane.turns.violations
    lane.running = False
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(record, handle, indent=1)
