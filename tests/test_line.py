import math
from pathlib import Path

import numpy as np
import pytest

from benches.line_measure import overlap_pct, read_table, span_pct, write_table
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7
PERIOD = 200e-12
EDGE = 15e-12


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


# figures of the line deck (benches/line.sp and benches/line_post.py)

from benches.line_post import amplitudes, line_figures, parse_log, settled, tap_figures  # noqa: E402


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


# the deck's order of the 3 GHz reads: (band, top of the window)
CHAINS = [(0, 0), (0, 1), (1, 1), (1, 0), (3, 0), (3, 1), (7, 1), (7, 0), (2, 0), (2, 1), (6, 1), (6, 0),
          (4, 0), (4, 1), (5, 1), (5, 0)]


def deck_log(bottoms, tops, fastest, lock_vctrl=0.33, slope=-0.3e-9, order=CHAINS):
    lines = []
    for band, top in order:
        if top:
            lines.append(read_line(0, 3, band, 0.5, tops[band]))
        else:
            lines.append(read_line(0, 3, band, 0.2, bottoms[band]))
    lines.append(read_line(1, 5, 0, 0.5, fastest))
    lines.append(read_line(2, 5, 4, 0.35, 104.0))
    lines.append(read_line(4, 5, 3, lock_vctrl, 100.1))
    lines.append(read_line(5, 5, 3, lock_vctrl, 100.05))
    lines.append(f"linelock 3 {lock_vctrl} {slope}")
    lines.append("cpu_min = 9.5")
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


def test_figures_do_not_depend_on_the_read_order():
    chains = line_figures(*parse_log(deck_log(BOTTOMS, TOPS, 52.4)), 0.7)
    in_band_order = [(band, top) for band in range(8) for top in (0, 1)]
    ordered = line_figures(*parse_log(deck_log(BOTTOMS, TOPS, 52.4, order=in_band_order)), 0.7)
    assert chains == ordered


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


def uneven_time(periods=5):
    steps = np.tile([0.7e-12, 2e-12, 1.3e-12, 0.2e-12], 400)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * PERIOD + 3.1e-12]


@pytest.mark.parametrize("harmonic", [1, 2])
def test_amplitude_of_a_known_sine_at_each_frequency(harmonic):
    time = uneven_time()
    wave = 0.33 + 0.7e-3 * np.sin(2 * np.pi * harmonic * time / PERIOD + 0.4)
    fundamental, second = amplitudes(time, wave, PERIOD, 2, (1, 2))
    found, other = (fundamental, second) if harmonic == 1 else (second, fundamental)
    assert found == pytest.approx(0.7e-3, rel=0.01)
    assert other < 0.01e-3


def test_amplitude_is_half_the_swing_and_follows_the_sine():
    time = uneven_time()
    wave = 0.33 + 1.4e-3 * np.sin(2 * np.pi * time / PERIOD) + 0.5e-3 * np.cos(4 * np.pi * time / PERIOD)
    fundamental, second = amplitudes(time, wave, PERIOD, 2, (1, 2))
    assert fundamental == pytest.approx(1.4e-3, rel=0.01)
    assert second == pytest.approx(0.5e-3, rel=0.01)
    doubled = amplitudes(time, 2 * wave, PERIOD, 2, (1, 2))
    assert doubled == pytest.approx([2.8e-3, 1.0e-3], rel=0.01)


def test_ripple_components_of_the_lock_waves():
    figures = tap_figures(lock_waves(GAPS, ripple_mv=2.0), VDD, PERIOD)
    assert figures["vbn_ripple_10ghz_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["vbn_ripple_5ghz_mv"] < 0.01
    assert figures["vbp_ripple_5ghz_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "length"])
def test_garbled_bias_wave_fails(change):
    time = uneven_time()
    wave = 0.33 + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    if change == "short":
        time, wave = time[time < 1.5 * PERIOD], wave[time < 1.5 * PERIOD]
    elif change == "nan":
        wave[len(wave) // 2] = np.nan
    elif change == "backwards":
        time = time.copy()
        time[len(time) // 2] = time[len(time) // 2 - 2]
    else:
        wave = wave[:-1]
    with pytest.raises(WaveError):
        amplitudes(time, wave, PERIOD, 2, (1, 2))
