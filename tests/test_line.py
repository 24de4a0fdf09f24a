import math
import os
import shutil
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

from benches.line_measure import (figures, line_delay, lock_point, overlap_pct, point_delay, read_table,
                                  search_point, span_pct, write_table)
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7
PERIOD = 200e-12
EDGE = 15e-12


def clock(time, delay, period=PERIOD, invert=False):
    """Trapezoidal clock, low before its first rising edge at period/4 + delay."""
    phase = (time - period / 4 - delay) % period
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - period / 2) / EDGE, 0, 1)
    wave = VDD * (rising - falling)
    wave[time < period / 4 + delay] = 0.0
    return VDD - wave if invert else wave


def grid(cycles=6, period=PERIOD):
    return np.arange(0, cycles * period, 0.5e-12)


def test_delay_of_known_shift():
    time = grid()
    delay = line_delay(time, clock(time, 0), clock(time, 100e-12), VDD, settle=2 * PERIOD)
    assert delay == pytest.approx(100e-12, abs=0.2e-12)


def test_delay_longer_than_a_period_is_counted_not_folded():
    time = grid(8)
    delay = line_delay(time, clock(time, 0), clock(time, 250e-12), VDD, settle=2 * PERIOD)
    assert delay == pytest.approx(250e-12, abs=0.2e-12)


def test_tap_ahead_of_ref_fails():
    time = grid()
    with pytest.raises(WaveError):
        line_delay(time, clock(time, 40e-12), clock(time, 0), VDD, settle=2 * PERIOD)


def test_delay_from_a_high_start():
    time = grid()
    ref = VDD - clock(time, 0)
    tap = VDD - clock(time, 100e-12)
    assert ref[0] > VDD / 2 and tap[0] > VDD / 2
    delay = line_delay(time, ref, tap, VDD, settle=2 * PERIOD)
    assert delay == pytest.approx(100e-12, abs=0.2e-12)


def test_tap_that_starts_at_the_other_level_fails():
    time = grid()
    with pytest.raises(WaveError):
        line_delay(time, clock(time, 0), clock(time, 100e-12, invert=True), VDD, settle=2 * PERIOD)


def test_partial_swing_gives_no_delay():
    time = grid()
    delay = line_delay(time, clock(time, 0), 0.6 * clock(time, 100e-12), VDD, settle=2 * PERIOD)
    assert delay is None


def test_missing_or_garbled_wave_file_fails(tmp_path):
    with pytest.raises(WaveError):
        point_delay(tmp_path / "absent.txt", VDD, 0)
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(ref)\n 0 0\n 1e-12 zero\n")
    with pytest.raises(WaveError):
        point_delay(path, VDD, 0)
    path.write_text(" time v(ref)\n 0 0\n 1e-12 0\n 2e-12 0\n")
    with pytest.raises(WaveError):
        point_delay(path, VDD, 0)


def test_overlap_is_the_worst_pair_in_either_order():
    spans = [(50.0, 100.0), (80.0, 160.0), (150.0, 300.0)]
    assert overlap_pct(spans) == pytest.approx(12.5)
    assert overlap_pct(spans[::-1]) == pytest.approx(12.5)
    assert overlap_pct([(50.0, 100.0), (120.0, 200.0)]) == pytest.approx(-40.0)


def test_span_is_half_width_over_centre():
    assert span_pct([(80.0, 120.0), (100.0, 300.0)]) == pytest.approx(20.0)
    assert span_pct([(100.0, 300.0), (80.0, 120.0)]) == pytest.approx(20.0)


def table(slopes, offsets, vdd=VDD):
    """Straight delay curves, 7 points at 5 GHz and the window ends at 3 GHz."""
    rows = []
    for frequency, points in ((5.0, 7), (3.0, 2)):
        for band, (slope, offset) in enumerate(zip(slopes, offsets)):
            for vctrl in np.linspace(0.2, vdd - 0.2, points):
                rows.append({"frequency_ghz": frequency, "band": band, "vctrl_v": float(vctrl),
                             "delay_ps": offset - slope * vctrl, "ibias_ua": 100 * vctrl,
                             "icp_ref_ua": 25 * vctrl})
    return rows


def test_lock_point_picks_the_band_nearest_mid_window_in_either_order():
    rows = table([300.0, 300.0], [190.0, 226.0])
    band, vctrl, slope = lock_point(rows, 5.0, 100.0, 0.35)
    assert (band, vctrl, slope) == (0, pytest.approx(0.3), pytest.approx(300.0))
    rows = table([300.0, 300.0], [226.0, 190.0])
    band, vctrl, slope = lock_point(rows, 5.0, 100.0, 0.35)
    assert (band, vctrl, slope) == (1, pytest.approx(0.3), pytest.approx(300.0))


