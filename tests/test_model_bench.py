import json
import math

import numpy as np
import pytest

from benches.model import (BenchError, force_time_constant, instance, ports, read_capacitance, read_starts,
                           rising_delay, run)
from benches.waves import WaveError

VDD = 0.7
PERIOD = 200e-12


# netlist ports

NETLIST = """* cells
.subckt detect ref fb clk625
+ lead vbn vbp vdd vss
.ends
.subckt cfilt vctrl vss
.ends
"""


def test_ports_follow_continuation_lines(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert ports(path, "detect") == ["ref", "fb", "clk625", "lead", "vbn", "vbp", "vdd", "vss"]
    assert instance("xf", "cfilt", path, {"vctrl": "v", "vss": "0"}) == "xf v 0 cfilt"


def test_missing_cell_or_net_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(BenchError):
        ports(path, "cp")
    with pytest.raises(BenchError):
        instance("xd", "detect", path, {"ref": "ref"})


# capacitance

def test_capacitance_from_susceptance():
    text = "No. of Data Rows : 1\nimag(admittance) = 6.2831853e-04\nreal(admittance) = 1e-06\n"
    assert read_capacitance(text) == pytest.approx(100e-15, rel=1e-6)
    text = "imag(admittance) = 1.2566371e-04\n"
    assert read_capacitance(text) == pytest.approx(20e-15, rel=1e-6)


@pytest.mark.parametrize("text", ["", "imag(admittance) = nan-ish\n", "imag(admittance) = -6.28e-04\n",
                                  "real(admittance) = 1e-06\n"])
def test_capacitance_missing_garbled_or_negative_fails(text):
    with pytest.raises(BenchError):
        read_capacitance(text)


# force approach

@pytest.mark.parametrize("start, final", [(0.0, 0.5), (0.6, 0.35)])
def test_force_time_constant_of_an_exponential(start, final):
    time = np.linspace(0, 5e-9, 2001)
    rise = 0.2e-9
    vctrl = np.where(time < rise, start, final + (start - final) * np.exp(-(time - rise) / 0.4e-9))
    assert force_time_constant(time, vctrl, rise, final) == pytest.approx(0.4e-9, rel=0.01)


def test_force_that_never_moves_fails():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(WaveError):
        force_time_constant(time, np.full_like(time, 0.3), 0.2e-9, 0.5)


# window delay

def square(time, delay, vdd=VDD, edge=10e-12):
    phase = (time - delay) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_rising_delay_of_a_known_shift():
    time = np.arange(0, 1.4e-9, 0.5e-12)
    source, output = square(time, 20e-12), square(time, 32e-12)
    assert rising_delay(time, source, output, VDD, 0.6e-9) == pytest.approx(12e-12, abs=0.05e-12)


def test_rising_delay_of_swapped_waves_fails():
    time = np.arange(0, 1.4e-9, 0.5e-12)
    source, output = square(time, 20e-12), square(time, 32e-12)
    with pytest.raises(WaveError):
        rising_delay(time, output, source, VDD, 0.6e-9)


# cold starts

def starts(times, locked=None, order=None):
    results = []
    for index, time in enumerate(times):
        results.append({"locked": 1 if locked is None else locked[index],
                        "order_ok": 1 if order is None else order[index], "lock_time_us": time})
    return results


def test_starts_count_and_worst_in_both_orders(tmp_path):
    path = tmp_path / "starts.json"
    times = [0.5] * 62 + [1.7, 0.9]
    path.write_text(json.dumps(starts(times)))
    assert read_starts(path) == (64, 1.7)
    path.write_text(json.dumps(starts(times[::-1])))
    assert read_starts(path) == (64, 1.7)


def test_starts_unlocked_or_wrong_order_do_not_count(tmp_path):
    path = tmp_path / "starts.json"
    locked = [1] * 64
    locked[3] = 0
    order = [1] * 64
    order[40] = 0
    path.write_text(json.dumps(starts([0.5] * 64, locked, order)))
    assert read_starts(path) == (62, 0.5)


@pytest.mark.parametrize("text", ["", "[", json.dumps(starts([0.5] * 63)), json.dumps({"locked": 1}),
                                  json.dumps([{"locked": 1}] * 64), json.dumps(starts(["soon"] * 64))])
def test_starts_missing_short_or_garbled_fail(tmp_path, text):
    path = tmp_path / "starts.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_starts(path)
    with pytest.raises(BenchError):
        read_starts(tmp_path / "none.json")


# simulation runs

def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, "bad", "* bad deck\nx1 a b nosuchcell\n.tran 1p 10p\n.end\n")


def test_tap_rise_of_a_line_at_half_a_period():
    from benches.model import PERIOD, tap_rise
    rises = [tap_rise(tap, PERIOD / 2) for tap in range(8)]
    assert rises[1] == pytest.approx(25e-12)
    assert rises[4] == pytest.approx(100e-12)
    assert rises[5] == pytest.approx(125e-12)
    assert rises[0] == pytest.approx(0.0, abs=1e-18)
    assert rises[7] == pytest.approx(175e-12)


def test_tap_rise_of_a_missing_tap_fails():
    from benches.model import PERIOD, tap_rise
    with pytest.raises(Exception):
        tap_rise(8, PERIOD / 2)


# block runs at once

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return folder


def test_block_jobs_each_write_in_their_own_folder(run_folder):
    from benches.line import BANDS, part_folders
    from benches.model import FREQUENCY_GHZ, LINE_PARTS, block_jobs
    jobs = block_jobs(run_folder, "header.spice", "cells.spice", VDD)
    assert sorted(jobs) == sorted(["dcc", "pump200", "pump350", "pump500", "force_top", "force_mid"]
                                  + [f"line{number}" for number in range(LINE_PARTS)])
    folders = [arguments[0] for _, *arguments in jobs.values()]
    assert len(set(folders)) == len(folders)
    for folder in folders:
        assert folder.parent == run_folder
        assert folder != run_folder
    parts = [jobs[f"line{number}"] for number in range(LINE_PARTS)]
    assert {band: part[1] for part in parts for band in part[5]} == part_folders(run_folder, LINE_PARTS)
    assert [band for part in parts for band in part[5]] == list(range(BANDS))
    assert all(part[6] == (FREQUENCY_GHZ,) for part in parts)
    for name in ("dcc", "pump200", "force_top"):
        assert (jobs[name][1] / ".spiceinit").is_file()


def fake_blocks(monkeypatch, failing):
    from benches import line, model, pfdcp

    def part(folder, header, netlist, vdd, bands, frequencies, points):
        if failing == "line":
            raise SystemExit("line: ngspice failed, see line.log")
        return []

    def pump(folder, header, netlist, vdd, level):
        if failing == "pump" and level > 0.4:
            raise pfdcp.BenchError("ngspice failed on pump500")
        return [0.0]

    monkeypatch.setattr(line, "sweep_part", part)
    monkeypatch.setattr(model, "pump_charge", pump)
    monkeypatch.setattr(model, "force_level", lambda folder, header, netlist, vdd, port: (0.5, 1e-9))
    monkeypatch.setattr(model, "dcc_time_constant", lambda folder, header, netlist, vdd: 50e-9)


@pytest.mark.parametrize("failing, message", [("line", "line: ngspice failed"), ("pump", "model: ngspice failed")])
def test_a_failed_block_run_fails_the_bench(run_folder, monkeypatch, failing, message):
    from benches.model import main
    fake_blocks(monkeypatch, failing)
    with pytest.raises(SystemExit, match=message):
        main()
