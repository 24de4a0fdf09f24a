import os
import stat
from pathlib import Path

import numpy as np
import pytest

from benches import lock
from benches.lock import BenchError, Reading, Search, analyse_read, read_raw, subckt_ports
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


def read_columns(delay, duty=0.5, skew=0.0, stop_ph0=None, lead=0.0, order=0.0, vctrl=0.35):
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
    # the dcc's input inverters, ideal
    columns["v(xdut.xcore.xfront.xdcc.ph0b)"] = VDD - ph0
    columns["v(xdut.xcore.xfront.xdcc.ph4b)"] = VDD - ph4
    columns["v(lead)"] = np.full(time.shape, lead)
    columns["v(vctrl)"] = np.full(time.shape, vctrl)
    for k in range(8):
        columns[f"v(order{k})"] = np.full(time.shape, order if k else 0.0)
    columns["v(order0)"] = np.full(time.shape, order)
    return columns


def analyse(columns):
    # the deck runs one period past its last level
    return analyse_read(columns, VDD, 0.0, (CYCLES - 1) * PERIOD)


# line delay and detector error

@pytest.mark.parametrize("delay", [60e-12, 120e-12, 260e-12])
def test_delay_of_a_known_line(delay):
    figures = analyse(read_columns(delay))
    assert figures["delay"] == pytest.approx(delay, abs=0.05e-12)
    assert figures["error"] == pytest.approx(delay - PERIOD / 2, abs=0.05e-12)
    assert figures["high_difference"] == pytest.approx(0.0, abs=0.05e-12)


def test_error_follows_the_input_duty():
    # ref high 94 ps: ph0 rises D after ref falls, 106 ps before the next ref rise
    figures = analyse(read_columns(110e-12, duty=0.47))
    assert figures["delay"] == pytest.approx(110e-12, abs=0.05e-12)
    assert figures["error"] == pytest.approx(110e-12 - 106e-12, abs=0.05e-12)


@pytest.mark.parametrize("skew", [1.5e-12, -1.5e-12])
def test_high_time_difference_keeps_its_sign(skew):
    # ph4's rise late by the skew shortens ph4 and lengthens its complement ph0 by as much
    assert analyse(read_columns(100e-12, skew=skew))["high_difference"] == pytest.approx(-2 * skew, abs=0.05e-12)


@pytest.mark.parametrize("skew", [1.5e-12, -1.5e-12])
def test_dcc_input_follows_the_high_time_difference(skew):
    # ideal inverters: ph0b's mean minus ph4b's is vdd times ph4's high time minus ph0's over the period
    figures = analyse(read_columns(100e-12, skew=skew))
    assert figures["dcc_input"] == pytest.approx(VDD * -2 * skew / PERIOD, abs=0.02e-3)
    assert figures["dcc_common"] == pytest.approx(VDD / 2 + VDD * skew / PERIOD, abs=0.02e-3)


def test_only_the_last_cycles_of_a_level_count():
    early, late = read_columns(90e-12), read_columns(120e-12)
    columns = {name: np.where(early["time"] < 5 * PERIOD, early[name], late[name]) for name in early}
    assert analyse_read(columns, VDD, 0.0, 5 * PERIOD)["delay"] == pytest.approx(90e-12, abs=0.05e-12)
    assert analyse_read(columns, VDD, 5 * PERIOD, 9 * PERIOD)["delay"] == pytest.approx(120e-12, abs=0.05e-12)


@pytest.mark.parametrize("lead, share", [(VDD, 1.0), (0.0, 0.0)])
def test_early_late_flop_level(lead, share):
    figures = analyse(read_columns(95e-12, lead=lead, vctrl=0.362))
    assert figures["lead"] == share
    assert figures["vctrl"] == pytest.approx(0.362)


def test_order_bits_all_set_read_wrong():
    assert analyse(read_columns(95e-12, order=VDD))["order_wrong"]
    columns = read_columns(95e-12, order=VDD)
    columns["v(order3)"] = np.zeros(columns["time"].shape)
    assert not analyse(columns)["order_wrong"]


@pytest.mark.parametrize("lead, wrong, early", [(1.0, False, True), (0.0, False, False), (1.0, True, False)])
def test_early_needs_the_flop_and_the_right_order(lead, wrong, early):
    assert Reading(0, 0.35, 0.35, 95e-12, -5e-12, 0.0, lead, wrong).early == early


def test_ph0_that_stops_fails():
    with pytest.raises(WaveError, match="ph0"):
        analyse(read_columns(100e-12, stop_ph0=100e-12))


@pytest.mark.parametrize("name", ["v(xdut.ph2)", "v(lead)", "v(order5)", "v(vctrl)",
                                  "v(xdut.xcore.xfront.xdcc.ph4b)"])
