import os
import stat
from pathlib import Path

import numpy as np
import pytest

from benches import lock
from benches.lock import BenchError, Reading, Search, analyse_read, read_raw, solve, subckt_ports
from benches.waves import WaveError

PERIOD = 200e-12
VDD = 0.7
RAMP = 10e-12
CYCLES = 10


def clock(time, rises, high):
    corners, levels = [], []
    for rise in rises:
        corners += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def read_columns(delay, duty=0.5, skew=0.0, stop_ph0=None):
    """A read built edge by edge: each stage a quarter of the delay, ph4's rise late by skew, ph0 its complement."""
    time = np.arange(0.0, CYCLES * PERIOD, 0.5e-12)
    rises = 50e-12 + PERIOD * np.arange(-3, CYCLES + 2)
    high = duty * PERIOD
    columns = {"time": time, "v(ref)": clock(time, rises, high)}
    for k in (1, 2, 3):
        columns[f"v(xdut.ph{k})"] = clock(time, rises + k * delay / 4, high)
    ph4 = clock(time, rises + delay + skew, high - skew)
    columns["v(xdut.ph4)"] = ph4
    ph0 = VDD - ph4
    if stop_ph0 is not None:
        ph0 = np.where(time < stop_ph0, ph0, 0.0)
    columns["v(xdut.ph0)"] = ph0
    return columns


# line delay and detector error

@pytest.mark.parametrize("delay", [60e-12, 120e-12, 260e-12])
def test_delay_of_a_known_line(delay):
    measured, error, high = analyse_read(read_columns(delay), VDD)
    assert measured == pytest.approx(delay, abs=0.05e-12)
    assert error == pytest.approx(delay - PERIOD / 2, abs=0.05e-12)
    assert high == pytest.approx(0.0, abs=0.05e-12)


def test_error_follows_the_input_duty():
    # ref high 94 ps: ph0 rises D after ref falls, 106 ps before the next ref rise
    measured, error, _ = analyse_read(read_columns(110e-12, duty=0.47), VDD)
    assert measured == pytest.approx(110e-12, abs=0.05e-12)
    assert error == pytest.approx(110e-12 - 106e-12, abs=0.05e-12)


@pytest.mark.parametrize("skew", [1.5e-12, -1.5e-12])
def test_high_time_difference_keeps_its_sign(skew):
    # ph4's rise late by the skew shortens ph4 and lengthens its complement ph0 by as much
    _, _, high = analyse_read(read_columns(100e-12, skew=skew), VDD)
    assert high == pytest.approx(-2 * skew, abs=0.05e-12)


def test_a_line_past_one_period_reads_late():
    reading = Reading(0, 0.35, 0.35, *analyse_read(read_columns(230e-12), VDD))
    assert not reading.early
    assert Reading(0, 0.35, 0.35, *analyse_read(read_columns(95e-12), VDD)).early


def test_ph0_that_stops_fails():
    with pytest.raises(WaveError, match="ph0"):
        analyse_read(read_columns(100e-12, stop_ph0=100e-12), VDD)


def test_missing_tap_fails():
    columns = read_columns(100e-12)
    del columns["v(xdut.ph2)"]
    with pytest.raises(WaveError, match="ph2"):
        analyse_read(columns, VDD)


# preset solve

def readings_on_planes(points, error, high):
    return [Reading(0, vctrl, trim, 0.0, error(vctrl, trim), high(vctrl, trim)) for vctrl, trim in points]


def test_solve_finds_the_crossing_of_two_planes():
    def error(vctrl, trim):
        return 10e-12 - 300e-12 * (vctrl - 0.35) + 30e-12 * (trim - 0.35)

    def high(vctrl, trim):
        return 2e-12 + 20e-12 * (vctrl - 0.35) + 60e-12 * (trim - 0.35)

    points = readings_on_planes([(0.35, 0.35), (0.25, 0.40), (0.30, 0.35)], error, high)
    vctrl, trim = solve(points, 40e-12)
    assert error(vctrl, trim) == pytest.approx(40e-12, abs=1e-16)
    assert high(vctrl, trim) == pytest.approx(0.0, abs=1e-16)


