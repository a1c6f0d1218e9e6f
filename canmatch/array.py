# ----------------------------------------------------------------------------
# array.py : peak and early miss levels of the array bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench_main, cases, waves

DATA_FILE = "array.dat"
CASE_FILE = "tests/cases/margin.txt"

# a missing row is watched for this long after en rises, while the segment
# node's charge is still on its line
EARLY = 0.5e-9

# a row's threshold is its line voltage when c1 has fallen to this share of vdd
TRIP_SHARE = 0.9


def matching_rows(operations, search=0):
    return [
        row for row in range(cases.WORDS)
        if cases.expected_results(operations)[search].match >> row & 1
    ]


def ml_name(row):
    return f"xmacro.xrow{row}.ml"


def c1_name(row):
    return f"xmacro.xrow{row}.xcore.xsense_c1"


def peak(data, rows):
    """Highest match-line voltage of the given rows, in V."""
    if not rows:
        raise waves.WaveError("no matching row to measure")
    return max(float(np.max(waves.vector(data, ml_name(row)))) for row in rows)


def early_figures(data, matching):
    """Highest line of a missing row in the first EARLY after en, against the
    lowest threshold of the matching rows in the same search."""
    missing = [row for row in range(cases.WORDS) if row not in matching]
    if not matching or not missing:
        raise waves.WaveError("the search needs matching and missing rows")
    time = waves.vector(data, "time")
    vdd = float(np.median(waves.vector(data, "vdd")))
    t_en = waves.first_crossing(time, waves.vector(data, "xmacro.en"), 0.5 * vdd, edge="rise")

    window = (time >= t_en) & (time <= t_en + EARLY)
    early = max(float(np.max(waves.vector(data, ml_name(row))[window])) for row in missing)

    thresholds = []
    for row in matching:
        t_trip = waves.first_crossing(time, waves.vector(data, c1_name(row)), TRIP_SHARE * vdd,
                                      start=t_en, edge="fall")
        thresholds.append(waves.level_at(time, waves.vector(data, ml_name(row)), t_trip))
    threshold = min(thresholds)

    lowest_c1 = min(
        float(np.min(waves.vector(data, c1_name(row))[time >= t_en])) for row in missing
    )
    return {
        "early_miss_v": early,
        "threshold_min_v": threshold,
        "early_margin_mv": (threshold - early) * 1e3,
        "miss_c1_min_share": lowest_c1 / vdd,
    }


def figures(data, operations):
    matching = matching_rows(operations)
    results = {"ml_peak_v": peak(data, matching)}
    results.update(early_figures(data, matching))
    return results


def main(argv=None):
    return bench_main.run(
        "array", lambda data, operations: figures(data[0], operations),
        [DATA_FILE], argv, case_file=CASE_FILE,
    )


if __name__ == "__main__":
    sys.exit(main())
