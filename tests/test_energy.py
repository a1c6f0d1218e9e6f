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


def pulse(time, amps, start, end):
    return -amps * ((time > start) & (time < end))


def make_data(row_ua=32.0, base_ua=40.0, rep_ua=20.0, bias_ua=2.0,
              ctrl_ua=30.0, base_ctrl_ua=20.0, laen_ua=8.0, pre_ua=5.0):
    """se rises at 3 ns, the replica fires at 4 ns, row 0 is cut at 4.2 ns,
    se falls at 5.5 ns. The rows draw row_ua in total from 3 to 4.5 ns."""
    time = np.linspace(0, 9e-9, 9001)
    return {
        "time": time,
        "vrows": np.full(time.size, VDD),
        "i(vrows)": pulse(time, row_ua * 1e-6, 3e-9, 4.5e-9),
        "i(vrep)": pulse(time, rep_ua * 1e-6, 3e-9, 4e-9),
        "i(vbias)": np.full(time.size, -bias_ua * 1e-6),
        "i(vctrl)": pulse(time, ctrl_ua * 1e-6, 3e-9, 4e-9) + pulse(time, ctrl_ua * 1e-6, 6e-9, 7e-9),
        "i(vlaen)": pulse(time, laen_ua * 1e-6, 4e-9, 5e-9),
        "i(vbase)": pulse(time, base_ua * 1e-6, 3e-9, 5e-9),
        "i(vbctrl)": pulse(time, base_ctrl_ua * 1e-6, 3e-9, 4e-9)
        + pulse(time, base_ctrl_ua * 1e-6, 6e-9, 7e-9),
        "i(vbpre)": pulse(time, pre_ua * 1e-6, 6e-9, 7e-9),
        "se": step(time, 3e-9) - step(time, 5.5e-9),
        "fire_rep": step(time, 4e-9),
        "gp0": step(time, 4.2e-9),
    }


def test_known_charges_and_ratio():
    figures = energy.figures(make_data())
    # rows 48, replica 20, bias 10, en 20, laen 8 fC against 80 + 5 fC
    assert figures["q_row_fc"] == pytest.approx(3.0, rel=1e-2)
    assert figures["q_replica_fc"] == pytest.approx(20.0, rel=1e-2)
    assert figures["q_bias_fc"] == pytest.approx(10.0, rel=1e-2)
    assert figures["i_bias_ua"] == pytest.approx(2.0, rel=1e-2)
    assert figures["q_ctrl_fc"] == pytest.approx(60.0, rel=1e-2)
    assert figures["q_base_ctrl_fc"] == pytest.approx(40.0, rel=1e-2)
    assert figures["q_en_fc"] == pytest.approx(20.0, rel=1e-2)
    assert figures["q_laen_fc"] == pytest.approx(8.0, rel=1e-2)
    assert figures["q_base_row_fc"] == pytest.approx(5.0, rel=1e-2)
    assert figures["q_base_pre_fc"] == pytest.approx(5.0, rel=1e-2)
    assert figures["q_row_control_fc"] == pytest.approx(76.0 / 16, rel=1e-2)
    assert figures["ml_ratio"] == pytest.approx(106.0 / 85.0, rel=1e-2)
    assert figures["ml_ratio_no_control"] == pytest.approx(78.0 / 80.0, rel=1e-2)
    assert figures["e_ml_fj"] == pytest.approx(127.2, rel=1e-2)
    assert figures["e_base_fj"] == pytest.approx(102.0, rel=1e-2)


def test_control_and_precharge_move_the_ratio_their_own_way():
    more_laen = energy.figures(make_data(laen_ua=16.0))["ml_ratio"]
    more_pre = energy.figures(make_data(pre_ua=10.0))["ml_ratio"]
    assert more_laen == pytest.approx(114.0 / 85.0, rel=1e-2)
    assert more_pre == pytest.approx(106.0 / 90.0, rel=1e-2)


def test_phases_add_up_in_order():
    figures = energy.figures(make_data())
    # rows: 1.0 ns to the fire, 0.2 ns to the cut, 0.3 ns after it, none at close
    assert figures["q_row_fire_fc"] == pytest.approx(2.0, rel=1e-2)
    assert figures["q_row_cut_fc"] == pytest.approx(0.4, rel=2e-2)
    assert figures["q_row_off_fc"] == pytest.approx(0.6, rel=2e-2)
    assert figures["q_row_close_fc"] == pytest.approx(0.0, abs=1e-3)
    # en: 10 fC up to the fire, 10 fC in the close
    assert figures["q_en_fire_fc"] == pytest.approx(10.0, rel=1e-2)
    assert figures["q_en_close_fc"] == pytest.approx(10.0, rel=1e-2)
    # laen: 1.6 fC to the cut, 6.4 fC from the cut to the close
    assert figures["q_laen_fire_fc"] == pytest.approx(0.0, abs=1e-2)
    assert figures["q_laen_cut_fc"] == pytest.approx(1.6, rel=2e-2)
    assert figures["q_laen_off_fc"] == pytest.approx(6.4, rel=2e-2)
    assert figures["fire_ns"] == pytest.approx(1.0, rel=1e-2)
    assert figures["cut_ps"] == pytest.approx(200.0, rel=1e-2)


def test_ratio_is_not_inverted():
    figures = energy.figures(make_data(row_ua=320.0, base_ua=4.0, rep_ua=0.0, bias_ua=0.0))
    assert figures["ml_ratio"] > 1.0


def test_swapped_control_supplies_fail():
    with pytest.raises(waves.WaveError):
        energy.figures(make_data(ctrl_ua=20.0, base_ctrl_ua=30.0))


def test_baseline_with_no_energy_fails():
    with pytest.raises(waves.WaveError):
        energy.figures(make_data(base_ua=0.0))


def test_precharge_driver_with_no_energy_fails():
    with pytest.raises(waves.WaveError):
        energy.figures(make_data(pre_ua=0.0))


@pytest.mark.parametrize("supply", energy.SUPPLIES)
def test_missing_current_fails(supply):
    data = make_data()
    del data[f"i({supply})"]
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


def test_main_fails_on_garbled_data(tmp_path):
    data = make_data()
    names = list(data)
    with open(tmp_path / energy.DATA_FILE, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names])[:50])
        handle.write("1.0e-9 0.5 garbled\n")
    assert energy.main(["--dir", str(tmp_path)]) == 1


def test_main_prints_every_supply_split(tmp_path, capsys):
    data = make_data()
    names = list(data)
    with open(tmp_path / energy.DATA_FILE, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))
    assert energy.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ml_ratio"]) == pytest.approx(106.0 / 85.0, rel=1e-2)
    assert float(printed["q_en_fc"]) == pytest.approx(20.0, rel=1e-2)
