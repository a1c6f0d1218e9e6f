# ----------------------------------------------------------------------------
# test_margin_plan.py : slow searches and fixture controls of the margin bench
# ----------------------------------------------------------------------------

import pytest

from canmatch import cases, icdata, margin, margin_plan, sequence

OPERATIONS = cases.load(margin.CASE_FILE)
PLAN = margin_plan.MarginPlan(OPERATIONS, one_hit=True)
GROUPS = margin_plan.MarginPlan(OPERATIONS)
WORDS = icdata.stored_words(OPERATIONS)


def level_at(moves, at, start=0):
    """Value of a control at time at, ns, from its start and moves."""
    value = start
    for when, new in sorted(moves):
        if when + sequence.EDGE <= at:
            value = new
    return value


def key_at(at, plan=PLAN):
    word = 0
    for bit in range(cases.BITS):
        start, moves = plan.key_moves(bit)
        word |= level_at(moves, at, start) << bit
    return word


def middle(search):
    return 0.5 * (search.rise + search.fall)


def test_every_row_has_one_slow_search_and_the_second_key_comes_first():
    assert sorted(row for search in PLAN.slow for row in search.rows) == list(range(cases.WORDS))
    assert all(len(search.rows) == 1 for search in PLAN.slow)
    assert [search.rows[0] for search in PLAN.slow[:8]] == [1, 3, 5, 7, 9, 11, 13, 15]
    assert [search.rows for search in GROUPS.slow] == [list(range(1, 16, 2)), list(range(0, 16, 2))]
    assert all(search.fall - search.rise == margin_plan.SLOW_HIGH for search in PLAN.slow)
    assert PLAN.stop == pytest.approx(PLAN.slow[-1].fall + margin_plan.STOP_TAIL)


@pytest.mark.parametrize("plan", [PLAN, GROUPS])
def test_key_on_the_lines_is_the_word_of_the_searching_rows(plan):
    for search in plan.slow:
        for row in search.rows:
            assert key_at(search.rise, plan) == WORDS[row] == key_at(search.fall, plan)
    assert key_at(margin_plan.SEARCH_RISES[0] + 1, plan) == plan.searches[0].key
    assert key_at(margin_plan.SEARCH_RISES[1] + 1, plan) == plan.searches[1].key


@pytest.mark.parametrize("index", [0, 7, 8, 15])
def test_only_the_searching_row_rises_and_its_partners_are_held(index):
    search = PLAN.slow[index]
    (searching,) = search.rows
    at = middle(search)
    for row in range(cases.WORDS):
        capacitor = level_at(PLAN.fixture_moves(row), at)
        held = level_at(PLAN.hold_moves(row), at)
        assert capacitor == (row == searching)
        assert held == (row != searching and WORDS[row] == WORDS[searching])
    connect, discharge = PLAN.replica_moves()
    assert level_at(connect, at) == 1 and level_at(discharge, at) == 0
    assert level_at(discharge, search.fall + 1.5) == 1 and level_at(connect, search.fall + 1.5) == 0


def test_word_form_holds_no_line_and_connects_every_matching_row():
    for search in GROUPS.slow:
        at = middle(search)
        for row in range(cases.WORDS):
            assert level_at(GROUPS.hold_moves(row), at) == 0
            assert level_at(GROUPS.fixture_moves(row), at) == (row in search.rows)


@pytest.mark.parametrize("plan", [PLAN, GROUPS])
def test_se_pulses_do_not_overlap_and_fixture_opens_before_the_next(plan):
    moves = sorted(plan.se_moves())
    assert [value for _, value in moves] == [1, 0] * (len(margin_plan.SEARCH_RISES) + len(plan.slow))
    for search, following in zip(plan.slow, plan.slow[1:]):
        assert search.fixture[1] < following.fixture[0]
        assert search.window[1] < following.window[0]
    assert margin_plan.SEARCH_WINDOWS[1][1] <= plan.slow[0].window[0]


def test_case_without_a_match_or_with_three_searches_fails():
    writes = [op for op in OPERATIONS if isinstance(op, cases.Write)]
    searches = [op for op in OPERATIONS if isinstance(op, cases.Search)]
    with pytest.raises(cases.CaseError):
        margin_plan.MarginPlan(writes + searches + [searches[0]])
    with pytest.raises(cases.CaseError):
        margin_plan.MarginPlan(writes + [searches[0], cases.Search(0x0000)])
    with pytest.raises(cases.CaseError):
        margin_plan.MarginPlan(writes + [searches[0], searches[0]])


def test_sources_are_written_and_a_missing_case_fails(tmp_path):
    output = tmp_path / "sources.spice"
    assert margin_plan.main([margin.CASE_FILE, str(output), "--one-hit"]) == 0
    text = output.read_text()
    assert text.count("vsrc_key") == cases.BITS
    assert text.count("vfix_") == cases.WORDS + 1 and text.count("shold_") == cases.WORDS
    assert f".csparam t_stop={PLAN.stop:.3f}n" in text
    assert margin_plan.main([margin.CASE_FILE, str(output)]) == 0
    text = output.read_text()
    assert "shold_" not in text and text.count("sfix_") == cases.WORDS + 1
    assert f".csparam t_stop={GROUPS.stop:.3f}n" in text
    assert margin_plan.main([str(tmp_path / "none.txt"), str(output)]) == 1
