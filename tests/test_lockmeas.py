import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.lockmeas import FIGURES, lock_trace, main, measure
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-12
VDD = 0.7
RAMP = 10e-12
FIRST_EDGE = 150e-12
EDGES = 101
RELEASE_EDGE = 20
BUFFER = 12e-12


def clock(time, rises, high=PERIOD / 2):
    corners, levels = [], []
    for rise in rises:
        corners += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def step(time, at, low=0.0, high=VDD):
    return np.interp(time, [at - RAMP / 2, at + RAMP / 2], [low, high])


def synthetic(error=0.0, shift=None, taps=None, vctrl=None, ivdd=None, order=None, edges=EDGES,
              release_edge=RELEASE_EDGE, trim=None, highs=None):
    """A lock run built edge by edge: ph0 = ref + error, taps T/8 apart, outputs a buffer later."""
    steps = np.resize([1.5e-12, 2.0e-12, 2.5e-12], int((FIRST_EDGE + edges * PERIOD) / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    ref = FIRST_EDGE + PERIOD * np.arange(edges)
    error = np.broadcast_to(np.asarray(error, dtype=float), ref.shape)
    shift = shift or {}
    taps = taps or {}

    columns = {"time": time, "ref": clock(time, ref)}
    highs = highs or {}
    for k in range(8):
        name = f"ph{k}"
        columns[name] = clock(time, ref + error + k * PERIOD / 8 + shift.get(name, 0.0),
                              highs.get(name, PERIOD / 2))
    for k in (0, 2, 4, 6):
        name = f"out{k}"
        columns[name] = clock(time, ref + error + k * PERIOD / 8 + BUFFER + taps.get(name, 0.0))
    columns["sclk"] = clock(time, ref + error + 1.5 * PERIOD / 8 + 2 * BUFFER + shift.get("sclk", 0.0))
    columns["vctrl"] = vctrl(time) if vctrl else np.full(time.shape, 0.4)
    columns["ivdd"] = ivdd(time) if ivdd else np.full(time.shape, 2.5e-3)
    columns["rel"] = step(time, ref[release_edge] - PERIOD / 4)
    for k in range(8):
        name = f"order{k}"
        columns[name] = (order or {}).get(name, lambda t: np.zeros(t.shape))(time)
    columns["trim"] = trim(time) if trim else np.full(time.shape, 0.37)
    return columns


def write_data(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def cycle_start(before_end):
    """Time of the ref edge that starts the cycle this many cycles before the end."""
    return FIRST_EDGE + PERIOD * (EDGES - 1 - before_end)


# static error and its sign

@pytest.mark.parametrize("error", [3e-12, -3e-12])
def test_static_error_keeps_its_sign(error):
    figures = measure(synthetic(error), VDD, PERIOD)
    assert figures["mean_error_ps"] == pytest.approx(error * 1e12, abs=1e-3)
    assert figures["static_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert figures["locked"] == 1
    assert figures["dj_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["cycles"] == EDGES - 1


def test_swapped_ref_and_ph0_flip_the_mean():
    columns = synthetic(3e-12)
    columns["ref"], columns["ph0"] = columns["ph0"], columns["ref"]
    assert measure(columns, VDD, PERIOD)["mean_error_ps"] == pytest.approx(-3.0, abs=1e-3)


def test_static_error_is_the_magnitude_of_the_mean():
    n = np.arange(EDGES)
    figures = measure(synthetic(np.where(n % 2 == 0, 4e-12, -2e-12)), VDD, PERIOD)
    assert figures["static_error_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["dj_pp_ps"] == pytest.approx(6.0, abs=1e-3)


def test_cycles_without_a_near_ph0_edge_have_no_error():
    columns = synthetic(30e-12)
    gap = (columns["time"] > cycle_start(80)) & (columns["time"] < cycle_start(77))
    columns["ph0"] = np.where(gap, 0.0, columns["ph0"])
    _, starts, _, errors = lock_trace(columns, VDD, PERIOD)
    missing = (starts > cycle_start(81)) & (starts < cycle_start(77))
    assert np.count_nonzero(missing) == 3
    assert np.all(np.isnan(errors[missing]))
    assert errors[~missing] * 1e12 == pytest.approx(np.full(np.count_nonzero(~missing), 30.0), abs=1e-3)


def test_error_beyond_the_window_is_not_locked():
    figures = measure(synthetic(6e-12), VDD, PERIOD)
    assert figures["locked"] == 0
    assert figures["static_error_ps"] == pytest.approx(6.0, abs=1e-3)


# deterministic jitter

def test_sinusoidal_displacement_of_one_ps():
    n = np.arange(EDGES)
    figures = measure(synthetic(shift={"ph3": 0.5e-12 * np.sin(2 * np.pi * n / 8)}), VDD, PERIOD)
    assert figures["dj_pp_ps"] == pytest.approx(1.0, abs=2e-3)


def test_alternating_displacement_of_one_ps():
    n = np.arange(EDGES)
    figures = measure(synthetic(shift={"sclk": 0.5e-12 * (-1.0) ** n}), VDD, PERIOD)
    assert figures["dj_pp_ps"] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("first, second", [("ph2", "sclk"), ("sclk", "ph2"), ("ph7", "ph0"), ("ph0", "ph7")])
def test_dj_takes_the_worst_signal(first, second):
    n = np.arange(EDGES)
    shift = {first: 0.5e-12 * (-1.0) ** n, second: 0.2e-12 * (-1.0) ** n}
    assert measure(synthetic(shift=shift), VDD, PERIOD)["dj_pp_ps"] == pytest.approx(1.0, abs=2e-3)


def test_dj_ignores_displacement_before_the_last_cycles():
    n = np.arange(EDGES)
    shift = {"ph5": np.where(n < EDGES - 52, 3e-12 * (-1.0) ** n, 0.0)}
    assert measure(synthetic(shift=shift), VDD, PERIOD)["dj_pp_ps"] == pytest.approx(0.0, abs=1e-3)


# quadrature tap error

@pytest.mark.parametrize("name", ["out0", "out2", "out6"])
def test_one_output_two_ps_off(name):
    figures = measure(synthetic(taps={name: 2e-12}), VDD, PERIOD)
    assert figures["tap_error_ps"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("taps", [{"out2": 2e-12, "out6": -1e-12}, {"out2": -1e-12, "out6": 2e-12}])
def test_tap_error_takes_the_worst_output(taps):
    assert measure(synthetic(taps=taps), VDD, PERIOD)["tap_error_ps"] == pytest.approx(1.75, abs=1e-3)


def test_outputs_near_half_a_period_from_ref():
    # out0 straddles T/2 from ref edge to edge, and out2 sits just past it
    n = np.arange(EDGES)
    common = 87.5e-12
    taps = {"out0": common + 1e-12 * (-1.0) ** n, "out2": common + 1.2e-12, "out4": common, "out6": common}
    assert measure(synthetic(taps=taps), VDD, PERIOD)["tap_error_ps"] == pytest.approx(0.9, abs=1e-3)


def test_tap_error_ignores_a_common_delay():
    taps = {name: 40e-12 for name in ("out0", "out2", "out4", "out6")}
    assert measure(synthetic(4e-12, taps=taps), VDD, PERIOD)["tap_error_ps"] == pytest.approx(0.0, abs=1e-3)


# power

@pytest.mark.parametrize("vdd", [0.7, 0.665])
def test_power_of_a_known_current(vdd):
    start = cycle_start(48)

    # 4 mA until one cycle before the window, then 2.5 mA with ripple at 625 MHz
    def ivdd(time):
        ripple = 1e-3 * np.sin(2 * np.pi * time / (8 * PERIOD) + 0.7)
        return np.where(time < start - PERIOD, 4e-3, 2.5e-3 + ripple)

    figures = measure(synthetic(ivdd=ivdd), vdd, PERIOD)
    assert figures["power_mw"] == pytest.approx(vdd * 2.5, abs=2e-4)


def test_negative_current_fails():
    columns = synthetic()
    columns["ivdd"] = -columns["ivdd"]
    with pytest.raises(WaveError):
        measure(columns, VDD, PERIOD)


# settling and lock time

def test_run_that_never_settles():
    n = np.arange(EDGES)
    columns = synthetic(error=np.where(n % 2 == 1, 8e-12, 1e-12))
    figures = measure(columns, VDD, PERIOD)
    release = FIRST_EDGE + PERIOD * RELEASE_EDGE - PERIOD / 4
    assert figures["locked"] == 0
    assert figures["lock_time_ns"] == pytest.approx((columns["time"][-1] - release) * 1e9, abs=1e-6)


def test_last_cycle_out_of_window_never_settles():
    n = np.arange(EDGES)
    figures = measure(synthetic(error=np.where(n == EDGES - 2, -6e-12, 0.0)), VDD, PERIOD)
    assert figures["locked"] == 0


def test_run_that_settles_late():
    # 40 ps decaying by e every 10 cycles first reaches 5 ps at 10 ln 8 = 20.8 cycles
    after = np.arange(EDGES) - RELEASE_EDGE
    error = np.where(after < 0, 40e-12, 40e-12 * np.exp(-np.maximum(after, 0) / 10))
    figures = measure(synthetic(error=error), VDD, PERIOD)
    assert figures["lock_time_ns"] == pytest.approx((21 * PERIOD + PERIOD / 4) * 1e9, abs=1e-3)
    assert figures["locked"] == 1


def test_lock_time_counts_from_the_last_excursion():
    n = np.arange(EDGES)
    error = np.where(n == RELEASE_EDGE + 20, 7e-12, 1e-12)
    figures = measure(synthetic(error=error), VDD, PERIOD)
    assert figures["lock_time_ns"] == pytest.approx((21 * PERIOD + PERIOD / 4) * 1e9, abs=1e-3)
    assert figures["locked"] == 1


# control voltage

def test_vctrl_drift_of_two_mv_is_not_locked():
    start = cycle_start(50)
    figures = measure(synthetic(vctrl=lambda t: 0.4 + 2e-3 * np.clip((t - start) / (50 * PERIOD), 0, 1)),
                      VDD, PERIOD)
    assert figures["locked"] == 0


def test_vctrl_ripple_inside_each_cycle_is_not_movement():
    def vctrl(time):
        phase = ((time - FIRST_EDGE) / PERIOD) % 1
        return 0.4 + np.where(phase < 0.1, 20e-3, 0.0)

    figures = measure(synthetic(vctrl=vctrl), VDD, PERIOD)
    assert figures["locked"] == 1
    assert figures["vctrl_v"] == pytest.approx(0.402, abs=2e-5)


# duty correction at the end of the run

@pytest.mark.parametrize("drift", [1.5e-3, -0.4e-3])
def test_trim_drift_over_the_last_cycles(drift):
    start = cycle_start(50)
    trim = lambda t: 0.37 + drift * np.clip((t - start) / (50 * PERIOD), 0, 1)
    figures = measure(synthetic(trim=trim), VDD, PERIOD)
    # the first and last cycle means sit half a cycle inside the ramp's ends
    assert figures["trim_drift_mv"] == pytest.approx(drift * 1e3 * 49 / 50, rel=1e-3)


def test_trim_drift_before_the_last_cycles_is_not_counted():
    start = cycle_start(60)
    trim = lambda t: 0.37 + 5e-3 * np.clip((t - start) / (5 * PERIOD), 0, 1)
    assert measure(synthetic(trim=trim), VDD, PERIOD)["trim_drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ph4, ph0", [(101.5e-12, 100e-12), (100e-12, 101.5e-12)])
def test_high_difference_keeps_its_sign(ph4, ph0):
    figures = measure(synthetic(highs={"ph4": ph4, "ph0": ph0}), VDD, PERIOD)
    assert figures["high_difference_ps"] == pytest.approx((ph4 - ph0) * 1e12, abs=1e-3)


def test_high_difference_of_other_taps_is_not_counted():
    figures = measure(synthetic(highs={"ph2": 103e-12, "ph6": 98e-12}), VDD, PERIOD)
    assert figures["high_difference_ps"] == pytest.approx(0.0, abs=1e-3)


# order samplers

@pytest.mark.parametrize("name", ["order0", "order7"])
def test_order_bit_high_at_the_end(name):
    end = cycle_start(2)
    figures = measure(synthetic(order={name: lambda t: step(t, end)}), VDD, PERIOD)
    assert figures["order_ok"] == 0


@pytest.mark.parametrize("rise, fall, ok", [(160e-12, 400e-12, 1), (-20e-12, 150e-12, 0)])
def test_order_bit_is_the_mean_over_the_last_cycle(rise, fall, ok):
    start = cycle_start(1)
    bit = {"order5": lambda t: step(t, start + rise) - step(t, start + fall)}
    assert measure(synthetic(order=bit), VDD, PERIOD)["order_ok"] == ok


def test_order_bit_that_fell_before_the_end():
    fall = cycle_start(2)
    figures = measure(synthetic(order={"order3": lambda t: step(t, fall, VDD, 0.0)}), VDD, PERIOD)
    assert figures["order_ok"] == 1


# bad input

def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_prints_every_figure_once(tmp_path, capsys):
    data = write_data(tmp_path / "lock.dat", synthetic(3e-12))
    code, out, _ = run(capsys, "--data", data, "--vdd", VDD)
    assert code == 0
    lines = [line.split(" = ") for line in out.splitlines()]
    assert [name for name, _ in lines] == list(FIGURES)
    assert dict(lines)["static_error_ps"] == "3.000"


def test_runs_as_a_post_script(tmp_path):
    write_data(tmp_path / "lock.dat", synthetic(-2e-12))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, "benches/lockmeas.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "static_error_ps = 2.000" in result.stdout.splitlines()
    assert "locked = 1" in result.stdout.splitlines()


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, "--data", tmp_path / "none.dat", "--vdd", VDD)
    assert code != 0 and out == "" and "no such file" in err


@pytest.mark.parametrize("name", ["order3", "trim"])
def test_missing_column_fails(tmp_path, capsys, name):
    columns = synthetic()
    del columns[name]
    code, out, err = run(capsys, "--data", write_data(tmp_path / "lock.dat", columns), "--vdd", VDD)
    assert code != 0 and out == "" and name in err


def test_garbled_line_fails(tmp_path, capsys):
    path = write_data(tmp_path / "lock.dat", synthetic())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, _ = run(capsys, "--data", path, "--vdd", VDD)
    assert code != 0 and out == ""


def test_too_few_cycles_fail(tmp_path, capsys):
    path = write_data(tmp_path / "lock.dat", synthetic(release_edge=EDGES - 60))
    code, out, err = run(capsys, "--data", path, "--vdd", VDD)
    assert code != 0 and out == "" and "59 reference cycles" in err


def test_sixty_cycles_are_enough():
    assert measure(synthetic(release_edge=EDGES - 61), VDD, PERIOD)["locked"] == 1


def test_release_that_never_comes_fails():
    columns = synthetic()
    columns["rel"] = np.zeros_like(columns["time"])
    with pytest.raises(WaveError, match="rel never rises"):
        measure(columns, VDD, PERIOD)


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code, out, err = run(capsys, "--data", write_data(tmp_path / "lock.dat", synthetic()))
    assert code != 0 and out == "" and "supply" in err


def test_missing_data_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, _ = run(capsys, "--vdd", VDD)
    assert code != 0 and out == ""


def test_wrong_period_fails():
    with pytest.raises(WaveError, match="period"):
        measure(synthetic(), VDD, 333e-12)


def test_ph0_that_stops_fails():
    columns = synthetic()
    stop = cycle_start(9)
    columns["ph0"] = np.where(columns["time"] < stop, columns["ph0"], 0.0)
    with pytest.raises(WaveError, match="ph0"):
        measure(columns, VDD, PERIOD)


def test_missing_edge_on_sclk_fails():
    columns = synthetic()
    gap = (columns["time"] > cycle_start(19)) & (columns["time"] < cycle_start(18))
    columns["sclk"] = np.where(gap, 0.0, columns["sclk"])
    with pytest.raises(WaveError, match="sclk"):
        measure(columns, VDD, PERIOD)


def test_last_release_counts():
    columns = synthetic()
    time = columns["time"]
    glitch = (time > 1e-12) & (time < 3e-12)
    columns["rel"] = np.where(glitch, VDD, columns["rel"])
    late = synthetic()
    assert measure(columns, VDD, PERIOD)["lock_time_ns"] == pytest.approx(
        measure(late, VDD, PERIOD)["lock_time_ns"], abs=1e-6)


def test_rel_low_at_the_end_fails():
    columns = synthetic()
    columns["rel"] = columns["rel"].copy()
    columns["rel"][-5:] = 0.0
    with pytest.raises(WaveError):
        measure(columns, VDD, PERIOD)


# error before the release

@pytest.mark.parametrize("start", [40e-12, -25e-12])
def test_error_before_the_release_keeps_its_sign(start):
    error = np.where(np.arange(EDGES) < RELEASE_EDGE, start, 0.0)
    figures = measure(synthetic(error), VDD, PERIOD)
    assert figures["start_error_ps"] == pytest.approx(start * 1e12, abs=1e-3)
    assert figures["static_error_ps"] == pytest.approx(0.0, abs=1e-3)


def test_release_time():
    figures = measure(synthetic(), VDD, PERIOD)
    assert figures["release_ns"] == pytest.approx((FIRST_EDGE + (RELEASE_EDGE - 0.25) * PERIOD) * 1e9, abs=1e-4)


def test_release_without_three_cycles_before_it_fails():
    with pytest.raises(WaveError, match="before the release"):
        measure(synthetic(release_edge=2), VDD, PERIOD)
