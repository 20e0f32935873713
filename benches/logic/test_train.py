import json
import os
from pathlib import Path

import cocotb

from kld_bench import Bench
from model import loops
from model.lane import LaneModel, LaneParams
from model.training import SignSignLms


@cocotb.test()
async def find_codes(dut):
    params = json.loads(Path(os.environ["KLD_PARAMS"]).read_text())
    bench = Bench(dut, loops.Plant.from_params(params))
    await bench.start()
    cycles = await bench.bring_up()
    trainer = await bench.train(SignSignLms(LaneModel(LaneParams.from_dict(params["lane"]))))
    codes = await bench.codes()
    codes.update(bring_up_cycles=cycles, decisions=bench.decisions, trace=trainer.trace)
    Path(os.environ["KLD_OUT"]).write_text(json.dumps(codes, indent=1))
