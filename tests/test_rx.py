import numpy as np
import pytest

from benches import rx_post as rx
from benches.waves import WaveError

VDD = 0.7
PERIOD = 200e-12
RX_CYCLES = 8
PROBE_CYCLES = 20


def clock(time, high=PERIOD / 2, rise=10e-12, fall=10e-12, shift=0.0, cycles=10, first=100e-12):
    """Full-swing clock with linear edges, crossing vdd/2 at each edge's middle."""
    corners, levels = [], []
    for k in range(cycles):
        up = first + k * PERIOD + shift
        down = up + high
        corners += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def grid(stop=2.2e-9, step=0.25e-12):
    return np.arange(0.0, stop, step)


def test_high_fraction_of_a_known_duty():
    time = grid()
    assert rx.high_fraction(time, clock(time, high=120e-12), VDD / 2) == pytest.approx(0.60, abs=1e-4)
    assert rx.high_fraction(time, VDD - clock(time, high=120e-12), VDD / 2) == pytest.approx(0.40, abs=1e-4)


def test_high_fraction_needs_whole_cycles():
    time = grid(stop=350e-12)
    with pytest.raises(WaveError):
        rx.high_fraction(time, clock(time), VDD / 2)
    with pytest.raises(WaveError):
        rx.high_fraction(time, np.zeros_like(time), VDD / 2)


def test_high_fraction_rejects_a_glitch():
    time = grid()
    wave = clock(time)
    wave[(time > 430e-12) & (time < 440e-12)] = VDD
    wave[(time > 442e-12) & (time < 450e-12)] = 0.0
    with pytest.raises(WaveError):
        rx.high_fraction(time, wave, VDD / 2)


@pytest.mark.parametrize("rise, fall", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_worst_edge_is_the_slower_side(rise, fall):
    time = grid()
    value = clock(time, rise=rise, fall=fall)
    assert rx.worst_edge(time, [value], VDD) == pytest.approx(0.6 * max(rise, fall), rel=1e-3)


def test_worst_edge_over_several_waves_in_both_orders():
    time = grid()
    quick, slow = clock(time, rise=10e-12, fall=10e-12), clock(time, rise=25e-12, fall=10e-12)
    assert rx.worst_edge(time, [quick, slow], VDD) == pytest.approx(15e-12, rel=1e-3)
    assert rx.worst_edge(time, [slow, quick], VDD) == pytest.approx(15e-12, rel=1e-3)


def test_worst_edge_of_a_flat_wave_fails():
    time = grid()
    with pytest.raises(WaveError):
        rx.worst_edge(time, [np.full_like(time, VDD)], VDD)


def test_delay_of_a_known_shift():
    time = grid()
    source = clock(time)
    assert rx.delay(time, source, clock(time, shift=7e-12), VDD / 2, VDD / 2) == pytest.approx(7e-12, abs=1e-14)
    inverted = VDD - clock(time, shift=4e-12)
    assert rx.delay(time, source, inverted, VDD / 2, VDD / 2, inverting=True) == pytest.approx(4e-12, abs=1e-14)


def test_delay_without_a_following_edge_fails():
    time = grid()
    with pytest.raises(WaveError):
        rx.delay(time, clock(time), np.zeros_like(time), VDD / 2, VDD / 2)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_skew_keeps_its_sign(shift):
    time = grid()
    ck = clock(time)
    ckb = VDD - clock(time, shift=shift)
    assert rx.skew(time, ck, ckb, VDD / 2) == pytest.approx(shift, abs=1e-14)


@pytest.mark.parametrize("early, late", [(2e-12, -5e-12), (-5e-12, 2e-12)])
def test_skew_picks_the_larger_edge(early, late):
    time = grid()
    ck = clock(time)

    # ckb's rising edge is offset by early and its falling edge by late
    ckb = VDD - clock(time, shift=late, high=PERIOD / 2 + early - late)
    assert rx.skew(time, ck, ckb, VDD / 2) == pytest.approx(-5e-12, abs=1e-14)


def test_mean_over_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 3.0, 4.0])
    assert rx.mean_over(time, value, 0.5, 3.5) == pytest.approx(2.0)
    with pytest.raises(WaveError):
        rx.mean_over(time, value, -1.0, 2.0)


