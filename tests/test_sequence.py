# ----------------------------------------------------------------------------
# test_sequence.py : timed inputs of the macro benches
# ----------------------------------------------------------------------------

import pytest

from canmatch import cases, sequence

OPERATIONS = cases.load("tests/cases/se_limits.txt")
WRITE_OPERATIONS = cases.load("tests/cases/write_mode.txt")
RESET_OPERATIONS = cases.load("tests/cases/reset_mode.txt")


def test_pwl_has_an_edge_per_change_and_skips_repeats():
    assert sequence.pwl(0, [(2.0, 1), (3.0, 1), (4.5, 0)]) == (
        "pwl(0 0 2.000n 0 2.050n {vdd} 4.500n {vdd} 4.550n 0)"
    )
    assert sequence.pwl(1, []) == "pwl(0 {vdd} 1n {vdd})"


def test_se_limits_plan_has_exact_high_and_low_times():
    plan = sequence.se_limits_plan(OPERATIONS, high=2.5, low=1.0)
    rises = [search.rise for search in plan.searches]
    assert [b - a for a, b in zip(rises, rises[1:])] == pytest.approx([3.5] * 5)
    assert all(s.fall - s.rise == pytest.approx(2.5) for s in plan.searches)
    # each result is read just before the next rise
    assert plan.searches[0].sample == pytest.approx(rises[1] - sequence.SAMPLE_LEAD)
    assert plan.stop == pytest.approx(rises[-1] + 3.5)


def test_key_changes_inside_the_low_time():
    plan = sequence.se_limits_plan(OPERATIONS)
    start, moves = plan.changes()["key0"]
    # keys A5A5, 1234, FFFF: bit 0 is 1, 0, 1
    assert start == 1
    first, second = plan.searches[0], plan.searches[1]
    assert moves[0] == (pytest.approx((first.fall + second.rise) / 2), 0)
    assert first.fall < moves[0][0] < second.rise


def test_write_is_raised_inside_the_second_search():
    plan = sequence.write_mode_plan(WRITE_OPERATIONS)
    write, cut = plan.writes[0], plan.searches[1]
    assert cut.rise < write.rise < write.fall < cut.fall
    assert write.address == sequence.MODE_WRITE_ADDRESS and write.data == cut.key
    start, moves = plan.changes()["wa3"]
    assert start == 0 and moves == [(pytest.approx(write.rise - sequence.WRITE_SETUP), 1)]


def test_reset_falls_inside_the_second_search_and_waits_for_calibration():
    plan = sequence.reset_mode_plan(RESET_OPERATIONS, calibration=40.0)
    first, cut, last = plan.searches
    reset = plan.resets[0]
    assert first.rise == pytest.approx(sequence.RESET_RELEASE + 40.0)
    assert cut.rise < reset.fall < cut.fall
    assert last.rise == pytest.approx(reset.rise + 40.0)
    start, moves = plan.changes()["rst_n"]
    assert start == 0 and [level for _, level in moves] == [1, 0, 1]


def test_plans_refuse_cases_of_the_wrong_size():
    with pytest.raises(cases.CaseError):
        sequence.reset_mode_plan(OPERATIONS, calibration=40.0)
    short = [op for op in WRITE_OPERATIONS if isinstance(op, cases.Write)]
    short += [cases.Search(0xA5A5)]
    with pytest.raises(cases.CaseError):
        sequence.write_mode_plan(short)


def test_operation_after_the_stop_fails():
    plan = sequence.Plan([0] * cases.WORDS, stop=5.0)
    plan.add_search(0x1, 3.0, high=2.5)
    with pytest.raises(cases.CaseError):
        plan.check()


def test_generated_file_holds_sources_words_and_reads(tmp_path):
    output = tmp_path / "sources.spice"
    assert sequence.main(["se_limits", "tests/cases/se_limits.txt", str(output)]) == 0
    text = output.read_text()
    assert ".csparam t_stop=" in text
    assert text.count("vsrc_") == 2 + 4 + 16 + 16
    assert ".ic v(xmacro.xrow3.xcore.xcell0_d)={1*vdd}" in text
    assert text.count(".meas tran stored_") == cases.WORDS * cases.BITS


def test_missing_case_file_fails(tmp_path):
    assert sequence.main(["se_limits", str(tmp_path / "none.txt"), str(tmp_path / "x")]) == 1