def test_figures_of_a_known_table():
    slopes = [200.0 + 20 * band for band in range(8)]
    offsets = [150.0 + 25 * band for band in range(8)]
    result = figures(table(slopes, offsets), VDD)
    assert result["delay_min_ps"] == pytest.approx(150.0 - 200.0 * 0.5)
    assert result["band0_top_ps"] == pytest.approx(150.0 - 200.0 * 0.5)
    assert result["delay_max_ps"] == pytest.approx(325.0 - 340.0 * 0.2)
    assert result["bottom_max_ps"] == pytest.approx(325.0 - 340.0 * 0.2)
    assert result["lock_band"] == 1
    assert result["vctrl_at_100ps_v"] == pytest.approx(75.0 / 220.0)
    assert result["kdl_ns_per_v"] == pytest.approx(0.22)
    # at 0.35 V band 1 reads 98 ps and band 2 reads 107 ps
    assert result["search_band"] == 1
    assert result["vctrl_search_v"] == pytest.approx(75.0 / 220.0)
    assert result["search_position"] == pytest.approx((75.0 / 220.0 - 0.2) / 0.3)
    assert result["kdl_search_ns_per_v"] == pytest.approx(0.22)
    assert result["icp_ref_ua"] == pytest.approx(25 * 75.0 / 220.0)


def test_search_takes_the_slowest_band_that_is_early_at_mid_window():
    rows = table([300.0, 300.0, 300.0], [190.0, 200.0, 260.0])
    band, vctrl, slope = search_point(rows, 5.0, 100.0, 0.35, 0.5)
    assert (band, vctrl, slope) == (1, pytest.approx(1.0 / 3.0), pytest.approx(300.0))
    rows = table([300.0, 300.0, 300.0], [260.0, 200.0, 190.0])
    assert search_point(rows, 5.0, 100.0, 0.35, 0.5)[0] == 2


def test_search_falls_back_to_band_zero_at_the_top():
    rows = table([300.0, 300.0], [220.0, 260.0])
    band, vctrl, slope = search_point(rows, 5.0, 100.0, 0.35, 0.5)
    assert (band, vctrl, slope) == (0, pytest.approx(0.4), pytest.approx(300.0))
    with pytest.raises(WaveError):
        search_point(table([300.0], [260.0]), 5.0, 100.0, 0.35, 0.5)


def test_search_reads_a_band_that_did_not_swing_as_late():
    rows = table([300.0, 300.0], [190.0, 200.0])
    for row in rows:
        if row["band"] == 1 and row["frequency_ghz"] == 5.0 and math.isclose(row["vctrl_v"], 0.35):
            row["delay_ps"] = math.nan
    assert search_point(rows, 5.0, 100.0, 0.35, 0.5)[0] == 0


def test_missing_band_or_unswinging_end_fails():
    rows = [row for row in table([300.0] * 8, [190.0] * 8) if row["band"] != 3]
    with pytest.raises(WaveError):
        figures(rows, VDD)
    rows = table([300.0] * 8, [190.0] * 8)
    for row in rows:
        if row["band"] == 7 and row["frequency_ghz"] == 3.0 and math.isclose(row["vctrl_v"], 0.2):
            row["delay_ps"] = math.nan
    with pytest.raises(WaveError):
        figures(rows, VDD)


def test_table_round_trip_and_bad_file(tmp_path):
    rows = table([300.0] * 8, [190.0] * 8)
    rows[0]["delay_ps"] = None
    write_table(tmp_path / "table.csv", rows)
    back = read_table(tmp_path / "table.csv")
    assert len(back) == len(rows) and math.isnan(back[0]["delay_ps"])
    assert back[1]["delay_ps"] == pytest.approx(rows[1]["delay_ps"])
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text("frequency_ghz,band\n5,0\n")
    with pytest.raises(WaveError):
        read_table(tmp_path / "bad.csv")


def test_plot_needs_a_table(tmp_path):
    from scripts.plot_tuning import plot
    rows = table([300.0] * 8, [190.0] * 8)
    write_table(tmp_path / "table.csv", rows)
    plot(read_table(tmp_path / "table.csv"), tmp_path / "tuning.png", "test")
    assert (tmp_path / "tuning.png").stat().st_size > 1000
    with pytest.raises(WaveError):
        read_table(tmp_path / "missing.csv")


