# ----------------------------------------------------------------------------
# test_pattern.py : pattern bench figures on made-up waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import cases, pattern, schedule, waves

VDD = 1.2
RAMP = 20e-12
OPERATIONS = cases.load("tests/cases/pattern.txt")
PLAN = schedule.Schedule(OPERATIONS)
EXPECTED = cases.expected_results(OPERATIONS)


def stepped(levels, start=0):
    """Breakpoints of a signal that moves to each (centre time, level)."""
    points = [(0.0, start * VDD)]
    for time, level in levels:
        points += [(time - RAMP / 2, points[-1][1]), (time + RAMP / 2, level * VDD)]
    return points


def se_crossing(index):
    return (PLAN.se_rise(index) + schedule.EDGE / 2) * 1e-9


# calibration times below are given for a reset release at 4 ns
SHIFT = (schedule.RESET_RELEASE - 4.0) * 1e-9


def calibration(first_fired, power_up=0):
    """cal_go, code, cal_fired and cal_done of a search in which codes from
    first_fired up fire, with trials every 8 ns from 5 ns after the reset
    release, as the logic runs them."""
    go, fired, code_moves = [], [], []
    below, step, code, level = 0, 4, 4, power_up
    for trial in range(3):
        start = (9 + 8 * trial) * 1e-9 + SHIFT
        if code_moves or code != 4:
            code_moves.append((start, code))
        go += [(start + 0.3e-9, 1), (start + 4.3e-9, 0)]
        result = int(code >= first_fired)
        if result != level:
            fired.append((start + 4.8e-9, result))
            level = result
        below = below if result else below | step
        step >>= 1
        code = below | step if step else min(below + 2, 7)
    code_moves.append((33e-9 + SHIFT, code))
    return go, fired, code_moves


def make_waves(delays=None, results=None, first_fired=3, power_up=0, done=True, final=None):
    delays = delays or [1.5e-9] * len(EXPECTED)
    results = results or EXPECTED
    signals = {}
    se = [(0.0, 0.0)]
    for time, level in schedule.pwl_points(PLAN.waves()["se"])[1:]:
        se.append((time * 1e-9, level * VDD))
    signals["se"] = se
    go, fired, code_moves = calibration(first_fired, power_up)
    if final is not None:
        code_moves[-1] = (code_moves[-1][0], final)
    signals["cal_go"] = stepped(go)
    signals["cal_done"] = stepped([(35.3e-9 + SHIFT, 1)]) if done else stepped([])
    signals["cal_fired"] = stepped(fired, start=power_up)
    for bit in range(3):
        moves, level = [], 1 if bit == 2 else 0
        for time, code in code_moves:
            if code >> bit & 1 != level:
                level = code >> bit & 1
                moves.append((time, level))
        signals[f"code{bit}"] = stepped(moves, start=1 if bit == 2 else 0)

    def output(name, values):
        level, moves = 0, []
        for index, value in enumerate(values):
            if value != level:
                moves.append((se_crossing(index) + delays[index], value))
                level = value
        signals[name] = stepped(moves)

    # search enable, the replica's fire and latch enable of every search
    for name, rise, fall in (("xmacro.en", 0.3e-9, 2.0e-9), ("xmacro.fire_rep", 0.9e-9, 2.2e-9),
                             ("xmacro.laen", 1.1e-9, 2.1e-9)):
        moves = []
        for index in range(len(results)):
            moves += [(se_crossing(index) + rise, 1), (se_crossing(index) + fall, 0)]
        signals[name] = stepped(moves)

    output("hit", [int(r.hit) for r in results])
    for bit in range(4):
        output(f"addr{bit}", [r.address >> bit & 1 for r in results])
    for row in range(cases.WORDS):
        output(f"match{row}", [r.match >> row & 1 for r in results])

    grid = np.unique(np.concatenate([[t for t, _ in p] for p in signals.values()] + [[PLAN.stop * 1e-9]]))
    data = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        data[name] = np.interp(grid, times, values)
    data["vdd"] = np.full(grid.size, VDD)
    data["i(vsup)"] = np.full(grid.size, -0.5e-3)
    return data


def test_correct_run_has_no_error_and_known_figures():
    figures = pattern.figures(make_waves(), OPERATIONS, VDD)
    assert figures["errors"] == 0
    assert figures["t_search_ns"] == pytest.approx(1.5, abs=1e-3)
    assert figures["p_search_mw"] == pytest.approx(0.6, rel=1e-6)
    assert figures["code"] == 4


@pytest.mark.parametrize("slow", [0, 4])
def test_worst_delay_is_taken_in_either_order(slow):
    delays = [1.0e-9] * len(EXPECTED)
    delays[slow] = 2.25e-9
    assert pattern.figures(make_waves(delays), OPERATIONS, VDD)["t_search_ns"] == pytest.approx(2.25, abs=1e-3)


