import json
import math

import numpy as np
import pytest

from model.fit import bandwidth, line_table, loop_gain, magnitude, pump_table, search_band, searched_band
from model.curves import LineDelay, PumpCharge, between
from model.loop import Controls, Loop, order_word
from model.params import CornerParams
from tests.model_synthetic import CF, ICP, KDL, PERIOD, synthetic

RELEASED = Controls(force_top=0, force_mid=0, rel=1, lead_q=0, dcc_hold=1, band=1)


# loop equation

def test_error_follows_closed_form():
    params = synthetic()
    a = KDL * ICP / CF
    loop = Loop(params, vctrl0=0.30, band0=1)
    first = loop.error()
    for n in range(30):
        bits = loop.reference_cycle(RELEASED)
        assert bits.phase_error_s == pytest.approx(first * (1 - a) ** n, rel=1e-6, abs=1e-18)


def test_late_line_raises_vctrl():
    loop = Loop(synthetic(), vctrl0=0.30, band0=1)
    assert loop.error() > 0
    loop.reference_cycle(RELEASED)
    assert loop.vctrl > 0.30


def test_pump_offset_sets_lock_point():
    loop = Loop(synthetic(pump_offset=3e-12), vctrl0=0.33, band0=1)
    for _ in range(300):
        loop.reference_cycle(RELEASED)
    assert loop.error() == pytest.approx(3e-12, abs=1e-15)


def test_ph0_first_release_of_late_line_runs_to_one_and_a_half_periods():
    params = synthetic(kdl=1e-9, band_step=0.0)
    loop = Loop(params, vctrl0=0.35 - 40e-12 / 1e-9, band0=1)
    assert loop.error() == pytest.approx(40e-12)
    wrong = Controls(force_top=0, rel=1, lead_q=1, dcc_hold=1, band=1)
    for _ in range(400):
        loop.reference_cycle(wrong)
    assert loop.delay() == pytest.approx(1.5 * PERIOD, rel=1e-3)
    assert loop.bits(1).order == 0xFF


def test_forces_reach_their_levels():
    params = synthetic()
    for controls, level in ((Controls(force_top=1, band=1), params.force_top_v),
                            (Controls(force_top=0, force_mid=1, band=1), params.force_mid_v)):
        loop = Loop(params, vctrl0=0.21, band0=1)
        loop.reference_cycle(controls)
        assert loop.vctrl == pytest.approx(level + (0.21 - level) * math.exp(-PERIOD / params.force_tau_s))
        for _ in range(100):
            loop.reference_cycle(controls)
        assert loop.vctrl == pytest.approx(level, abs=1e-6)


# flop bits

def test_order_right_at_half_period_and_wrong_at_one_and_a_half():
    assert order_word(PERIOD / 2, PERIOD) == 0
    assert order_word(1.5 * PERIOD, PERIOD) == 0xFF
    assert order_word(1.01 * PERIOD, PERIOD) == 0xFF
    assert order_word(0.99 * PERIOD, PERIOD) == 0


@pytest.mark.parametrize("error, early, late, lead", [
    (-20e-12, 1, 0, 1), (20e-12, 0, 1, 0), (-8e-12, 0, 0, 1), (8e-12, 0, 0, 0)])
def test_window_and_lead_bits(error, early, late, lead):
    loop = Loop(synthetic(), vctrl0=0.35 - error / KDL, band0=1)
    bits = loop.bits(1)
    assert (bits.win_early, bits.win_late, bits.lead) == (early, late, lead)


def test_window_event_held_over_clk625_period():
    params = synthetic()
    loop = Loop(params, vctrl0=0.35 - 30e-12 / KDL, band0=1)
    bits = loop.clk625_cycle(RELEASED)
    assert loop.error() < params.window_delta_s
    assert bits.win_late == 1 and bits.win_early == 0


# dcc and clock

