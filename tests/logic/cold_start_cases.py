# ==============================================================================
# tests/logic/cold_start_cases.py    cold start and drift of a measured plant
# ==============================================================================

import json
import os
import pathlib

import cocotb

from harness import CTRL, Bench, control
from ricq.model.parameters import PlantParameters

RUN_LIMIT_US = 60.0
DRIFT_US = 40.0                # cold to hot table
DRIFT_STEPS = 400
SETTLE_US = 10.0               # held at the hot table before the margin is read
WINDOW_EDGE_V = 0.30


def parameters():
    return PlantParameters.from_json(os.environ["RICQ_PLANT"])


def supply_v():
    return float(os.environ["RICQ_VDD"])


def record(**figures):
    path = pathlib.Path(os.environ["RICQ_FIGURES"])
    stored = json.loads(path.read_text()) if path.exists() else {}
    stored.update(figures)
    path.write_text(json.dumps(stored, indent=2))


async def lock(dut, hold=False):
    bench = Bench(dut, parameters(), supply_v=supply_v())
    await bench.start()
    if hold:
        await bench.write(CTRL, control(hold=True))
    status = await bench.wait_for(lambda s: (s.trim_done and s.locked) or s.state == "fail", RUN_LIMIT_US)
    return bench, status


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=300, timeout_unit="us")
async def cold_start(dut):
    bench, status = await lock(dut)
    complete = status is not None and status.state != "fail" and not status.trim_fail
    figures = {"cold_start_complete": int(complete)}
    if complete:
        figures["cold_start_us"] = round(bench.first("trim_done") - bench.released_us, 3)
    codes = await bench.codes()
    figures.update(cold_start_band=codes["band"], cold_start_trim=codes["trim"],
                   cold_start_state=status.state if status else "timeout")
    dut._log.info(f"cold start: {figures}")
    record(**figures)


# ------------------------------------------------------------------------------
# Drift from the cold to the hot band table
# ------------------------------------------------------------------------------

async def drift(dut, hold):
    mode = "hold" if hold else "run"
    bench, status = await lock(dut, hold=hold)
    if status is None or not status.locked:
        record(**{f"drift_locked_cold_{mode}": 0})
        return
    started = bench.now_us
    for step in range(1, DRIFT_STEPS + 1):
        bench.plant.set_drift(step / DRIFT_STEPS)
        await bench.run_for(DRIFT_US / DRIFT_STEPS)
    await bench.run_for(SETTLE_US)

    final = await bench.status()
    vctrl = bench.plant.vctrl
    margin = min(vctrl - WINDOW_EDGE_V, supply_v() - WINDOW_EDGE_V - vctrl)
    losses = len([1 for name, time in bench.events if name == "loss_of_lock" and time >= started])
    relocks = len([1 for name, time in bench.events if name == "locked" and time >= started])
    figures = {f"drift_locked_cold_{mode}": 1,
               f"drift_margin_{mode}_v": round(margin, 4),
               f"drift_vctrl_{mode}_v": round(vctrl, 4),
               f"drift_flagged_{mode}": int(final.loss_of_lock),
               f"drift_relocked_{mode}": int(relocks > 0 and final.locked),
               f"drift_locked_{mode}": int(final.locked),
               f"drift_losses_{mode}": losses}
    dut._log.info(f"drift in {mode} mode: {figures}")
    record(**figures)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def drift_run(dut):
    await drift(dut, hold=False)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def drift_hold(dut):
    await drift(dut, hold=True)
