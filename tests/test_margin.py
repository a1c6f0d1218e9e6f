# ----------------------------------------------------------------------------
# test_margin.py : margins on made-up search and ramp waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from canmatch import cases, margin, waves

VDD = 1.08
NS = 1e-9
OPERATIONS = cases.load(margin.CASE_FILE)
LAYOUT = margin.split_rows(OPERATIONS)


def ramp_between(time, t0, t1, v0, v1):
    return np.interp(time, [t0, t1], [v0, v1])


def make_search(fire=None, miss=None, cut_delay=2.0, laen_delay=2.1):
    """c1 falls at fire[(row, search)] ns after the search starts, 1.8 by default."""
    fire, miss = fire or {}, miss or {}
    time = np.arange(0, margin.SEARCH_WINDOWS[-1][1] / NS + 1e-4, 1e-3) * NS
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
    data["xmacro.en"] = en
    data["xmacro.repf_b"] = repf_b
    data["xmacro.laen"] = laen
    for row in range(16):
        data[margin.c1_name(row)] = c1[row]
        data[margin.ml_name(row)] = ml[row]
    return data


def make_ramp(trip=None, rate=0.1):
    """Each row's c1 passes 90% of vdd when its ml, rising at rate V/ns from
    en, reaches trip[row], 0.40 V by default."""
    trip = trip or {}
    time = np.arange(0, margin.RAMP_WINDOWS[-1][1] / NS + 1e-4, 1e-3) * NS
    data = {"time": time, "xmacro.en": np.zeros(time.size)}
    for row in range(16):
        data[margin.c1_name(row)] = np.full(time.size, VDD)
        data[margin.ml_name(row)] = np.zeros(time.size)
    for search, (start, _) in enumerate(margin.RAMP_WINDOWS):
        s = start / NS
        data["xmacro.en"] += np.interp(time, [(s + 0.99) * NS, (s + 1.01) * NS, (s + 6.5) * NS, (s + 6.52) * NS],
                                       [0, VDD, VDD, 0], left=0, right=0)
        for row in LAYOUT[search][0]:
            ml = np.interp(time, [(s + 1) * NS, (s + 1 + 0.8 / rate) * NS], [0, 0.8], left=0, right=0)
            t = s + 1 + trip.get(row, 0.40) / rate
            c1 = np.interp(time, [(t - 0.02) * NS, (t + 0.02) * NS, (t + 0.2) * NS], [VDD, 0.8 * VDD, 0])
            data[margin.ml_name(row)] = data[margin.ml_name(row)] + ml
            data[margin.c1_name(row)] = np.minimum(data[margin.c1_name(row)], c1)
    return data


def test_nominal_margins():
    figures = margin.figures(make_search(), make_ramp(), OPERATIONS, VDD)
    assert figures["le_margin_ps"] == pytest.approx(200, abs=2)
    assert figures["miss_margin_mv"] == pytest.approx(250, abs=2)


@pytest.mark.parametrize("slow", [(4, 0), (7, 1)])
def test_slowest_matching_row_sets_enable_margin(slow):
    figures = margin.figures(make_search(fire={slow: 1.95}), make_ramp(), OPERATIONS, VDD)
    assert figures["le_margin_ps"] == pytest.approx(50, abs=2)


def test_enable_margin_counts_to_the_earlier_of_cut_and_laen():
    late_cut = make_search(cut_delay=2.3, laen_delay=2.1)
    assert margin.figures(late_cut, make_ramp(), OPERATIONS, VDD)["le_margin_ps"] == pytest.approx(300, abs=2)


def test_row_that_never_fires_gives_negative_margin():
    figures = margin.figures(make_search(fire={(2, 0): 20.0}), make_ramp(), OPERATIONS, VDD)
    assert figures["le_margin_ps"] < 0


@pytest.mark.parametrize("worst", [((3, 0), 3), ((6, 1), 6)])
def test_worst_missing_row_against_its_own_threshold(worst):
    (row, search), trip_row = worst
    figures = margin.figures(
        make_search(miss={(row, search): 0.22}), make_ramp(trip={trip_row: 0.35}), OPERATIONS, VDD
    )
    assert figures["miss_margin_mv"] == pytest.approx(130, abs=2)


def test_threshold_is_read_at_ninety_percent_of_vdd():
    trip = margin.thresholds(make_ramp(trip={5: 0.33}), LAYOUT, VDD)
    assert trip[5] == pytest.approx(0.33, abs=2e-3)
    assert trip[4] == pytest.approx(0.40, abs=2e-3)


def test_ramp_slowdown_and_threshold_shift_are_reported():
    # the search charges ml at 0.5 V/ns and its c1 passes 90% with ml at 0.441 V,
    # while the ramps trip at 0.40 V
    for rate, slowdown in ((0.1, 5.0), (0.2, 2.5)):
        figures = margin.figures(make_search(), make_ramp(rate=rate), OPERATIONS, VDD)
        assert figures["ramp_slowdown"] == pytest.approx(slowdown, rel=0.02)
        assert figures["threshold_shift_mv"] == pytest.approx(41, abs=2)
        assert figures["miss_margin_mv"] == pytest.approx(250, abs=2)
        assert figures["le_margin_ps"] == pytest.approx(200, abs=2)


def test_threshold_shift_takes_the_largest_row():
    figures = margin.figures(make_search(), make_ramp(trip={6: 0.30}), OPERATIONS, VDD)
    assert figures["threshold_shift_mv"] == pytest.approx(141, abs=2)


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
        start = (7 + 10 * trial) * NS
        go += ramp_between(time, start + 0.3 * NS, start + 0.32 * NS, 0, 1)
        go -= ramp_between(time, start + 4.3 * NS, start + 4.32 * NS, 0, 1)
        fired = np.where(time > start + 4.8 * NS, result, fired)
        if trial:
            code = np.where(time > start, codes[trial], code)
    code = np.where(time > 37 * NS, final, code)
    data["cal_go"] = go * VDD
    data["cal_fired"] = fired * VDD
    data["cal_done"] = ramp_between(time, 39.3 * NS, 39.32 * NS, 0, VDD)
    for bit in range(3):
        data[f"code{bit}"] = (code.astype(int) >> bit & 1) * VDD
    return data


@pytest.mark.parametrize("results, final, fired", [((1, 0, 1), 4, 1), ((0, 0, 0), 7, 0), ((0, 1, 0), 7, 1)])
def test_calibration_code_and_result_are_read(results, final, fired):
    search = make_search()
    search.update(calibration_waves(search["time"], results, final))
    figures = margin.figures(search, make_ramp(), OPERATIONS, VDD, search)
    assert (figures["code"], figures["trim_fired"]) == (final, fired)
    del search["cal_done"]
    with pytest.raises(waves.WaveError):
        margin.figures(search, make_ramp(), OPERATIONS, VDD, search)


def test_missing_signal_fails():
    search = make_search()
    del search["xmacro.laen"]
    with pytest.raises(waves.WaveError):
        margin.figures(search, make_ramp(), OPERATIONS, VDD)
    ramp = make_ramp()
    ramp[margin.c1_name(1)] = np.full(ramp["time"].size, VDD)
    with pytest.raises(waves.WaveError):
        margin.figures(make_search(), ramp, OPERATIONS, VDD)


def test_main_fails_without_data(tmp_path):
    assert margin.main(["--dir", str(tmp_path), "--vdd", "1.08"]) == 1
