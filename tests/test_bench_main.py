# ----------------------------------------------------------------------------
# test_bench_main.py : shared command line of the bench measurements
# ----------------------------------------------------------------------------

import numpy as np

from canmatch import energy, leakage


def write_table(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_energy_main_prints_ratio(tmp_path, capsys):
    time = np.linspace(0, 9e-9, 901)
    pulse = ((time > 3e-9) & (time < 5e-9)).astype(float)
    step = lambda at: 1.2 * (time >= at)
    write_table(tmp_path / energy.DATA_FILE, {
        "time": time, "vrows": np.full(time.size, 1.2), "i(vrows)": -10e-6 * pulse,
        "i(vrep)": np.zeros(time.size), "i(vbias)": np.zeros(time.size),
        "i(vbase)": -20e-6 * pulse, "i(vctrl)": -30e-6 * pulse, "i(vbctrl)": -25e-6 * pulse,
        "i(vlaen)": -5e-6 * pulse, "i(vbpre)": -20e-6 * pulse, "se": step(3e-9) - step(5.5e-9),
        "fire_rep": step(4e-9), "gp0": step(4.2e-9),
    })
    assert energy.main(["--dir", str(tmp_path)]) == 0
    # rows 10, control 30 less its baseline copy 25, laen 5, against 20 and 20
    assert abs(printed(capsys)["ml_ratio"] - 0.5) < 0.01


def test_leakage_main_prints_microamperes(tmp_path, capsys):
    time = np.linspace(0, 40e-9, 401)
    write_table(tmp_path / leakage.DATA_FILE, {
        "time": time, "vdd": np.full(time.size, 1.32), "i(vsup)": np.full(time.size, -1.5e-6),
    })
    assert leakage.main(["--dir", str(tmp_path)]) == 0
    assert abs(printed(capsys)["i_standby_ua"] - 1.5) < 1e-3


def test_missing_supply_voltage_fails(tmp_path, monkeypatch):
    from canmatch import margin
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert margin.main(["--dir", str(tmp_path)]) == 1
