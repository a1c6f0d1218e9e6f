# ----------------------------------------------------------------------------
# array.py : peak match-line voltage of the array bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench_main, cases, waves

DATA_FILE = "array.dat"
CASE_FILE = "tests/cases/margin.txt"


def matching_rows(operations, search=0):
    return [
        row for row in range(cases.WORDS)
        if cases.expected_results(operations)[search].match >> row & 1
    ]


def ml_name(row):
    return f"xmacro.xrow{row}.ml"


def peak(data, rows):
    """Highest match-line voltage of the given rows, in V."""
    if not rows:
        raise waves.WaveError("no matching row to measure")
    return max(float(np.max(waves.vector(data, ml_name(row)))) for row in rows)


def main(argv=None):
    return bench_main.run(
        "array", lambda data, operations: {"ml_peak_v": peak(data[0], matching_rows(operations))},
        [DATA_FILE], argv, case_file=CASE_FILE,
    )


if __name__ == "__main__":
    sys.exit(main())