def test_missing_column_fails(name):
    columns = read_columns(100e-12)
    del columns[name]
    with pytest.raises(WaveError, match=name.replace("(", r"\(").replace(")", r"\)")):
        analyse(columns)


def test_level_shorter_than_its_measured_cycles_fails():
    with pytest.raises(WaveError, match="shorter"):
        analyse_read(read_columns(100e-12), VDD, 0.0, 2 * PERIOD)


# band search and presets on a model line

TRIM_GAIN = 170e-12
BASE = 0.3637
# the dcc's filter inputs move 3.5 mV a picosecond of high-time difference
DCC_SCALE = 3.5e-3 / 1e-12


class ModelSearch(Search):
    """Bands that scale one convex delay curve; high times follow trim at 170 ps/V about a balance
    that moves with band and vctrl, and the error is D - T/2 plus half the high-time difference."""

    def __init__(self, scales, trim_gain=TRIM_GAIN, order_wrong=(), dcc_offset=0.0):
        super().__init__(Path("."), "", "", VDD, 0.5)
        self.scales, self.gain, self.wrong = scales, trim_gain, set(order_wrong)
        self.dcc_offset = dcc_offset
        self.calls = []
        self.zeros = []

    def dcc_zero(self, trim, common):
        self.zeros.append((trim, common))
        return self.dcc_offset

    @staticmethod
    def curve(vctrl):
        drop = 0.40 - vctrl
        return 1.0 + 3.5 * drop + 9.0 * drop ** 2

    def balance_at(self, band, vctrl):
        return 0.36 + 0.004 * band + 0.1 * (vctrl - 0.35)

    def point(self, band, trim, vctrl):
        delay = 100e-12 * self.scales[band] * self.curve(vctrl)
        high = self.gain * (trim - self.balance_at(band, vctrl))
        error = delay - PERIOD / 2 + high / 2
        return Reading(band, trim, vctrl, delay, error, high, float(error < 0), band in self.wrong,
                       dcc_input=DCC_SCALE * high, dcc_common=VDD / 2 - DCC_SCALE * high / 2)

    def read(self, band, trim, force="", steps=()):
        if self.reads == lock.MAX_READS:
            raise BenchError("too many reads")
        self.reads += 1
        self.calls.append((band, trim, force))
        levels = [BASE if force == "mid" else VDD - 0.2] if force else steps
        assert force or steps
        readings = [self.point(band, trim, vctrl) for vctrl in levels]
        self.readings += readings
        return readings


def scales(first_late):
    """Band scales that put every band below first_late early at BASE and the rest late."""
    return [0.80 + 0.01 * band if band < first_late else 1.10 + 0.1 * band for band in range(8)]


@pytest.mark.parametrize("first_late, band", [(8, 7), (5, 4), (4, 3), (2, 1)])
def test_search_takes_the_slowest_early_band(first_late, band):
    search = ModelSearch(scales(first_late))
    chosen_band, top, chosen = search.band()
    assert (chosen_band, top) == (band, False) and chosen.band == band
    assert [call[2] for call in search.calls] == ["mid", "", "", ""]
    assert all(reading.vctrl == pytest.approx(BASE) for reading in search.readings)
    assert [call[0] for call in search.calls][:2] == [4, 4]


def test_band_past_one_period_counts_as_late():
    model = scales(8)
    model[6:] = [2.3, 2.6]
    assert ModelSearch(model).band()[0] == 5


def test_band_with_the_order_wrong_counts_as_late():
    assert ModelSearch(scales(8), order_wrong={6, 7}).band()[0] == 5


def test_first_band_is_read_twice_about_the_hold_level():
    search = ModelSearch(scales(8))
    search.band()
    assert search.calls[0][1] == pytest.approx(VDD / 2)
    assert abs(search.calls[1][1] - VDD / 2) == pytest.approx(lock.TRIM_PROBE)
    assert search.trim_gain == pytest.approx(TRIM_GAIN, rel=1e-6)
    assert search.error_gain == pytest.approx(TRIM_GAIN / 2, rel=1e-6)


def test_each_band_is_read_at_the_balance_of_the_one_before():
    search = ModelSearch(scales(8))
    search.band()
    for (band, _, _), (_, trim, _) in zip(search.calls[1:3], search.calls[2:4]):
        assert trim == pytest.approx(search.balance_at(band, BASE), abs=1e-9)


def test_band_0_at_the_window_top():
    model = scales(0)
    model[0] = 0.75
    search = ModelSearch(model)
    band, top, chosen = search.band()
    assert (band, top) == (0, True) and chosen.vctrl == pytest.approx(VDD - 0.2)
    # the dcc stops in the fallback, so it keeps band 1's balance
    assert search.calls[-1] == (0, pytest.approx(search.balance_at(1, BASE)), "top")
    assert len(search.calls) == 5


