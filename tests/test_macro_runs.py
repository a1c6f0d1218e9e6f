# ----------------------------------------------------------------------------
# test_macro_runs.py : results of the macro benches on made-up waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import cases, macro_runs, sequence, waves

VDD = 1.08
STEP = 0.01e-9
LIMIT_OPERATIONS = cases.load("tests/cases/se_limits.txt")
WRITE_OPERATIONS = cases.load("tests/cases/write_mode.txt")
RESET_OPERATIONS = cases.load("tests/cases/reset_mode.txt")


def levels(time, start, moves):
    """A logic signal at start that takes each (time in ns, level) in turn."""
    values = np.full(time.shape, start * VDD)
    for at, level in sorted(moves):
        values[time >= at * 1e-9] = level * VDD
    return values


def make_waves(plan, results, delay=1.8, miss=0.2, extra=None, restore=1.5):
    """Outputs that take each search's result delay ns after se rises."""
    time = np.arange(0, plan.stop * 1e-9, STEP)
    data = {"time": time}
    data["se"] = levels(time, 0, [(s.rise, 1) for s in plan.searches]
                        + [(s.fall, 0) for s in plan.searches])
    data["xmacro.en"] = levels(time, 0, [(s.rise + 0.4, 1) for s in plan.searches]
                               + [(s.fall + 0.3, 0) for s in plan.searches])
    data["xmacro.repf_b"] = levels(time, 1, [(s.rise + delay - 0.4, 0) for s in plan.searches]
                                   + [(s.fall + restore, 1) for s in plan.searches])
    data["xmacro.laen"] = levels(time, 0, [(s.rise + delay - 0.3, 1) for s in plan.searches]
                                 + [(s.fall + 0.1, 0) for s in plan.searches])
    outputs = {f"match{row}": [] for row in range(cases.WORDS)}
    outputs.update({"hit": []}, **{f"addr{bit}": [] for bit in range(4)})
    for search, result in zip(plan.searches, results):
        at = search.rise + delay
        for row in range(cases.WORDS):
            outputs[f"match{row}"].append((at, result.match >> row & 1))
        outputs["hit"].append((at, int(result.hit)))
        for bit in range(4):
            outputs[f"addr{bit}"].append((at, result.address >> bit & 1))
    for name, moves in outputs.items():
        data[name] = levels(time, 0, moves)
    for row in range(cases.WORDS):
        data[f"xmacro.xrow{row}.ml"] = np.zeros_like(time)
        data[f"xmacro.xrow{row}.ml"][time > (plan.searches[0].rise + 1.0) * 1e-9] = miss
    data.update(extra or {})
    return data


def stored_log(words):
    return "\n".join(f"stored_{row}_{column} = {VDD * (word >> column & 1):e}"
                     for row, word in enumerate(words) for column in range(cases.BITS))


def test_clean_searches_give_no_error_and_their_delay():
    plan = sequence.se_limits_plan(LIMIT_OPERATIONS)
    expected = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    data = make_waves(plan, expected, delay=1.8, miss=0.2)
    results, report = macro_runs.figures(data, stored_log(plan.words), "se_limits", plan, VDD)
    assert results["errors"] == 0 and results["stored_errors"] == 0
    assert results["t_search_ns"] == pytest.approx(1.8, abs=0.02)
    assert results["miss_level_v"] == pytest.approx(0.2)
    assert results["se_high_ns"] == pytest.approx(2.5, abs=0.02)
    assert results["se_low_ns"] == pytest.approx(2.5, abs=0.02)
    assert "0 wrong" in report[0]
    # repf_b rises 1.5 ns after se falls, en 0.4 ns after the next se rises
    assert results["restore_slack_ns"] == pytest.approx(2.5 + 0.4 - 1.5, abs=0.02)


def test_restore_after_the_next_enable_gives_negative_slack():
    plan = sequence.se_limits_plan(LIMIT_OPERATIONS, low=1.0)
    expected = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    data = make_waves(plan, expected, restore=1.6)
    results, _ = macro_runs.figures(data, stored_log(plan.words), "se_limits", plan, VDD)
    assert results["restore_slack_ns"] == pytest.approx(1.0 + 0.4 - 1.6, abs=0.02)


def test_a_search_that_keeps_the_last_result_is_counted():
    plan = sequence.se_limits_plan(LIMIT_OPERATIONS)
    expected = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    # the third search (word 15 alone) shows the second's empty result
    seen = expected[:2] + [expected[1]] + expected[3:]
    data = make_waves(plan, seen)
    results, _ = macro_runs.figures(data, stored_log(plan.words), "se_limits", plan, VDD)
    # match bit 15, hit and address 15 are wrong
    assert results["errors"] == 3


def test_changed_stored_word_is_counted():
    plan = sequence.se_limits_plan(LIMIT_OPERATIONS)
    expected = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    words = list(plan.words)
    words[4] ^= 0x0101
    results, report = macro_runs.figures(make_waves(plan, expected), stored_log(words),
                                         "se_limits", plan, VDD)
    assert results["stored_errors"] == 2 and "rows 4" in report[-1]


