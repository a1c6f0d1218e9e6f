# ----------------------------------------------------------------------------
# test_plot_model.py : data behind the model bench plots
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import model_compare, plot_model, waves
from canmatch.model_decks import CODES, DOMAINS, MISSES, TIMES
from canmatch.model_sweeps import Sweep

VDD = 1.2
NS = 1e-9
TIME = np.arange(0.0, TIMES["stop"], 0.01) * NS
SE = (TIMES["se_rise"] + 0.1) * NS
EN = {"a": SE + 0.3 * NS, "b": SE + 0.35 * NS, "c": SE + 0.4 * NS}


def step(at):
    """A 20 ps edge centred on at."""
    return VDD * np.clip((TIME - at) / 20e-12 + 0.5, 0, 1)


def replica_fire(code):
    return (2.0 + 0.1 * code) * NS


def row_fire(code):
    return (1.5 + 0.05 * code) * NS


def sweep_data(skip=None):
    data = {"time": TIME}
    for name in DOMAINS:
        data[f"se_{name}"] = step(SE)
        data[f"en_{name}"] = step(EN[name])
    for code in CODES:
        en = EN[plot_model.domain_of(code)]
        data[f"fire_rep{code}"] = step(en + replica_fire(code))
        data[f"fire{code}_0"] = step(en + row_fire(code))
        data[f"xrep{code}.ml"] = 0.4 * step(SE + 0.5 * NS) / VDD
        for misses in plot_model.WAVE_ROWS:
            data[f"xrow{code}_{misses}.ml"] = np.full(TIME.size, 0.01 * misses)
    if skip:
        data[skip] = np.zeros(TIME.size)
    return Sweep(data, VDD)


def write_parameters(path, corner="# corner ss process ss vdd 1.08 temp -40; SI units"):
    values = {"vdd": 1.08, "t_sense": 0.4e-9, "c_ml_rep": 60e-15, "v_trip": 0.3, "i_unit": 10e-6}
    for code in CODES:
        for misses in MISSES:
            values[f"q_row_{code}_{misses}"] = (code + misses) * 1e-15
        values[f"q_rep_{code}"] = 100e-15 - code * 1e-15
    lines = [corner] if corner else []
    lines += [f"{name}  {value:.6e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Fire times and waveforms
# ----------------------------------------------------------------------------

def test_fire_times_are_from_en_of_own_domain():
    found = plot_model.fire_times(sweep_data())
    for code in CODES:
        replica, row = found[code]
        assert replica == pytest.approx(replica_fire(code), abs=1e-13)
        assert row == pytest.approx(row_fire(code), abs=1e-13)


def test_missing_fire_edge_fails():
    with pytest.raises(waves.WaveError):
        plot_model.fire_times(sweep_data(skip="fire_rep5"))


def test_missing_en_edge_fails():
    with pytest.raises(waves.WaveError):
        plot_model.fire_times(sweep_data(skip="en_b"))


def test_match_lines_start_at_se():
    time, lines, fire = plot_model.match_lines(sweep_data(), 4)
    assert time[0] == pytest.approx(plot_model.WAVE_SPAN[0], abs=0.02 * NS)
    assert fire == pytest.approx(EN["b"] + replica_fire(4) - SE, abs=1e-13)
    assert list(lines) == ["match", "1-bit miss", "16-bit miss", "replica"]
    assert lines["16-bit miss"][0] == pytest.approx(0.16)
    assert waves.first_crossing(time, lines["replica"], 0.2) == pytest.approx(0.5 * NS, abs=1e-13)


def test_missing_match_line_fails():
    sweep = sweep_data()
    del sweep.data["xrow3_1.ml"]
    with pytest.raises(waves.WaveError):
        plot_model.match_lines(sweep, 3)


# ----------------------------------------------------------------------------
# Model curve and energy
# ----------------------------------------------------------------------------

def test_model_fire_falls_as_one_over_code():
    parameters = {"t_sense": 0.4e-9, "c_ml_rep": 60e-15, "v_trip": 0.3, "i_unit": 10e-6}
    assert plot_model.model_fire(parameters, 1) == pytest.approx(2.2e-9)
    assert plot_model.model_fire(parameters, 4) == pytest.approx(0.85e-9)


def test_row_energy_is_charge_times_vdd(tmp_path):
    parameters, corner = plot_model.load_parameters(write_parameters(tmp_path / "params.txt"))
    energy = plot_model.row_energy(parameters)
    assert corner == "ss"
    assert energy["16-bit miss"][2] == pytest.approx(19e-15 * 1.08)
    assert energy["match"][0] == pytest.approx(1e-15 * 1.08)
    assert energy["replica"][6] == pytest.approx(93e-15 * 1.08)


# ----------------------------------------------------------------------------
# Run folder inputs
# ----------------------------------------------------------------------------

def test_missing_params_file_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        plot_model.load_parameters(tmp_path / "params.txt")


def test_params_without_corner_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        plot_model.load_parameters(write_parameters(tmp_path / "params.txt", corner=None))


def test_params_missing_charge_fails(tmp_path):
    path = write_parameters(tmp_path / "params.txt")
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "q_rep_7" not in line))
    with pytest.raises(model_compare.CompareError):
        plot_model.load_parameters(path)


def test_old_corner_header_is_read(tmp_path):
    path = write_parameters(tmp_path / "params.txt", corner="# corner tt; written by canmatch/model_sweeps.py")
    assert plot_model.load_parameters(path)[1] == "tt"


def test_code_comes_from_model_log_before_option(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("model_code = 5\nmodel_t_search_ns = 1.9\n")
    assert plot_model.read_code(path, fallback=2) == 5
    assert plot_model.read_code(tmp_path / "none.log", fallback=2) == 2


def test_code_without_log_or_option_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        plot_model.read_code(tmp_path / "none.log")
    path = tmp_path / "model.log"
    path.write_text("model_code = 9\n")
    with pytest.raises(model_compare.CompareError):
        plot_model.read_code(path)
