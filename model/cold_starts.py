"""cocotb tests: cold starts of lulvane_ctrl from reset around the model, band search included."""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.cosim import Harness
from model.loop import Loop, order_word
from model.params import BANDS, CornerParams

LEVELS = 8
DUTIES = (0.48, 0.50, 0.52)
LIMIT_US = 5.0
HOLD_CLK625 = 64
STATUS = 0x3


def start_points(params):
    """64 starts: every band at 8 vctrl levels across the window, with the input duty and the reset's
    phase against clk625 varied in a fixed pattern."""
    levels = np.linspace(params.line_vctrl_v[0], params.line_vctrl_v[-1], LEVELS)
    points = []
    for band in range(BANDS):
        for index, vctrl in enumerate(levels):
            number = len(points)
            points.append({"band": band, "vctrl_v": float(vctrl), "duty": DUTIES[number % len(DUTIES)],
                           "delay_ns": round(0.37 * number % 1.6, 3)})
    return points


def period_of(params):
    return float(os.environ.get("LULVANE_PERIOD_S", params.period_s))


async def one_start(dut, params, point, harness=None):
    loop = Loop(params, period_s=period_of(params), duty=point["duty"], vctrl0=point["vctrl_v"],
                band0=point["band"])
    if harness is None:
        harness = Harness(dut, loop)
        harness.start()
    else:
        harness.loop = loop
        harness.trace = []
    dut.rst_n.value = 0
    await Timer(20 + point["delay_ns"], unit="ns")
    await harness.reset()
    released = get_sim_time(unit="ns")

    result = {**point, "locked": 0, "lock_time_us": LIMIT_US, "order_ok": 0, "released_ns": released}
    limit = released + LIMIT_US * 1e3
    while get_sim_time(unit="ns") < limit:
        await Timer(harness.period_ps, unit="ps")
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
    status, _ = await harness.read(STATUS)
    result.update(locked=int(steady), band=int(dut.band.value), vctrl_v=bits.vctrl_v,
                  error_ps=bits.phase_error_s * 1e12, delay_ps=bits.delay_s * 1e12,
                  order_ok=int(bits.order == 0 and order_word(bits.delay_s, loop.period) == 0
                               and bits.delay_s < loop.period),
                  status=status)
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
    point = {"band": 0, "vctrl_v": float(params.line_vctrl_v[0]), "duty": 0.52, "delay_ns": 0.0}
    result, harness = await one_start(dut, params, point)
    with open(os.environ["LULVANE_TRACE_OUT"], "w") as stream:
        json.dump({"result": result, "trace": harness.trace}, stream)
