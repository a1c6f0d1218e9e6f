# ----------------------------------------------------------------------------
# test_energy.py : energy ratio and charge split on made-up waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import energy, waves

VDD = 1.2


def step(time, at, rising=True):
    level = (time >= at).astype(float) * VDD
    return level if rising else VDD - level


def make_data(row_ua=32.0, base_ua=40.0, rep_ua=20.0, bias_ua=2.0):
    """se rises at 3 ns, the replica fires at 4 ns, row 0 is cut at 4.2 ns,
    se falls at 5.5 ns. The rows draw row_ua in total from 3 to 4.5 ns."""
    time = np.linspace(0, 9e-9, 9001)
    rows = -row_ua * 1e-6 * ((time > 3e-9) & (time < 4.5e-9))
    base = -base_ua * 1e-6 * ((time > 3e-9) & (time < 5e-9))
    rep = -rep_ua * 1e-6 * ((time > 3e-9) & (time < 4e-9))
    return {
        "time": time,
        "vrows": np.full(time.size, VDD),
        "i(vrows)": rows,
        "i(vrep)": rep,
        "i(vbias)": np.full(time.size, -bias_ua * 1e-6),
        "i(vbase)": base,
        "se": step(time, 3e-9) - step(time, 5.5e-9),
        "fire_rep": step(time, 4e-9),
        "gp0": step(time, 4.2e-9),
    }


def test_known_charges_and_ratio():
    figures = energy.figures(make_data())
    # rows 48 fC, replica 20 fC, bias 2 uA over 5 ns is 10 fC, baseline 80 fC
    assert figures["q_row_fc"] == pytest.approx(3.0, rel=1e-2)
    assert figures["q_replica_fc"] == pytest.approx(20.0, rel=1e-2)
    assert figures["q_bias_fc"] == pytest.approx(10.0, rel=1e-2)
    assert figures["q_base_row_fc"] == pytest.approx(5.0, rel=1e-2)
    assert figures["ml_ratio"] == pytest.approx(78.0 / 80.0, rel=1e-2)
    assert figures["e_base_fj"] == pytest.approx(96.0, rel=1e-2)


def test_phases_add_up_in_order():
    figures = energy.figures(make_data())
    # 1.0 ns to the fire, 0.2 ns to the cut, 0.3 ns after it, none at close
    assert figures["q_row_fire_fc"] == pytest.approx(2.0, rel=1e-2)
    assert figures["q_row_cut_fc"] == pytest.approx(0.4, rel=2e-2)
    assert figures["q_row_off_fc"] == pytest.approx(0.6, rel=2e-2)
    assert figures["q_row_close_fc"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fire_ns"] == pytest.approx(1.0, rel=1e-2)
    assert figures["cut_ps"] == pytest.approx(200.0, rel=1e-2)


def test_ratio_is_not_inverted():
    figures = energy.figures(make_data(row_ua=320.0, base_ua=4.0, rep_ua=0.0, bias_ua=0.0))
    assert figures["ml_ratio"] > 1.0


def test_baseline_with_no_energy_fails():
    with pytest.raises(waves.WaveError):
        energy.figures(make_data(base_ua=0.0))


def test_missing_current_fails():
    data = make_data()
    del data["i(vrep)"]
    with pytest.raises(waves.WaveError):
        energy.figures(data)


def test_missing_fire_fails():
    data = make_data()
    data["fire_rep"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        energy.figures(data)


def test_search_longer_than_a_cycle_fails():
    data = make_data()
    time = data["time"]
    data["se"] = step(time, 3e-9) - step(time, 8.6e-9)
    with pytest.raises(waves.WaveError):
        energy.figures(data)


def test_main_fails_without_data(tmp_path):
    assert energy.main(["--dir", str(tmp_path)]) == 1