def test_band_0_late_at_the_top_fails():
    with pytest.raises(BenchError, match="CAL_FAIL"):
        ModelSearch([1.5] * 8).band()


def test_trim_that_lowers_the_high_time_difference_fails():
    with pytest.raises(BenchError, match="balance"):
        ModelSearch(scales(8), trim_gain=-TRIM_GAIN).band()


@pytest.mark.parametrize("first_late", [8, 3])
def test_presets_on_a_model_line(first_late):
    search = ModelSearch(scales(first_late))
    band, _, chosen = search.band()
    preset = search.presets(band, chosen)
    assert search.reads <= lock.MAX_READS
    lock_trim = search.balance_at(band, preset["lock_vctrl"])
    assert preset["trim"] == pytest.approx(lock_trim, abs=0.5e-12 / TRIM_GAIN)
    assert abs(search.point(band, preset["trim"], preset["lock_vctrl"]).error) < 1e-12
    assert search.point(band, preset["trim"], preset["vctrl"]).error == pytest.approx(lock.PRESET_ERROR, abs=3e-12)
    assert preset["vctrl"] < preset["lock_vctrl"] < chosen.vctrl
    assert search.delay_gain > 0


@pytest.mark.parametrize("offset", [2.1e-3, -1.4e-3])
def test_presets_where_the_dcc_holds(offset):
    # a dcc that holds at a high-time difference of its own sets the trim of every read and the preset
    search = ModelSearch(scales(8), dcc_offset=offset)
    band, _, chosen = search.band()
    for (read_band, _, _), (_, trim, _) in zip(search.calls[1:3], search.calls[2:4]):
        assert search.point(read_band, trim, BASE).dcc_input == pytest.approx(offset, abs=1e-9)
    preset = search.presets(band, chosen)
    held = search.point(band, preset["trim"], preset["lock_vctrl"])
    assert held.dcc_input == pytest.approx(offset, abs=0.02e-3)
    assert held.high_difference == pytest.approx(offset / DCC_SCALE, abs=0.01e-12)
    assert search.lock_high_difference == pytest.approx(offset / DCC_SCALE, abs=0.01e-12)
    assert abs(held.error) < 0.5e-12


def test_dcc_zero_is_solved_at_the_lock_trim():
    search = ModelSearch(scales(8))
    band, _, chosen = search.band()
    preset = search.presets(band, chosen)
    assert search.zeros[-1][0] == pytest.approx(preset["trim"], abs=1e-6)


def test_presets_from_the_window_top():
    model = scales(0)
    model[0] = 0.75
    search = ModelSearch(model)
    band, _, chosen = search.band()
    preset = search.presets(band, chosen)
    assert search.reads == lock.MAX_READS
    assert search.point(band, preset["trim"], preset["vctrl"]).error == pytest.approx(lock.PRESET_ERROR, abs=3e-12)


def test_preset_beyond_the_floor_stays_there(capsys):
    search = ModelSearch(scales(8))
    search.curve = lambda vctrl: 1.0 + 1.0 * (0.40 - vctrl)
    band, _, chosen = search.band()
    preset = search.presets(band, chosen)
    assert preset["vctrl"] == pytest.approx(lock.PRESET_FLOOR)
    assert abs(search.point(band, preset["trim"], preset["lock_vctrl"]).error) < 0.5e-12
    assert "preset's floor" in capsys.readouterr().err


def test_interpolation_keeps_clear_of_the_flat_bottom():
    # a line that stops slowing near the bottom must not bend the fit at +40 ps
    vctrl = np.array([0.35, 0.30, 0.25, 0.20, 0.15])
    error = np.array([-10.0, 12.0, 36.0, 55.0, 57.0]) * 1e-12
    value = lock.crossing(vctrl, error, 40e-12)
    assert 0.235 < value < 0.25
    assert lock.crossing(vctrl, error, 0.0) == pytest.approx(0.35 - 0.05 * 10 / 22, abs=3e-3)


def test_preset_error_out_of_reach_fails():
    search = ModelSearch(scales(8))
    search.curve = lambda vctrl: 1.0
    band, _, chosen = search.band()
    with pytest.raises(BenchError, match="the reads span"):
        search.presets(band, chosen)


# the dcc's zero

CELLS = (".subckt rx inp inn trim ck ckb vdd vss\n.ends\n.subckt dcc ph0 ph4 hold rel search trim vdd vss\n.ends\n"
         ".subckt rbias vctrl vbn vbp vbcp vdd vss\n.ends\n"
         ".subckt cp up upb dn dnb vbcp force_top force_mid vctrl vdd vss\n.ends\n")