def test_sign_ok():
    assert rx.sign_ok(-1e-9, 1e-9) == 1
    assert rx.sign_ok(1e-9, -1e-9) == 0
    assert rx.sign_ok(-1e-9, -1e-9) == 0
    assert rx.sign_ok(0.0, 1e-9) == 0


def test_zero_crossing():
    assert rx.zero_crossing(0.3, -2e-9, 0.4, 6e-9) == pytest.approx(0.325)
    assert rx.zero_crossing(0.3, 6e-9, 0.4, -2e-9) == pytest.approx(0.375)
    with pytest.raises(WaveError):
        rx.zero_crossing(0.3, 1e-9, 0.4, 1e-9)


BALANCE = 0.35
GAIN = 30.0
SLOPE = 2 * PERIOD * GAIN / 100


def dcc_waves(time, cases, cycles, extra=None):
    """ph4 and its complement ph0, with ph4 high longer than ph0 by each case's difference."""
    columns = {"time": time}
    for name, (difference, _, _) in cases.items():
        high = rx.PERIOD / 2 + (extra or {}).get(name, difference) / 2
        ph4 = clock(time, high=high, rise=15e-12, fall=15e-12, cycles=cycles + 1, first=rx.START)
        columns[f"ph4_{name}"] = ph4
        columns[f"ph0_{name}"] = VDD - ph4
    return columns


def dcc_columns(long4=-150e-9, long0=150e-9, loop_lo=60e-9, loop_hi=-20e-9, slope=-0.3e6, extra=None,
                stopped=-0.003e6):
    time = np.arange(0.0, rx.PERIOD * rx.DCC_CYCLES + rx.START, 1e-12)
    cases = {name: case for name, case in rx.dcc_cases(BALANCE, SLOPE).items() if name not in rx.LONG_CASES}
    columns = dcc_waves(time, cases, rx.DCC_CYCLES, extra)
    currents = {"long4": long4, "long0": long0, "loop_lo": loop_lo, "loop_hi": loop_hi}
    for name, value in currents.items():
        columns[f"i(vtrim_{name})"] = np.full_like(time, value)
    columns["trim_free"] = BALANCE + slope * time
    columns["trim_stopped"] = BALANCE + stopped * time
    return columns


def release_columns(slope=-0.3e6, step=0.0, extra=None):
    time = np.arange(0.0, rx.PERIOD * rx.RELEASE_CYCLES + rx.START, 1e-12)
    cases = {name: rx.dcc_cases(BALANCE, SLOPE)[name] for name in rx.LONG_CASES}
    columns = dcc_waves(time, cases, rx.RELEASE_CYCLES, extra)
    edge = rx.START + rx.RELEASE_CYCLE * rx.PERIOD
    after = np.clip(time - edge, 0.0, None)
    columns["trim_release"] = VDD / 2 + 2e-3 + slope * after + np.where(time > edge, step, 0.0)
    return columns


def dcc_figures(columns=None, release=None, gain=GAIN):
    return rx.dcc_figures(dcc_columns() if columns is None else columns,
                          release_columns() if release is None else release, VDD, BALANCE, gain)


def test_dcc_cases_follow_the_receiver():
    cases = rx.dcc_cases(BALANCE, SLOPE)
    assert cases["long4"] == (rx.DCC_SKEW, BALANCE, 0)
    assert cases["long0"] == (-rx.DCC_SKEW, BALANCE, 0)
    assert cases["loop_lo"][0] == pytest.approx(-SLOPE * rx.LOOP_STEP)
    assert cases["loop_hi"][1] == pytest.approx(BALANCE + rx.LOOP_STEP)
    assert cases["release"][1] is None and cases["release"][2] == 1
    assert set(rx.dcc_cases(BALANCE, SLOPE, ["release"])) == {"release"}


def test_difference_per_volt():
    # 10 % of duty a volt moves each high time by 20 ps, so their difference by 40 ps
    assert rx.difference_per_volt(10.0) == pytest.approx(40e-12)


