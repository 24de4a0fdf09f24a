import numpy as np
import pytest

from benches import pfdcp
from benches.waves import WaveError, crossings

VDD = 0.7
STEP = 0.25e-12
CURRENT = 40e-6


def detector(offset_list, delay=10e-12, reset=20e-12, drop=None, swap=False):
    """Waveforms of an ideal detector and pump for the sweep of offset_list."""
    _, ref_times, offsets = pfdcp.sweep_deck("h", "n", VDD, VDD / 2, offset_list, "w.dat")
    time = np.arange(0, ref_times[-1] + 2 * pfdcp.PERIOD, STEP)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for n, (r, o) in enumerate(zip(ref_times, offsets)):
        f = r + o
        ref[(time >= r) & (time < r + pfdcp.PERIOD / 2)] = VDD
        fb[(time >= f) & (time < f + pfdcp.PERIOD / 2)] = VDD
        end = max(r, f) + delay + reset
        up[(time >= r + delay) & (time < end)] = VDD
        if n != drop:
            dn[(time >= f + delay) & (time < end)] = VDD
    if swap:
        up, dn = dn, up
    current = CURRENT * ((up > 0).astype(float) - (dn > 0).astype(float))
    columns = {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "i(vhold)": current}
    return columns, ref_times, offsets


def test_clock_source_rises_where_asked():
    rises = [100e-12, 300e-12]
    points = pfdcp.clock_pwl(rises, VDD, 600e-12).split()
    time = np.array([float(p[:-1]) * 1e-12 for p in points[::2]])
    level = np.array([float(v) for v in points[1::2]])
    assert crossings(time, level, VDD / 2) == pytest.approx(rises, abs=1e-15)
    assert crossings(time, level, VDD / 2, rising=False) == pytest.approx([200e-12, 400e-12], abs=1e-15)


def test_clock_source_stays_low_before_an_early_step():
    rises = [100e-12, 300e-12, 410e-12]
    points = pfdcp.clock_pwl(rises, VDD, 800e-12).split()
    time = np.array([float(p[:-1]) * 1e-12 for p in points[::2]])
    level = np.array([float(v) for v in points[1::2]])
    assert crossings(time, level, VDD / 2) == pytest.approx(rises, abs=1e-15)
    assert crossings(time, level, VDD / 2, rising=False) == pytest.approx([200e-12, 360e-12, 510e-12], abs=1e-15)


def test_charge_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where((time > 0.2e-9) & (time < 0.4e-9), 40e-6, 0.0)
    assert pfdcp.charge(time, current, 0, 1e-9) == pytest.approx(8e-15, rel=0.01)
    assert pfdcp.charge(time, -current, 0, 1e-9) == pytest.approx(-8e-15, rel=0.01)


def test_sweep_of_an_ideal_detector():
    offset_list = [-90, -50, -5, 0, 5, 50, 90]
    columns, ref_times, offsets = detector(offset_list)
    edges_ok, overlaps, loops, charges = pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)
    assert edges_ok
    assert min(overlaps) == pytest.approx(20e-12, abs=0.5e-12)
    assert max(loops) == pytest.approx(30e-12, abs=0.5e-12)
    assert charges[50] == pytest.approx(CURRENT * 50e-12, rel=0.02)
    assert charges[-90] == pytest.approx(-CURRENT * 90e-12, rel=0.02)
    assert pfdcp.charge_monotonic(charges)
    assert pfdcp.zero_charge_offset(charges) == pytest.approx(0, abs=0.3)
    up, down = pfdcp.pump_currents(charges)
    assert up == pytest.approx(CURRENT, rel=0.02) and down == pytest.approx(CURRENT, rel=0.02)


def test_a_dropped_edge_is_caught():
    offset_list = [-50, 0, 50]
    columns, ref_times, offsets = detector(offset_list, drop=pfdcp.SETTLE_CYCLES * 2 + 1)
    edges_ok, _, _, _ = pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)
    assert not edges_ok


def test_swapped_outputs_give_the_wrong_sign():
    offset_list = [-50, -5, 0, 5, 50]
    columns, ref_times, offsets = detector(offset_list, swap=True)
    _, _, _, charges = pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)
    assert charges[50] < 0
    assert not pfdcp.charge_monotonic(charges)


def test_missing_column_fails():
    offset_list = [-50, 0, 50]
    columns, ref_times, offsets = detector(offset_list)
    del columns["i(vhold)"]
    with pytest.raises(WaveError):
        pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)