def cells_file(folder):
    (folder / "cells.spice").write_text(CELLS)
    return str(folder / "cells.spice")


def sweep_file(folder, current):
    sweep = np.arange(0.31, 0.3901, 0.01)
    lines = ["v-sweep i(vtrim)"] + [f"{v:.6e} {i:.6e}" for v, i in zip(sweep, current(sweep))]
    (folder / "dcc.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("slope", [-9e-6, 9e-6])
def test_dcc_zero_from_its_sweep(tmp_path, monkeypatch, slope):
    monkeypatch.setattr(lock, "run_ngspice", lambda folder, name, text: sweep_file(folder, lambda v: slope * (v - 0.3561)))
    assert lock.dcc_zero(tmp_path, "", cells_file(tmp_path), VDD, 0.37, 0.35) == pytest.approx(6.1e-3, abs=1e-6)


@pytest.mark.parametrize("current", [lambda v: 1e-7 + 0 * v, lambda v: 1e-5 * (v - 0.33) * (v - 0.37)])
def test_dcc_zero_needs_one_crossing(tmp_path, monkeypatch, current):
    monkeypatch.setattr(lock, "run_ngspice", lambda folder, name, text: sweep_file(folder, current))
    with pytest.raises(BenchError, match="changes sign"):
        lock.dcc_zero(tmp_path, "", cells_file(tmp_path), VDD, 0.37, 0.35)


def test_garbled_dcc_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "run_ngspice",
                        lambda folder, name, text: (folder / "dcc.dat").write_text("v-sweep i(vtrim)\n0.3 x\n0.4 1\n"))
    with pytest.raises(BenchError, match="dcc sweep"):
        lock.dcc_zero(tmp_path, "", cells_file(tmp_path), VDD, 0.37, 0.35)


def test_dcc_runs_in_its_sweep(tmp_path):
    deck = lock.dcc_deck("header.spice", cells_file(tmp_path), VDD, 0.37, 0.35)
    assert "xdcc 0 0 0 vdd 0 trim vdd 0 dcc" in deck
    assert "xrx inp inn trim ck ckb vdd 0 rx" in deck
    assert ".dc vph0b 0.310000 0.390000 0.00025" in deck


def test_reads_past_six_fail():
    search = Search(Path("."), "", "", VDD, 0.5)
    search.reads = lock.MAX_READS
    with pytest.raises(BenchError, match="more than 6"):
        search.read(4, 0.35, "mid")


@pytest.mark.parametrize("count", [1, 4])
def test_staircase_levels(count):
    steps = [0.30 - 0.05 * k for k in range(count)]
    ends = lock.level_ends(count)
    assert ends[0] == pytest.approx((lock.READ_SETTLE + lock.READ_MEASURE) * PERIOD)
    assert np.diff(ends) == pytest.approx((lock.STEP_SETTLE + lock.READ_MEASURE) * PERIOD)
    words = lock.staircase(steps).split()
    times = [float(word.rstrip("p")) * 1e-12 for word in words[::2]]
    values = [float(word) for word in words[1::2]]
    assert np.all(np.diff(times) >= 0)
    for step, end in zip(steps, ends):
        assert np.interp(end - PERIOD, times, values) == pytest.approx(step)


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

SOLVED = {"xdut.xcore.vbn": 0.32, "xdut.xcore.vbp": 0.354}


@pytest.mark.parametrize("band, bits", [(5, (1, 0, 1)), (2, (0, 1, 0))])
def test_band_straps(band, bits):
    levels = lock.straps(band)
    assert tuple(levels[f"band{bit}"] for bit in range(3)) == bits
    assert (levels["enable"], levels["auto_band"], levels["auto_restart"], levels["start_preset"]) == (1, 0, 1, 1)


def test_logic_vectors_run_from_the_top_bit_down():
    deck = lock.lock_deck("header.spice", "cells.spice", VDD, 0.5, 3, 0.25, 0.4, SOLVED, 10e-9)
    cosim = next(line for line in deck.splitlines() if line.startswith("acosim"))
    inputs, outputs = [part.split("]")[0].split() for part in cosim.split("[")[1:]]
    assert inputs[0] == f"din{len(lock.LOGIC_IN) - 1}" and inputs[-1] == "din0"
    assert outputs[0] == f"dout{len(lock.LOGIC_OUT) - 1}" and outputs[-1] == "dout0"


def test_straps_reach_the_logic_from_the_rails():
    deck = lock.lock_deck("header.spice", "cells.spice", VDD, 0.5, 3, 0.25, 0.4, SOLVED, 10e-9)
    bridge = next(line for line in deck.splitlines() if line.startswith("aadc"))
    nodes = dict(zip(lock.LOGIC_IN, bridge.split("[")[1].split("]")[0].split()))
    assert (nodes["band0"], nodes["band1"], nodes["band2"]) == ("vddl", "vddl", "0")
    assert (nodes["enable"], nodes["auto_band"], nodes["code5"]) == ("vddl", "0", "0")
    assert nodes["rst_n"] == "rst_n_l" and nodes["lead"] == "lead_l"
    assert any(line.startswith("vreset rst_n_l 0 pwl(") for line in deck.splitlines())


