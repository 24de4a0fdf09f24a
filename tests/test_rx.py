import re

import numpy as np
import pytest

from benches import rx
from benches.waves import WaveError

VDD = 0.7
PERIOD = 200e-12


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


def pwl(text):
    numbers = re.findall(r"([-0-9.e]+)p ([-0-9.e]+)", text)
    time = np.array([float(t) * 1e-12 for t, _ in numbers])
    return time, np.array([float(v) for _, v in numbers])


@pytest.mark.parametrize("high, invert, share", [(104e-12, False, 0.52), (104e-12, True, 0.48),
                                                 (96e-12, False, 0.48)])
def test_stimulus_high_time(high, invert, share):
    corners, levels = pwl(rx.cmos_clock(VDD, 6, 40e-12, high, invert))
    time = grid(stop=corners[-1])
    value = np.interp(time, corners, levels)
    assert rx.high_fraction(time, value, VDD / 2, 60e-12) == pytest.approx(share, abs=1e-4)
    assert levels[0] == pytest.approx(VDD / 2)


def test_stimulus_edge_time():
    corners, levels = pwl(rx.square(0.375, 0.1, 30e-12, 4, 40e-12))
    time = grid(stop=corners[-1], step=0.1e-12)
    value = np.interp(time, corners, levels)
    rise, fall = rx.transitions(time, value, 0.275 + 0.02, 0.475 - 0.02, 100e-12)
    assert rise == pytest.approx(30e-12, rel=1e-2)
    assert fall == pytest.approx(30e-12, rel=1e-2)


def dcc_columns(long4=-150e-9, long0=150e-9, below=20e-9, above=-20e-9, small=-10e-9, slope=-0.2e6,
                extra=None):
    time = np.arange(0.0, rx.PERIOD * rx.DCC_CYCLES + rx.START, 1e-12)
    columns = {"time": time}
    for name, skew, trim, _ in rx.DCC_CASES:
        high = rx.PERIOD / 2 + (extra or {}).get(name, skew)
        ph4 = clock(time, high=high, rise=15e-12, fall=15e-12, cycles=rx.DCC_CYCLES + 1, first=rx.START)
        columns[f"ph4_{name}"] = ph4
        columns[f"ph0_{name}"] = VDD - ph4
    currents = {"long4": long4, "long0": long0, "below": below, "above": above, "small": small}
    for name, value in currents.items():
        columns[f"i(vtrim_{name})"] = np.full_like(time, value)
    columns["trim_free"] = VDD / 2 + slope * time
    columns["trim_held"] = np.full_like(time, VDD / 2 + 2e-3)
    return columns


def test_dcc_figures_of_a_right_sign():
    figures = rx.dcc_figures(dcc_columns(), VDD, 10.0)
    assert figures["dcc_sign_ok"] == 1
    assert figures["dcc_long4_na"] == pytest.approx(-150)
    assert figures["dcc_balance_v"] == pytest.approx(VDD / 2)
    assert figures["dcc_hold_error_mv"] == pytest.approx(2.0)

    # 30 nA for 0.5 ps of high-time difference against 40 nA for 0.1 V of trim
    assert figures["dcc_residual_ps"] == pytest.approx(40 / 60, rel=1e-6)
    assert figures["dcc_offset_ps"] == pytest.approx(0.0, abs=1e-9)

    # capacitance 150 nA / 0.2 V/us = 0.75 pF, trim slope 2 T x 10% / 0.3 V
    per_volt = 2 * PERIOD * 0.10 / 0.3
    expected = 60e-9 / 1e-12 * per_volt / 0.75e-12 / (2 * np.pi)
    assert figures["dcc_bandwidth_mhz"] == pytest.approx(expected * 1e-6, rel=1e-6)


def test_dcc_wrong_sign_is_caught():
    figures = rx.dcc_figures(dcc_columns(long4=150e-9, long0=-150e-9, below=-20e-9, above=20e-9, small=10e-9,
                                         slope=0.2e6), VDD, 10.0)
    assert figures["dcc_sign_ok"] == 0


def test_dcc_without_gain_fails():
    with pytest.raises(WaveError):
        rx.dcc_figures(dcc_columns(small=20e-9), VDD, 10.0)


def test_dcc_free_trim_against_the_held_current_fails():
    with pytest.raises(WaveError):
        rx.dcc_figures(dcc_columns(slope=0.2e6), VDD, 10.0)


def test_dcc_garbled_stimulus_fails():
    with pytest.raises(WaveError):
        rx.dcc_figures(dcc_columns(extra={"long4": -rx.DCC_SKEW}), VDD, 10.0)


def test_dcc_missing_column_fails():
    columns = dcc_columns()
    del columns["i(vtrim_long0)"]
    with pytest.raises(WaveError):
        rx.dcc_figures(columns, VDD, 10.0)


def test_rx_figures_missing_column_fails():
    time = grid()
    with pytest.raises(WaveError):
        rx.rx_figures({"time": time, "ck_mid": clock(time)}, VDD)


def test_main_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert rx.main() == 1
    assert "must be set" in capsys.readouterr().err


def test_main_with_a_bad_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "x")
    assert rx.main() == 1


def test_run_deck_with_a_broken_deck_fails(tmp_path):
    with pytest.raises(WaveError):
        rx.run_deck(tmp_path, "broken", "* broken\nx1 a b nothing\n.tran 1p 10p\n.end\n")


def rx_columns(duties, current=-150e-6):
    time = grid(stop=rx.START + rx.RX_CYCLES * PERIOD)
    columns = {"time": time}
    for name, _, _ in rx.RX_CASES:
        high = PERIOD * duties.get(name, 0.5)
        columns[f"ck_{name}"] = clock(time, high=high, shift=20e-12, cycles=9, first=rx.START)
        columns[f"ckb_{name}"] = VDD - columns[f"ck_{name}"]
        difference = clock(time, cycles=9, first=rx.START, rise=30e-12, fall=30e-12) / VDD * 0.4 - 0.2
        columns[f"inp_{name}"] = 0.375 + difference / 2
        columns[f"inn_{name}"] = 0.375 - difference / 2
        columns[f"i(vdd_{name})"] = np.full_like(time, current)
    for block in ("obuf", "detbuf"):
        columns[f"a_{block}"] = clock(time, cycles=9, first=rx.START)
        columns[f"y_{block}"] = clock(time, cycles=9, first=rx.START, shift=12e-12)
        columns[f"i(vdd_{block})"] = np.full_like(time, -40e-6)
    return columns


def test_rx_figures_of_known_waves():
    figures = rx.rx_figures(rx_columns({"low": 0.46, "mid": 0.50, "high": 0.54}), VDD)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=1e-3)
    assert figures["duty_span_pct"] == pytest.approx(8.0, abs=1e-3)
    assert figures["edge_ps"] == pytest.approx(6.0, abs=1e-2)
    assert figures["rx_delay_ps"] == pytest.approx(20.0, abs=1e-2)
    assert figures["rx_power_mw"] == pytest.approx(0.105, rel=1e-6)
    assert figures["obuf_delay_ps"] == pytest.approx(12.0, abs=1e-2)
    assert figures["obuf_power_uw"] == pytest.approx(28.0, rel=1e-6)


def test_rx_figures_of_a_reversed_trim_give_a_negative_span():
    figures = rx.rx_figures(rx_columns({"low": 0.54, "high": 0.46}), VDD)
    assert figures["duty_span_pct"] == pytest.approx(-8.0, abs=1e-3)


def test_rx_figures_without_supply_current_fail():
    with pytest.raises(WaveError):
        rx.rx_figures(rx_columns({}, current=0.0), VDD)