def test_core_keeps_every_tap_cell_and_drops_the_loop(tmp_path):
    from benches.line import LEFT_OUT, core_without_loop
    kept = core_without_loop(ROOT / "circuits" / "dll_core.spice")
    names = [line.split()[0].lower() for line in kept if line.split()]
    assert not set(LEFT_OUT) & set(names)
    for cell in ("xrx", "xdcc", "xpre", "xline", "xbias", "xbuffb", "xbuf4", "xdetect"):
        assert cell in names
    text = (ROOT / "circuits" / "dll_core.spice").read_text()
    broken = tmp_path / "core.spice"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xcp ")) + "\n")
    with pytest.raises(WaveError):
        core_without_loop(broken)


def test_interpolator_code_four_splits_the_first_segment():
    from benches.line import pi_controls
    levels = pi_controls(4)
    assert [levels[f"w{k}"] for k in range(8)] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert levels["sel_even0"] == levels["sel_odd0"] == 0


def test_input_starts_at_its_common_mode_and_falls_first():
    from benches.line import INPUT_CM, INPUT_SWING, input_pwl
    values = [float(field) for field in input_pwl(2).split()[1::2]]
    assert values[0] == values[1] == INPUT_CM
    assert values[2] == pytest.approx(INPUT_CM - INPUT_SWING)
    inverted = [float(field) for field in input_pwl(2, invert=True).split()[1::2]]
    assert inverted[2] == pytest.approx(INPUT_CM + INPUT_SWING)


def test_an_aborted_or_failed_run_is_a_failure():
    from benches.line import failed
    assert failed(0, "doAnalyses: TRAN:  Timestep too small; trouble with node \"inp\"")
    assert failed(0, "tran simulation(s) aborted")
    assert failed(1, "")
    assert not failed(0, "No. of Data Rows : 875")


def test_window_keeps_mid_window_as_a_point():
    from benches.line import window
    assert window(0.7)[3] == pytest.approx(0.35)
    assert window(0.665, points=5)[2] == pytest.approx(0.3325)
    assert list(window(0.7, 3.0)) == pytest.approx([0.2, 0.5])


def test_a_point_that_stops_short_is_incomplete(tmp_path):
    from benches.line import incomplete, stop_time
    stop = stop_time(5.0)
    path = tmp_path / "point.txt"
    assert incomplete(path, 5.0)
    times = np.linspace(0, stop, 50)
    path.write_text(" time v(ref)\n" + "".join(f" {t:.6e} 0\n" for t in times))
    assert not incomplete(path, 5.0)
    path.write_text(" time v(ref)\n" + "".join(f" {t:.6e} 0\n" for t in times[:30]))
    assert incomplete(path, 5.0)
    path.write_text(" time v(ref)\n 0 0\n 1e-12 nan\n")
    assert incomplete(path, 5.0)


def test_every_detector_output_drives_a_logic_input():
    from benches.line import FAST_GHZ, circuit
    deck = "\n".join(circuit(0.7, 2, 0.35, FAST_GHZ, 8))
    for net in ["lead", "win_early", "win_late"] + [f"order{k}" for k in range(8)]:
        assert f"xlogic{net} 0 vdd {net} {net}logic BUFx2_ASAP7_75t_R" in deck
        assert f"v({net})=0" in deck


# sweep in parts