def test_fast_clock_stops_after_the_latest_release():
    points = lock.fast_clock().split()
    times = [float(word.rstrip("p")) * 1e-12 for word in points[::2]]
    levels = points[1::2]
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels) if level != "0" and before == "0"]
    assert len(rises) == lock.FAST_CYCLES
    # the wrapper releases after 56 cycles when the flop reads one side
    assert rises[55] < lock.RELEASE_PLAN < lock.RELEASE_LATEST < times[-1] < lock.RELEASE_LATEST + 0.5e-9


def test_logic_image_is_named_without_a_path():
    deck = lock.lock_deck("header.spice", "cells.spice", VDD, 0.5, 3, 0.25, 0.4, SOLVED, 10e-9)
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
    line = [state[f"xdut.xcore.xfront.xline.xload3.x{bit}"] for bit in range(3)]
    assert tuple(line) == pytest.approx(levels)
    assert state["xdut.xcore.xfront.xclkin.xloadref.x1"] == pytest.approx(levels[1])


def top_nodes(deck):
    """The nodes on the product top's ports in a deck."""
    text = deck.replace("\n+", " ")
    words = next(line for line in text.splitlines() if line.startswith("xdut ")).split()[1:-1]
    return dict(zip(subckt_ports(lock.SUBCKT, "lulvane"), words))


def test_read_starts_from_the_bias_solve():
    solved = {"xdut.xcore.xrx.gp": 0.305, "xdut.xcore.vbn": 0.32, "xdut.xcore.vbp": 0.354}
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 2, 0.36, solved, steps=[0.3, 0.25])
    initial = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xdut.xcore.xrx.gp)=0.305" in initial
    assert "v(vctrl)=0.3 " in initial + " " and "v(xdut.xcore.trim)=0.36" in initial
    assert "v(band1)" not in initial
    nodes = top_nodes(deck)
    assert (nodes["band0"], nodes["band1"], nodes["band2"]) == ("0", "vddl", "0")
    assert (nodes["force_mid"], nodes["force_top"], nodes["rel"], nodes["w3"]) == ("0", "0", "0", "0")
    assert "vstartvbn startvbn 0 pwl(0 0.320000" in deck
    assert "sstartvbp startvbp xdut.xcore.vbp starthold 0 swstart" in deck
    assert "sstartvctrl" not in deck


def test_each_step_holds_its_own_bias_solve():
    holds = [{"vctrl": vctrl, "xdut.xcore.vbn": vbn, "xdut.xcore.vbp": 0.35} for vctrl, vbn in ((0.3, 0.31), (0.25, 0.27))]
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 2, 0.36, dict(holds[0]), steps=[0.3, 0.25],
                          holds=holds)
    source = next(line for line in deck.splitlines() if line.startswith("vstartvbn"))
    points = source.split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("p")) * 1e-12 for word in points[::2]]
    values = [float(word) for word in points[1::2]]
    second = lock.level_ends(1)[0]
    assert np.interp(second - 10e-12, times, values) == pytest.approx(0.31)
    assert np.interp(second + lock.START_HOLD, times, values) == pytest.approx(0.27)
    gate = next(line for line in deck.splitlines() if line.startswith("vstarthold"))
    points = gate.split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("p")) * 1e-12 for word in points[::2]]
    levels = [float(word) for word in points[1::2]]
    for at, closed in ((0.0, 1), (lock.START_HOLD + 40e-12, 0), (second + 100e-12, 1),
                       (second + lock.START_HOLD + 40e-12, 0)):
        assert np.interp(at, times, levels) == closed


def test_forced_read_leaves_vctrl_to_the_pump():
    solved = {"vctrl": 0.3637, "xdut.xcore.vbn": 0.32, "xdut.xcore.vbp": 0.354}
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 4, 0.35, solved, force="mid")
    nodes = top_nodes(deck)
    assert (nodes["force_mid"], nodes["force_top"], nodes["band2"], nodes["band0"]) == ("vddl", "0", "vddl", "0")
    assert not any(line.startswith("vvctrl") for line in deck.splitlines())
    assert "v(vctrl)=0.3637" in deck
    assert "vstartvctrl startvctrl 0 pwl(0 0.363700" in deck


def test_read_without_force_or_steps_fails():
    with pytest.raises(BenchError, match="step"):
        lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 4, 0.35, {"vctrl": 0.36})


