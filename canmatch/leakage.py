# ----------------------------------------------------------------------------
# leakage.py : idle supply current of the leakage bench
# ----------------------------------------------------------------------------

import sys

from . import bench_main, waves

DATA_FILE = "leakage.dat"

# averaged over the last quarter of a 40 ns idle transient, once the clamp
# bias has left its boost mode and settled
WINDOW = (30e-9, 40e-9)


def standby_current(data, window=WINDOW):
    """Mean current the supply delivers over the window, in A."""
    current = waves.supply_current(data, "vsup")
    voltage = waves.vector(data, "vdd")
    start, end = window
    power = waves.mean_power(data["time"], voltage, current, start, end)
    return power / float(voltage[-1])


def main(argv=None):
    return bench_main.run(
        "leakage", lambda data: {"i_standby_ua": standby_current(data[0]) * 1e6}, [DATA_FILE], argv
    )


if __name__ == "__main__":
    sys.exit(main())
