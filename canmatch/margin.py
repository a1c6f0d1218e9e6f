# ----------------------------------------------------------------------------
# margin.py : latch-enable and miss margins of the margin bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench_main, cases, margin_plan, pattern, waves

DATA_FILE = "margin.dat"
CASE_FILE = "tests/cases/margin.txt"

# windows of the two searches at the calibrated code, s, each ending where
# the key changes
SEARCH_WINDOWS = [(start * 1e-9, end * 1e-9) for start, end in margin_plan.SEARCH_WINDOWS]
CALIBRATION_END = margin_plan.CALIBRATION_END * 1e-9

# a slow search's line must rise at least this many times slower at the trip
# than the same row's line in the search at speed
SLOWDOWN_MIN = 4.0

# the line's slope at a trip point is taken over the last SLOPE_SPAN
SLOPE_SPAN = 100e-12

# the threshold is read where c1 has fallen to this share of vdd
TRIP_SHARE = 0.9

BIAS = "xmacro.vb"


class Trip:
    """A row's line level, its slope and the rise of vb at the row's trip."""

    def __init__(self, level, slope, lift):
        self.level = level
        self.slope = slope
        self.lift = lift

    @property
    def corrected(self):
        return self.level - self.lift


def c1_name(row):
    return f"xmacro.xrow{row}.xcore.xsense_c1"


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


def trip_points(data, windows, layout, vdd, required=True):
    """Match-line voltage, slope and rise of vb of each row where its own c1
    falls to 90% of vdd, in the search of windows where the row matches.

    With the clamp the trip level is vb less the clamp's gate-source voltage
    at the segment current, so it is read at the code that the missing rows
    also carry, and vb is read beside it from the rise of en. A row that
    never trips is left out unless required.
    """
    time = data["time"]
    vb = waves.vector(data, BIAS)
    found = {}
    for (start, end), (matching, _) in zip(windows, layout):
        begin = waves.first_crossing(time, waves.vector(data, "xmacro.en"), vdd / 2, start, end, "rise")
        for row in matching:
            trips = waves.crossings(time, waves.vector(data, c1_name(row)), TRIP_SHARE * vdd, begin, end, "fall")
            if trips.size == 0:
                if required:
                    raise waves.WaveError(f"c1 of row {row} never fell to {TRIP_SHARE:g} of vdd")
                continue
            at = float(trips[0])
            ml = waves.vector(data, ml_name(row))
            level = waves.level_at(time, ml, at)
            slope = (level - waves.level_at(time, ml, at - SLOPE_SPAN)) / SLOPE_SPAN
            lift = waves.level_at(time, vb, at) - waves.level_at(time, vb, begin)
            found[row] = Trip(level, slope, lift)
    return found


def slow_layout(operations, data):
    """Windows, s, and rows of the slow searches, as many as the fixture
    control of the replica shows: one for each word, or one for each row."""
    time = waves.vector(data, "time")
    control = waves.vector(data, "fix_on_rep")
    level = 0.5 * float(np.max(control))
    count = waves.crossings(time, control, level, 0.0, float(time[-1]), "rise").size if level > 0 else 0
    plans = {len(plan.slow): plan for plan in (margin_plan.MarginPlan(operations, one_hit)
                                               for one_hit in (False, True))}
    if count not in plans:
        raise waves.WaveError(f"{count} slow searches in the data, expected one of {sorted(plans)}")
    plan = plans[count]
    windows = [(search.window[0] * 1e-9, search.window[1] * 1e-9) for search in plan.slow]
    return windows, [(search.rows, []) for search in plan.slow]


def thresholds(data, layout, vdd, slow_searches):
    """Trip level of each row: the lower of its reading in the search at speed
    and in its slow search, each less the rise of vb since en rose, with the
    least ratio of the two slopes.

    A line that charges fast has risen further by the time c1 has fallen, so
    the slow reading is the one that a missing line creeping up would meet.
    The matching lines of a search lift vb through the clamp gates, and the
    trip level follows vb with a slope below one, so taking the whole rise
    off gives the level of a search with one hit or none, or slightly less.
    A row that never fires at speed keeps its slow reading, and its lateness
    shows in the latch-enable margin. A row that never trips in its slow
    search, or a slow search that is not slow enough, fails the run.
    """
    fast = trip_points(data, SEARCH_WINDOWS, layout, vdd, required=False)
    slow = trip_points(data, *slow_searches, vdd)
    rows = [row for row in slow if row in fast]
    if not rows:
        raise waves.WaveError("no matching row tripped in the searches at speed")
    slowdown = min(fast[row].slope / slow[row].slope for row in rows)
    if slowdown < SLOWDOWN_MIN:
        raise waves.WaveError(f"the slow searches are only {slowdown:.2f} times slower than the searches")
    trip = {}
    for row, reading in slow.items():
        trip[row] = reading.corrected
        if row in fast:
            trip[row] = min(trip[row], fast[row].corrected)
    shift = max(fast[row].level - slow[row].level for row in rows)
    lift = max(reading.lift for reading in slow.values())
    return trip, slowdown, shift, lift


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
            levels[row] = float(np.max(waves.vector(search, ml_name(row))[inside]))
    return enable, levels


def calibration(data, vdd):
    """Final code and whether any trial fired, from the calibration ahead of
    the searches."""
    found = pattern.calibration_trials(data, vdd, 0.0, CALIBRATION_END)
    if found is None:
        raise waves.WaveError("cal_done never rose before the searches")
    trials, final = found
    if final is None:
        raise waves.WaveError("code pins are not at logic levels after calibration")
    return final, int(any(result for _, result in trials))


def figures(search, operations, vdd, data=None):
    layout = split_rows(operations)
    if len(layout) != len(SEARCH_WINDOWS):
        raise cases.CaseError("the margin case needs exactly two searches")
    if set(layout[0][0]) != set(layout[1][1]):
        raise cases.CaseError("each row must match in one search and miss in the other")
    trip, slowdown, shift, lift = thresholds(search, layout, vdd, slow_layout(operations, search))
    enable, levels = search_margins(search, layout, vdd)
    misses = {row: trip[row] - level for row, level in levels.items()}
    results = {
        "le_margin_ps": min(enable.values()) * 1e12,
        "miss_margin_mv": min(misses.values()) * 1e3,
        "threshold_min_v": min(trip.values()),
        "miss_level_max_v": max(levels.values()),
        "miss_margin_row": min(misses, key=misses.get),
        "slow_ratio": slowdown,
        "trip_shift_mv": shift * 1e3,
        "slow_lift_mv": lift * 1e3,
    }
    if data is not None:
        results["code"], results["trim_fired"] = calibration(data, vdd)
    return results


def main(argv=None):
    return bench_main.run(
        "margin", lambda data, operations, vdd: figures(data[0], operations, vdd, data[0]),
        [DATA_FILE], argv, case_file=CASE_FILE, needs_vdd=True,
    )


if __name__ == "__main__":
    sys.exit(main())
