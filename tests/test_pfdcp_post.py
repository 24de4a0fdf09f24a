import numpy as np
import pytest

from benches import pfdcp_post as post
from benches.waves import WaveError

VDD = 0.7
PERIOD = 200e-12
CURRENT = 40e-6
STEP = 0.25e-12
STOP = 1.3e-9
LEVELS = [0.2 + k * 0.05 for k in range(7)]


def run(offset, delay=10e-12, reset=20e-12, lead=None, release=150e-12, first=700e-12, drop=None,
        swap=False, early=False, up_current=CURRENT, down_current=CURRENT):
    """Waves of an ideal detector and pump: ref rises every period from 100 ps, fb offset later."""
    time = np.arange(0, STOP, STEP)
    ref, fb, up, dn = (np.zeros_like(time) for _ in range(4))
    rel = np.where(time > release, VDD, 0.0)
    for n in range(7):
        r = 100e-12 + n * PERIOD
        f = r + offset
        ref[(time >= r) & (time < r + PERIOD / 2)] = VDD
        fb[(time >= f) & (time < f + PERIOD / 2)] = VDD
        if max(r, f) < first:
            continue
        end = max(r, f) + delay + reset
        up[(time >= r + delay) & (time < end)] = VDD
        if n != drop:
            dn[(time >= f + delay) & (time < end)] = VDD
    if early:
        up[(time > 50e-12) & (time < 60e-12)] = VDD
    if swap:
        up, dn = dn, up
    current = up_current * (up > 0) - down_current * (dn > 0)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "v(rel)": rel, "i(vhold)": current}


def test_run_of_an_ideal_detector():
    result = post.measure_run(run(50e-12), VDD)
    assert result["edges_ok"]
    assert result["charge"] == pytest.approx(CURRENT * 50e-12, rel=0.01)
    assert result["offset"] == pytest.approx(50e-12, abs=0.1e-12)
    assert result["overlaps"] == pytest.approx([20e-12, 20e-12], abs=0.5e-12)
    assert result["loops"] == pytest.approx([30e-12, 30e-12], abs=0.5e-12)
    assert result["quiet"] and result["first"] == "up"
    assert post.measure_run(run(-50e-12), VDD)["charge"] == pytest.approx(-CURRENT * 50e-12, rel=0.01)


def test_long_offset_stays_inside_the_cycle():
    result = post.measure_run(run(-90e-12, reset=65e-12), VDD)
    assert result["edges_ok"]
    assert result["charge"] == pytest.approx(-CURRENT * 90e-12, rel=0.01)
    assert result["loops"] == pytest.approx([75e-12, 75e-12], abs=0.5e-12)


def test_a_dropped_edge_is_caught():
    assert not post.measure_run(run(20e-12, drop=5), VDD)["edges_ok"]


def test_release_to_the_leading_side():
    assert post.release_ok(post.measure_run(run(-20e-12), VDD), lead=1)
    assert not post.release_ok(post.measure_run(run(-20e-12), VDD), lead=0)
    assert post.release_ok(post.measure_run(run(20e-12), VDD), lead=0)
    assert not post.release_ok(post.measure_run(run(20e-12, early=True), VDD), lead=0)


def test_missing_column_or_edges_fail():
    columns = run(0.0)
    del columns["i(vhold)"]
    with pytest.raises(WaveError):
        post.measure_run(columns, VDD)
    columns = run(0.0)
    columns["v(fb)"] = np.zeros_like(columns["time"])
    with pytest.raises(WaveError):
        post.measure_run(columns, VDD)
    columns = run(0.0)
    columns["v(rel)"] = np.zeros_like(columns["time"])
    with pytest.raises(WaveError):
        post.measure_run(columns, VDD)


OFFSETS = {"mid": [0, 5, -5, 10, -10, 20, -20, 50, -50, 90, -90], "low": [0, 5, -5, 50, -50, 90, -90],
           "high": [0, 5, -5, 50, -50, 90, -90]}


def sweeps(shift=0.0, swap=False, down_current=CURRENT):
    runs, measured = [], []
    for place, offsets in OFFSETS.items():
        for offset in offsets:
            runs.append((place, 0.35, offset, int(offset < 0)))
            columns = run((offset - shift) * 1e-12, swap=swap, down_current=down_current)
            measured.append(post.measure_run(columns, VDD))
    return runs, measured


def test_sweeps_of_an_ideal_detector():
    figures = post.sweep_figures(*sweeps())
    assert figures["edges_ok"] == 1 and figures["monotonic"] == 1 and figures["retime_ok"] == 1
    assert figures["retime_cases"] == 14
    assert figures["overlap_min_ps"] == pytest.approx(20, abs=0.5)
    assert figures["reset_loop_ps"] == pytest.approx(30, abs=0.5)
    assert figures["zero_offset_ps"] == pytest.approx(0, abs=0.2)
    assert figures["cp_up_ua"] == pytest.approx(40, rel=0.02)


def test_shifted_zero_and_unequal_slopes():
    figures = post.sweep_figures(*sweeps(shift=2.0))
    assert figures["zero_offset_mid_ps"] == pytest.approx(2.0, abs=0.2)
    figures = post.sweep_figures(*sweeps(down_current=44e-6))
    assert figures["cp_dn_ua"] == pytest.approx(44, rel=0.02)
    assert figures["cp_slope_mismatch_pct"] == pytest.approx(200 * 4 / 84, rel=0.05)


def test_swapped_outputs_fail():
    runs, measured = sweeps(swap=True)
    with pytest.raises(WaveError):
        post.sweep_figures(runs, measured)
    assert not post.release_ok(measured[3], lead=0)
    assert not post.charge_monotonic({offset: -offset * 1e-16 for offset in OFFSETS["low"]})