def test_bias_solve_under_a_force_has_no_vctrl_source(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt rx inp inn trim ck ckb vdd vss\n.ends\n.subckt rbias vctrl vbn vbp vbcp vdd vss\n.ends\n"
                     ".subckt cp up upb dn dnb vbcp force_top force_mid vctrl vdd vss\n.ends\n")
    deck = lock.bias_deck("header.spice", str(cells), VDD, 0.35, 0.35, force="top")
    assert "vvctrl" not in deck
    cp = next(line for line in deck.splitlines() if line.startswith("xcp"))
    assert cp.split()[6:8] == ["vdd", "0"]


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




def test_preset_below_the_window_reaches_the_error():
    # a shallow line reaches +40 ps only between the floor and the window's bottom
    search = ModelSearch(scales(8))
    search.curve = lambda vctrl: 1.0 + 2.4 * (0.40 - vctrl)
    band, _, chosen = search.band()
    preset = search.presets(band, chosen)
    assert lock.PRESET_FLOOR < preset["vctrl"] < lock.WINDOW_MARGIN
    assert search.point(band, preset["trim"], preset["vctrl"]).error == pytest.approx(lock.PRESET_ERROR, abs=3e-12)
    assert lock.WINDOW_MARGIN < preset["lock_vctrl"]


def test_second_bias_is_held_at_the_line_bias_solve():
    solved = {"xdut.xcore.xrx.gp": 0.305, "xdut.xcore.vbn": 0.32, "xdut.xcore.vbp": 0.354}
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 2, 0.36, solved, steps=[0.3, 0.25])
    assert "vstartvbnaux startvbnaux 0 pwl(0 0.320000" in deck
    assert "sstartvbpaux startvbpaux xdut.xcore.vbpaux starthold 0 swstart" in deck


# the receiver's coupling nodes under the switching input

def raw_file(path, levels):
    lines = ["Title: bias", f"No. Variables: {len(levels)}", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(levels)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.6e}" for value in levels.values())]
    path.write_text("\n".join(lines) + "\n")


