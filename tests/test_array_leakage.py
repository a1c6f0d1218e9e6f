# ----------------------------------------------------------------------------
# test_array_leakage.py : peak voltage and idle current on made-up data
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import array, cases, leakage, waves

TIME = np.linspace(0, 20e-9, 201)


def test_matching_rows_of_margin_case():
    operations = cases.load(array.CASE_FILE)
    assert array.matching_rows(operations, 0) == list(range(0, 16, 2))
    assert array.matching_rows(operations, 1) == list(range(1, 16, 2))


@pytest.mark.parametrize("high_row", [0, 14])
def test_peak_takes_highest_matching_row(high_row):
    data = {"time": TIME}
    for row in range(16):
        data[array.ml_name(row)] = np.full(TIME.size, 0.1)
    for row in (0, 14):
        data[array.ml_name(row)] = 0.4 * np.sin(np.pi * TIME / 20e-9)
    data[array.ml_name(high_row)] = 0.6 * np.sin(np.pi * TIME / 20e-9)
    data[array.ml_name(3)] = np.full(TIME.size, 0.9)
    assert array.peak(data, [0, 2, 14]) == pytest.approx(0.6, abs=1e-3)


def test_peak_without_rows_or_vector_fails():
    with pytest.raises(waves.WaveError):
        array.peak({"time": TIME}, [])
    with pytest.raises(waves.WaveError):
        array.peak({"time": TIME}, [1])


def test_standby_current_is_mean_of_window():
    current = np.where(TIME < 10e-9, -5e-6, -1.5e-6)
    data = {"time": TIME, "vdd": np.full(TIME.size, 1.32), "i(vsup)": current}
    assert leakage.standby_current(data) == pytest.approx(1.5e-6, rel=1e-2)


def test_standby_current_sign_and_missing_input():
    data = {"time": TIME, "vdd": np.full(TIME.size, 1.32), "i(vsup)": np.full(TIME.size, 2e-6)}
    assert leakage.standby_current(data) == pytest.approx(-2e-6)
    del data["i(vsup)"]
    with pytest.raises(waves.WaveError):
        leakage.standby_current(data)


def test_mains_fail_without_data(tmp_path):
    assert array.main(["--dir", str(tmp_path)]) == 1
    assert leakage.main(["--dir", str(tmp_path)]) == 1
