import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import order_post as post
from benches.order_post import EDGE_GUARD, FIRST_RISE, PERIOD, TAPS
from benches.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
EDGE = 10e-12
REF_LATENCY = 40e-12
BUFFER = 20e-12
FLOP = 20e-12
CLOCK_LAG = 90e-12
CYCLES = 56
TIME = np.arange(0, FIRST_RISE + CYCLES * PERIOD, 0.5e-12)

# the main run's plan as the deck prints it: sweep, guard, periods A, B, C and in, rest of the sweep
PERIODS = [0, 0, 20, 0, 0, 0, 0, -20, 0, 0, 0, 0, 0, 0, 0, 20, 0, 0, -20, 0, 0, 0, 0, 0,
           0, 10, -10, 10, -10, 10, -10, 0]
SWEEP = [17.0, 13.2, 16.5, 13.7, 16.0, 14.2, 15.5, 14.7]
LATE_EDGE, EARLY_EDGE = 15.2, 14.0


def plan():
    cycles = {cycle: (0.0, 0) for cycle in range(1, 55)}
    sweep = [sign * magnitude * 1e-12 for magnitude in SWEEP for sign in (1, -1)]
    sweep_cycles = list(range(4, 10)) + list(range(44, 54))
    for cycle, target in zip(sweep_cycles, sweep):
        cycles[cycle] = (target, post.SWEEP)
    for index, target in enumerate(PERIODS):
        cycles[12 + index] = (target * 1e-12, post.FIRST_PERIOD + index // 8)
    return cycles


def square(intervals, time=TIME):
    """A full-swing wave high over each (rise, fall) interval, with linear edges of EDGE."""
    wave = np.zeros_like(time)
    for rise, fall in intervals:
        up = np.clip((time - rise + EDGE / 2) / EDGE, 0, 1)
        down = np.clip((time - fall + EDGE / 2) / EDGE, 0, 1)
        wave += up - down
    return VDD * wave


def clock(rise, high=PERIOD / 2, time=TIME):
    return square([(rise + n * PERIOD, rise + n * PERIOD + high) for n in range(-1, CYCLES + 1)], time)


def tap_rise(tap, delay, period=PERIOD):
    """Rising time of ph[tap] after ref rises, for a line of the given delay, within one period."""
    stage = delay / 4
    if 1 <= tap <= 4:
        time = tap * stage
    elif tap == 0:
        time = 4 * stage + period / 2
    else:
        time = (tap - 4) * stage + period / 2
    return time % period


def reads_from(offsets, early_edge=EARLY_EDGE * 1e-12, late_edge=LATE_EDGE * 1e-12):
    return {cycle: (int(offset <= -early_edge), int(offset >= late_edge)) for cycle, offset in offsets.items()}


def main_columns(offsets, reads, lost=()):
    """Waveforms of a main run whose ph0 sits at offsets[n] from ref in cycle n and whose window flops read reads[n]."""
    cycles = range(0, CYCLES)
    refd = {n: FIRST_RISE + n * PERIOD + REF_LATENCY + BUFFER for n in cycles}
    fbd = {n: refd[n] + offsets.get(n, 0.0) for n in cycles}
    columns = {"time": TIME}
    columns["v(xl.ref)"] = clock(FIRST_RISE + REF_LATENCY)
    columns["v(xl.refd)"] = square([(refd[n], refd[n] + PERIOD / 2) for n in cycles])
    columns["v(xl.fbd)"] = square([(fbd[n], fbd[n] + PERIOD / 2) for n in cycles])
    columns["v(xl.xdetect.refdelayed)"] = square([(refd[n] + 12e-12, refd[n] + 12e-12 + PERIOD / 2) for n in cycles])
    for tap in range(TAPS):
        columns[f"v(xl.ph{tap})"] = clock(FIRST_RISE + REF_LATENCY + tap_rise(tap, 100e-12))
    columns["v(xl.ph0)"] = square([(fbd[n] - BUFFER, fbd[n] - BUFFER + PERIOD / 2) for n in cycles])
    clock_start = FIRST_RISE + 3 * PERIOD + CLOCK_LAG
    clock_edges = [clock_start + 8 * PERIOD * k for k in range(8)]
    columns["v(clk625)"] = square([(edge, edge + 4 * PERIOD) for edge in clock_edges])

    # flops hold a read from one clock edge to the next
    early = [(refd[n] + FLOP, refd[n + 1] + FLOP) for n in cycles[:-1] if reads.get(n, (0, 0))[0]]
    late = [(fbd[n] + FLOP, fbd[n + 1] + FLOP) for n in cycles[:-1] if reads.get(n, (0, 0))[1]]
    lead = [(refd[n] + FLOP, refd[n + 1] + FLOP) for n in cycles[:-1] if offsets.get(n, 0.0) < -3e-12]
    columns["v(xl.xdetect.early)"] = square(early)
    columns["v(xl.xdetect.late)"] = square(late)
    columns["v(xl.lead)"] = square(lead)

    # a hold reads 1 through the period after any event in its own period
    for side, pulses in (("early", early), ("late", late)):
        held = []
        for start, stop in zip(clock_edges, clock_edges[1:]):
            if any(rise < stop and fall > start for rise, fall in pulses) and (side, start) not in lost:
                held.append((stop + 30e-12, stop + 8 * PERIOD + 30e-12))
        columns[f"v(xl.win_{side})"] = square(held)
    for k in range(TAPS):
        columns[f"v(xl.order{k})"] = np.zeros_like(TIME)
        columns[f"v(long{k})"] = np.full_like(TIME, VDD)
    columns["v(xl.xdetect.xearly.clkb)"] = VDD - square([(refd[n] + 4e-12, refd[n] + 4e-12 + PERIOD / 2) for n in cycles])
    columns["v(xl.xdetect.xholdearly.ckb)"] = VDD - square([(edge + 8e-12, edge + 8e-12 + 4 * PERIOD) for edge in clock_edges])
    columns["v(xl.xdetect.xholdearly.ckd)"] = square([(edge + 56e-12, edge + 56e-12 + 4 * PERIOD) for edge in clock_edges])
    return columns


def placed(shift=0.0):
    return {cycle: target + shift * (role >= post.FIRST_PERIOD) for cycle, (target, role) in plan().items()}


FOUND = {"lock": {"band": 4, "vctrl_v": 0.3495, "offset": 0.0}}


def run_main(offsets=None, reads=None, lost=()):
    offsets = placed() if offsets is None else offsets
    reads = reads_from(offsets) if reads is None else reads
    main = post.read_main(main_columns(offsets, reads, lost), plan(), VDD)
    return post.figures_of(FOUND, main, VDD)


@pytest.fixture(scope="module")
def right():
    return run_main()


def test_a_main_run_that_reads_right_passes_and_gives_its_edges(right):
    figures, failures = right
    assert failures == []
    assert figures["detect_ok"] == 1 and figures["window_ok"] == 1 and figures["hold_ok"] == 1
    assert figures["window_late_ps"] == pytest.approx(15.1, abs=0.01)
    assert figures["window_early_ps"] == pytest.approx(13.95, abs=0.01)
    assert figures["delta_ps"] == pytest.approx(13.95, abs=0.01)
    assert figures["placement_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["wdelay_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["path_ref_ps"] == pytest.approx(BUFFER * 1e12, abs=0.05)
    assert figures["lock_delay_ps"] == pytest.approx(100.0, abs=0.1)
    assert figures["long_ratio"] == pytest.approx(1.5, abs=0.001)
    assert figures["order_lock_bits"] == 0 and figures["order_long_bits"] == 255
    assert figures["hold_clear_ps"] == pytest.approx(48.0, abs=0.5)
    assert figures["flop_clkb_ps"] == pytest.approx(4.0, abs=0.1)


def test_delta_is_the_narrower_side_in_either_order():
    offsets = placed()
    figures, failures = run_main(offsets, reads_from(offsets, early_edge=15.2e-12, late_edge=14.0e-12))
    assert failures == []
    assert figures["window_early_ps"] == pytest.approx(15.1, abs=0.01)
    assert figures["window_late_ps"] == pytest.approx(13.95, abs=0.01)
    assert figures["delta_ps"] == pytest.approx(13.95, abs=0.01)


def test_ph0_that_lags_its_buffer_path_shows_as_a_ref_lead():
    offsets = placed()
    columns = main_columns(offsets, reads_from(offsets))
    columns["v(xl.ph0)"] = np.roll(columns["v(xl.ph0)"], -int(2e-12 / 0.5e-12))
    figures, _ = post.figures_of(FOUND, post.read_main(columns, plan(), VDD), VDD)
    assert figures["ref_lead_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["path_fb_ps"] == pytest.approx(BUFFER * 1e12 + 2.0, abs=0.05)


def test_an_event_short_of_its_target_fails_the_window_alone():
    offsets = placed()
    offsets[14] = 18.8e-12
    figures, failures = run_main(offsets)
    assert figures["window_ok"] == 0 and figures["hold_ok"] == 1 and figures["detect_ok"] == 1
    assert figures["placement_error_ps"] == pytest.approx(1.2, abs=0.01)
    assert any("cycle 14" in text for text in failures)
    offsets[14] = 19.3e-12
    figures, failures = run_main(offsets)
    assert figures["window_ok"] == 1 and figures["placement_error_ps"] == pytest.approx(0.7, abs=0.01)


def test_swapped_early_and_late_flops_fail_the_window():
    offsets = placed()
    roles = plan()
    reads = {cycle: (late, early) if roles[cycle][1] >= post.FIRST_PERIOD else (early, late)
             for cycle, (early, late) in reads_from(offsets).items()}
    figures, failures = run_main(offsets, reads)
    assert figures["window_ok"] == 0


def test_a_lost_event_fails_the_hold_alone():
    lost = {("late", FIRST_RISE + 3 * PERIOD + CLOCK_LAG + 8 * PERIOD)}
    figures, failures = run_main(lost=lost)
    assert figures["hold_ok"] == 0 and figures["window_ok"] == 1
    assert any("win_late" in text for text in failures)


def test_a_hold_set_without_an_event_fails_the_hold_alone():
    offsets = placed()
    columns = main_columns(offsets, reads_from(offsets))
    end = FIRST_RISE + 3 * PERIOD + CLOCK_LAG + 5 * 8 * PERIOD
    columns["v(xl.win_early)"] = np.maximum(columns["v(xl.win_early)"], square([(end + 30e-12, end + 400e-12)]))
    figures, failures = post.figures_of(FOUND, post.read_main(columns, plan(), VDD), VDD)
    assert figures["hold_ok"] == 0 and figures["window_ok"] == 1
    assert any("with no event" in text for text in failures)


def test_an_in_window_cycle_read_out_fails_the_window():
    offsets = placed()
    reads = reads_from(offsets)
    reads[37] = (0, 1)
    figures, failures = run_main(offsets, reads)
    assert figures["window_ok"] == 0 and any("cycle 37: late reads 1" in text for text in failures)


def test_order_words_fail_either_way():
    offsets = placed()
    for name, value in (("v(xl.order3)", VDD), ("v(long5)", 0.0)):
        columns = main_columns(offsets, reads_from(offsets))
        columns[name] = np.full_like(TIME, value)
        figures, _ = post.figures_of(FOUND, post.read_main(columns, plan(), VDD), VDD)
        assert figures["detect_ok"] == 0 and figures["window_ok"] == 1


def test_a_sweep_that_does_not_bracket_an_edge_is_an_error():
    offsets = placed()
    with pytest.raises(WaveError):
        run_main(offsets, reads_from(offsets, late_edge=20e-12))
    with pytest.raises(WaveError):
        run_main(offsets, reads_from(offsets, early_edge=12e-12))


def test_a_period_that_does_not_fit_between_clk625_edges_is_an_error():
    moved = {cycle: (target, role) for cycle, (target, role) in plan().items()}
    moved[44] = (0.0, post.FIRST_PERIOD + 3)
    offsets = placed()
    with pytest.raises(WaveError):
        post.read_main(main_columns(offsets, reads_from(offsets)), moved, VDD)


def test_window_edge_is_where_the_flop_output_crosses_half_the_supply():
    offsets = [11e-12, 8e-12, 12e-12, 10e-12, 9e-12]
    levels = [0.5, 0.0, 0.7, 0.2, 0.05]
    assert post.window_edge(offsets, levels, VDD) == pytest.approx(10.5e-12)
    assert post.window_edge([-offset for offset in offsets], levels, VDD) == pytest.approx(10.5e-12)
    assert post.window_edge(offsets[::-1], levels[::-1], VDD) == pytest.approx(10.5e-12)
    assert post.window_edge([8e-12, 9e-12, 10e-12], [0.3, 0.32, 0.4], VDD) == pytest.approx(9.25e-12)


def test_window_edge_outside_the_sweep_or_garbled_is_an_error():
    with pytest.raises(WaveError):
        post.window_edge([8e-12, 9e-12], [0.7, 0.7], VDD)
    with pytest.raises(WaveError):
        post.window_edge([8e-12, 9e-12], [0.0, 0.0], VDD)
    with pytest.raises(WaveError):
        post.window_edge([8e-12, -9e-12], [0.0, 0.7], VDD)
    with pytest.raises(WaveError):
        post.window_edge([8e-12], [0.0, 0.7], VDD)
    with pytest.raises(WaveError):
        post.window_edge([8e-12, 9e-12, 10e-12, 11e-12], [0.0, 0.5, 0.1, 0.6], VDD)
    with pytest.raises(WaveError):
        post.window_edge([8e-12, 9e-12], [0.0, float("nan")], VDD)


EDGES = [1e-9, 2.6e-9, 4.2e-9, 5.8e-9]


def test_hold_reports_each_event_in_its_own_period():
    events = [(1.5e-9, 1.7e-9), (4.5e-9, 4.7e-9)]
    assert post.hold_check(EDGES, events, [1, 0, 1]) == []
    assert len(post.hold_check(EDGES, events, [0, 1, 1])) == 2
    assert len(post.hold_check(EDGES, events, [1, 0, 0])) == 1


def test_hold_may_report_an_event_at_a_sample_edge_in_the_next_period():
    events = [(2.6e-9 - EDGE_GUARD / 2, 2.8e-9)]
    assert post.hold_check(EDGES, events, [0, 1, 0]) == []
    assert post.hold_check(EDGES, events, [1, 1, 0]) == []
    assert len(post.hold_check(EDGES, events, [0, 0, 0])) == 1
    early = [(2.6e-9 - 3 * EDGE_GUARD, 2.5e-9)]
    assert len(post.hold_check(EDGES, early, [0, 1, 0])) == 2
    with pytest.raises(WaveError):
        post.hold_check(EDGES, [], [0, 0])


def test_expected_reads_of_each_target():
    assert post.expected_reads(0.0) == (0, 0, None)
    assert post.expected_reads(10e-12) == (0, 0, 0)
    assert post.expected_reads(-10e-12) == (0, 0, 1)
    assert post.expected_reads(20e-12) == (0, 1, 0)
    assert post.expected_reads(-20e-12) == (1, 0, 1)


def test_level_reads_static_values_and_rejects_a_glitch():
    flat = np.zeros_like(TIME)
    assert post.level(TIME, flat, 0, 1e-9, VDD) == 0
    assert post.level(TIME, flat + VDD, 0, 1e-9, VDD) == 1
    glitch = flat.copy()
    glitch[(TIME > 0.5e-9) & (TIME < 0.52e-9)] = 0.4
    with pytest.raises(WaveError):
        post.level(TIME, glitch, 0, 1e-9, VDD)
    assert post.level_or_none(TIME, glitch, 0, 1e-9, VDD) is None
    with pytest.raises(WaveError):
        post.level_or_none(TIME, glitch, 30e-9, 40e-9, VDD)
    assert post.word([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    with pytest.raises(WaveError):
        post.word([0, None])


def test_delay_gives_rising_and_falling_edges_apart():
    source = clock(0.0)
    output = clock(12e-12, high=PERIOD / 2 - 4e-12)
    rising, falling = post.delay(TIME, source, output, VDD, 0.3e-9, 1.5e-9)
    assert rising == pytest.approx(12e-12, abs=0.05e-12)
    assert falling == pytest.approx(8e-12, abs=0.05e-12)
    with pytest.raises(WaveError):
        post.delay(TIME, source, np.zeros_like(TIME), VDD, 0.3e-9, 1.5e-9)


def test_line_delay_sums_the_four_stages():
    taps = [clock(tap_rise(tap, 96e-12)) for tap in range(TAPS)]
    assert post.line_delay(TIME, clock(0.0), taps, VDD, 0.3e-9) == pytest.approx(96e-12, abs=0.1e-12)
    taps[3] = np.zeros_like(TIME)
    with pytest.raises(WaveError):
        post.line_delay(TIME, clock(0.0), taps, VDD, 0.3e-9)


LOG = """orderforce 0.354815 0.499601
orderclock 3
orderread 0 4 0.354815 1 0.69 -6.504E-13 -4.05E-13 -2.81E-13
ordercal 0.349486 -3.9918E-15 1.2186E-11 1.01 0.92 0.89 1.12
orderplan 1 0 0
orderplan 4 1.7E-11 1
orderlock 4 0.349486 -3.9918E-15
cpu_min = 1.5
"""


def test_log_lines_are_read_by_their_keys():
    found = post.parse_log(LOG)
    assert found["clock"] == 3 and found["lock"]["band"] == 4
    assert found["lock"]["vctrl_v"] == pytest.approx(0.349486)
    assert found["plan"][4] == (pytest.approx(17e-12), post.SWEEP)
    assert found["reads"][0]["offsets"][2] == pytest.approx(-0.281e-12)
    assert found["reads"][0]["lead_v"] == pytest.approx(0.69)
    assert found["force"] == {"mid_v": pytest.approx(0.354815), "top_v": pytest.approx(0.499601)}
    assert found["cal"][0]["gains"] == pytest.approx([1.01, 0.92, 0.89, 1.12])


@pytest.mark.parametrize("text", [
    LOG + "ordererror band 0 reads late at the window top\n",
    LOG.replace("orderlock 4 0.349486 -3.9918E-15\n", ""),
    LOG.replace("orderplan 4 1.7E-11 1", "orderplan 4 1.7E-11"),
    LOG.replace("orderforce 0.354815 0.499601\n", ""),
    LOG.replace(" 1 0.69 ", " 1 "),
    LOG.replace("0.349486 -3.9918E-15 1.2186E-11", "0.349486 nan 1.2186E-11"),
    "",
])
def test_an_error_or_a_missing_or_garbled_line_fails(text):
    with pytest.raises(WaveError):
        post.parse_log(text)


def test_post_without_its_environment_or_its_files_fails(tmp_path):
    script = str(ROOT / "benches" / "order_post.py")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "detect_ok" not in result.stdout
    (tmp_path / "run.log").write_text(LOG)
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "main.txt" in result.stderr


def deck_lines():
    text = (ROOT / "benches" / "order.sp").read_text()
    return text[:text.index(".control")].splitlines()


def test_long_samplers_watch_the_outputs_in_the_order_of_a_line_at_one_and_a_half_periods():
    samplers = {}
    for line in deck_lines():
        fields = line.split()
        if fields and re.fullmatch(r"xlong\d", fields[0]):
            assert fields[-1] == "osamp"
            samplers[int(fields[0][5:])] = (fields[1], fields[2])
    assert sorted(samplers) == list(range(TAPS))

    # sampler k of a line at 1.5 T sees ph[k + 2] on ph[k], and that line puts ph[k] where the locked one puts ph[3k]
    for k, (data, clock_net) in samplers.items():
        assert clock_net == f"xl.out{3 * k % TAPS}"
        assert data == f"xl.out{3 * (k + 2) % TAPS}"
    for tap in range(TAPS):
        assert tap_rise(tap, 1.5 * PERIOD) == pytest.approx(tap_rise(3 * tap % TAPS, PERIOD / 2), abs=1e-15)


def test_deck_loads_the_line_with_scaled_passives_and_clocks_the_detector_from_the_divider():
    lines = deck_lines()
    assert "xdiv xl.ck clk625 vdd 0 div8" in lines
    assert any(line.startswith("xl ") for line in lines)
    assert any(line.startswith("+ ") and line.split()[-1] == "loaded_line" for line in lines)
    assert not any("lulvane" in line or " cfilt" in line for line in lines)

    # the detector buffers drive the detector and its release as in the core, and the pump drives vctrl
    cells = {line.split()[-1]: line.split()[1:-1] for line in lines if line[:1] == "x"}
    assert cells["pfd"][:2] == ["xl.refd", "xl.fbd"] and cells["retime"][:2] == ["xl.refd", "xl.fbd"]
    assert cells["cp"][4] == "xl.vbcp" and cells["cp"][7] == "vctrl"
    for line in lines:
        if line[:1] == "r":
            assert "res_scale" in line, line
        if line[:1] == "c":
            assert "cap_scale" in line or "wire_scale" in line, line