def test_dcc_lag_and_hold():
    params = synthetic()
    loop = Loop(params, duty=0.52, vctrl0=0.35, band0=1)
    start = loop.duty_error()
    assert start == pytest.approx(0.02 * PERIOD)
    stopped = Controls(force_top=0, rel=0, dcc_hold=0, band=1)
    for _ in range(100):
        loop.reference_cycle(stopped)
    assert loop.duty_error() == pytest.approx(start)
    free = Controls(force_top=0, rel=1, dcc_hold=0, band=1)
    for _ in range(100):
        loop.reference_cycle(free)
    assert loop.duty_error() == pytest.approx(start * math.exp(-100 * PERIOD / params.dcc_tau_s))
    loop.reference_cycle(Controls(force_top=0, rel=1, dcc_hold=1, band=1))
    assert loop.duty_error() == pytest.approx(start)


def test_stopped_clock_advances_nothing():
    loop = Loop(synthetic(), vctrl0=0.30, band0=1)
    loop.stop_clock()
    before = (loop.vctrl, loop.cycles)
    loop.clk625_cycle(RELEASED)
    assert (loop.vctrl, loop.cycles) == before
    loop.start_clock()
    loop.clk625_cycle(RELEASED)
    assert loop.cycles == 8 and loop.vctrl != before[0]


# bandwidth

@pytest.mark.parametrize("a", [0.05, 0.12, 0.22, 0.5])
def test_bandwidth_is_the_three_db_point(a):
    reference = 5e9
    found = bandwidth(a, reference)
    assert magnitude(a, found, reference) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert magnitude(a, 0.9 * found, reference) > 1 / math.sqrt(2) > magnitude(a, 1.1 * found, reference)


def test_bandwidth_near_small_gain_approximation():
    assert bandwidth(0.12, 5e9) == pytest.approx(101.87e6, rel=1e-3)
    assert bandwidth(0.01, 5e9) == pytest.approx(0.01 * 5e9 / (2 * math.pi), rel=0.01)
    assert bandwidth(0.24, 5e9) > 1.9 * bandwidth(0.12, 5e9)


def test_bandwidth_of_a_peaking_loop_is_nyquist_and_unstable_fails():
    assert bandwidth(1.2, 5e9) == 2.5e9
    with pytest.raises(ValueError):
        bandwidth(2.1, 5e9)
    with pytest.raises(ValueError):
        bandwidth(-0.1, 5e9)


# fit

def rows_of(params):
    return [{"frequency_ghz": 5.0, "band": band, "vctrl_v": float(v), "delay_ps": float(d) * 1e12}
            for band, row in enumerate(params.line_delay_s) for v, d in zip(params.line_vctrl_v, row)]


def test_fit_of_synthetic_tables():
    params = synthetic(kdl=0.4e-9, icp=30e-6, cf=80e-15)
    vctrl, delays = line_table(rows_of(params)[::-1])
    assert np.allclose(vctrl, params.line_vctrl_v) and np.allclose(delays, params.line_delay_s)
    charges = {0.35: {round(e * 1e12): q for e, q in zip(params.pump_error_s, params.pump_charge_c[0])}}
    levels, errors, table = pump_table(charges)
    assert np.allclose(errors, params.pump_error_s) and np.allclose(table, params.pump_charge_c)
    fit = loop_gain(params)
    assert fit.kdl_s_per_v == pytest.approx(0.4e-9, rel=1e-6)
    assert fit.icp_a == pytest.approx(30e-6, rel=1e-6)
    assert fit.a == pytest.approx(0.4e-9 * 30e-6 / 80e-15, rel=1e-6)
    assert fit.band == 0
    assert fit.vctrl_v == pytest.approx(0.35 - 20e-12 / 0.4e-9, abs=1e-6)


def test_fit_follows_the_pump_level():
    params = synthetic()
    charges = np.vstack([params.pump_charge_c[0] * 0.5, params.pump_charge_c[0] * 1.5])
    params = CornerParams(**{**params.__dict__, "pump_vctrl_v": np.array([0.2, 0.5]), "pump_charge_c": charges})
    fit = loop_gain(params)
    share = (fit.vctrl_v - 0.2) / 0.3
    assert fit.icp_a == pytest.approx(ICP * (0.5 + share), rel=1e-6)


