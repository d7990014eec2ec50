import json
import os

import cocotb

from harness import TRAIN_CYCLES, ZERO_BASE, HarnessError, Link
from model.bank import Bank
from model.params import ModelParams

# above TIMEOUT_CAL + TIMEOUT_ADAPT + TIMEOUT_CHECK, so the logic ends each run itself
LIMIT_WORDS = 80000


@cocotb.test()
async def train_on_model(dut):
    params = ModelParams.from_json(os.environ["TRAIN_PARAMS"])
    bank = Bank(params, far_end="idle", short="working", seed=int(os.environ["TRAIN_SEED"]))
    link = Link(dut, bank, far_end_in_cal="idle", far_end_in_data="prbs7")
    result_path = os.environ["TRAIN_RESULT"]
    try:
        await link.start()
        status = await link.until_done(LIMIT_WORDS)
        if status.state not in ("TRAINED", "FAIL"):
            raise HarnessError(f"still in {status.state} after {LIMIT_WORDS} words")
        zero = await link.register_codes(ZERO_BASE)
        cycles = await link.read(TRAIN_CYCLES)
    except HarnessError as error:
        with open(result_path, "w") as file:
            json.dump({"error": str(error)}, file)
        raise

    origin = link.release_ps
    before = [codes for time, codes in link.trace if time < origin]
    trace = [[0.0, before[-1].tolist()]] if before else []
    trace += [[(time - origin) * 1e-6, codes.tolist()] for time, codes in link.trace if time >= origin]
    result = dict(state=status.state, cause=status.cause, index=status.index,
                  codes=link.driven_codes().tolist(), zero=zero.tolist(), train_cycles=cycles, trace=trace)
    with open(result_path, "w") as file:
        json.dump(result, file)
