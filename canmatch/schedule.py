# ----------------------------------------------------------------------------
# schedule.py : pattern bench timing and its PWL sources
# ----------------------------------------------------------------------------

import argparse
import sys

from . import cases

# ----------------------------------------------------------------------------
# Timing, ns
# ----------------------------------------------------------------------------

EDGE = 0.05
CLOCK_PERIOD = 2.0

# Reset is held for the least time that the datasheet allows after the
# supply is up, so that the clamp bias has come within 2 mV of its level,
# and released on a falling clock edge. The bench runs that hold in two
# stretches: up to SETTLE_END with every input still and long time steps,
# then, from the bias level reached there, the last RESET_RELEASE of it with
# the clock running. Calibration then takes the same 16 rising edges
# whatever the trials give (two of reset synchroniser, one start, three
# trials of four, one for cal_done), so cal_done rises just after the edge
# at 75 ns of the second stretch.
RESET_HOLD = 700.0
RESET_RELEASE = 44.0
SETTLE_END = RESET_HOLD - RESET_RELEASE

# The writes fill the array over the last 11.5 ns of the reset hold and while
# calibration runs. A write drives only the bit lines and one word line, and
# a trial reads only the replica row.
WRITE_START = 32.5
WRITE_PERIOD = 2.5
WE_RISE = 0.5
WE_FALL = 1.7

# se is held high across the rise of cal_done, which must start nothing, and
# the bench clock stops once the logic has gated its own.
HOLD_RISE = 73.0
HOLD_FALL = 77.5
CLOCK_STOP = 78.0

SEARCH_START = 78.0
SEARCH_PERIOD = 5.0
SE_RISE = 0.5
SE_FALL = 3.0
SAMPLE = 4.9


class Schedule:
    """Times of every operation in a case, and the level of each input."""

    def __init__(self, operations):
        self.operations = operations
        self.writes = [op for op in operations if isinstance(op, cases.Write)]
        self.searches = [op for op in operations if isinstance(op, cases.Search)]
        if len(self.writes) * WRITE_PERIOD + WRITE_START > SEARCH_START:
            raise cases.CaseError("too many writes for the write phase")
        if operations.index(self.searches[0]) < len(self.writes):
            raise cases.CaseError("every write must come before the first search")
        self.stop = SEARCH_START + len(self.searches) * SEARCH_PERIOD + 1.0

    def write_time(self, index):
        return WRITE_START + index * WRITE_PERIOD

    def search_time(self, index):
        return SEARCH_START + index * SEARCH_PERIOD

    def se_rise(self, index):
        return self.search_time(index) + SE_RISE

    def sample_time(self, index):
        return self.search_time(index) + SAMPLE

    def power_window(self):
        return self.search_time(0), self.search_time(len(self.searches))

    def waves(self):
        """Map of input name to its list of (time ns, level 0 or 1) steps."""
        waves = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)]}

        clock = [(0.0, 0)]
        time = CLOCK_PERIOD / 2
        while time < CLOCK_STOP:
            clock.append((time, 1))
            clock.append((time + CLOCK_PERIOD / 2, 0))
            time += CLOCK_PERIOD
        waves["clk"] = clock

        we = [(0.0, 0)]
        address = {bit: [(0.0, 0)] for bit in range(4)}
        data = {bit: [(0.0, 0)] for bit in range(cases.BITS)}
        for index, write in enumerate(self.writes):
            start = self.write_time(index)
            for bit in range(4):
                address[bit].append((start, write.address >> bit & 1))
            for bit in range(cases.BITS):
                data[bit].append((start, write.data >> bit & 1))
            we += [(start + WE_RISE, 1), (start + WE_FALL, 0)]
        waves["we"] = we
        for bit in range(4):
            waves[f"wa{bit}"] = address[bit]
        for bit in range(cases.BITS):
            waves[f"wd{bit}"] = data[bit]

        se = [(0.0, 0), (HOLD_RISE, 1), (HOLD_FALL, 0)]
        key = {bit: [(0.0, 0)] for bit in range(cases.BITS)}
        for index, search in enumerate(self.searches):
            start = self.search_time(index)
            for bit in range(cases.BITS):
                key[bit].append((start, search.key >> bit & 1))
            se += [(start + SE_RISE, 1), (start + SE_FALL, 0)]
        waves["se"] = se
        for bit in range(cases.BITS):
            waves[f"key{bit}"] = key[bit]
        return waves


def pwl_points(steps):
    """PWL corner points of a stepped level with EDGE-long ramps."""
    points = [(0.0, steps[0][1])]
    for time, level in steps[1:]:
        if level == points[-1][1]:
            continue
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return points


def spice_sources(schedule):
    lines = cases.generated_header("pattern_sources.spice", "input PWL sources of the pattern bench",
                                   "canmatch.schedule from the case file")
    # every corner waits for t_live, which the bench sets past the first
    # stretch of the reset hold and to zero for the second
    for name, steps in schedule.waves().items():
        points = [f"{{t_live+{time:.4f}e-9}} {{{level}*vdd}}" if time else f"0 {{{level}*vdd}}"
                  for time, level in pwl_points(steps)]
        lines.append(f"vsrc_{name} src_{name} 0 pwl(")
        for start in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[start:start + 6]))
        lines.append("+ )")
    lines.append(f".csparam t_stop={schedule.stop:.1f}n")
    lines.append(f".csparam t_settle={SETTLE_END:.1f}n")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="PWL sources for the pattern bench")
    parser.add_argument("case")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        schedule = Schedule(cases.load(args.case))
    except (OSError, cases.CaseError) as error:
        print(f"schedule: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(spice_sources(schedule))
    return 0


if __name__ == "__main__":
    sys.exit(main())
