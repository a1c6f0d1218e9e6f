# ----------------------------------------------------------------------------
# test_margin.py : margins on made-up search and slow-search waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import cases, margin, margin_plan, waves

VDD = 1.08
NS = 1e-9
OPERATIONS = cases.load(margin.CASE_FILE)
LAYOUT = margin.split_rows(OPERATIONS)
PLANS = {one_hit: margin_plan.MarginPlan(OPERATIONS, one_hit) for one_hit in (False, True)}
VB = 0.78


def ramp_between(time, t0, t1, v0, v1):
    return np.interp(time, [t0, t1], [v0, v1])


def slow_windows(one_hit):
    return [((search.window[0], search.window[1]), search.rows) for search in PLANS[one_hit].slow]


def make_search(fire=None, miss=None, cut_delay=2.0, laen_delay=2.1, slow_trip=None, slow_rate=0.1, stray=None,
                one_hit=False, lift=0.0, pulses=None):
    """c1 falls at fire[(row, search)] ns after the search starts, 1.8 by
    default. In its slow search each row's ml rises at slow_rate V/ns from
    1 ns and its c1 passes 90% of vdd at slow_trip[row], 0.40 V by default,
    while vb rises by lift V a ns from 1 ns. A row named in stray also trips
    at 0.25 V in the slow search of the row given with it. The replica's
    fixture control pulses once a slow search, or pulses times."""
    fire, miss, slow_trip, stray = fire or {}, miss or {}, slow_trip or {}, stray or {}
    windows = slow_windows(one_hit)
    time = np.arange(0, windows[-1][0][1] + 1e-4, 1e-3) * NS
    data = {"time": time}
    repf_b = np.full(time.size, VDD)
    laen = np.zeros(time.size)
    en = np.zeros(time.size)
    c1 = {row: np.full(time.size, VDD) for row in range(16)}
    ml = {row: np.zeros(time.size) for row in range(16)}
    for search, (start, _) in enumerate(margin.SEARCH_WINDOWS):
        s = start / NS
        repf_b -= ramp_between(time, (s + cut_delay - 0.01) * NS, (s + cut_delay + 0.01) * NS, 0, VDD)
        repf_b += ramp_between(time, (s + 3.5) * NS, (s + 3.52) * NS, 0, VDD)
        laen += ramp_between(time, (s + laen_delay - 0.01) * NS, (s + laen_delay + 0.01) * NS, 0, VDD)
        laen -= ramp_between(time, (s + 2.6) * NS, (s + 2.62) * NS, 0, VDD)
        en += ramp_between(time, (s + 0.9) * NS, (s + 0.92) * NS, 0, VDD)
        en -= ramp_between(time, (s + 3.3) * NS, (s + 3.32) * NS, 0, VDD)
        matching, missing = LAYOUT[search]
        for row in matching:
            t = s + fire.get((row, search), 1.8)
            ml[row] += np.interp(time, [(s + 0.91) * NS, (s + 2.51) * NS, (s + 3.6) * NS], [0, 0.8, 0], left=0, right=0)
            c1[row] -= ramp_between(time, (t - 0.01) * NS, (t + 0.01) * NS, 0, VDD)
            c1[row] += ramp_between(time, (s + 3.6) * NS, (s + 3.62) * NS, 0, VDD)
        for row in missing:
            peak = miss.get((row, search), 0.15)
            ml[row] += np.interp(time, [(s + 1) * NS, (s + 1.5) * NS, (s + 3.6) * NS], [0, peak, 0], left=0, right=0)
            # a rise after the latch has closed must not count
            ml[row] += np.interp(time, [(s + 3.0) * NS, (s + 3.1) * NS, (s + 3.2) * NS], [0, 0.8, 0], left=0, right=0)
            # nor does the previous search's line, still high before en rises
            ml[row] += np.interp(time, [s * NS, (s + 0.5) * NS], [0.7, 0], left=0, right=0)
    vb = np.full(time.size, VB)
    control = np.zeros(time.size)
    for index, ((s, _), rows) in enumerate(windows):
        if pulses is None or index < pulses:
            control += ramp_between(time, (s + 0.2) * NS, (s + 0.25) * NS, 0, VDD)
            control -= ramp_between(time, (s + 8.0) * NS, (s + 8.05) * NS, 0, VDD)
        vb += lift * np.interp(time, [(s + 1) * NS, (s + 8) * NS, (s + 8.1) * NS], [0, 7, 0], left=0, right=0)
        en += np.interp(time, [(s + 0.99) * NS, (s + 1.01) * NS, (s + 7.5) * NS, (s + 7.52) * NS],
                        [0, VDD, VDD, 0], left=0, right=0)
        levels = {row: slow_trip.get(row, 0.40) for row in rows}
        levels.update({row: 0.25 for row, other in stray.items() if other in rows})
        for row, level in levels.items():
            ml[row] += np.interp(time, [(s + 1) * NS, (s + 1 + 0.8 / slow_rate) * NS, (s + 8.0) * NS],
                                 [0, 0.8, 0], left=0, right=0)
            t = s + 1 + level / slow_rate
            c1[row] = np.minimum(c1[row], np.interp(time, [(t - 0.02) * NS, (t + 0.02) * NS, (t + 0.2) * NS,
                                                           (s + 8.0) * NS, (s + 8.02) * NS],
                                                    [VDD, 0.8 * VDD, 0, 0, VDD], left=VDD, right=VDD))
    data["xmacro.en"] = en
    data["xmacro.vb"] = vb
    data["fix_on_rep"] = control
    data["xmacro.repf_b"] = repf_b
    data["xmacro.laen"] = laen
    for row in range(16):
        data[margin.c1_name(row)] = c1[row]
        data[margin.ml_name(row)] = ml[row]
    return data


