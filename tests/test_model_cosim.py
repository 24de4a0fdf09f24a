import json

import pytest

from model import cosim
from model.cold_starts import start_points
from model.fit import searched_band
from model.loop import Controls, Loop
from tests.model_synthetic import ICP, PERIOD, synthetic


def trace(tmp_path, params, point=None):
    tmp_path.mkdir(exist_ok=True)
    params.save(tmp_path / "params.json")
    out = tmp_path / "trace.json"
    environment = {"LULVANE_MODEL_PARAMS": str(tmp_path / "params.json"), "LULVANE_TRACE_OUT": str(out)}
    if point is not None:
        environment["LULVANE_POINT"] = json.dumps(point)
    cosim.run("model.cold_starts", tmp_path / "build", testcase="one_from_env" if point else "trace_from_reset",
              extra_env=environment)
    return json.loads(out.read_text())


def test_rtl_locks_the_model_from_reset(tmp_path):
    found = trace(tmp_path, synthetic())
    result = found["result"]
    assert result["locked"] == 1 and result["order_ok"] == 1
    assert result["band"] == 0 and result["restarts"] == 0
    assert abs(result["error_ps"]) < 1
    assert result["delay_ps"] == pytest.approx(PERIOD / 2 * 1e12, abs=1.5)
    assert 0.2 < result["lock_time_us"] < 2
    bands = {row["band"] for row in found["trace"]}
    assert len(bands) > 2


def test_line_too_slow_in_every_band_never_locks(tmp_path):
    params = synthetic()
    slow = synthetic(line_delay_s=params.line_delay_s + 150e-12)
    result = trace(tmp_path, slow)["result"]
    assert result["locked"] == 0 and result["order_ok"] == 0


def cycles_to_window(params):
    """Reference cycles from the release at the window top until the error first lies inside the window."""
    band = searched_band(params)[0]
    loop = Loop(params, duty=0.52, vctrl0=params.force_top_v, band0=band)
    loop.trim = -loop.input_duty_error
    released = Controls(force_top=0, force_mid=0, rel=1, lead_q=int(loop.error() < 0), dcc_hold=0, band=band)
    for cycle in range(5000):
        if abs(loop.error()) < params.window_delta_s:
            return cycle
        loop.reference_cycle(released)
    raise AssertionError("the loop never reaches the window")


def test_fifth_of_the_gain_lengthens_lock_time_by_its_extra_cycles(tmp_path):
    fast, slow = synthetic(), synthetic(icp=ICP / 5)
    extra = (cycles_to_window(slow) - cycles_to_window(fast)) * PERIOD
    assert extra > 40 * PERIOD
    fast_time = trace(tmp_path / "fast", fast)["result"]["lock_time_us"] * 1e-6
    slow_time = trace(tmp_path / "slow", slow)["result"]["lock_time_us"] * 1e-6
    assert slow_time - fast_time == pytest.approx(extra, abs=2 * 8 * PERIOD)


@pytest.mark.parametrize("preset, restarts", [(0.2, 1), (0.4, 0)])
def test_preset_start_beyond_one_period_restarts(tmp_path, preset, restarts):
    params = synthetic(kdl=0.5e-9)
    point = {"frequency_ghz": 5.0, "scale": 1.4, "preset_v": preset, "duty": 0.5, "delay_ns": 0.0}
    result = trace(tmp_path, params, point)["result"]
    assert (result["preset_delay_ps"] > PERIOD * 1e12) == bool(restarts)
    assert result["restarts"] == restarts
    assert result["locked"] == 1 and result["order_ok"] == 1 and result["lock_time_us"] < 2


def test_start_points_spread_period_scale_and_preset():
    params = synthetic()
    points = start_points(params)
    assert len(points) == 64
    forced = [point for point in points if point["preset_v"] is None]
    presets = [point for point in points if point["preset_v"] is not None]
    assert len(forced) == 40 and len(presets) == 24
    frequencies = sorted({point["frequency_ghz"] for point in forced})
    assert frequencies[0] == pytest.approx(3.0) and frequencies[-1] == pytest.approx(5.0) and len(frequencies) == 8
    assert len({(point["frequency_ghz"], point["scale"]) for point in forced}) == 40
    levels = sorted(point["preset_v"] for point in presets)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(params.vdd_v) and len(set(levels)) == 24
    assert {point["scale"] for point in presets} == {1.0}
    assert all(point["frequency_ghz"] == pytest.approx(5.0) for point in presets)