def test_solve_with_readings_on_one_line_fails():
    points = readings_on_planes([(0.35, 0.35), (0.30, 0.35), (0.25, 0.35)], lambda v, t: v * 1e-10, lambda v, t: t)
    with pytest.raises(BenchError, match="one line"):
        solve(points, 0.0)


# band search

class FakeSearch(Search):
    def __init__(self, delays_at_middle, delay_at_top=None):
        super().__init__(Path("."), "", "", VDD, 0.5)
        self.delays, self.top = delays_at_middle, delay_at_top

    def read(self, band, vctrl, trim):
        delay = self.delays[band] if vctrl == pytest.approx(VDD / 2) else self.top
        reading = Reading(band, vctrl, trim, delay, delay - PERIOD / 2, 0.0)
        self.readings.append(reading)
        return reading


def band_delays(first_late):
    return [60e-12 + 5e-12 * band if band < first_late else 101e-12 + 12e-12 * band for band in range(8)]


@pytest.mark.parametrize("first_late, band", [(8, 7), (5, 4), (4, 3), (2, 1), (1, 0)])
def test_search_takes_the_slowest_early_band(first_late, band):
    search = FakeSearch(band_delays(first_late))
    assert search.band() == (band, False)
    assert all(reading.vctrl == pytest.approx(VDD / 2) for reading in search.readings)
    assert len(search.readings) == (4 if band == 0 else 3)


def test_band_past_one_period_counts_as_late():
    delays = band_delays(8)
    delays[6:] = [230e-12, 260e-12]
    assert FakeSearch(delays).band() == (5, False)


def test_band_0_at_the_window_top():
    search = FakeSearch(band_delays(0), delay_at_top=92e-12)
    assert search.band() == (0, True)
    assert search.readings[-1].vctrl == pytest.approx(VDD - 0.2)


def test_band_0_late_at_the_top_fails():
    with pytest.raises(BenchError, match="CAL_FAIL"):
        FakeSearch(band_delays(0), delay_at_top=104e-12).band()


# operating point file and netlist

RAW = """Title: bias
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xrx.gp)\tvoltage
\t2\tvdd#branch\tcurrent
Values:
 0\t7.000000e-01
\t3.050000e-01
\t-1.200000e-04
"""


def test_raw_operating_point(tmp_path):
    path = tmp_path / "bias.raw"
    path.write_text(RAW)
    assert read_raw(path) == {"vdd": 0.7, "xrx.gp": 0.305, "vdd#branch": -1.2e-4}


