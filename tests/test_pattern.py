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


def make_waves(delays=None, results=None, fired_at=40e-9, done_at=60e-9, code=3):
    delays = delays or [1.5e-9] * len(EXPECTED)
    results = results or EXPECTED
    signals = {}
    se = [(0.0, 0.0)]
    for time, level in schedule.pwl_points(PLAN.waves()["se"])[1:]:
        se.append((time * 1e-9, level * VDD))
    signals["se"] = se
    signals["cal_done"] = stepped([(done_at, 1)]) if done_at else stepped([])
    # the window holds the sample of the last trial, the first that fired
    signals["cal_fired"] = stepped([(fired_at, 1)]) if fired_at else stepped([])
    for bit in range(3):
        signals[f"code{bit}"] = stepped([], start=code >> bit & 1)

    def output(name, values):
        level, moves = 0, []
        for index, value in enumerate(values):
            if value != level:
                moves.append((se_crossing(index) + delays[index], value))
                level = value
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
    assert figures["code"] == 3


@pytest.mark.parametrize("slow", [0, 4])
def test_worst_delay_is_taken_in_either_order(slow):
    delays = [1.0e-9] * len(EXPECTED)
    delays[slow] = 2.25e-9
    assert pattern.figures(make_waves(delays), OPERATIONS, VDD)["t_search_ns"] == pytest.approx(2.25, abs=1e-3)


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


def test_calibration_that_never_fired_or_ended_is_an_error():
    assert pattern.figures(make_waves(fired_at=None), OPERATIONS, VDD)["errors"] == 1
    assert pattern.figures(make_waves(done_at=None), OPERATIONS, VDD)["errors"] == 1


def test_window_high_from_power_up_counts_when_it_stays_high():
    # code 1 fired at the first trial, so cal_fired never fell after power-up
    assert pattern.figures(make_waves(fired_at=1e-9), OPERATIONS, VDD)["errors"] == 0


def test_window_low_at_the_end_of_calibration_is_an_error():
    data = make_waves(fired_at=40e-9)
    time = data["time"]
    data["cal_fired"] = np.where((time > 40e-9) & (time < 50e-9), VDD, 0.0)
    assert pattern.figures(data, OPERATIONS, VDD)["errors"] == 1


def test_code_is_read_from_pins():
    assert pattern.figures(make_waves(code=6), OPERATIONS, VDD)["code"] == 6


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