def test_sweeps_missing_a_place_or_lead_fail():
    runs, measured = sweeps()
    keep = [index for index, entry in enumerate(runs) if entry[0] != "high"]
    with pytest.raises(WaveError):
        post.sweep_figures([runs[k] for k in keep], [measured[k] for k in keep])
    index = runs.index(("mid", 0.35, 20, 0))
    runs[index] = ("mid", 0.35, 20, 1)
    with pytest.raises(WaveError):
        post.sweep_figures(runs, measured)


def pump_text(both=None, idle=None):
    both, idle = both or {}, idle or {}
    lines = []
    for level in LEVELS:
        lines += [f"pump 1 0 {level:.4f} 4.0e-05", f"pump 0 1 {level:.4f} -4.0e-05",
                  f"pump 1 1 {level:.4f} {both.get(level, 0.0):.3e}", f"pump 0 0 {level:.4f} {idle.get(level, 0.0):.3e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign", [1, -1])
def test_static_mismatch_takes_the_worst_level(sign):
    low, high = LEVELS[0], LEVELS[-1]
    for values in ({low: 0.4e-6, high: 1.2e-6}, {low: 1.2e-6, high: 0.4e-6}):
        currents, levels = post.read_pump(pump_text(both={k: sign * v for k, v in values.items()}))
        assert post.static_mismatch(currents, levels) == pytest.approx(3.0)


@pytest.mark.parametrize("worst", [0, -1])
def test_leakage_offset_takes_the_worst_level(worst):
    currents, levels = post.read_pump(pump_text(idle={LEVELS[worst]: -2e-8, LEVELS[3]: 1e-8}))
    assert post.leakage_offset(currents, levels) == pytest.approx(2e-8 * PERIOD / 4e-5)


def test_pump_lines_missing_or_garbled_fail():
    text = pump_text()
    with pytest.raises(WaveError):
        post.read_pump(text.replace("pump 1 1 0.2000 0.000e+00", "pump 1 1 0.2000 x"))
    with pytest.raises(WaveError):
        post.read_pump(text.replace("pump 1 1 0.2000", "pump 2 1 0.2000"))
    with pytest.raises(WaveError):
        post.read_pump("\n".join(text.splitlines()[:-1]))
    currents, levels = post.read_pump(text.replace("pump 0 1 0.3500 -4.0e-05", "pump 0 1 0.3500 4.0e-05"))
    with pytest.raises(WaveError):
        post.static_mismatch(currents, levels)


def head_text(tail=None):
    tail = tail or {}
    return "\n".join(f"head {level:.4f} {0.1 + tail.get(level, 0.05):.4f} 0.1 0.2 0.1 0.3 -0.15 0.3 0.12"
                     for level in LEVELS) + "\n"


def test_headroom_of_known_margins_either_way():
    for values in ({LEVELS[0]: 0.012, LEVELS[-1]: 0.03}, {LEVELS[0]: 0.03, LEVELS[-1]: 0.012}):
        least = post.read_headroom(head_text(values))
        assert least["tail"] == pytest.approx(0.012)
        assert least["source"] == pytest.approx(0.15)


def test_headroom_missing_or_garbled_fails():
    text = head_text()
    with pytest.raises(WaveError):
        post.read_headroom("")
    with pytest.raises(WaveError):
        post.read_headroom(text.replace("head 0.2000 0.1500", "head 0.2000 -0.1500"))
    with pytest.raises(WaveError):
        post.read_headroom(text.replace("head 0.2000 0.1500 0.1", "head 0.2000 0.1500"))
    with pytest.raises(WaveError):
        post.read_headroom("\n".join(text.splitlines()[1:]))


def test_force_and_capacitance_lines():
    assert post.read_force("force top 0.4996\nforce mid 0.3548\n") == {"top": 0.4996, "mid": 0.3548}
    with pytest.raises(WaveError):
        post.read_force("force top 0.4996\n")
    with pytest.raises(WaveError):
        post.read_force("force top 0.4996\nforce mid x\n")
    assert post.read_capacitance("cap 0.2 9e-14\ncap 0.35 1.04e-13\ncap 0.5 9.4e-14\n")[0.35] == pytest.approx(1.04e-13)
    with pytest.raises(WaveError):
        post.read_capacitance("cap 0.2 9e-14\ncap 0.35 -1e-13\ncap 0.5 9.4e-14\n")
    with pytest.raises(WaveError):
        post.read_capacitance("cap 0.2 9e-14\ncap 0.35 1e-13\n")


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_whole_run_folder(tmp_path, monkeypatch, capsys):
    lines = ["supply 0.7", pump_text().strip(), head_text().strip(), "cap 0.2 9e-14", "cap 0.35 1.04e-13",
             "cap 0.5 9.4e-14", "force top 0.4996", "force mid 0.3548"]
    index = {"mid": 0, "low": 1, "high": 2}
    for place, offsets in OFFSETS.items():
        for offset in offsets:
            lines.append(f"sweep {index[place]} 0.35 {offset} 1e-11 {int(offset < 0)}")
            write_columns(tmp_path / f"sweep_{index[place]}_{offset}.dat", run(offset * 1e-12))
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["force_error_mv"]) == pytest.approx(-0.4, abs=1e-6)
    assert float(printed["force_mid_error_mv"]) == pytest.approx(4.8, abs=1e-6)
    assert int(printed["edges_ok"]) == 1 and int(printed["retime_ok"]) == 1
    assert "cpu_min" not in printed

    (tmp_path / "sweep_2_90.dat").unlink()
    assert post.main() != 0