# writes each point of a line deck with ph4 behind ref by 40 + 8 band + 2 index ps
FAKE_NGSPICE = '''import os
import sys
from pathlib import Path

import numpy as np

if os.environ.get("FAKE_EXIT"):
    sys.exit(int(os.environ["FAKE_EXIT"]))
deck = Path(sys.argv[-1])
for line in deck.read_text().splitlines():
    if line.startswith("tran "):
        stop = float(line.split()[2].rstrip("p"))
    if not line.startswith("wrdata "):
        continue
    name, *vectors = line.split()[1:]
    if name == os.environ.get("FAKE_SKIP"):
        continue
    frequency, band, index = name[1:-4].split("_")
    period = 1e3 / float(frequency)
    delay = 40 + 8 * int(band[1:]) + 2 * int(index[1:])
    time = np.arange(0, stop, 1.0)
    if name == os.environ.get("FAKE_SHORT") and not deck.name.startswith("retry_"):
        time = time[: len(time) // 2]
    columns = [time]
    for shift in (0, delay):
        phase = (time - 20 - shift) % period
        wave = 0.7 * (np.clip(phase / 15, 0, 1) - np.clip((phase - period / 2) / 15, 0, 1))
        wave[time < 20 + shift] = 0
        columns.append(wave)
    columns += [np.full(len(time), level) for level in (-10e-6, -10e-6, -10e-6, 11e-6)]
    rows = "".join(" ".join(f"{value:.6e}" for value in row) + "\\n" for row in zip(time * 1e-12, *columns[1:]))
    Path(name).write_text("time " + " ".join(vectors) + "\\n" + rows)
print("No. of Data Rows : 1")
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def sweep(folder, frequencies=(5.0,)):
    from benches.line import run_together, sweep_jobs
    return run_together(sweep_jobs(folder, "header.spice", "cells.spice", VDD, frequencies))


def test_parts_cover_every_band_once_in_order():
    from benches.line import BANDS, PARTS, band_parts, part_folders
    parts = band_parts()
    assert len(parts) == PARTS
    assert [band for part in parts for band in part] == list(range(BANDS))
    assert [band for part in band_parts(3) for band in part] == list(range(BANDS))
    assert len(set(part_folders(Path("run")).values())) == PARTS


def test_part_deck_runs_only_its_bands():
    from benches.line import sweep_deck
    deck = sweep_deck("header.spice", "cells.spice", VDD, frequencies=(5.0,), bands=(2, 3))
    written = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")]
    assert written == [f"f5_b{band}_v{index}.txt" for band in (2, 3) for index in range(7)]
    assert "set num_threads=1" in deck


def test_rows_from_parts_equal_rows_from_one_folder(fake_ngspice):
    from benches.line import BANDS, FREQUENCIES_GHZ, collect, part_folders
    reruns = sweep(fake_ngspice, FREQUENCIES_GHZ)
    assert sum(len(names) for names in reruns.values()) == 0
    one = fake_ngspice.parent / "one"
    one.mkdir()
    for path in fake_ngspice.glob("part*/f*_b*_v*.txt"):
        shutil.copy(path, one)
    rows = collect(part_folders(fake_ngspice), VDD)
    assert rows == collect(dict.fromkeys(range(BANDS), one), VDD)
    assert len(rows) == BANDS * 9
    expected = [(frequency, band, index) for frequency, count in ((5.0, 7), (3.0, 2)) for band in range(BANDS)
                for index in range(count)]
    for row, (frequency, band, index) in zip(rows, expected):
        assert (row["frequency_ghz"], row["band"]) == (frequency, band)
        assert row["delay_ps"] == pytest.approx(40 + 8 * band + 2 * index, abs=0.5)
        assert row["ibias_ua"] == pytest.approx(30.0)


def test_an_aborted_point_is_rerun_in_its_own_part(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_SHORT", "f5_b5_v3.txt")
    reruns = sweep(fake_ngspice)
    assert reruns == {"line0": [], "line1": [], "line2": ["f5_b5_v3.txt"], "line3": []}
    assert (fake_ngspice / "part2" / "retry_f5_b5_v3.sp").is_file()


def test_a_part_that_fails_or_leaves_a_point_out_fails(fake_ngspice, monkeypatch):
    from benches.line import collect, part_folders
    monkeypatch.setenv("FAKE_EXIT", "1")
    with pytest.raises(SystemExit, match="line: ngspice failed"):
        sweep(fake_ngspice)
    monkeypatch.delenv("FAKE_EXIT")
    monkeypatch.setenv("FAKE_SKIP", "f5_b6_v0.txt")
    with pytest.raises(SystemExit, match="retry_f5_b6_v0"):
        sweep(fake_ngspice)
    monkeypatch.delenv("FAKE_SKIP")
    sweep(fake_ngspice)
    (fake_ngspice / "part1" / "f5_b3_v6.txt").unlink()
    with pytest.raises(WaveError):
        collect(part_folders(fake_ngspice), VDD, frequencies=(5.0,))


# jobs at once

def test_jobs_return_by_name_and_run_at_most_workers_at_once():
    from benches.line import WORKERS, run_together
    barrier = threading.Barrier(WORKERS, timeout=60)
    lock = threading.Lock()
    running = [0, 0]

    def job(value):
        with lock:
            running[0] += 1
            running[1] = max(running)
        barrier.wait()
        with lock:
            running[0] -= 1
        return value

    results = run_together({f"job{k}": (job, 10 - k) for k in range(2 * WORKERS)})
    assert list(results.items()) == [(f"job{k}", 10 - k) for k in range(2 * WORKERS)]
    assert running[1] == WORKERS


def test_a_failed_job_fails_the_run():
    from benches.line import run_together

    def job(value):
        if value == 2:
            raise WaveError("job 2 failed")
        return value

    with pytest.raises(WaveError, match="job 2"):
        run_together({f"job{k}": (job, k) for k in range(6)})
    with pytest.raises(SystemExit):
        run_together({"ok": (job, 0), "exit": (sys.exit, 1)})


# figures of the line deck (benches/line.sp and benches/line_post.py)

from benches.line_post import analysis_seconds, line_figures, parse_log, settled, tap_figures  # noqa: E402


def test_settled_limit_of_a_geometric_series():
    assert settled(96.0, 98.0, 99.0) == pytest.approx(100.0, abs=1e-9)
    assert settled(120.0, 123.0, 124.5) == pytest.approx(126.0, abs=1e-9)


def test_settled_read_is_taken_as_it_is():
    assert settled(52.02, 52.02, 52.02) == pytest.approx(52.02)
    assert settled(52.00, 52.00, 52.05) == pytest.approx(52.05)


@pytest.mark.parametrize("reads", [(90.0, 95.0, 100.0), (100.0, 98.0, 101.0), (100.0, 101.0, 102.5)])
def test_reads_that_do_not_settle_fail(reads):
    with pytest.raises(WaveError):
        settled(*reads)


def read_line(stage, frequency, band, vctrl, delay, swings=1):
    """A lineread line whose three cycles settle to delay (ps) with a ratio of one half."""
    pairs = [(delay - 4) * 1e-12, (delay - 2) * 1e-12, (delay - 1) * 1e-12]
    return f"lineread {stage} {frequency:g} {band} {vctrl} {swings} " + " ".join(f"{p:.6E}" for p in pairs)


def deck_log(bottoms, tops, fastest, lock_vctrl=0.33, slope=-0.3e-9):
    lines = []
    for band in range(8):
        lines.append(read_line(0, 3, band, 0.2, bottoms[band]))
        lines.append(read_line(0, 3, band, 0.5, tops[band]))
    lines.append(read_line(1, 5, 0, 0.5, fastest))
    lines.append(read_line(2, 5, 4, 0.35, 104.0))
    lines.append(read_line(4, 5, 3, lock_vctrl, 100.1))
    lines.append(read_line(5, 5, 3, lock_vctrl, 100.05))
    lines.append(f"linelock 3 {lock_vctrl} {slope}")
    lines.append("Total analysis time (seconds) = 600")
    return "\n".join(lines) + "\n"


BOTTOMS = [125.0, 144.0, 161.0, 179.0, 196.0, 211.0, 226.0, 239.0]
TOPS = [52.0, 58.0, 65.0, 72.0, 80.0, 87.0, 94.0, 101.0]


def test_line_figures_of_known_reads():
    reads, lock = parse_log(deck_log(BOTTOMS, TOPS, 52.4))
    figures = line_figures(reads, lock, 0.7)
    assert figures["delay_min_ps"] == pytest.approx(52.4)
    assert figures["delay_max_ps"] == pytest.approx(239.0)
    assert figures["bottom_max_ps"] == pytest.approx(239.0)
    spans = list(zip(TOPS, BOTTOMS))
    narrower = min(spans[0][1] - spans[0][0], spans[1][1] - spans[1][0])
    assert figures["overlap_pct"] <= 100 * (spans[0][1] - spans[1][0]) / narrower + 1e-9
    assert figures["span_min_pct"] == pytest.approx(min(100 * (h - l) / (h + l) for l, h in spans))
    assert figures["search_position"] == pytest.approx((0.33 - 0.2) / 0.3)
    assert figures["kdl_search_ns_per_v"] == pytest.approx(0.3)
    assert figures["lock_delay_ps"] == pytest.approx(100.05)


@pytest.mark.parametrize("slowest", [3, 7])
def test_bottom_max_picks_the_slowest_band_in_either_order(slowest):
    bottoms = list(BOTTOMS)
    bottoms[slowest] = 300.0
    reads, lock = parse_log(deck_log(bottoms, TOPS, 52.4))
    assert line_figures(reads, lock, 0.7)["bottom_max_ps"] == pytest.approx(300.0)


def test_band_whose_delay_rises_with_vctrl_fails():
    tops = list(TOPS)
    tops[2] = 170.0
    reads, lock = parse_log(deck_log(BOTTOMS, tops, 52.4))
    with pytest.raises(WaveError):
        line_figures(reads, lock, 0.7)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("linelock 3 0.33 -3e-10\n", ""),
    lambda text: text + "lineerror band 3 does not swing at 0.2 V\n",
    lambda text: text.replace("lineread 1 5 0 0.5 1", "lineread 1 5 0 0.5 1 x"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("lineread 0 3 5 0.2")),
])
def test_garbled_or_incomplete_log_fails(change):
    with pytest.raises(WaveError):
        reads, lock = parse_log(change(deck_log(BOTTOMS, TOPS, 52.4)))
        line_figures(reads, lock, 0.7)


def test_analysis_time():
    assert analysis_seconds("x\nTotal analysis time (seconds) = 12.5\n") == pytest.approx(12.5)
    text = "Total analysis time (seconds) = 500\nx\nTotal analysis time (seconds) = 250.5\n"
    assert analysis_seconds(text) == pytest.approx(750.5)
    with pytest.raises(WaveError):
        analysis_seconds("no time here\n")


def lock_waves(gaps_ps, fall_shifts_ps=None, ripple_mv=2.0):
    """Taps after the given gaps at 50% duty, each fall moved by its shift, and a 10 GHz sine on vbn."""
    time = np.arange(0, 2.4e-9, 0.25e-12)
    starts = (np.concatenate([[0.0], np.cumsum(gaps_ps[:-1])]) + 40.0) * 1e-12
    shifts = np.zeros(8) if fall_shifts_ps is None else np.asarray(fall_shifts_ps) * 1e-12

    def wave(rise, shift=0.0):
        value = np.zeros_like(time)
        for edge in rise + np.arange(-1, 13) * PERIOD:
            up = np.clip((time - edge) / EDGE, 0, 1)
            down = np.clip((time - edge - PERIOD / 2 - shift) / EDGE, 0, 1)
            value += VDD * (up - down)
        return value

    columns = {"time": time, "v(xl.ref)": wave(starts[0] - 100e-12), "v(xl.refb)": wave(starts[0])}
    for k in range(8):
        columns[f"v(xl.ph{k})"] = wave(starts[k], shifts[k])
    columns["v(xl.vbn)"] = 0.32 + ripple_mv / 2e3 * np.sin(2 * np.pi * time / (PERIOD / 2))
    columns["v(xl.vbp)"] = np.full_like(time, 0.36)
    return columns


GAPS = [25.0, 23.0, 28.0, 24.0, 25.0, 23.0, 28.0, 24.0]


def test_tap_gaps_and_ripple_of_known_waves():
    figures = tap_figures(lock_waves(GAPS, ripple_mv=2.0), VDD, PERIOD)
    assert [figures[f"tap_gap{k}_ps"] for k in range(8)] == pytest.approx(GAPS, abs=0.05)
    assert figures["vbn_ripple_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["vbp_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tap_grid_ps"] == pytest.approx(1.75, abs=0.05)
    assert figures["stage3_rise_ps"] == pytest.approx(28.0, abs=0.05)
    assert figures["stage3_fall_ps"] == pytest.approx(28.0, abs=0.05)
    assert figures["stage1_rise_ps"] == pytest.approx(125.0, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_fall_shows_in_stage_delay_and_pair_skew(sign):
    shifts = [0.0] * 8
    shifts[3] = 2.0 * sign
    figures = tap_figures(lock_waves(GAPS, shifts), VDD, PERIOD)
    assert figures["stage3_fall_ps"] == pytest.approx(28.0 + sign, abs=0.05)
    assert figures["stage4_fall_ps"] == pytest.approx(24.0 - sign, abs=0.05)
    assert figures["stage3_rise_ps"] == pytest.approx(28.0, abs=0.05)
    assert figures["pair3_skew_ps"] == pytest.approx(0.0, abs=0.05)
    shifts = [0.0] * 8
    shifts[7] = 3.0 * sign
    figures = tap_figures(lock_waves(GAPS, shifts), VDD, PERIOD)
    assert figures["pair3_skew_ps"] == pytest.approx(3.0 * sign, abs=0.05)
    assert figures["pair1_skew_ps"] == pytest.approx(0.0, abs=0.05)


def test_lock_wave_without_a_bias_column_fails():
    columns = lock_waves(GAPS)
    del columns["v(xl.vbp)"]
    with pytest.raises(WaveError):
        tap_figures(columns, VDD, PERIOD)
