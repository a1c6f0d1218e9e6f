# ----------------------------------------------------------------------------
# test_model_bench.py : sweep fit, search case and agreement on made-up data
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from canmatch import model_compare, model_decks, model_sweeps, waves

VDD = 1.2
NS = 1e-9
ROOT = pathlib.Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Generated decks
# ----------------------------------------------------------------------------

def test_committed_decks_are_the_generator_output():
    assert (ROOT / "benches/model/sweeps.sp").read_text() == model_decks.sweep_deck()
    assert (ROOT / "benches/model/search.sp").read_text() == model_decks.search_deck()


def test_sweep_rows_miss_by_their_count():
    for misses in model_decks.MISSES:
        word = model_decks.stored_word(misses)
        assert bin(word ^ model_decks.SWEEP_KEY).count("1") == misses


def test_every_domain_carries_seventeen_cores():
    deck = model_decks.sweep_deck()
    for name in model_decks.DOMAINS:
        cores = sum(
            1 for line in deck.splitlines()
            if f" en_{name} en_b_{name} " in line and not line.startswith(f"xctrl_{name}")
        )
        assert cores == 17
        biased = sum(
            1 for line in deck.splitlines()
            if f" vb_{name} " in line and f"en_b_{name} " in line
        )
        assert biased == 17


# ----------------------------------------------------------------------------
# Unit fit
# ----------------------------------------------------------------------------

def test_unit_fit_recovers_both_constants():
    t_sense, tau = 0.4 * NS, 1.8 * NS
    fixed, unit = model_sweeps.unit_fit(t_sense + tau, t_sense + tau / 2)
    assert fixed == pytest.approx(t_sense)
    assert unit == pytest.approx(tau)


def test_unit_fit_order_matters():
    fixed, unit = model_sweeps.unit_fit(1.0 * NS, 2.0 * NS)
    assert unit < 0


# ----------------------------------------------------------------------------
# Search case
# ----------------------------------------------------------------------------

def test_case_matches_target_alone():
    words = model_compare.case_words()
    assert words[model_compare.TARGET] == model_compare.KEY
    for index, word in enumerate(words):
        if index != model_compare.TARGET:
            assert bin(word ^ model_compare.KEY).count("1") == 1


def test_deck_case_sets_code_bits():
    text = model_compare.deck_case(6)
    assert ".param code0=0 code1=1 code2=1" in text
    assert "xmacro.xrow0.xcore.xcell0_d" in text


def write_model(path, **changes):
    figures = {
        "model_code": 3, "model_t_search_ns": 2.0, "model_energy_fj": 900,
        "model_ml_ratio": 1.1, "model_i_standby_ua": 0.5, "model_cal_done_ns": 40,
    }
    figures.update(changes)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None))
    return path


def test_model_output_is_read(tmp_path):
    found = model_compare.read_model(write_model(tmp_path / "model.log"))
    assert found["model_code"] == 3
    assert found["model_t_search_ns"] == 2.0


def test_model_output_missing_figure_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        model_compare.read_model(write_model(tmp_path / "model.log", model_t_search_ns=None))


def test_model_output_garbled_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        model_compare.read_model(write_model(tmp_path / "model.log", model_t_search_ns="fast"))


def test_model_code_out_of_range_fails(tmp_path):
    with pytest.raises(model_compare.CompareError):
        model_compare.read_model(write_model(tmp_path / "model.log", model_code=0))


# ----------------------------------------------------------------------------
# Transistor search
# ----------------------------------------------------------------------------

def ramp(time, at, rise=True):
    """A 20 ps edge centred on at."""
    level = np.clip((time - at) / 20e-12 + 0.5, 0, 1)
    return VDD * (level if rise else 1 - level)


def search_data(se, en, fire, laen, match, hit):
    time = np.linspace(0, model_decks.SEARCH_TIMES["stop"] * NS, 26001)
    data = {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "se": ramp(time, se),
        "xmacro.en": ramp(time, en),
        "xmacro.fire_rep": ramp(time, fire),
        "xmacro.laen": ramp(time, laen),
        f"match{model_compare.TARGET}": ramp(time, match),
        "hit": ramp(time, hit),
        "i(vsup)": np.full_like(time, -10e-6),
    }
    for bit in range(4):
        value = model_compare.TARGET >> bit & 1
        data[f"addr{bit}"] = ramp(time, hit - 0.05 * NS) if value else np.zeros_like(time)
    return data


def test_transistor_search_delay_and_stages():
    second = model_decks.SEARCH_TIMES["second"] * NS
    se = second + 0.1 * NS
    data = search_data(se, se + 0.3 * NS, se + 1.3 * NS, se + 1.45 * NS, se + 1.7 * NS, se + 1.95 * NS)
    found = model_compare.transistor_search(data)
    assert found["t_search_ns"] == pytest.approx(1.95, abs=1e-3)
    assert found["stage_se_en_ns"] == pytest.approx(0.3, abs=1e-3)
    assert found["stage_en_fire_ns"] == pytest.approx(1.0, abs=1e-3)
    assert found["stage_match_out_ns"] == pytest.approx(0.25, abs=1e-3)
    assert found["energy_fj"] == pytest.approx(10e-6 * 5 * NS * VDD * 1e15, rel=1e-3)