def test_missing_clock_edges_fail():
    offset_list = [-50, 0, 50]
    columns, ref_times, offsets = detector(offset_list)
    columns["v(fb)"] = np.zeros_like(columns["time"])
    with pytest.raises(WaveError):
        pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)


def test_monotonic_needs_rise_and_sign():
    good = {-10: -0.4e-15, 0: 0.0, 10: 0.4e-15}
    assert pfdcp.charge_monotonic(good)
    assert not pfdcp.charge_monotonic({-10: -0.4e-15, 0: 0.5e-15, 10: 0.4e-15})
    assert not pfdcp.charge_monotonic({-10: 0.1e-15, 0: 0.2e-15, 10: 0.4e-15})
    with pytest.raises(WaveError):
        pfdcp.charge_monotonic({-10: -0.4e-15, 10: 0.4e-15})


def test_zero_charge_offset_of_a_shifted_line():
    charges = {o: 40e-6 * (o - 2) * 1e-12 for o in (-50, -5, 0, 5, 50)}
    assert pfdcp.zero_charge_offset(charges) == pytest.approx(2.0)
    with pytest.raises(WaveError):
        pfdcp.zero_charge_offset({o: 1e-15 for o in (-5, 0, 5)})


@pytest.mark.parametrize("up, down", [(40e-6, 44e-6), (44e-6, 40e-6)])
def test_pump_mismatch_either_way(up, down):
    charges = {o: (up if o > 0 else down) * o * 1e-12 for o in (-90, -50, 0, 50, 90)}
    found_up, found_down = pfdcp.pump_currents(charges)
    assert found_up == pytest.approx(up) and found_down == pytest.approx(down)
    assert pfdcp.mismatch_pct(found_up, found_down) == pytest.approx(200 * 4 / 84)


def test_pump_currents_need_both_sides():
    with pytest.raises(WaveError):
        pfdcp.pump_currents({-90: -3e-15, 0: 0.0, 50: 2e-15, 90: 3e-15})
    with pytest.raises(WaveError):
        pfdcp.pump_currents({-90: 3e-15, -50: 1e-15, 50: 2e-15, 90: 3e-15})


def test_force_settling_of_a_known_exponential():
    tau, start = 0.4e-9, 0.2e-9
    time = np.linspace(0, 10e-9, 20001)
    force = np.where(time > start, VDD, 0.0)
    vctrl = np.where(time > start, 0.5 * (1 - np.exp(-(time - start) / tau)), 0.0)
    final, settle = pfdcp.measure_force({"time": time, "v(force_top)": force, "v(vctrl)": vctrl}, VDD)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert settle == pytest.approx(tau * np.log(50), rel=0.01)


def test_force_without_its_edge_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveError):
        pfdcp.measure_force({"time": time, "v(force_top)": np.zeros(11), "v(vctrl)": np.zeros(11)}, VDD)


def release_waves(order):
    """One release at 1 ns with lead = 1, then detector pulses in the given order."""
    time = np.arange(0, 3e-9, 1e-12)
    rel = np.where((time > 1e-9) & (time < 2.5e-9), VDD, 0.0)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for index, name in enumerate(order):
        start = 1.2e-9 + index * 0.2e-9
        wave = up if name == "up" else dn
        wave[(time > start) & (time < start + 30e-12)] = VDD
    return {"time": time, "v(rel)": rel, "v(up)": up, "v(dn)": dn}


def test_release_to_the_leading_side():
    releases = [(1, -20e-12, 1e-9, 2.5e-9)]
    assert pfdcp.measure_release(release_waves(["dn", "up"]), releases, VDD) == [True]
    assert pfdcp.measure_release(release_waves(["up", "dn"]), releases, VDD) == [False]
    lag = [(0, 20e-12, 1e-9, 2.5e-9)]
    assert pfdcp.measure_release(release_waves(["up", "dn"]), lag, VDD) == [True]
    assert pfdcp.measure_release(release_waves(["dn"]), lag, VDD) == [False]


def test_release_count_must_match():
    with pytest.raises(WaveError):
        pfdcp.measure_release(release_waves(["dn", "up"]), [], VDD)


def test_truncated_run_fails():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.finished({"time": np.array([0.0, 1e-9])}, 2e-9)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stopped:
        pfdcp.main()
    assert stopped.value.code not in (0, None)


LEVELS = pfdcp.window_levels(VDD)


