# ----------------------------------------------------------------------------
# test_waves.py : crossings, power and wrdata reading
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import waves

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
PULSE = np.array([0.0, 0.0, 1.0, 1.0, 0.0])


def test_crossing_times_are_interpolated():
    assert waves.crossings(TIME, PULSE, 0.25, edge="rise") == pytest.approx([1.25])
    assert waves.crossings(TIME, PULSE, 0.25, edge="fall") == pytest.approx([3.75])
    assert waves.crossings(TIME, PULSE, 0.5) == pytest.approx([1.5, 3.5])


def test_crossing_window_limits():
    assert waves.crossings(TIME, PULSE, 0.5, start=2.0).tolist() == pytest.approx([3.5])
    with pytest.raises(waves.WaveError):
        waves.first_crossing(TIME, PULSE, 0.5, start=1.6, end=3.4)


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        waves.crossings(TIME, PULSE, 0.5, edge="up")


def test_mean_power_of_ramp_current():
    voltage = np.full(5, 1.2)
    current = -np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-3
    assert waves.mean_power(TIME, voltage, current, 0.0, 4.0) == pytest.approx(2.4e-3)
    assert waves.mean_power(TIME, voltage, current, 1.5, 2.5) == pytest.approx(2.4e-3)
    assert waves.mean_power(TIME, voltage, -current, 0.0, 2.0) == pytest.approx(-1.2e-3)


def test_power_window_outside_run_fails():
    with pytest.raises(waves.WaveError):
        waves.mean_power(TIME, TIME, TIME, 1.0, 5.0)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vsup)\n 0 0 1e-3\n 1e-9 1.2 2e-3\n")
    data = waves.read_wrdata(path)
    assert data["v(a)"].tolist() == [0.0, 1.2]
    assert waves.vector(data, "I(VSUP)").tolist() == [1e-3, 2e-3]
    with pytest.raises(waves.WaveError):
        waves.vector(data, "v(b)")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " v(a) time\n 0 0\n 1 1\n",
        " time v(a)\n 0 0\n 1 x\n",
        " time v(a)\n 0 0 0\n 1 1 1\n",
        " time v(a)\n 0 0\n",
        " time v(a)\n 1 0\n 0 1\n",
    ],
)
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.dat")