def test_transistor_search_without_output_edge_fails():
    second = model_decks.SEARCH_TIMES["second"] * NS
    se = second + 0.1 * NS
    data = search_data(se, se + 0.3 * NS, se + 1.3 * NS, se + 1.45 * NS, se + 1.7 * NS, se + 9 * NS)
    for bit in range(4):
        data[f"addr{bit}"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        model_compare.transistor_search(data)


def test_delay_error_in_both_directions():
    second = model_decks.SEARCH_TIMES["second"] * NS
    se = second + 0.1 * NS
    data = search_data(se, se + 0.3 * NS, se + 1.3 * NS, se + 1.45 * NS, se + 1.7 * NS, se + 2.0 * NS)
    parameters = {
        "i_unit": 10e-6, "t_sense": 0.4 * NS, "c_ml_rep": 60e-15, "v_trip": 0.3,
        "t_en": 0.3 * NS, "t_laen": 0.14 * NS, "t_latch": 0.24 * NS,
        f"t_enc_{model_compare.TARGET}": 0.25 * NS,
    }
    slow = {"model_code": 3, "model_t_search_ns": 2.2, "model_energy_fj": 1, "model_ml_ratio": 1,
            "model_i_standby_ua": 1, "model_cal_done_ns": 1}
    fast = dict(slow, model_t_search_ns=1.8)
    assert model_compare.figures(data, slow, parameters)["delay_error_pct"] == pytest.approx(10, abs=0.1)
    assert model_compare.figures(data, fast, parameters)["delay_error_pct"] == pytest.approx(10, abs=0.1)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_parameter_file_says_where_it_was_swept(tmp_path):
    from canmatch import model_records
    path = tmp_path / "params.txt"
    model_sweeps.write_parameters(path, {"vdd": 1.08, "t_en": 3e-10}, {"corner": "ss", "process": "ss", "temp": "105"})
    point = model_records.point_of(path)
    assert point == {"corner": "ss", "process": "ss", "vdd": 1.08, "temp": 105.0}
    assert model_compare.read_parameters(path)["t_en"] == pytest.approx(3e-10)


def test_parameter_file_without_point_fails(tmp_path):
    from canmatch import model_records
    path = tmp_path / "params.txt"
    path.write_text("vdd 1.2\n")
    with pytest.raises(model_records.RecordError):
        model_records.point_of(path)


# ----------------------------------------------------------------------------
# Encoder sweep
# ----------------------------------------------------------------------------

def encoder_data(delays, fall_delays):
    """m pulses as the deck drives them, and each encoder's hit answering
    word j after delays[j] and falling fall_delays[j] after the input."""
    time = np.linspace(0, model_decks.TIMES["stop"] * NS, 84001)
    data = {"time": time}
    hits = {name: np.zeros_like(time) for name in model_decks.ENCODERS}
    for word in range(model_decks.WORDS):
        rise = (model_decks.ENCODER_START + model_decks.ENCODER_STEP * word + 0.025) * NS
        fall = rise + model_decks.ENCODER_WIDTH * NS
        data[f"m{word}"] = ramp(time, rise) - ramp(time, fall)
        name = model_decks.encoder_of(word)
        hits[name] += ramp(time, rise + delays[word]) - ramp(time, fall + fall_delays[word])
    for name in model_decks.ENCODERS:
        data[f"ehit_{name}"] = hits[name]
        for bit in range(4):
            data[f"ea{bit}_{name}"] = np.zeros_like(time)
        data[f"i(venc_{name})"] = np.full_like(time, -1e-6)
    return data


def test_encoder_delays_per_word_and_worst_fall():
    delays = [(0.2 + 0.01 * word) * NS for word in range(model_decks.WORDS)]
    falls = [0.15 * NS] * model_decks.WORDS
    falls[3], falls[12] = 0.31 * NS, 0.27 * NS
    sweep = model_sweeps.Sweep(encoder_data(delays, falls), VDD)
    rise, none, charge = model_sweeps.encoder(sweep)
    assert rise == pytest.approx(delays, abs=2e-12)
    assert none == pytest.approx(0.31 * NS, abs=2e-12)
    assert charge == pytest.approx(1e-6 * 1.9 * NS, rel=1e-3)


def test_encoder_without_answer_fails():
    delays = [0.2 * NS] * model_decks.WORDS
    data = encoder_data(delays, [0.15 * NS] * model_decks.WORDS)
    data["ehit_odd"] = np.zeros_like(data["time"])
    with pytest.raises(waves.WaveError):
        model_sweeps.encoder(model_sweeps.Sweep(data, VDD))
