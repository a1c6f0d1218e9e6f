# ----------------------------------------------------------------------------
# margin.py : latch-enable and miss margins of the margin bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench_main, cases, waves

SEARCH_FILE = "margin_search.dat"
RAMP_FILE = "margin_ramp.dat"
CASE_FILE = "tests/cases/margin.txt"

# search windows of each run, s; the key changes at the boundary
SEARCH_WINDOWS = [(2.0e-9, 7.0e-9), (7.0e-9, 12.0e-9)]
RAMP_WINDOWS = [(2.0e-9, 13.0e-9), (13.0e-9, 24.5e-9)]

# the threshold is read where c1 has fallen to this share of vdd
TRIP_SHARE = 0.9


def c1_name(row):
    return f"xmacro.xrow{row}.xcore.xsense.c1"


def ml_name(row):
    return f"xmacro.xrow{row}.ml"


def split_rows(operations):
    """Matching and missing rows of each search."""
    layout = []
    for result in cases.expected_results(operations):
        matching = [row for row in range(cases.WORDS) if result.match >> row & 1]
        missing = [row for row in range(cases.WORDS) if not result.match >> row & 1]
        layout.append((matching, missing))
    return layout


def thresholds(ramp, layout, vdd):
    """Match-line voltage of each row where its own c1 falls to 90% of vdd."""
    time = ramp["time"]
    found = {}
    for (start, end), (matching, _) in zip(RAMP_WINDOWS, layout):
        for row in matching:
            at = waves.first_crossing(
                time, waves.vector(ramp, c1_name(row)), TRIP_SHARE * vdd, start, end, "fall"
            )
            found[row] = waves.level_at(time, waves.vector(ramp, ml_name(row)), at)
    return found


def search_margins(search, layout, vdd):
    """Latch-enable margin of each matching row and peak level of each missing row.

    Each search is read from its own rise of en, since the previous search's
    lines are still being restored near the window's start. A matching row must
    fire before the earlier of the cut (repf_b falling) and latch enable (laen
    rising), because the cut stops a row that has not fired.
    """
    time = search["time"]
    enable, levels = {}, {}
    for (start, end), (matching, missing) in zip(SEARCH_WINDOWS, layout):
        begin = waves.first_crossing(time, waves.vector(search, "xmacro.en"), vdd / 2, start, end, "rise")
        cut = waves.first_crossing(time, waves.vector(search, "xmacro.repf_b"), vdd / 2, begin, end, "fall")
        laen = waves.vector(search, "xmacro.laen")
        opened = waves.first_crossing(time, laen, vdd / 2, begin, end, "rise")
        closed = waves.first_crossing(time, laen, vdd / 2, opened, end, "fall")
        deadline = min(cut, opened)
        for row in matching:
            fired = waves.crossings(time, waves.vector(search, c1_name(row)), vdd / 2, begin, end, "fall")
            # a row that never fired is charged the whole window as its lateness
            fire = fired[0] if fired.size else end
            enable[(row, start)] = deadline - fire
        inside = (time >= begin) & (time <= closed)
        for row in missing:
            levels[(row, start)] = float(np.max(waves.vector(search, ml_name(row))[inside]))
    return enable, levels


def figures(search, ramp, operations, vdd):
    layout = split_rows(operations)
    if len(layout) != len(SEARCH_WINDOWS):
        raise cases.CaseError("the margin case needs exactly two searches")
    trip = thresholds(ramp, layout, vdd)
    enable, levels = search_margins(search, layout, vdd)
    misses = [trip[row] - level for (row, _), level in levels.items()]
    return {
        "le_margin_ps": min(enable.values()) * 1e12,
        "miss_margin_mv": min(misses) * 1e3,
        "threshold_min_v": min(trip.values()),
        "miss_level_max_v": max(levels.values()),
    }


def main(argv=None):
    return bench_main.run(
        "margin", lambda data, operations, vdd: figures(data[0], data[1], operations, vdd),
        [SEARCH_FILE, RAMP_FILE], argv, case_file=CASE_FILE, needs_vdd=True,
    )


if __name__ == "__main__":
    sys.exit(main())
