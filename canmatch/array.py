# ----------------------------------------------------------------------------
# array.py : peak match-line voltage of the array bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from . import cases, waves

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
    parser = argparse.ArgumentParser(description="figures of the array bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--case", default=CASE_FILE)
    args = parser.parse_args(argv)
    try:
        data = waves.read_wrdata(os.path.join(args.dir, DATA_FILE))
        value = peak(data, matching_rows(cases.load(args.case)))
    except (OSError, cases.CaseError, waves.WaveError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    print(f"ml_peak_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