def trip_level(fire):
    """ml where c1 passes 90% of vdd, for a row whose c1 falls at fire ns
    after its search starts: ml rises at 0.5 V/ns from 0.91 ns."""
    return (fire - 0.008 - 0.91) * 0.5


def test_nominal_margins():
    # the slow searches trip at 0.40 V, below the 0.441 V of the searches
    figures = margin.figures(make_search(), OPERATIONS, VDD)
    assert figures["le_margin_ps"] == pytest.approx(200, abs=2)
    assert figures["miss_margin_mv"] == pytest.approx(250, abs=2)
    assert figures["threshold_min_v"] == pytest.approx(0.40, abs=2e-3)
    assert figures["miss_level_max_v"] == pytest.approx(0.15, abs=1e-3)
    assert figures["slow_ratio"] == pytest.approx(5.0, rel=0.02)
    assert figures["trip_shift_mv"] == pytest.approx((trip_level(1.8) - 0.40) * 1e3, abs=2)


def test_lower_reading_of_the_two_is_kept():
    # a row whose slow reading lies above its reading at speed keeps the latter
    figures = margin.figures(make_search(slow_trip={row: 0.6 for row in range(16)}), OPERATIONS, VDD)
    assert figures["threshold_min_v"] == pytest.approx(trip_level(1.8), abs=2e-3)
    assert figures["miss_margin_mv"] == pytest.approx((trip_level(1.8) - 0.15) * 1e3, abs=2)


def test_slow_search_not_slow_enough_fails():
    with pytest.raises(waves.WaveError):
        margin.figures(make_search(slow_rate=0.2), OPERATIONS, VDD)


@pytest.mark.parametrize("slow", [(4, 0), (7, 1)])
def test_slowest_matching_row_sets_enable_margin(slow):
    figures = margin.figures(make_search(fire={slow: 1.95}), OPERATIONS, VDD)
    assert figures["le_margin_ps"] == pytest.approx(50, abs=2)


def test_enable_margin_counts_to_the_earlier_of_cut_and_laen():
    late_cut = make_search(cut_delay=2.3, laen_delay=2.1)
    assert margin.figures(late_cut, OPERATIONS, VDD)["le_margin_ps"] == pytest.approx(300, abs=2)


def test_row_that_never_fires_gives_negative_margin():
    figures = margin.figures(make_search(fire={(2, 0): 20.0}), OPERATIONS, VDD)
    assert figures["le_margin_ps"] < 0


def test_row_that_never_trips_in_its_slow_search_fails():
    # a matching row whose c1 never falls in its slow search has no trip level
    with pytest.raises(waves.WaveError):
        margin.figures(make_search(slow_trip={2: 5.0}), OPERATIONS, VDD)


@pytest.mark.parametrize("row", [3, 6])
def test_worst_missing_row_against_its_own_threshold(row):
    # the row misses high in one search and trips low in its slow search;
    # another row trips lower still but misses at the usual level
    missing = 0 if row % 2 else 1
    other = 5 if row % 2 else 4
    figures = margin.figures(
        make_search(miss={(row, missing): 0.22}, slow_trip={row: 0.35, other: 0.30}), OPERATIONS, VDD
    )
    assert figures["miss_margin_mv"] == pytest.approx(130, abs=2)
    assert figures["miss_margin_row"] == row
    assert figures["threshold_min_v"] == pytest.approx(0.30, abs=2e-3)


def layout_of(data):
    return margin.slow_layout(OPERATIONS, data)


def test_threshold_is_read_at_ninety_percent_of_vdd_in_the_matching_search():
    data = make_search(slow_trip={4: 0.33, 5: 0.36})
    trip, _, _, _ = margin.thresholds(data, LAYOUT, VDD, layout_of(data))
    assert trip[4] == pytest.approx(0.33, abs=2e-3)
    assert trip[5] == pytest.approx(0.36, abs=2e-3)
    assert trip[6] == pytest.approx(0.40, abs=2e-3)