def receiver_run(folder, gp, gn):
    """A bias solve with gp at 0.305 V and gn at 0.310 V, then a receiver run whose coupling nodes end at the given means."""
    raw_file(folder / "bias.raw", {"vdd": VDD, "xrx.gp": 0.305, "xrx.gn": 0.310})
    time = np.arange(0.0, lock.RECEIVER_RUN + 1e-13, 1e-12)
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    rows = [f"{t:.6e} {gp + r:.6e} {gn - r:.6e}" for t, r in zip(time, ripple)]
    (folder / "receiver.dat").write_text("time v(xrx.gp) v(xrx.gn)\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("gp, gn", [(0.298, 0.301), (0.309, 0.303)])
def test_receiver_shift_is_the_settled_mean_less_the_solve(tmp_path, monkeypatch, gp, gn):
    monkeypatch.setattr(lock, "run_ngspice", lambda folder, name, text: receiver_run(folder, gp, gn))
    shift = lock.receiver_shift(tmp_path, "", cells_file(tmp_path), VDD, 0.35)
    assert shift["gp"] == pytest.approx(gp - 0.305, abs=2e-5)
    assert shift["gn"] == pytest.approx(gn - 0.310, abs=2e-5)


def test_receiver_run_without_its_nodes_fails(tmp_path, monkeypatch):
    def run(folder, name, text):
        receiver_run(folder, 0.3, 0.3)
        (folder / "receiver.dat").write_text("time v(xrx.gp)\n0 0.3\n1e-9 0.3\n2e-9 0.3\n")

    monkeypatch.setattr(lock, "run_ngspice", run)
    with pytest.raises(BenchError, match="receiver settling"):
        lock.receiver_shift(tmp_path, "", cells_file(tmp_path), VDD, 0.35)


def test_receiver_run_starts_from_its_solve(tmp_path):
    deck = lock.receiver_deck("header.spice", cells_file(tmp_path), VDD, 0.36, 0.47,
                              {"xrx.gp": 0.305, "xrx.n1#t": 25.0, "vbn": 0.3})
    assert "v(xrx.gp)=0.305" in deck and "#" not in deck.split(".ic", 1)[1].split("\n")[0]
    assert "vbn" not in deck
    assert f"v(inp)={lock.input_means(0.47)[0]:.6g}" in deck
    assert "rinp inpsource inp {50*res_scale}" in deck


def test_bias_levels_take_the_receiver_shift(tmp_path, monkeypatch):
    def run(folder, name, text):
        raw_file(folder / "bias.raw", {name: 0.3 for name in list(lock.BIAS_NETS) + ["xrx.gp"]})

    monkeypatch.setattr(lock, "run_ngspice", run)
    levels = lock.bias_levels(tmp_path, "", cells_file(tmp_path), VDD, 0.3, 0.36, shift={"gp": -4e-3})
    assert levels["xdut.xcore.xfront.xclkin.xrx.gp"] == pytest.approx(0.296)
    assert levels["xdut.xcore.vbn"] == pytest.approx(0.3)


@pytest.mark.parametrize("trims, solves", [([0.35, 0.38, 0.37], [0.35, 0.38]), ([0.35, 0.34, 0.36], [0.35])])
def test_receiver_is_settled_again_only_when_trim_moves_far(monkeypatch, trims, solves):
    solved = []
    monkeypatch.setattr(lock, "receiver_shift", lambda *args: solved.append(args[4]) or {"gp": 0.0})
    search = Search(Path("."), "", "", VDD, 0.5)
    for trim in trims:
        search.settle_receiver(trim)
    assert solved == solves


def test_receiver_solve_is_repeated_beside_a_failed_trim(tmp_path, monkeypatch):
    trims = []

    def run(folder, name, text):
        if name == "bias":
            trims.append(float(next(line for line in text.splitlines() if line.startswith("vtrim")).split()[-1]))
            if len(trims) == 1:
                raise BenchError("no operating point")
            raw_file(folder / "bias.raw", {"vdd": VDD, "xrx.gp": 0.305, "xrx.gn": 0.310})
        else:
            (folder / "receiver.sp").write_text(text)
            receiver_run(folder, 0.3, 0.3)
            raw_file(folder / "bias.raw", {"vdd": VDD, "xrx.gp": 0.305, "xrx.gn": 0.310})

    monkeypatch.setattr(lock, "run_ngspice", run)
    lock.receiver_shift(tmp_path, "", cells_file(tmp_path), VDD, 0.38)
    assert trims == [0.38, pytest.approx(0.385), pytest.approx(0.375)]
    # the receiver runs at the trim of the averaged solve that it is compared with
    assert "vtrim trim 0 0.38000" in (tmp_path / "receiver.sp").read_text()


@pytest.mark.parametrize("failing, used, gp", [({0.38}, 0.38, 0.30), ({0.38, 0.375}, 0.385, 0.302)])
def test_failed_solve_is_averaged_across_trim(tmp_path, monkeypatch, failing, used, gp):
    def run(folder, name, text):
        trim = float(next(line for line in text.splitlines() if line.startswith("vtrim")).split()[-1])
        if any(abs(trim - bad) < 1e-9 for bad in failing):
            raise BenchError("no operating point")
        raw_file(folder / "bias.raw", {"vdd": VDD, "xrx.gp": 0.3 + 0.4 * (trim - 0.38)})

    monkeypatch.setattr(lock, "run_ngspice", run)
    solve, trim = lock.bias_solve(tmp_path, "", cells_file(tmp_path), VDD, 0.3, 0.38)
    assert trim == pytest.approx(used)
    assert solve["xrx.gp"] == pytest.approx(gp)


def test_failed_dcc_sweep_is_repeated_beside_its_trim(tmp_path, monkeypatch):
    trims = []

    def run(folder, name, text):
        trims.append(float(next(line for line in text.splitlines() if line.startswith("vtrim")).split()[-1]))
        if len(trims) < 3:
            raise BenchError("no operating point")
        sweep_file(folder, lambda v: -9e-6 * (v - 0.3561))

    monkeypatch.setattr(lock, "run_ngspice", run)
    assert lock.dcc_zero(tmp_path, "", cells_file(tmp_path), VDD, 0.41455, 0.35) == pytest.approx(6.1e-3, abs=1e-6)
    assert trims == pytest.approx([0.41455, 0.41955, 0.40955])


def test_dcc_sweep_that_never_solves_fails(tmp_path, monkeypatch):
    def run(folder, name, text):
        raise BenchError("no operating point")

    monkeypatch.setattr(lock, "run_ngspice", run)
    with pytest.raises(BenchError):
        lock.dcc_zero(tmp_path, "", cells_file(tmp_path), VDD, 0.41455, 0.35)


# the dcc at the end of the lock run

def run_columns(inverted0, inverted4, cycles=60):
    time = np.arange(0.0, cycles * PERIOD, 1e-12)
    rises = 50e-12 + PERIOD * np.arange(cycles)
    ref = clock(time, rises, PERIOD / 2)
    return {"time": time, "ref": ref, "ph0": ref.copy(), "rel": np.where(time > 1e-9, VDD, 0.0),
            "ph0b": inverted0(time), "ph4b": inverted4(time)}


@pytest.mark.parametrize("first, second", [(0.36, 0.35), (0.35, 0.36)])
def test_final_dcc_input_is_ph0b_less_ph4b(first, second):
    columns = run_columns(lambda t: first + 0 * t, lambda t: second + 0 * t)
    assert lock.final_dcc_input(columns, VDD) == pytest.approx(first - second, abs=1e-9)


def test_final_dcc_input_takes_only_the_last_cycles():
    # ph0b steps up 20 mV ten cycles before the last ref rise, so the last 50 cycles average 4 mV above ph4b
    step = 50e-12 + 49 * PERIOD
    columns = run_columns(lambda t: np.where(t < step, 0.35, 0.37), lambda t: 0.35 + 0 * t)
    assert lock.final_dcc_input(columns, VDD) == pytest.approx(0.004, abs=2e-5)


def test_final_dcc_input_needs_its_columns_and_cycles():
    columns = run_columns(lambda t: 0.35 + 0 * t, lambda t: 0.35 + 0 * t)
    del columns["ph4b"]
    with pytest.raises(WaveError):
        lock.final_dcc_input(columns, VDD)
    with pytest.raises(WaveError):
        lock.final_dcc_input(run_columns(lambda t: 0.35 + 0 * t, lambda t: 0.35 + 0 * t, cycles=30), VDD)


def test_operating_points_skip_the_transient_fallback(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt rx inp inn trim ck ckb vdd vss\n.ends\n.subckt rbias vctrl vbn vbp vbcp vdd vss\n.ends\n"
                     ".subckt cp up upb dn dnb vbcp force_top force_mid vctrl vdd vss\n.ends\n"
                     ".subckt dcc ph0 ph4 hold rel search trim vdd vss\n.ends\n")
    bias = lock.bias_deck("header.spice", str(cells), VDD, 0.35, 0.38).splitlines()
    assert bias.index("optran 1 1 1 0 0 0") < bias.index("run") < bias.index("quit") < bias.index(".endc")
    dcc = lock.dcc_deck("header.spice", str(cells), VDD, 0.38, 0.35).splitlines()
    assert dcc.index("optran 1 1 1 0 0 0") < dcc.index("run")


# the coupling nodes' kick at the start of a run

GP, GN = lock.RECEIVER + "gp", lock.RECEIVER + "gn"


def kick_columns(gp, gn):
    time = np.arange(0.0, 4 * PERIOD, 1e-12)
    ripple = 0.09 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, f"v({GP})": gp(time) + ripple, f"v({GN})": gn(time) - ripple}


