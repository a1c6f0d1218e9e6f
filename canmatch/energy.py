# ----------------------------------------------------------------------------
# energy.py : match-line energy ratio of the energy bench
# ----------------------------------------------------------------------------

import sys

from . import bench_main, waves

DATA_FILE = "energy.dat"

# the search runs from 3.0 ns to 5.5 ns, and every line is restored by 8 ns
WINDOW = (2.5e-9, 8.0e-9)


def supply_energy(data, supply, window=WINDOW):
    """Energy a supply source delivers over the window, in J."""
    time = data["time"]
    current = waves.supply_current(data, supply)
    start, end = window
    return waves.mean_power(time, waves.vector(data, supply), current, start, end) * (end - start)


def figures(data):
    rows = supply_energy(data, "vrows")
    base = supply_energy(data, "vbase")
    if base <= 0:
        raise waves.WaveError("the baseline drew no energy")
    return {"e_rows_fj": rows * 1e15, "e_base_fj": base * 1e15, "ml_ratio": rows / base}


def main(argv=None):
    return bench_main.run("energy", lambda data: figures(data[0]), [DATA_FILE], argv)


if __name__ == "__main__":
    sys.exit(main())