@pytest.mark.parametrize("row, other", [(2, 4), (5, 3)])
def test_trip_in_another_rows_slow_search_is_not_read(row, other):
    # in the one-hit form, a line that rises in another row's slow search is
    # no reading of its own
    data = make_search(stray={row: other}, one_hit=True)
    trip, _, _, _ = margin.thresholds(data, LAYOUT, VDD, layout_of(data))
    assert trip[row] == pytest.approx(0.40, abs=2e-3)
    assert trip[other] == pytest.approx(0.40, abs=2e-3)


@pytest.mark.parametrize("one_hit", [False, True])
def test_form_of_the_slow_searches_is_read_from_the_fixture_control(one_hit):
    windows, rows = layout_of(make_search(one_hit=one_hit))
    assert len(windows) == (16 if one_hit else 2)
    assert sorted(row for group in rows for row in group[0]) == list(range(16))
    assert all(end < following for (_, end), (following, _) in zip(windows, windows[1:]))


@pytest.mark.parametrize("pulses", [0, 1, 3])
def test_unexpected_count_of_slow_searches_fails(pulses):
    with pytest.raises(waves.WaveError):
        layout_of(make_search(one_hit=pulses == 3, pulses=pulses))


@pytest.mark.parametrize("lift", [0.002, 0.005])
def test_rise_of_the_bias_is_taken_off_each_reading(lift):
    # vb rises lift V a ns from 1 ns into the slow search and the row trips
    # 4 ns in, so its reading is lowered by 4 * lift
    figures = margin.figures(make_search(lift=lift), OPERATIONS, VDD)
    assert figures["threshold_min_v"] == pytest.approx(0.40 - 4 * lift, abs=2e-3)
    assert figures["slow_lift_mv"] == pytest.approx(4 * lift * 1e3, abs=1.5)
    assert figures["miss_margin_mv"] == pytest.approx(250 - 4 * lift * 1e3, abs=2)


def test_missing_bias_vector_fails():
    data = make_search()
    del data["xmacro.vb"]
    with pytest.raises(waves.WaveError):
        margin.figures(data, OPERATIONS, VDD)


def test_case_must_swap_matching_and_missing_rows():
    writes = [op for op in OPERATIONS if isinstance(op, cases.Write)]
    searches = [op for op in OPERATIONS if isinstance(op, cases.Search)]
    with pytest.raises(cases.CaseError):
        margin.figures(make_search(), writes + [searches[0], searches[0]], VDD)


def calibration_waves(time, results, final):
    """cal_go, cal_fired, code and cal_done of three trials from 7 ns."""
    codes, below, step = [], 0, 4
    for result in results:
        codes.append(below | step)
        below = below if result else below | step
        step >>= 1
    data = {}
    go = np.zeros(time.size)
    fired = np.zeros(time.size)
    code = np.full(time.size, codes[0])
    for trial, result in enumerate(results):
        start = (7 + 8 * trial) * NS
        go += ramp_between(time, start + 0.3 * NS, start + 0.32 * NS, 0, 1)
        go -= ramp_between(time, start + 4.3 * NS, start + 4.32 * NS, 0, 1)
        fired = np.where(time > start + 4.8 * NS, result, fired)
        if trial:
            code = np.where(time > start, codes[trial], code)
    code = np.where(time > 31 * NS, final, code)
    data["cal_go"] = go * VDD
    data["cal_fired"] = fired * VDD
    data["cal_done"] = ramp_between(time, 33.3 * NS, 33.32 * NS, 0, VDD)
    for bit in range(3):
        data[f"code{bit}"] = (code.astype(int) >> bit & 1) * VDD
    return data


@pytest.mark.parametrize("results, final, fired", [((1, 0, 1), 4, 1), ((0, 0, 0), 7, 0), ((0, 1, 0), 7, 1)])
def test_calibration_code_and_result_are_read(results, final, fired):
    search = make_search()
    search.update(calibration_waves(search["time"], results, final))
    figures = margin.figures(search, OPERATIONS, VDD, search)
    assert (figures["code"], figures["trim_fired"]) == (final, fired)
    del search["cal_done"]
    with pytest.raises(waves.WaveError):
        margin.figures(search, OPERATIONS, VDD, search)


def test_missing_signal_fails():
    search = make_search()
    del search["xmacro.laen"]
    with pytest.raises(waves.WaveError):
        margin.figures(search, OPERATIONS, VDD)
    search = make_search()
    del search[margin.ml_name(1)]
    with pytest.raises(waves.WaveError):
        margin.figures(search, OPERATIONS, VDD)


def test_main_fails_without_data(tmp_path):
    assert margin.main(["--dir", str(tmp_path), "--vdd", "1.08"]) == 1