def test_dcc_figures_of_a_right_sign():
    figures = dcc_figures()
    assert figures["dcc_sign_ok"] == 1
    assert figures["dcc_long4_na"] == pytest.approx(-150)
    assert figures["dcc_gain_na_per_ps"] == pytest.approx(300 / 16)
    assert figures["dcc_hold_error_mv"] == pytest.approx(2.0)

    # 150 nA against 0.3 V/us is 0.5 pF, and the loop cases' 80 nA over twice LOOP_STEP sets tau
    tau = 500e-15 / (80e-9 / (2 * rx.LOOP_STEP))
    assert figures["dcc_cap_ff"] == pytest.approx(500, rel=1e-6)
    assert figures["dcc_tau_ns"] == pytest.approx(tau * 1e9, rel=1e-6)
    assert figures["dcc_bw_mhz"] == pytest.approx(1e-6 / (2 * np.pi * tau), rel=1e-6)

    # zero current half a LOOP_STEP above the receiver's balance, where the receiver gives SLOPE times that
    assert figures["dcc_balance_v"] == pytest.approx(BALANCE + rx.LOOP_STEP / 2)
    assert figures["dcc_residual_ps"] == pytest.approx(SLOPE * rx.LOOP_STEP / 2 * 1e12)
    assert figures["dcc_duty_error_pct"] == pytest.approx(SLOPE * rx.LOOP_STEP / 2 / (2 * PERIOD) * 100)

    assert figures["dcc_release_step_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["dcc_release_slope_pct"] == pytest.approx(100.0, abs=0.1)


def test_dcc_balance_below_the_receiver_keeps_its_sign():
    figures = dcc_figures(dcc_columns(loop_lo=20e-9, loop_hi=-60e-9))
    assert figures["dcc_balance_v"] == pytest.approx(BALANCE - rx.LOOP_STEP / 2)
    assert figures["dcc_residual_ps"] == pytest.approx(-SLOPE * rx.LOOP_STEP / 2 * 1e12)


def test_dcc_stopped_rate():
    assert dcc_figures()["dcc_stopped_rate_pct"] == pytest.approx(1.0, rel=1e-6)


def test_dcc_stopped_rate_of_either_sign():
    figures = dcc_figures(dcc_columns(stopped=0.006e6))
    assert figures["dcc_stopped_rate_pct"] == pytest.approx(2.0, rel=1e-6)


def test_dcc_stopped_trace_missing_fails():
    columns = dcc_columns()
    del columns["trim_stopped"]
    with pytest.raises(WaveError):
        dcc_figures(columns)


def test_dcc_release_step_is_seen():
    figures = dcc_figures(release=release_columns(step=5e-3))
    assert figures["dcc_release_step_mv"] == pytest.approx(5.0, abs=0.01)


def test_dcc_wrong_sign_is_caught():
    figures = dcc_figures(dcc_columns(long4=150e-9, long0=-150e-9, slope=0.3e6))
    assert figures["dcc_sign_ok"] == 0


def test_dcc_positive_feedback_fails():
    with pytest.raises(WaveError):
        dcc_figures(dcc_columns(loop_lo=-20e-9, loop_hi=60e-9))


def test_dcc_with_a_falling_receiver_gain_fails():
    with pytest.raises(WaveError):
        dcc_figures(gain=-GAIN)


def test_dcc_free_trim_against_the_held_current_fails():
    with pytest.raises(WaveError):
        dcc_figures(dcc_columns(slope=0.3e6))


def test_dcc_garbled_stimulus_fails():
    with pytest.raises(WaveError):
        dcc_figures(dcc_columns(extra={"long4": -rx.DCC_SKEW}))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_dcc_loop_case_at_a_wrong_difference_fails(factor):
    # a loop case driven at twice or half the receiver's difference would scale tau by the same factor
    difference = rx.dcc_cases(BALANCE, SLOPE)["loop_hi"][0]
    with pytest.raises(WaveError):
        dcc_figures(dcc_columns(extra={"loop_hi": factor * difference}))


def test_dcc_garbled_release_stimulus_fails():
    with pytest.raises(WaveError):
        dcc_figures(release=release_columns(extra={"release": 2 * rx.DCC_SKEW}))


def test_dcc_missing_column_fails():
    columns = dcc_columns()
    del columns["i(vtrim_loop_hi)"]
    with pytest.raises(WaveError):
        dcc_figures(columns)
    release = release_columns()
    del release["trim_release"]
    with pytest.raises(WaveError):
        dcc_figures(release=release)


@pytest.mark.parametrize("values, level, gain", [([40, 45, 50, 55, 60], 0.35, 100.0),
                                                  ([44, 48, 52, 56, 60], 0.325, 80.0)])
def test_crossing_level(values, level, gain):
    levels = [0.25, 0.30, 0.35, 0.40, 0.45]
    found, slope = rx.crossing_level(levels, values, 50.0)
    assert found == pytest.approx(level)
    assert slope == pytest.approx(gain)


def test_crossing_level_of_a_falling_curve_keeps_its_sign():
    found, slope = rx.crossing_level([0.3, 0.4], [55.0, 45.0], 50.0)
    assert found == pytest.approx(0.35)
    assert slope == pytest.approx(-100.0)


def test_crossing_level_without_a_crossing_fails():
    with pytest.raises(WaveError):
        rx.crossing_level([0.3, 0.4], [52.0, 55.0], 50.0)
    with pytest.raises(WaveError):
        rx.crossing_level([0.4, 0.3], [45.0, 55.0], 50.0)


SUPPLY = [("n6", -1), ("n15", 1)]


def test_rx_figures_without_ref_fail():
    columns = rx_columns({"low": 0.46, "under": 0.49, "over": 0.51, "high": 0.54})
    del columns["ref_over"]
    with pytest.raises(WaveError):
        rx.rx_figures(columns, VDD, SUPPLY)


def test_rx_figures_missing_column_fails():
    time = grid()
    with pytest.raises(WaveError):
        rx.rx_figures({"time": time, "ck_mid": clock(time)}, VDD, SUPPLY)


RX_NETLIST = """.subckt rx inp inn trim ck ckb vdd vss
N1 xa gp tn vss nmos_lvt l=21n nfin=32
N6 tp vb vdd vdd pmos_lvt l=21n nfin=24
N15 vdd trim trimf vss nmos_slvt l=21n nfin=4
R1 xa vb {10k*res_scale} m=1
Cwire_xa xa vss {0.15f*wire_scale}
.ends
"""


def test_supply_devices_of_a_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a vdd vss\nN9 a a vdd vdd pmos_lvt l=21n nfin=1\n.ends\n" + RX_NETLIST)
    assert rx.supply_devices(path) == [("n6", -1), ("n15", 1)]


@pytest.mark.parametrize("text", [
    RX_NETLIST.replace(".subckt rx", ".subckt rxx"),
    RX_NETLIST.replace("R1 xa vb", "R1 vdd vb"),
    RX_NETLIST.replace("N6 tp vb vdd vdd", "N6 tp vb vss vdd").replace("N15 vdd", "N15 vss"),
])
def test_supply_devices_of_a_garbled_netlist_fail(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(WaveError):
        rx.supply_devices(path)


def test_supply_devices_without_a_netlist_fail(tmp_path):
    with pytest.raises(WaveError):
        rx.supply_devices(tmp_path / "missing.spice")


def probe_columns(offsets, sag=0.1, levels=(0.007, -0.003), ripple=(0.002, -0.0015)):
    """Two copies of each probe, whose inverter outputs sag by sag times their filter's distance from
    its settled level, and whose filters ripple by a cosine that peaks at each ph4 rise."""
    time = grid(stop=rx.START + PROBE_CYCLES * PERIOD)
    columns = {"time": time}
    for probe, difference in rx.PROBES.items():
        high4 = PERIOD / 2 + difference / 2
        ph4 = clock(time, high=high4, cycles=PROBE_CYCLES + 1, first=rx.START)
        columns[f"ph4_{probe}"] = ph4
        ideal = {"4": VDD * (1 - high4 / PERIOD), "0": VDD * high4 / PERIOD}
        waves = {"4": VDD - ph4, "0": ph4}
        offset = dict(zip("04", offsets[difference]))
        wobble = dict(zip("04", ripple))
        for suffix, distance in zip(rx.PROBE_SHIFTS, levels):
            for side in ("0", "4"):
                settled = ideal[side] + offset[side]
                phase = 2 * np.pi * (time - rx.START) / PERIOD
                columns[f"x{probe}{suffix}.low{side}"] = settled + distance + wobble[side] * np.cos(phase)
                columns[f"x{probe}{suffix}.ph{side}b"] = waves[side] + settled - ideal[side] + sag * distance
    return columns


OFFSETS = {8e-12: (-0.003, 0.005), -8e-12: (0.004, -0.002)}


@pytest.mark.parametrize("offsets", [OFFSETS, {key: value[::-1] for key, value in OFFSETS.items()}])
def test_filter_states_of_known_inverters(offsets):
    states = rx.filter_states(probe_columns(offsets), VDD)
    for difference, (offset0, offset4) in offsets.items():
        assert states[difference] == pytest.approx((offset0, offset4, 0.002, -0.0015), abs=3e-5)


def test_filter_states_without_sag():
    states = rx.filter_states(probe_columns(OFFSETS, sag=0.0), VDD)
    assert states[8e-12][:2] == pytest.approx(OFFSETS[8e-12], abs=3e-5)


def test_filter_states_of_probes_at_one_level_fail():
    with pytest.raises(WaveError):
        rx.filter_states(probe_columns(OFFSETS, levels=(0.002, 0.002)), VDD)


def test_filter_states_of_an_unloaded_filter_fail():
    # an output that follows its filter fully means the probes read the filter, not the inverter
    with pytest.raises(WaveError):
        rx.filter_states(probe_columns(OFFSETS, sag=1.0), VDD)


def test_filter_states_without_a_probe_fail():
    columns = probe_columns(OFFSETS)
    del columns["xp0b.low4"]
    with pytest.raises(WaveError):
        rx.filter_states(columns, VDD)
    columns = probe_columns(OFFSETS)
    columns["ph4_p4"] = np.zeros_like(columns["time"])
    with pytest.raises(WaveError):
        rx.filter_states(columns, VDD)


def test_filter_levels_between_the_probes():
    states = {8e-12: (-0.002, 0.003, 0.001, -0.001), -8e-12: (0.002, -0.001, 0.003, 0.001)}
    low4, low0 = rx.filter_levels(VDD, 8e-12, states)
    assert low4 == pytest.approx(VDD * 0.48 + 0.003 - 0.001)
    assert low0 == pytest.approx(VDD * 0.52 - 0.002 + 0.001)
    low4, low0 = rx.filter_levels(VDD, 0.0, states)
    assert low4 == pytest.approx(VDD * 0.5 + 0.001 + 0.0)
    assert low0 == pytest.approx(VDD * 0.5 + 0.0 + 0.002)
    joined = rx.filter_levels(VDD, 8e-12, states, joined=True)
    assert joined[0] == joined[1] == pytest.approx(VDD / 2 + 0.0005)


def rx_columns(duties, current=150e-6):
    time = grid(stop=rx.START + RX_CYCLES * PERIOD)
    columns = {"time": time}
    for name in rx.RX_CASES:
        high = PERIOD * duties.get(name, 0.5)
        columns[f"ck_{name}"] = clock(time, high=high, shift=20e-12, cycles=9, first=rx.START)
        columns[f"ref_{name}"] = clock(time, high=high, shift=45e-12, cycles=9, first=rx.START)
        columns[f"ckb_{name}"] = VDD - columns[f"ck_{name}"]
        difference = clock(time, cycles=9, first=rx.START, rise=30e-12, fall=30e-12) / VDD * 0.4 - 0.2
        columns[f"inp_{name}"] = 0.375 + difference / 2
        columns[f"inn_{name}"] = 0.375 - difference / 2
    # a PMOS channel from vdd reads negative, an NMOS follower's drain on vdd positive
    columns["@n.xclk_mid.xrx.n6[ids]"] = np.full_like(time, -current * 2 / 3)
    columns["@n.xclk_mid.xrx.n15[ids]"] = np.full_like(time, current / 3)
    for block in ("obuf", "detbuf"):
        columns[f"a_{block}"] = clock(time, cycles=9, first=rx.START)
        columns[f"y_{block}"] = clock(time, cycles=9, first=rx.START, shift=12e-12)
        columns[f"i(vdd_{block})"] = np.full_like(time, -40e-6)
    return columns


def test_rx_figures_of_known_waves():
    duties = {"low": 0.46, "under": 0.49, "mid": 0.50, "over": 0.51, "high": 0.54}
    figures = rx.rx_figures(rx_columns(duties), VDD, SUPPLY)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figures["duty_span_pct"] == pytest.approx(8.0, abs=1e-3)
    assert figures["edge_ps"] == pytest.approx(6.0, abs=1e-2)
    assert figures["rx_delay_ps"] == pytest.approx(20.0, abs=1e-2)
    assert figures["rx_power_mw"] == pytest.approx(0.105, rel=1e-6)
    assert figures["obuf_delay_ps"] == pytest.approx(12.0, abs=1e-2)
    assert figures["obuf_power_uw"] == pytest.approx(28.0, rel=1e-6)

    # ref crosses 50% at vdd/2 with 1% per 50 mV
    assert figures["ref_balance_v"] == pytest.approx(VDD / 2, abs=1e-4)
    assert figures["duty_gain_pct_per_v"] == pytest.approx(20.0, rel=1e-3)


def test_rx_balance_off_centre():
    duties = {"low": 0.46, "under": 0.47, "mid": 0.48, "over": 0.52, "high": 0.54}
    figures = rx.rx_figures(rx_columns(duties), VDD, SUPPLY)
    assert figures["ref_balance_v"] == pytest.approx(VDD / 2 + 0.025, abs=1e-4)
    assert figures["duty_gain_pct_per_v"] == pytest.approx(80.0, rel=1e-3)


def test_rx_without_a_balance_fails():
    duties = {name: 0.45 for name in rx.GAIN_CASES}
    with pytest.raises(WaveError):
        rx.rx_figures(rx_columns(duties), VDD, SUPPLY)


def test_rx_figures_of_a_reversed_trim_give_a_negative_gain():
    duties = {"low": 0.54, "under": 0.52, "mid": 0.50, "over": 0.49, "high": 0.46}
    figures = rx.rx_figures(rx_columns(duties), VDD, SUPPLY)
    assert figures["duty_span_pct"] == pytest.approx(-8.0, abs=1e-3)
    assert figures["duty_gain_pct_per_v"] == pytest.approx(-20.0, rel=1e-3)


def test_rx_figures_without_supply_current_fail():
    with pytest.raises(WaveError):
        rx.rx_figures(rx_columns({}, current=0.0), VDD, SUPPLY)


def test_rx_power_with_the_device_signs_swapped_fails():
    with pytest.raises(WaveError):
        rx.rx_figures(rx_columns({"low": 0.46, "under": 0.49, "over": 0.51, "high": 0.54}), VDD,
                      [("n6", 1), ("n15", -1)])


def test_filter_levels_follow_the_low_times():
    low4, low0 = rx.filter_levels(VDD, 8e-12)
    assert low4 == pytest.approx(VDD * 0.48)
    assert low0 == pytest.approx(VDD * 0.52)


STATES = {8e-12: (-0.002, 0.003, 0.001, -0.001), -8e-12: (0.002, -0.001, 0.003, 0.001)}


def placement_log(balance=BALANCE, gain=GAIN, states=STATES, starts=None, extra=""):
    slope = rx.difference_per_volt(gain)
    if starts is None:
        cases = rx.dcc_cases(balance, slope)
        starts = []
        for name in ("long4", "long0", "loop_lo", "loop_hi"):
            low4, low0 = rx.filter_levels(VDD, cases[name][0], states)
            starts += [low0, low4]
        starts.append(rx.filter_levels(VDD, rx.DCC_SKEW, states, joined=True)[0])
    lines = [f"duty_first          =  2.4e-10", f"rxplace {balance:.6g} {gain:.6g}"]
    for probe, difference in rx.PROBES.items():
        lines.append(f"rxstate {probe} " + " ".join(f"{value:.6g}" for value in states[difference]))
    lines.append("rxcases " + " ".join(f"{value:.6g}" for value in [balance, slope, *starts]))
    return "\n".join(lines) + "\n" + extra


def test_parse_log_reads_the_placement():
    placement = rx.parse_log(placement_log())
    assert placement["balance"] == pytest.approx(BALANCE)
    assert placement["gain"] == pytest.approx(GAIN)
    assert placement["states"][-8e-12] == pytest.approx(STATES[-8e-12])
    assert placement["cases"][1] == pytest.approx(SLOPE, rel=1e-5)
    assert len(placement["cases"]) == 11


@pytest.mark.parametrize("text", [
    placement_log(extra="rxerror ref's duty never reaches 50% over the trim sweep\n"),
    placement_log().replace("rxplace", "rxplaced"),
    placement_log(extra="doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22\n"),
    placement_log(extra="Error: no such function as sum,\n"),
    placement_log().replace("rxstate p0", "rxstate p1"),
    placement_log().replace("rxcases 0.35", "rxcases x0.35"),
    "\n".join(placement_log().splitlines()[:-1]),
    "",
])
def test_parse_log_of_a_garbled_or_failed_run_fails(text):
    with pytest.raises(WaveError):
        rx.parse_log(text)


def placement_figures(balance=BALANCE, gain=GAIN):
    return {"ref_balance_v": balance, "duty_gain_pct_per_v": gain}


def test_check_placement_of_a_consistent_deck():
    rx.check_placement(rx.parse_log(placement_log()), placement_figures(), STATES, VDD)


@pytest.mark.parametrize("figures", [placement_figures(balance=BALANCE + 0.2e-3),
                                     placement_figures(balance=BALANCE - 0.2e-3),
                                     placement_figures(gain=GAIN * 1.01)])
def test_check_placement_against_other_waves_fails(figures):
    with pytest.raises(WaveError):
        rx.check_placement(rx.parse_log(placement_log()), figures, STATES, VDD)


def test_check_placement_with_a_moved_probe_fails():
    moved = {8e-12: STATES[8e-12], -8e-12: (0.0021, -0.001, 0.003, 0.001)}
    with pytest.raises(WaveError):
        rx.check_placement(rx.parse_log(placement_log()), placement_figures(), moved, VDD)


@pytest.mark.parametrize("swap", [(2, 3), (6, 8)])
def test_check_placement_with_swapped_starts_fails(swap):
    starts = rx.parse_log(placement_log())["cases"][2:]
    first, second = swap[0] - 2, swap[1] - 2
    starts[first], starts[second] = starts[second], starts[first]
    with pytest.raises(WaveError):
        rx.check_placement(rx.parse_log(placement_log(starts=starts)), placement_figures(), STATES, VDD)


def test_check_placement_at_twice_the_slope_fails():
    text = placement_log().replace(f"rxcases {BALANCE:.6g} {SLOPE:.6g}", f"rxcases {BALANCE:.6g} {2 * SLOPE:.6g}")
    with pytest.raises(WaveError):
        rx.check_placement(rx.parse_log(text), placement_figures(), STATES, VDD)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_measure_with_other_supply_devices_fails(tmp_path):
    (tmp_path / "run.log").write_text(placement_log())
    (tmp_path / "cells.spice").write_text(RX_NETLIST)
    columns = rx_columns({"low": 0.46, "under": 0.49, "over": 0.51, "high": 0.54})
    columns["@n.xclk_mid.xrx.n1[ids]"] = columns.pop("@n.xclk_mid.xrx.n15[ids]")
    write_columns(tmp_path / "rx.txt", columns)
    with pytest.raises(WaveError, match="channel currents"):
        rx.measure(tmp_path, VDD)


def test_measure_without_the_run_log_fails(tmp_path):
    with pytest.raises(WaveError):
        rx.measure(tmp_path, VDD)


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rx.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_with_a_bad_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "x")
    assert rx.main() == 1