@pytest.mark.parametrize("text", [RAW.replace("3.050000e-01", "3.05x-01"), RAW.replace("No. Variables: 3", ""),
                                  RAW.replace("\t-1.200000e-04\n", ""), RAW.replace("3.050000e-01", "nan")])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "bias.raw"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_raw(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        read_raw(tmp_path / "bias.raw")


def test_ports_across_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt top a b\n+ c d\nr1 a b 1k\n.ends\n.subckt other x\n.ends\n")
    assert subckt_ports(path, "top") == ["a", "b", "c", "d"]
    with pytest.raises(BenchError):
        subckt_ports(path, "nokit")


def test_product_top_ports_reach_the_deck():
    ports = subckt_ports(lock.SUBCKT, "lulvane")
    assert {"force_top", "force_mid", "rel", "lead_q", "dcc_hold"} <= set(ports)
    assert set(lock.CONTROL_PORTS) <= set(ports) and set(lock.DETECTOR_PORTS) <= set(ports)


# straps and logic vectors

@pytest.mark.parametrize("band, bits", [(5, (1, 0, 1)), (2, (0, 1, 0))])
def test_band_straps(band, bits):
    levels = lock.straps(band)
    assert tuple(levels[f"band{bit}"] for bit in range(3)) == bits
    assert (levels["enable"], levels["auto_band"], levels["auto_restart"], levels["start_preset"]) == (1, 0, 1, 1)


def test_logic_vectors_run_from_the_top_bit_down():
    deck = lock.lock_deck("header.spice", "cells.spice", VDD, 0.5, 3, 0.25, 0.4, {}, 10e-9)
    cosim = next(line for line in deck.splitlines() if line.startswith("acosim"))
    inputs, outputs = [part.split("]")[0].split() for part in cosim.split("[")[1:]]
    assert inputs[0] == f"din{len(lock.LOGIC_IN) - 1}" and inputs[-1] == "din0"
    assert outputs[0] == f"dout{len(lock.LOGIC_OUT) - 1}" and outputs[-1] == "dout0"
    assert "xstrapband0 0 vddl band0_l TIEHIx1_ASAP7_75t_R" in deck
    assert "xstrapband2 0 vddl band2_l TIELOx1_ASAP7_75t_R" in deck


def test_logic_image_is_named_without_a_path():
    deck = lock.lock_deck("header.spice", "cells.spice", VDD, 0.5, 3, 0.25, 0.4, {}, 10e-9)
    model = next(line for line in deck.splitlines() if line.startswith(".model lock_cosim"))
    assert f'sim_args=["{lock.LOGIC_COPY}"]' in model and "/" not in lock.LOGIC_COPY
    assert lock.LOGIC_COPY == lock.LOGIC_COPY.lower()


@pytest.mark.parametrize("text", ["echo '/tmp/x/lock_logic.vvp: Unable to open input file.'\nexit 0\n",
                                  "echo 'Warning: mismatched XSPICE/co-simulator input counts: 28/0.'\nexit 0\n"])
def test_logic_that_did_not_load_fails_the_run(tmp_path, monkeypatch, text):
    fake_ngspice(tmp_path, text)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(lock.BenchError):
        lock.run_ngspice(tmp_path, "lock", "* deck\n")


# a failed simulation fails the bench

def fake_ngspice(folder, text):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + text)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text", ["echo 'doAnalyses: TRAN: Timestep too small'\nexit 0\n", "exit 3\n"])
def test_failed_ngspice_fails_the_bench(tmp_path, monkeypatch, capsys, text):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, text)
    run = tmp_path / "run" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (run / "cells.spice").write_text(".subckt rx inp inn trim ck ckb vdd vss\n.ends\n"
                                     ".subckt rbias vctrl vbn vbp vbcp vdd vss\n.ends\n"
                                     ".subckt cp up vctrl vdd vss\n.ends\n"
                                     ".subckt dcc ph0 ph4 hold trim vdd vss\n.ends\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert lock.main([]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err and captured.out == ""


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lock.main([]) == 1
    assert capsys.readouterr().out == ""


# band capacitor start levels

NESTED = """.subckt bandload out band0 band1 band2 vss
r1 out x0 1meg
.ends
.subckt stage a b band0 band1 band2 vss
xload a band0 band1 band2 vss bandload
.ends
.subckt top a b band0 band1 band2 vss
xfirst a b band0 band1 band2 vss stage
xsecond b a band0 band1 band2
+ vss stage
xref a band0 band1 band2 vss bandload
.ends
"""


def test_band_loads_are_found_at_every_depth():
    cells = lock.definitions([NESTED])
    found = lock.instances(cells, "top", "xdut", {"bandload"})
    assert sorted(found) == [("xdut.xfirst.xload", "bandload"), ("xdut.xref", "bandload"),
                             ("xdut.xsecond.xload", "bandload")]


@pytest.mark.parametrize("band, levels", [(5, (0.0, VDD / 2, 0.0)), (2, (VDD / 2, 0.0, VDD / 2))])
def test_band_capacitors_start_by_their_bits(band, levels):
    state = lock.band_state(lock.ROOT / "circuits" / "lulvane.spice", VDD, band)
    line = [state[f"xdut.xcore.xline.xload3.x{bit}"] for bit in range(3)]
    assert tuple(line) == pytest.approx(levels)
    assert state["xdut.xcore.xloadref.x1"] == pytest.approx(levels[1])


def test_read_starts_from_the_bias_solve():
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 2, 0.3, 0.36, {"xdut.xcore.xrx.gp": 0.305})
    initial = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xdut.xcore.xrx.gp)=0.305" in initial
    assert "v(vctrl)=0.3 " in initial + " " and "v(xdut.xcore.trim)=0.36" in initial
    assert "v(band1)" not in initial
    assert "xtieband1 0 vddl band1_tie TIEHIx1_ASAP7_75t_R" in deck


