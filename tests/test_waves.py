import numpy as np
import pytest

from benches.waves import WaveError, crossings, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_rising_and_falling_are_not_swapped():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.3e-9, 0.0, 0.7)
    rise = crossings(time, value, 0.35)
    assert len(rise) == 1 and rise[0] == pytest.approx(0.2995e-9, abs=1e-12)
    assert len(crossings(time, value, 0.35, rising=False)) == 0


def test_read_by_name(tmp_path):
    path = write(tmp_path / "w.dat", "time v(a) ph0\n0 0 1\n1e-12 0.5 0.2\n2e-12 0.7 0.1\n")
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(a)", "ph0"]
    assert columns["ph0"][1] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    "time a\n0 1\n",
    "time a\n0 1\n1 x\n",
    "time a\n0 1\n1 2 3\n",
    "time a\n1 1\n0 2\n",
    "time a\n0 1\n1 nan\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(WaveError):
        read_wrdata(write(tmp_path / "bad.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.dat")


def test_supply_from_the_environment(monkeypatch):
    from benches.waves import supply
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert supply() == pytest.approx(0.665)
    for text in ["", "x", "-0.7", "nan"]:
        monkeypatch.setenv("SIGNOFF_VDD", text)
        with pytest.raises(WaveError):
            supply()
