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


IDLE = np.linspace(0, 40e-9, 401)


def test_standby_current_is_mean_of_window():
    # the bias settles in the first 30 ns, and only the end counts
    current = np.where(IDLE < 30e-9, -5e-6, -1.5e-6)
    data = {"time": IDLE, "vdd": np.full(IDLE.size, 1.32), "i(vsup)": current}
    assert leakage.standby_current(data) == pytest.approx(1.5e-6, rel=1e-2)


def test_standby_current_sign_and_missing_input():
    data = {"time": IDLE, "vdd": np.full(IDLE.size, 1.32), "i(vsup)": np.full(IDLE.size, 2e-6)}
    assert leakage.standby_current(data) == pytest.approx(-2e-6)
    del data["i(vsup)"]
    with pytest.raises(waves.WaveError):
        leakage.standby_current(data)


def test_mains_fail_without_data(tmp_path):
    assert array.main(["--dir", str(tmp_path)]) == 1
    assert leakage.main(["--dir", str(tmp_path)]) == 1

def early_data(miss_bump=0.15, miss_row=5, trip_level=0.35, slow_row=4, c1_dip=0.0):
    """en rises at 5 ns. Matching (even) rows ramp 0.1 V/ns from 5 ns and
    their c1 falls at 7.5 ns, slow_row at 8.0 ns. Missing (odd) rows hold
    0.05 V, and miss_row bumps by miss_bump at 5.2 ns."""
    time = np.linspace(0, 20e-9, 2001)
    vdd = 1.2
    data = {"time": time, "vdd": np.full(time.size, vdd),
            "xmacro.en": vdd * (time >= 5e-9)}
    ramp = np.clip((time - 5e-9) * 0.1e9, 0, None)
    for row in range(16):
        if row % 2 == 0:
            trip = 8.0e-9 if row == slow_row else 7.5e-9
            data[array.ml_name(row)] = ramp
            data[array.c1_name(row)] = vdd * (time < trip)
        else:
            line = np.full(time.size, 0.05)
            if row == miss_row:
                line = line + miss_bump * ((time > 5.15e-9) & (time < 5.25e-9))
            data[array.ml_name(row)] = line
            c1 = np.full(time.size, vdd)
            if row == miss_row:
                c1 = c1 - c1_dip * ((time > 6e-9) & (time < 6.5e-9))
            data[array.c1_name(row)] = c1
    return data


def test_early_miss_against_lowest_threshold():
    figures = array.early_figures(early_data(), list(range(0, 16, 2)))
    # c1 crosses 90% of vdd just before 7.5 ns, where the ramp is at 0.25 V
    assert figures["threshold_min_v"] == pytest.approx(0.25, abs=0.01)
    assert figures["early_miss_v"] == pytest.approx(0.20, abs=0.01)
    assert figures["early_margin_mv"] == pytest.approx(50.0, abs=10.0)


def test_slow_row_does_not_set_the_threshold():
    # the row that trips later sees a higher line, so the lowest stays 0.25 V
    for slow in (0, 14):
        figures = array.early_figures(early_data(slow_row=slow), list(range(0, 16, 2)))
        assert figures["threshold_min_v"] == pytest.approx(0.25, abs=0.01)


def test_bump_after_the_early_window_is_not_counted():
    data = early_data(miss_bump=0.0)
    data[array.ml_name(7)] = data[array.ml_name(7)] + 0.3 * (data["time"] > 6e-9)
    assert array.early_figures(data, list(range(0, 16, 2)))["early_miss_v"] == pytest.approx(0.05, abs=0.01)


def test_c1_dip_of_a_missing_row_is_reported():
    figures = array.early_figures(early_data(c1_dip=0.3), list(range(0, 16, 2)))
    assert figures["miss_c1_min_share"] == pytest.approx(0.75, abs=0.01)


def test_early_figures_need_both_kinds_of_row():
    with pytest.raises(waves.WaveError):
        array.early_figures(early_data(), list(range(16)))