def test_missing_or_garbled_cell_reads_fail():
    words = [0] * cases.WORDS
    text = stored_log(words)
    with pytest.raises(waves.WaveError):
        macro_runs.stored_words(text.rsplit("\n", 1)[0], VDD)
    with pytest.raises(waves.WaveError):
        macro_runs.stored_words(text.replace("stored_0_0 = 0", "stored_0_0 = 5.4e-01"), VDD)


@pytest.mark.parametrize(
    "shown, outcome",
    [("previous", macro_runs.PREVIOUS), ("this", macro_runs.THIS),
     ("written", macro_runs.THIS_WRITTEN), ("none", macro_runs.OTHER)],
)
def test_write_during_search_is_classified(shown, outcome):
    plan = sequence.write_mode_plan(WRITE_OPERATIONS)
    write = plan.writes[0]
    written = list(plan.words)
    written[write.address] = write.data
    first, cut, after, last = plan.searches
    seen_cut = {
        "previous": macro_runs.answer(plan.words, first.key),
        "this": macro_runs.answer(plan.words, cut.key),
        "written": macro_runs.answer(written, cut.key),
        "none": cases.Result(0, False, 0),
    }[shown]
    seen = [macro_runs.answer(plan.words, first.key), seen_cut,
            macro_runs.answer(written, after.key), macro_runs.answer(written, last.key)]
    results, _ = macro_runs.figures(make_waves(plan, seen), stored_log(written),
                                    "write_mode", plan, VDD)
    assert results["cut_outcome"] == outcome
    assert results["errors"] == 0 and results["stored_errors"] == 0


def test_write_that_did_not_happen_is_an_error():
    plan = sequence.write_mode_plan(WRITE_OPERATIONS)
    first, cut, after, last = plan.searches
    seen = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    results, _ = macro_runs.figures(make_waves(plan, seen), stored_log(plan.words),
                                    "write_mode", plan, VDD)
    # word 9 still holds A5A5: match bit 9 is wrong in both later searches,
    # and its 16 cells differ from the word written
    assert results["errors"] == 2
    assert results["stored_errors"] == bin(0xA5A5 ^ 0x6666).count("1")


def reset_extra(plan, time, ready_at):
    reset = plan.resets[0]
    extra = {"cal_done": levels(time, 0, [(40.0, 1), (reset.fall + 0.1, 0)]
                                + ([(ready_at, 1)] if ready_at else []))}
    for bit, level in enumerate([1, 0, 1]):
        extra[f"code{bit}"] = levels(time, level, [])
    return extra


def test_reset_during_search_and_the_search_after_it():
    plan = sequence.reset_mode_plan(RESET_OPERATIONS, calibration=44.0)
    first, cut, last = plan.searches
    seen = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    time = np.arange(0, plan.stop * 1e-9, STEP)
    ready = plan.resets[0].rise + 37.0
    data = make_waves(plan, seen, extra=reset_extra(plan, time, ready))
    results, _ = macro_runs.figures(data, stored_log(plan.words), "reset_mode", plan, VDD)
    assert results["errors"] == 0 and results["cut_outcome"] == macro_runs.THIS
    assert results["ready_ns"] == pytest.approx(37.0, abs=0.02)
    assert results["done_dropped"] == 1 and results["code"] == 5


def test_result_of_the_last_trial_after_reset_is_recognised():
    plan = sequence.reset_mode_plan(RESET_OPERATIONS, calibration=44.0)
    first, cut, last = plan.searches
    # the key of the next search is on the pins during the last trial
    seen = [macro_runs.answer(plan.words, first.key), macro_runs.answer(plan.words, last.key),
            macro_runs.answer(plan.words, last.key)]
    time = np.arange(0, plan.stop * 1e-9, STEP)
    data = make_waves(plan, seen, extra=reset_extra(plan, time, plan.resets[0].rise + 37.0))
    results, report = macro_runs.figures(data, stored_log(plan.words), "reset_mode", plan, VDD)
    assert results["cut_outcome"] == macro_runs.LAST_TRIAL and results["errors"] == 0
    assert "last calibration trial" in report[1]


def test_reset_without_a_new_calibration_is_an_error():
    plan = sequence.reset_mode_plan(RESET_OPERATIONS, calibration=44.0)
    seen = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    time = np.arange(0, plan.stop * 1e-9, STEP)
    data = make_waves(plan, seen, extra=reset_extra(plan, time, None))
    results, _ = macro_runs.figures(data, stored_log(plan.words), "reset_mode", plan, VDD)
    assert results["errors"] == 1


def test_output_between_levels_counts_in_full():
    plan = sequence.se_limits_plan(LIMIT_OPERATIONS)
    expected = [macro_runs.answer(plan.words, s.key) for s in plan.searches]
    data = make_waves(plan, expected)
    data["hit"] = np.full(data["time"].shape, VDD / 2)
    results, _ = macro_runs.figures(data, stored_log(plan.words), "se_limits", plan, VDD)
    assert results["errors"] == len(plan.searches) * (cases.WORDS + 2)