@pytest.mark.parametrize("duty, width", [(0.5, 62.5), (0.47, 56.5), (0.53, 68.5)])
def test_input_clock_duty(duty, width):
    # 37.5 ps ramps: the 50% point of each edge sits half a ramp in, so the high time is the width plus one ramp
    lines = lock.input_clock(duty)
    positive = next(line for line in lines if line.startswith("vinp"))
    words = positive.split("pulse(")[1].rstrip(")").split()
    assert [float(word) for word in words[:2]] == pytest.approx([0.275, 0.475])
    assert words[3:] == ["37.50p", "37.50p", f"{width:.3f}p", "200.0p"]
    negative = next(line for line in lines if line.startswith("vinn"))
    assert negative.split("pulse(")[1].split()[:2] == ["0.475", "0.275"]


@pytest.mark.parametrize("duty", [0.5, 0.47, 0.53])
def test_input_means_are_the_pulse_averages(duty):
    # the pulse drawn out over one period, with its 37.5 ps ramps
    lines = lock.input_clock(duty)
    averages = []
    for name in ("vinp", "vinn"):
        words = next(line for line in lines if line.startswith(name)).split("pulse(")[1].rstrip(")").split()
        first, second = float(words[0]), float(words[1])
        ramp, width, period = (float(word.rstrip("p")) for word in (words[3], words[5], words[6]))
        time = np.linspace(0, period, 200001)
        level = np.interp(time, [0, ramp, ramp + width, 2 * ramp + width, period],
                          [first, second, second, first, first])
        averages.append(np.sum(level[1:] + level[:-1]) / 2 * (time[1] - time[0]) / period)
    assert lock.input_means(duty) == pytest.approx(averages, abs=1e-6)


def test_input_means_move_with_the_duty():
    positive, negative = lock.input_means(0.47)
    assert positive == pytest.approx(0.375 - 0.006)
    assert negative == pytest.approx(0.375 + 0.006)
    assert lock.input_means(0.53)[0] == pytest.approx(0.375 + 0.006)


def test_bias_solve_starts_at_the_input_means(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt rx inp inn trim ck ckb vdd vss\n.ends\n.subckt rbias vctrl vbn vbp vbcp vdd vss\n.ends\n"
                     ".subckt cp up upb dn dnb vbcp force_top force_mid vctrl vdd vss\n.ends\n")
    deck = lock.bias_deck("header.spice", str(cells), VDD, 0.3, 0.36, 0.47)
    assert "vinp inp 0 0.369000" in deck and "vinn inn 0 0.381000" in deck


# lock point, balance and preset on a model line

class ModelSearch(Search):
    """A line whose delay is convex in vctrl and whose high times follow trim at 170 ps/V."""

    def __init__(self, trim_gain=170e-12):
        super().__init__(Path("."), "", "", VDD, 0.5)
        self.trim_gain = trim_gain

    @staticmethod
    def delay(vctrl):
        drop = 0.40 - vctrl
        return 100e-12 + 350e-12 * drop + 900e-12 * drop ** 2

    def read(self, band, vctrl, trim):
        balance = 0.33 + 0.1 * (vctrl - 0.40)
        high = self.trim_gain * (trim - balance)
        low_time = PERIOD / 2 - high / 2
        reading = Reading(band, vctrl, trim, self.delay(vctrl), self.delay(vctrl) - low_time, high)
        self.readings.append(reading)
        return reading


def test_presets_on_a_model_line():
    search = ModelSearch()
    search.read(2, VDD / 2, VDD / 2)
    lock_point, preset = search.presets(2)
    assert abs(lock_point.error) <= lock.LOCK_TOLERANCE
    assert abs(lock_point.high_difference) <= lock.HIGH_TOLERANCE
    assert lock_point.trim == pytest.approx(0.33 + 0.1 * (lock_point.vctrl - 0.40), abs=0.3e-12 / 170e-12)
    assert preset.error == pytest.approx(lock.PRESET_ERROR, abs=lock.ERROR_TOLERANCE)
    assert preset.trim == lock_point.trim and preset.vctrl < lock_point.vctrl
    assert search.delay_gain == pytest.approx(350e-12, rel=0.2)
    assert len(search.readings) <= 9


def test_trim_without_effect_fails():
    search = ModelSearch(trim_gain=0.0)
    search.readings.append(Reading(2, VDD / 2, VDD / 2, 95e-12, -3e-12, 2e-12))
    with pytest.raises(BenchError):
        search.presets(2)
