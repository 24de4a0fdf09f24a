import json

import pytest

from model import cosim
from model.cold_starts import start_points
from model.params import BANDS
from tests.model_synthetic import PERIOD, synthetic


def trace(tmp_path, params):
    params.save(tmp_path / "params.json")
    out = tmp_path / "trace.json"
    cosim.run("model.cold_starts", tmp_path / "build", testcase="trace_from_reset",
              extra_env={"LULVANE_MODEL_PARAMS": str(tmp_path / "params.json"), "LULVANE_TRACE_OUT": str(out)})
    return json.loads(out.read_text())


def test_rtl_locks_the_model_from_reset(tmp_path):
    found = trace(tmp_path, synthetic())
    result = found["result"]
    assert result["locked"] == 1 and result["order_ok"] == 1
    assert result["band"] == 0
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


def test_start_points_cover_every_band_and_the_window():
    params = synthetic()
    points = start_points(params)
    assert len(points) == 64
    assert {point["band"] for point in points} == set(range(BANDS))
    levels = sorted({point["vctrl_v"] for point in points})
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(0.5) and len(levels) == 8
    assert len({(point["band"], point["vctrl_v"]) for point in points}) == 64
