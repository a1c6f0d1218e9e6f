# ----------------------------------------------------------------------------
# sequence.py : timed searches, writes and resets of the macro benches
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from . import cases, icdata

EDGE = 0.05
# the first search waits for the macro to settle from its initial state,
# t_bias = 12 ns in the macro harness
FIRST_RISE = 15.0
HIGH = 2.5
LOW = 2.5

# wa and wd are set this long before we rises and then held to the end
WRITE_SETUP = 0.5

# the result of a search is read this long before the next se rise
SAMPLE_LEAD = 0.1

# rst_n rises here after the supply and the macro have settled, the clamp
# bias starting at its level, and the searches after a reset wait this long
# for calibration
RESET_RELEASE = 15.0
CALIBRATION = 44.0


@dataclass(frozen=True)
class TimedSearch:
    key: int
    rise: float
    fall: float
    sample: float


@dataclass(frozen=True)
class TimedWrite:
    address: int
    data: int
    rise: float
    fall: float


@dataclass(frozen=True)
class TimedReset:
    fall: float
    rise: float


class Plan:
    """Input levels of one bench run, in ns, and the words stored at its start."""

    def __init__(self, words, stop):
        self.words = list(words)
        self.stop = stop
        self.searches = []
        self.writes = []
        self.resets = []

    def add_search(self, key, rise, high=HIGH, sample=None):
        fall = rise + high
        self.searches.append(TimedSearch(key, rise, fall, sample if sample else self.stop))

    def add_write(self, address, data, rise, width):
        self.writes.append(TimedWrite(address, data, rise, rise + width))

    def add_reset(self, fall, width):
        self.resets.append(TimedReset(fall, fall + width))

    # ------------------------------------------------------------------------
    # Levels of each input
    # ------------------------------------------------------------------------

    def changes(self):
        """Every input pin with its level at 0 and its (time, level) changes."""
        pins = {"se": (0, []), "we": (0, [])}
        for search in self.searches:
            pins["se"][1].extend([(search.rise, 1), (search.fall, 0)])
        for write in self.writes:
            pins["we"][1].extend([(write.rise, 1), (write.fall, 0)])
        if self.resets:
            pins["rst_n"] = (0, [(RESET_RELEASE, 1)])
            for reset in self.resets:
                pins["rst_n"][1].extend([(reset.fall, 0), (reset.rise, 1)])
        pins.update(self._bus("key", cases.BITS, self.key_values()))
        pins.update(self._bus("wa", 4, self._write_values("address")))
        pins.update(self._bus("wd", cases.BITS, self._write_values("data")))
        return pins

    def key_values(self):
        """Each key from the middle of the low time before its search."""
        values = []
        for index, search in enumerate(self.searches):
            at = 0.0 if index == 0 else (self.searches[index - 1].fall + search.rise) / 2
            values.append((at, search.key))
        return values

    def _write_values(self, field):
        return [(write.rise - WRITE_SETUP, getattr(write, field)) for write in self.writes]

    @staticmethod
    def _bus(name, width, values):
        pins = {}
        for bit in range(width):
            moves = [(at, value >> bit & 1) for at, value in values]
            start = moves[0][1] if moves and moves[0][0] <= 0 else 0
            pins[f"{name}{bit}"] = (start, [move for move in moves if move[0] > 0])
        return pins

    # ------------------------------------------------------------------------
    # SPICE
    # ------------------------------------------------------------------------

    def source_lines(self):
        lines = []
        for pin, (start, moves) in self.changes().items():
            lines.append(f"vsrc_{pin} src_{pin} 0 {pwl(start, moves)}")
        return lines

    def check(self):
        events = sorted(
            [(s.rise, s.fall) for s in self.searches] + [(w.rise, w.fall) for w in self.writes]
            + [(r.fall, r.rise) for r in self.resets]
        )
        if any(end > self.stop for _, end in events):
            raise cases.CaseError("an operation ends after the run stops")
        for pin, (_, moves) in self.changes().items():
            times = [at for at, _ in moves]
            if any(later - earlier < 2 * EDGE for earlier, later in zip(times, times[1:])):
                raise cases.CaseError(f"{pin} changes twice within one edge")


# every storage node is read this long before the run stops
READ_LEAD = 0.05


def storage_lines(at):
    """Saves and measures of the true storage node of every cell at time at."""
    lines = []
    for row in range(cases.WORDS):
        for column in range(cases.BITS):
            node = f"v({icdata.cell_node('xmacro.xrow', row, column, 'cam', 'd')})"
            lines.append(f".save {node}")
            lines.append(f".meas tran stored_{row}_{column} find {node} at={at:.3f}n")
    return lines