def pump_text(net):
    lines = []
    for level in LEVELS:
        lines += [f"pump up {level:.4f} 4.0e-05", f"pump dn {level:.4f} -4.0e-05",
                  f"pump both {level:.4f} {net.get(level, 0.0):.3e}", f"pump idle {level:.4f} 0"]
    return "\n".join(lines) + "\n"


def test_window_levels_span_the_window():
    assert len(LEVELS) == 7
    assert LEVELS[0] == pytest.approx(0.2) and LEVELS[-1] == pytest.approx(VDD - 0.2)
    assert LEVELS[3] == pytest.approx(VDD / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_static_mismatch_takes_the_worst_level(sign):
    low, high = LEVELS[0], LEVELS[-1]
    currents, levels = pfdcp.read_pump_currents(pump_text({low: sign * 0.4e-6, high: sign * 1.2e-6}))
    assert levels == pytest.approx(LEVELS, abs=1e-4)
    assert pfdcp.static_mismatch(currents, levels) == pytest.approx(3.0)
    currents, levels = pfdcp.read_pump_currents(pump_text({low: sign * 1.2e-6, high: sign * 0.4e-6}))
    assert pfdcp.static_mismatch(currents, levels) == pytest.approx(3.0)


def test_pump_currents_missing_or_garbled_fail():
    with pytest.raises(WaveError):
        pfdcp.read_pump_currents("pump up 0.2000 4e-05\n")
    text = pump_text({})
    with pytest.raises(WaveError):
        pfdcp.read_pump_currents(text.replace(f"both {LEVELS[-1]:.4f} 0.000e+00", f"both {LEVELS[-1]:.4f} x"))
    with pytest.raises(WaveError):
        pfdcp.read_pump_currents(text.replace(f"pump both {LEVELS[2]:.4f}", "pump bath 0.3"))
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith(f"pump both {LEVELS[1]:.4f}"))
    with pytest.raises(WaveError):
        pfdcp.read_pump_currents(dropped)
    currents, levels = pfdcp.read_pump_currents(text.replace(f"dn {LEVELS[3]:.4f} -4.0e-05", f"dn {LEVELS[3]:.4f} 4.0e-05"))
    with pytest.raises(WaveError):
        pfdcp.static_mismatch(currents, levels)


def head_text(margins):
    """Headroom lines of a tail and a source, with the tail's Vds - Vdsat set by margins at each level."""
    lines = []
    for level in LEVELS:
        margin = margins.get(level, 0.05)
        lines += [f"head xcp.n15 tail {level:.4f} {0.1 + margin:.4f} 0.1", f"head xcp.n4 source {level:.4f} 0.3 -0.15"]
    return "\n".join(lines) + "\n"


def test_headroom_of_a_known_margin():
    least = pfdcp.read_headroom(head_text({LEVELS[0]: 0.012}))
    assert least["tail"] == pytest.approx(0.012)
    assert least["source"] == pytest.approx(0.15)


def test_headroom_takes_the_worst_level_either_way():
    first = pfdcp.read_headroom(head_text({LEVELS[0]: -0.02, LEVELS[-1]: 0.03}))
    last = pfdcp.read_headroom(head_text({LEVELS[0]: 0.03, LEVELS[-1]: -0.02}))
    assert first["tail"] == pytest.approx(-0.02) and last["tail"] == pytest.approx(-0.02)


def test_headroom_missing_or_garbled_fails():
    text = head_text({})
    with pytest.raises(WaveError):
        pfdcp.read_headroom("")
    with pytest.raises(WaveError):
        pfdcp.read_headroom(text.replace(f"head xcp.n15 tail {LEVELS[2]:.4f} 0.1500 0.1", f"head xcp.n15 tail {LEVELS[2]:.4f} nan 0.1"))
    with pytest.raises(WaveError):
        pfdcp.read_headroom(text.replace(f"head xcp.n15 tail {LEVELS[2]:.4f} 0.1500 0.1", "head xcp.n15 tail 0.15"))
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith(f"head xcp.n15 tail {LEVELS[4]:.4f}"))
    with pytest.raises(WaveError):
        pfdcp.read_headroom(dropped)
    with pytest.raises(WaveError):
        pfdcp.read_headroom(text.replace(f"head xcp.n15 tail {LEVELS[2]:.4f} 0.1500", f"head xcp.n15 tail {LEVELS[2]:.4f} -0.1500"))


