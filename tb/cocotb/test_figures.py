"""Model runs for the time-domain figures"""

import json
import os
import time
from pathlib import Path

import cocotb
import numpy as np

from harness import Blocks, Loop
from test_logic import program


async def one_run(dut, run, folder):
    blocks = Blocks(**run["blocks"])
    loop = Loop(dut, blocks)
    await loop.start()
    first_edge = len(loop.record.n)
    await program(loop, run["fout_hz"], lms=run["lms"], preset=run["preset"], band=run.get("band"),
                  x_start=run.get("x_start"))
    t_start = (loop.now_ps() - loop.origin_ps) * 1e-12
    await loop.cycles(run["cycles"])
    loop.stop()

    record = loop.record
    arrays = {name: np.asarray(values[first_edge:]) for name, values in vars(record).items()}
    np.savez(folder / f"{run['name']}.npz", t_start=t_start,
             ref_times=np.asarray(loop.plant.ref_times), ref_cycles=np.asarray(loop.plant.ref_cycles),
             unknown_edges=loop.unknown_edges, thermometer_errors=loop.thermometer_errors,
             late_codes=loop.late_codes, **arrays)


@cocotb.test()
async def figures(dut):
    plan = json.loads(Path(os.environ["FIGURES_PLAN"]).read_text())
    folder = Path(os.environ["FIGURES_DIR"])
    for index, run in enumerate(plan):
        start = time.time()
        await one_run(dut, run, folder)
        dut._log.info("run %d of %d: %s, %d cycles, %.1f s", index + 1, len(plan), run["name"],
                      run["cycles"], time.time() - start)