@pytest.mark.parametrize("first, second", [(0.013, 0.015), (0.015, -0.002)])
def test_kick_is_the_mean_over_the_first_cycles_less_the_start(first, second):
    columns = kick_columns(lambda t: 0.300 + first + 0 * t, lambda t: 0.302 + second + 0 * t)
    kick = lock.start_kick(columns, {GP: 0.300, GN: 0.302})
    assert kick["gp"] == pytest.approx(first, abs=1e-5)
    assert kick["gn"] == pytest.approx(second, abs=1e-5)


def test_kick_ignores_the_cycles_after_its_window():
    # gn falls 10 mV after its window, which must not count
    columns = kick_columns(lambda t: 0.313 + 0 * t, lambda t: np.where(t < lock.KICK_END, 0.317, 0.307))
    kick = lock.start_kick(columns, {GP: 0.300, GN: 0.302})
    assert kick["gn"] == pytest.approx(0.015, abs=1e-4)


def test_kick_needs_its_nodes_and_cycles():
    columns = kick_columns(lambda t: 0.3 + 0 * t, lambda t: 0.3 + 0 * t)
    del columns[f"v({GN})"]
    with pytest.raises(WaveError):
        lock.start_kick(columns, {GP: 0.3, GN: 0.3})
    short = {name: wave[:200] for name, wave in kick_columns(lambda t: 0.3 + 0 * t, lambda t: 0.3 + 0 * t).items()}
    with pytest.raises(WaveError):
        lock.start_kick(short, {GP: 0.3, GN: 0.3})


def test_later_runs_start_below_the_settled_shift_by_the_kick():
    search = Search(Path("."), "", "", VDD, 0.5)
    search.shift = {"gp": -6.75e-3, "gn": -10.89e-3}
    assert search.start_shift() == pytest.approx({"gp": -6.75e-3, "gn": -10.89e-3})
    search.kick = {"gp": 13.4e-3, "gn": 15.3e-3}
    assert search.start_shift() == pytest.approx({"gp": -20.15e-3, "gn": -26.19e-3})


def test_reads_save_the_coupling_nodes():
    solved = {"xdut.xcore.vbn": 0.32, "xdut.xcore.vbp": 0.354}
    deck = lock.read_deck("header.spice", "cells.spice", VDD, 0.5, 2, 0.36, solved, steps=[0.3])
    saved = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert f"v({GP})" in saved and f"v({GN})" in saved
