# ----------------------------------------------------------------------------
# test_energy.py : energy ratio on made-up supply currents
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import energy, waves


def make_data(rows_ua=10.0, base_ua=40.0):
    time = np.linspace(0, 8.5e-9, 851)
    pulse = ((time > 3e-9) & (time < 5e-9)).astype(float)
    return {
        "time": time,
        "vrows": np.full(time.size, 1.2),
        "i(vrows)": -rows_ua * 1e-6 * pulse,
        "vbase": np.full(time.size, 1.2),
        "i(vbase)": -base_ua * 1e-6 * pulse,
    }


def test_known_energies_and_ratio():
    figures = energy.figures(make_data())
    assert figures["e_rows_fj"] == pytest.approx(24.0, rel=1e-2)
    assert figures["e_base_fj"] == pytest.approx(96.0, rel=1e-2)
    assert figures["ml_ratio"] == pytest.approx(0.25, rel=1e-2)


def test_ratio_is_not_inverted():
    assert energy.figures(make_data(40.0, 10.0))["ml_ratio"] == pytest.approx(4.0, rel=1e-2)


def test_baseline_with_no_energy_fails():
    with pytest.raises(waves.WaveError):
        energy.figures(make_data(10.0, 0.0))


def test_missing_current_fails():
    data = make_data()
    del data["i(vbase)"]
    with pytest.raises(waves.WaveError):
        energy.figures(data)


def test_main_fails_without_data(tmp_path):
    assert energy.main(["--dir", str(tmp_path)]) == 1
