# ----------------------------------------------------------------------------
# leakage.py : idle supply current of the leakage bench
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import waves

DATA_FILE = "leakage.dat"

# averaged over the second half of a 20 ns idle transient
WINDOW = (10e-9, 20e-9)


def standby_current(data, window=WINDOW):
    """Mean current the supply delivers over the window, in A."""
    current = data.get("i(vsup)", data.get("vsup#branch"))
    if current is None:
        raise waves.WaveError("supply current i(vsup) is missing")
    voltage = waves.vector(data, "vdd")
    start, end = window
    power = waves.mean_power(data["time"], voltage, current, start, end)
    return power / float(voltage[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the leakage bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        current = standby_current(waves.read_wrdata(os.path.join(args.dir, DATA_FILE)))
    except waves.WaveError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"i_standby_ua = {current * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