def test_search_picks_slowest_early_band_and_falls_back_to_the_top():
    params = synthetic()
    line = LineDelay(params.line_vctrl_v, params.line_delay_s)
    assert search_band(line, PERIOD, 0.30, 0.5)[0] == 0
    assert search_band(line, PERIOD, 0.36, 0.5)[0] == 1
    assert search_band(line, PERIOD, 0.45, 0.5)[0] == 2
    slow = synthetic(band_step=20e-12, line_delay_s=params.line_delay_s + 30e-12)
    line = LineDelay(slow.line_vctrl_v, slow.line_delay_s)
    assert search_band(line, PERIOD, 0.35, 0.5)[:2] == (0, 0.5)
    assert search_band(line, PERIOD, 0.35, 0.3) is None


def test_search_reads_the_detector_with_the_dcc_settled():
    """At 0.36 V band 1 is 3 ps early by D - T/2; a detector that reads 4 ps later, or a flop whose zero
    lies 4 ps earlier, moves the search one band faster."""
    params = synthetic()
    line = LineDelay(params.line_vctrl_v, params.line_delay_s)
    band, level, error = search_band(line, PERIOD, 0.36, 0.5)
    assert (band, level) == (1, 0.36) and error == pytest.approx(-3e-12)
    assert search_band(line, PERIOD, 0.36, 0.5, shift=4e-12)[0] == 0
    assert search_band(line, PERIOD, 0.36, 0.5, lead_offset=-4e-12)[0] == 0
    assert search_band(line, PERIOD, 0.36, 0.5, shift=-4e-12)[0] == 1
    moved = synthetic(detector_offset_s=2.5e-12, dcc_balance_s=1.5e-12)
    assert searched_band(moved)[0] == 0
    assert loop_gain(moved, 1).vctrl_v == pytest.approx(0.35 + 4e-12 / KDL, abs=1e-6)


# detector, dcc and bias

def test_window_edges_apply_apart():
    params = synthetic(window_early_s=12e-12, window_late_s=16e-12, lead_offset_s=1e-12)
    for error, expected in ((-13e-12, (1, 1, 0)), (-11e-12, (1, 0, 0)), (0.5e-12, (1, 0, 0)),
                            (1.5e-12, (0, 0, 0)), (15e-12, (0, 0, 0)), (17e-12, (0, 0, 1))):
        loop = Loop(params, vctrl0=0.35 - error / KDL, band0=1)
        bits = loop.bits(1)
        assert bits.phase_error_s == pytest.approx(error, abs=1e-16)
        assert (bits.lead, bits.win_early, bits.win_late) == expected


def test_detector_offset_moves_the_error():
    loop = Loop(synthetic(detector_offset_s=-2e-12), vctrl0=0.35, band0=1)
    assert loop.error() == pytest.approx(-2e-12, abs=1e-16)


def test_dcc_settles_towards_its_balance():
    params = synthetic(dcc_balance_s=1.5e-12)
    loop = Loop(params, duty=0.52, vctrl0=0.35, band0=1)
    start = loop.duty_error()
    assert start == pytest.approx(4e-12)
    loop.settle_dcc(params.dcc_tau_s, hold=0, running=1)
    assert loop.duty_error() == pytest.approx(1.5e-12 + (4e-12 - 1.5e-12) / math.e)
    loop.settle_dcc(params.dcc_tau_s, hold=1)
    assert loop.duty_error() == pytest.approx(4e-12)


def test_line_follows_vctrl_through_the_bias_pole():
    tau = 400e-12
    params = synthetic(bias_tau_s=tau)
    loop = Loop(params, vctrl0=0.30, band0=1)
    free = Controls(force_top=0, force_mid=0, rel=0, dcc_hold=1, band=1)
    loop.vctrl = 0.40
    delays = []
    for _ in range(4):
        loop.reference_cycle(free)
        delays.append(loop.delay())
    for n, delay in enumerate(delays, start=1):
        level = 0.40 - 0.10 * math.exp(-n * PERIOD / tau)
        assert delay == pytest.approx(PERIOD / 2 - KDL * (level - 0.35), rel=1e-9)