def pwl(start, moves, delay=None):
    """PWL of a logic input with EDGE transitions, levels scaled by vdd. With
    delay, the name of a parameter, every corner is delayed by it."""
    level = {0: "0", 1: "{vdd}"}

    def time(at):
        return f"{{{delay}+{at:.3f}e-9}}" if delay else f"{at:.3f}n"

    points = [f"0 {level[start]}"]
    current = start
    for at, value in sorted(moves):
        if value == current:
            continue
        points.append(f"{time(at)} {level[current]} {time(at + EDGE)} {level[value]}")
        current = value
    if len(points) == 1:
        points.append(f"{{{delay}+1e-9}} {level[start]}" if delay else f"1n {level[start]}")
    return "pwl(" + " ".join(points) + ")"


# ----------------------------------------------------------------------------
# Plans of the benches
# ----------------------------------------------------------------------------

def case_parts(operations):
    words = icdata.stored_words([op for op in operations if isinstance(op, cases.Write)])
    keys = [op.key for op in operations if isinstance(op, cases.Search)]
    return words, keys


def se_limits_plan(operations, high=HIGH, low=LOW):
    """Back-to-back searches with se exactly high and low for the given times."""
    words, keys = case_parts(operations)
    period = high + low
    stop = FIRST_RISE + len(keys) * period
    plan = Plan(words, stop)
    for index, key in enumerate(keys):
        rise = FIRST_RISE + index * period
        plan.add_search(key, rise, high, sample=rise + period - SAMPLE_LEAD)
    return plan


# the word written during the interrupted search, and when
MODE_WRITE_ADDRESS = 9
MODE_WE_DELAY = 1.0
MODE_WE_WIDTH = 0.8


def write_mode_plan(operations):
    """Searches at 200 MHz, the second one with we raised in its middle.

    The word written is the key of the interrupted search, so the search
    after it shows whether the write took place.
    """
    words, keys = case_parts(operations)
    if len(keys) < 3:
        raise cases.CaseError("the write case needs three searches or more")
    period = HIGH + LOW
    plan = Plan(words, FIRST_RISE + len(keys) * period)
    for index, key in enumerate(keys):
        rise = FIRST_RISE + index * period
        plan.add_search(key, rise, sample=rise + period - SAMPLE_LEAD)
    interrupted = plan.searches[1]
    plan.add_write(MODE_WRITE_ADDRESS, interrupted.key, interrupted.rise + MODE_WE_DELAY,
                   MODE_WE_WIDTH)
    return plan


MODE_RESET_DELAY = 1.0
MODE_RESET_WIDTH = 2.0


def reset_mode_plan(operations, calibration):
    """A search after calibration, one cut by a reset, one after recalibration."""
    words, keys = case_parts(operations)
    if len(keys) != 3:
        raise cases.CaseError("the reset case needs exactly three searches")
    period = HIGH + LOW
    first = RESET_RELEASE + calibration
    reset_fall = first + period + MODE_RESET_DELAY
    last = reset_fall + MODE_RESET_WIDTH + calibration
    plan = Plan(words, last + period)
    plan.add_search(keys[0], first, sample=first + period - SAMPLE_LEAD)
    plan.add_search(keys[1], first + period, sample=last - SAMPLE_LEAD)
    plan.add_search(keys[2], last, sample=last + period - SAMPLE_LEAD)
    plan.add_reset(reset_fall, MODE_RESET_WIDTH)
    return plan


# a calibration trial alone, with every input low
TRIAL_STOP = 18.6


def idle_plan(operations):
    words, _ = case_parts(operations)
    return Plan(words, TRIAL_STOP)


PLANS = {
    "idle": lambda operations, args: idle_plan(operations),
    "se_limits": lambda operations, args: se_limits_plan(operations, args.high, args.low),
    "write_mode": lambda operations, args: write_mode_plan(operations),
    "reset_mode": lambda operations, args: reset_mode_plan(operations, args.calibration),
    "drift": lambda operations, args: se_limits_plan(operations),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="sources and stored words of a macro bench")
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("case")
    parser.add_argument("output")
    parser.add_argument("--high", type=float, default=HIGH, help="se high time, ns")
    parser.add_argument("--low", type=float, default=LOW, help="se low time, ns")
    parser.add_argument("--calibration", type=float, default=CALIBRATION,
                        help="time allowed for a calibration after reset release, ns")
    args = parser.parse_args(argv)
    try:
        plan = PLANS[args.plan](cases.load(args.case), args)
        plan.check()
    except (OSError, cases.CaseError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1
    lines = cases.generated_header(args.output, "sources and stored words of a bench",
                                   f"canmatch.sequence {args.plan} from {args.case}")
    lines.append(f".csparam t_stop={plan.stop:g}n")
    lines += plan.source_lines()
    lines += icdata.ic_lines(plan.words, "xmacro.xrow", "cam")
    lines += storage_lines(plan.stop - READ_LEAD)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