@pytest.mark.parametrize("slow", [0, 4])
def test_stages_of_the_slowest_search_add_up(slow):
    delays = [1.5e-9] * len(EXPECTED)
    delays[slow] = 1.8e-9
    figures = pattern.figures(make_waves(delays), OPERATIONS, VDD)
    assert figures["stage_search"] == slow
    assert figures["stage_se_en_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["stage_en_fire_ns"] == pytest.approx(0.6, abs=1e-3)
    assert figures["stage_fire_laen_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["stage_laen_match_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["stage_match_out_ns"] == pytest.approx(0.0, abs=1e-3)
    stages = sum(figures[name] for name in figures if name.startswith("stage_") and name.endswith("_ns"))
    assert stages == pytest.approx(figures["t_search_ns"], abs=1e-3)


def test_stages_need_the_enable_waves():
    data = make_waves()
    del data["xmacro.laen"]
    with pytest.raises(waves.WaveError, match="xmacro.laen"):
        pattern.figures(data, OPERATIONS, VDD)


def test_each_wrong_bit_flag_and_address_counts():
    wrong = list(EXPECTED)
    first = wrong[0]
    wrong[0] = cases.Result(first.match ^ 0b11, first.hit, first.address)
    wrong[2] = cases.Result(wrong[2].match, wrong[2].hit, wrong[2].address ^ 1)
    wrong[5] = cases.Result(wrong[5].match, not wrong[5].hit, wrong[5].address)
    assert pattern.figures(make_waves(results=wrong), OPERATIONS, VDD)["errors"] == 4


def test_output_too_late_for_sample_is_an_error():
    delays = [1.0e-9] * len(EXPECTED)
    delays[2] = 5.0e-9
    assert pattern.figures(make_waves(delays), OPERATIONS, VDD)["errors"] > 0


def test_trials_are_read_in_search_order():
    data = make_waves(first_fired=3)
    trials, final = pattern.calibration_trials(data, VDD, 4e-9 + SHIFT, 44e-9 + SHIFT)
    assert trials == [(4, 1), (2, 0), (3, 1)]
    assert final == 4
    trials, final = pattern.calibration_trials(make_waves(first_fired=6), VDD, 4e-9 + SHIFT, 44e-9 + SHIFT)
    assert trials == [(4, 0), (6, 1), (5, 0)]
    assert final == 7


@pytest.mark.parametrize("first_fired, code", [(1, 2), (2, 3), (4, 5), (5, 6), (6, 7), (7, 7)])
def test_every_search_that_fired_is_correct(first_fired, code):
    figures = pattern.figures(make_waves(first_fired=first_fired), OPERATIONS, VDD)
    assert figures["errors"] == 0
    assert figures["code"] == code


def test_calibration_that_never_fired_or_ended_is_an_error():
    figures = pattern.figures(make_waves(first_fired=8), OPERATIONS, VDD)
    assert figures["errors"] == 1
    assert figures["code"] == 7
    assert pattern.figures(make_waves(done=False), OPERATIONS, VDD)["errors"] == 1


def test_window_high_from_power_up_is_not_read_as_a_result():
    # codes 4 to 7 miss, so a window that powered up high must fall
    assert pattern.figures(make_waves(first_fired=8, power_up=1), OPERATIONS, VDD)["errors"] == 1
    assert pattern.figures(make_waves(first_fired=3, power_up=1), OPERATIONS, VDD)["errors"] == 0


def test_window_low_after_the_last_trial_is_not_an_error():
    # code 1 misses after codes 4 and 2 fired, so the search keeps code 3
    data = make_waves(first_fired=2)
    assert pattern.figures(data, OPERATIONS, VDD)["errors"] == 0
    assert pattern.calibration_trials(data, VDD, 4e-9 + SHIFT, 44e-9 + SHIFT)[0][-1] == (1, 0)


def test_a_fourth_trial_is_an_error():
    data = make_waves(first_fired=3)
    edges = np.array([30.99e-9, 31.01e-9, 32.99e-9, 33.01e-9]) + SHIFT
    grid = np.union1d(data["time"], edges)
    data = {name: np.interp(grid, data["time"], values) for name, values in data.items()}
    pulse = (grid > 31e-9 + SHIFT) & (grid < 33e-9 + SHIFT)
    data["cal_go"] = np.where(pulse, VDD, data["cal_go"])
    assert pattern.figures(data, OPERATIONS, VDD)["errors"] == 1


@pytest.mark.parametrize("final", [3, 5])
def test_final_code_against_the_trials_is_an_error(final):
    assert pattern.figures(make_waves(first_fired=3, final=final), OPERATIONS, VDD)["errors"] == 1


def test_code_is_read_from_pins():
    assert pattern.figures(make_waves(first_fired=5), OPERATIONS, VDD)["code"] == 6


def test_missing_vector_fails():
    data = make_waves()
    del data["addr2"]
    with pytest.raises(waves.WaveError):
        pattern.figures(data, OPERATIONS, VDD)
    data = make_waves()
    del data["i(vsup)"]
    with pytest.raises(waves.WaveError):
        pattern.figures(data, OPERATIONS, VDD)


def test_main_reads_run_folder(tmp_path, capsys):
    data = make_waves()
    names = ["time"] + [name for name in data if name != "time"]
    table = np.column_stack([data[name] for name in names])
    with open(tmp_path / pattern.DATA_FILE, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table)
    assert pattern.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["errors"]) == 0
    assert float(printed["t_search_ns"]) == pytest.approx(1.5, abs=1e-3)


def test_main_fails_without_data(tmp_path):
    assert pattern.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / pattern.DATA_FILE).write_text(" time hit\n 0 0\n 1 garbled\n")
    assert pattern.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