def test_detectors_follow_the_product_cell():
    line = pfdcp.detectors().split()
    assert line[0] == "xdetect" and line[-1] == "detect"
    assert line[1:3] == ["ref", "fb"]
    assert "vdd" in line and "ref" not in line[3:]


def test_force_deck_names_its_input(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cfilt vctrl vdd vss\n.ends\n")
    deck = pfdcp.force_deck("h", str(netlist), VDD, port="force_mid")
    assert "v(force_mid)" in deck and "vidle force_top 0 0" in deck
    assert "xfilter vctrl vdd 0 cfilt" in deck
    with pytest.raises(pfdcp.BenchError):
        pfdcp.force_deck("h", str(netlist), VDD, port="force_low")


def test_instance_follows_the_port_list(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cfilt vctrl\n+ vss\n.ends\n")
    assert pfdcp.instance("xf", "cfilt", netlist, {"vctrl": "a", "vss": "0"}) == "xf a 0 cfilt"
    with pytest.raises(pfdcp.BenchError):
        pfdcp.instance("xf", "cfilt", netlist, {"vctrl": "a"})
    with pytest.raises(pfdcp.BenchError):
        pfdcp.instance("xf", "cp", netlist, {"vctrl": "a", "vss": "0"})
    with pytest.raises(pfdcp.BenchError):
        pfdcp.instance("xf", "cfilt", tmp_path / "none.spice", {"vctrl": "a", "vss": "0"})


def test_pulse_while_disabled_fails_the_release():
    releases = [(1, -20e-12, 1e-9, 2.5e-9)]
    columns = release_waves(["dn", "up"])
    columns["v(up)"][(columns["time"] > 0.5e-9) & (columns["time"] < 0.53e-9)] = VDD
    assert pfdcp.measure_release(columns, releases, VDD) == [False]


@pytest.mark.parametrize("offset_list", [pfdcp.OFFSETS_PS, pfdcp.SLOPE_OFFSETS_PS])
def test_sweep_order_keeps_every_edge(offset_list):
    assert offset_list[:3] == [0, 5, -5]
    assert sorted(offset_list) == sorted(set(offset_list))
    assert min(b - a for a, b in zip([0] + offset_list, offset_list)) >= -140
    assert max(map(abs, offset_list)) == 90


def cap_text(values):
    return "\n".join(f"cap {level:.4f} {values.get(level, 100e-15):.4e}" for level in LEVELS) + "\n"


def test_capacitance_by_level():
    found = pfdcp.read_capacitance(cap_text({LEVELS[0]: 80e-15, LEVELS[-1]: 120e-15}))
    assert min(found.values()) == pytest.approx(80e-15) and max(found.values()) == pytest.approx(120e-15)
    with pytest.raises(WaveError):
        pfdcp.read_capacitance(cap_text({}).replace(f"cap {LEVELS[2]:.4f} 1.0000e-13", f"cap {LEVELS[2]:.4f} -1.0000e-13"))
    with pytest.raises(WaveError):
        pfdcp.read_capacitance(cap_text({}).replace(f"cap {LEVELS[2]:.4f} 1.0000e-13", "cap 0.3 x"))
    with pytest.raises(WaveError):
        pfdcp.read_capacitance("\n".join(cap_text({}).splitlines()[:-1]))


@pytest.mark.parametrize("worst", [0, -1])
def test_leakage_offset_takes_the_worst_level(worst):
    text = pump_text({}).replace(f"pump idle {LEVELS[worst]:.4f} 0", f"pump idle {LEVELS[worst]:.4f} -2e-08")
    currents, levels = pfdcp.read_pump_currents(text)
    assert pfdcp.leakage_offset(currents, levels) == pytest.approx(2e-08 * 200e-12 / 4e-05)
    dropped = "\n".join(line for line in text.splitlines() if not line.startswith(f"pump idle {LEVELS[3]:.4f}"))
    currents, levels = pfdcp.read_pump_currents(dropped)
    with pytest.raises(WaveError):
        pfdcp.leakage_offset(currents, levels)


def test_long_reset_loop_stays_inside_the_cycle():
    offset_list = [0, 5, -5, -50, -90, 50, 90]
    columns, ref_times, offsets = detector(offset_list, delay=10e-12, reset=65e-12)
    edges_ok, _, loops, charges = pfdcp.measure_sweep(columns, ref_times, offsets, offset_list, VDD)
    assert edges_ok
    assert max(loops) == pytest.approx(75e-12, abs=0.5e-12)
    assert charges[-90] == pytest.approx(-CURRENT * 90e-12, rel=0.02)
