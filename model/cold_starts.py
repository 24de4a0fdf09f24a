"""cocotb tests: cold starts of lulvane_ctrl from reset around the model, band search included."""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.cosim import Harness
from model.loop import Loop, order_word
from model.params import CornerParams

FORCED_FREQUENCIES_GHZ = tuple(np.linspace(5.0, 3.0, 8))
FORCED_SCALES = (0.92, 0.96, 1.0, 1.04, 1.08)
PRESET_STARTS = 24
DUTIES = (0.48, 0.50, 0.52)
LIMIT_US = 5.0
HOLD_CLK625 = 64
CTRL, STATUS, COUNT = 0x0, 0x3, 0x4
ENABLE, AUTO_BAND, AUTO_RESTART, START_PRESET = 1, 2, 4, 8


def start_points(params):
    """64 starts. Forced starts cover the input period over 3 to 5 GHz and the line's delay scale;
    start_preset starts at 5 GHz release the line at vctrl levels from 0 V to vdd, the lowest of them
    beyond one period or with the line not swinging."""
    points = []
    for frequency in FORCED_FREQUENCIES_GHZ:
        for scale in FORCED_SCALES:
            points.append({"frequency_ghz": round(float(frequency), 4), "scale": scale, "preset_v": None})
    levels = np.linspace(0.0, params.vdd_v, PRESET_STARTS)
    for level in levels:
        points.append({"frequency_ghz": 1e-9 / params.period_s, "scale": 1.0, "preset_v": round(float(level), 5)})
    for number, point in enumerate(points):
        point["duty"] = DUTIES[number % len(DUTIES)]
        point["delay_ns"] = round(0.37 * number % 1.6, 3)
    return points


async def one_start(dut, params, point, harness=None):
    period = 1e-9 / point["frequency_ghz"]
    loop = Loop(params, period_s=period, duty=point["duty"], delay_scale=point["scale"])
    if harness is None or harness.period_ps != round(period * 8 * 1e12):
        if harness is not None:
            harness.stop()
        harness = Harness(dut, loop)
        harness.start()
    else:
        harness.loop = loop
        harness.trace = []
    dut.rst_n.value = 0
    await Timer(20 + point["delay_ns"], unit="ns")
    await harness.reset()
    released = get_sim_time(unit="ns")

    # the preset is loaded where START holds it in place of the force
    if point["preset_v"] is not None:
        loop.preset = point["preset_v"]
        await harness.write(CTRL, ENABLE | AUTO_BAND | AUTO_RESTART | START_PRESET)

    result = {**point, "locked": 0, "lock_time_us": LIMIT_US, "order_ok": 0, "released_ns": released,
              "band": -1, "restarts": -1, "preset_delay_ps": None}
    limit = released + LIMIT_US * 1e3
    while get_sim_time(unit="ns") < limit:
        before = loop.preset
        await Timer(harness.period_ps, unit="ps")
        if before is not None and loop.preset is None:
            result["preset_delay_ps"] = loop.delay() * 1e12
        if dut.locked.value.is_resolvable and int(dut.locked.value):
            result["lock_time_us"] = (get_sim_time(unit="ns") - released) / 1e3
            break
    else:
        return result, harness

    # lock must hold with the phases in the right order
    steady = True
    for _ in range(HOLD_CLK625):
        await Timer(harness.period_ps, unit="ps")
        steady &= bool(dut.locked.value.is_resolvable and int(dut.locked.value))
    bits = loop.last
    count, _ = await harness.read(COUNT)
    restarts = count & 0x1F
    result.update(locked=int(steady), band=int(dut.band.value), vctrl_v=bits.vctrl_v,
                  error_ps=bits.phase_error_s * 1e12, delay_ps=bits.delay_s * 1e12, restarts=restarts,
                  order_ok=int(bits.order == 0 and order_word(bits.delay_s, loop.period) == 0
                               and bits.delay_s < loop.period))
    return result, harness


@cocotb.test()
async def cold_starts(dut):
    params = CornerParams.load(os.environ["LULVANE_MODEL_PARAMS"])
    harness, results = None, []
    for point in start_points(params):
        result, harness = await one_start(dut, params, point, harness)
        results.append(result)
        dut._log.info("start %s", result)
    with open(os.environ["LULVANE_STARTS_OUT"], "w") as stream:
        json.dump(results, stream, indent=1)


@cocotb.test()
async def trace_from_reset(dut):
    params = CornerParams.load(os.environ["LULVANE_MODEL_PARAMS"])
    point = {"frequency_ghz": 1e-9 / params.period_s, "scale": 1.0, "preset_v": None, "duty": 0.52,
             "delay_ns": 0.0}
    result, harness = await one_start(dut, params, point)
    with open(os.environ["LULVANE_TRACE_OUT"], "w") as stream:
        json.dump({"result": result, "trace": harness.trace}, stream)


@cocotb.test()
async def one_from_env(dut):
    params = CornerParams.load(os.environ["LULVANE_MODEL_PARAMS"])
    point = json.loads(os.environ["LULVANE_POINT"])
    result, harness = await one_start(dut, params, point)
    with open(os.environ["LULVANE_TRACE_OUT"], "w") as stream:
        json.dump({"result": result, "trace": harness.trace}, stream)