def test_preset_is_loaded_where_start_holds_it():
    loop = Loop(synthetic(), vctrl0=0.5, band0=1)
    loop.preset = 0.25
    loop.reference_cycle(Controls(force_top=0, force_mid=1, band=1))
    assert loop.preset == 0.25
    loop.reference_cycle(Controls(force_top=0, force_mid=0, rel=0, band=1))
    assert loop.preset is None and loop.vctrl == 0.25


@pytest.mark.parametrize("x", [[0.2, 0.35, 0.5], [-3e-11, 0.0, 1e-11, 4e-11]])
def test_between_matches_numpy_inside_and_beyond_the_points(x):
    y = [3.0, -1.0, 2.5, 7.0][:len(x)]
    for value in np.linspace(x[0] - 0.1 * (x[-1] - x[0]), x[-1] + 0.1 * (x[-1] - x[0]), 41):
        assert between(x, y, float(value)) == pytest.approx(float(np.interp(value, x, y)), abs=1e-15)


def test_pump_charge_between_levels_and_held_at_the_end_rows():
    errors = [-20e-12, 0.0, 20e-12]
    pump = PumpCharge([0.2, 0.5], errors, [[-1e-15, 0.0, 1e-15], [-3e-15, 0.0, 5e-15]])
    assert pump(10e-12, 0.35) == pytest.approx((0.5e-15 + 2.5e-15) / 2)
    assert pump(10e-12, 0.1) == pytest.approx(0.5e-15) and pump(10e-12, 0.6) == pytest.approx(2.5e-15)
    assert pump(40e-12, 0.5) == pytest.approx(10e-15) and pump(-40e-12, 0.5) == pytest.approx(-6e-15)


def test_line_rows_with_a_band_missing_fail():
    rows = [row for row in rows_of(synthetic()) if row["band"] != 3]
    with pytest.raises(ValueError):
        line_table(rows)


def test_line_rows_with_a_point_missing_or_repeated_fail():
    rows = rows_of(synthetic())
    with pytest.raises(ValueError):
        line_table(rows[1:])
    with pytest.raises(ValueError):
        line_table(rows + rows[:1])


# parameter file

def test_round_trip(tmp_path):
    params = synthetic()
    params.save(tmp_path / "tt.json")
    again = CornerParams.load(tmp_path / "tt.json")
    assert np.array_equal(again.line_delay_s, params.line_delay_s)
    assert again.cf_f == params.cf_f and again.dcc_tau_s == params.dcc_tau_s


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        CornerParams.load(tmp_path / "none.json")


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("cf_f"),
    lambda d: d.update(cf_f="100f"),
    lambda d: d.update(cf_f=-1e-13),
    lambda d: d["line"]["delay_s"].pop(),
    lambda d: d["line"]["delay_s"][2].reverse(),
    lambda d: d["line"]["delay_s"][0].__setitem__(3, "x"),
    lambda d: d["pump"]["charge_c"][0].pop(),
    lambda d: d["pump"].update(error_s=[1e-12, 2e-12] + d["pump"]["error_s"][2:]),
    lambda d: d["force"].update(mid_v=0.6),
])
def test_garbled_file_fails(tmp_path, garble):
    data = synthetic().to_dict()
    garble(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        CornerParams.load(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.json"
    synthetic().save(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError):
        CornerParams.load(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_corner_files_load(corner):
    params = CornerParams.load(f"tests/cases/model/{corner}.json")
    assert params.corner == corner
    assert "benches/model.py" in params.generator


def test_filter_ten_times_too_small_leaves_the_bandwidth_limits():
    good = loop_gain(synthetic())
    small = loop_gain(synthetic(cf=CF / 10))
    assert 40e6 < good.bandwidth_hz < 250e6
    assert small.a == pytest.approx(10 * good.a)
    assert small.bandwidth_hz > 250e6
