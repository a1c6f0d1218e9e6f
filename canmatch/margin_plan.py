# ----------------------------------------------------------------------------
# margin_plan.py : margin bench timing and its generated sources
# ----------------------------------------------------------------------------

import argparse
import sys

from . import cases, icdata, sequence

# ----------------------------------------------------------------------------
# Timing, ns
# ----------------------------------------------------------------------------

# calibration ends by 34 ns, and the two searches at the calibrated code
# follow, each row matching in one and missing by one bit in the other
CALIBRATION_END = 34.0
SEARCH_RISES = (34.0, 38.5)
SEARCH_HIGH = 2.5
SEARCH_WINDOWS = ((33.5, 37.5), (37.5, 42.0))
KEY_CHANGE = 37.5

# Slow searches read each row's trip level on a line that rises at least
# four times slower than at speed. The sign-off bench runs two, one for each
# word, and the one-hit check runs one for each row with only that row
# matching, as in a TLB search. Rows trip up to 6.3 ns after se at ss.
SLOW_START = 42.5
SLOW_HIGH = 8.0
SLOW_LOW = 2.5

# fixture switches close before se rises and open once the lines are restored
FIXTURE_LEAD = 0.3
FIXTURE_TAIL = 0.9
DISCHARGE_START = 1.0
DISCHARGE_END = 2.0
STOP_TAIL = 2.0

# the slow searches take the keys in the other order, so the key on the
# lines after the second search serves the first slow search
SLOW_KEY_CHANGE = 1.5

# bench capacitors of the slow-ramp fixture, F
ROW_FIXTURE = "400f"
REPLICA_FIXTURE = "800f"


class SlowSearch:
    """One slow search: the rows that match, their key and the se pulse."""

    def __init__(self, rows, key, rise):
        self.rows = rows
        self.key = key
        self.rise = rise
        self.fall = rise + SLOW_HIGH

    @property
    def window(self):
        return (self.rise - 0.5, self.fall + DISCHARGE_START)

    @property
    def fixture(self):
        return (self.rise - FIXTURE_LEAD, self.fall + FIXTURE_TAIL)


class MarginPlan:
    """The searches of the margin bench, from a case of two searches. With
    one_hit every row gets a slow search of its own, and the rows that store
    the same word are held at ground meanwhile."""

    def __init__(self, operations, one_hit=False):
        words = icdata.stored_words(operations)
        self.one_hit = one_hit
        self.searches = [op for op in operations if isinstance(op, cases.Search)]
        if len(self.searches) != len(SEARCH_RISES):
            raise cases.CaseError("the margin case needs exactly two searches")
        self.groups = [[row for row in range(cases.WORDS) if words[row] == search.key]
                       for search in self.searches]
        if any(not group for group in self.groups):
            raise cases.CaseError("every search of the margin case must match a row")
        if sorted(self.groups[0] + self.groups[1]) != list(range(cases.WORDS)):
            raise cases.CaseError("each row must match in exactly one search")
        self.slow = []
        rise = SLOW_START
        for index in (1, 0):
            parts = [[row] for row in self.groups[index]] if one_hit else [self.groups[index]]
            for rows in parts:
                self.slow.append(SlowSearch(rows, self.searches[index].key, rise))
                rise += SLOW_HIGH + SLOW_LOW
        first_group = len(self.groups[1]) if one_hit else 1
        self.slow_key_change = self.slow[first_group - 1].fall + SLOW_KEY_CHANGE
        self.stop = self.slow[-1].fall + STOP_TAIL

    def held(self, search):
        """Rows held at ground in a slow search: the others of its word."""
        if not self.one_hit:
            return []
        group = next(group for group in self.groups if search.rows[0] in group)
        return [row for row in group if row not in search.rows]

    # ------------------------------------------------------------------------
    # Sources and fixture
    # ------------------------------------------------------------------------

    def se_moves(self):
        moves = []
        for rise in SEARCH_RISES:
            moves += [(rise, 1), (rise + SEARCH_HIGH, 0)]
        for search in self.slow:
            moves += [(search.rise, 1), (search.fall, 0)]
        return moves

    def key_moves(self, bit):
        first, second = (search.key >> bit & 1 for search in self.searches)
        return first, [(KEY_CHANGE, second), (self.slow_key_change, first)]

    def fixture_moves(self, row):
        """Control of the row's slow-ramp capacitor, closed for its slow search."""
        search = next(search for search in self.slow if row in search.rows)
        start, end = search.fixture
        return [(start, 1), (end, 0)]

    def hold_moves(self, row):
        """Control of the row's ground switch, closed while another row of its
        word has its slow search."""
        moves = []
        for search in self.slow:
            if row in self.held(search):
                start, end = search.fixture
                moves += [(start, 1), (end, 0)]
        return moves

    def replica_moves(self):
        connect, discharge = [], []
        for search in self.slow:
            start, end = search.fixture
            connect += [(start, 1), (end, 0)]
            discharge += [(search.fall + DISCHARGE_START, 1), (search.fall + DISCHARGE_END, 0)]
        return connect, discharge

    def source_lines(self):
        lines = [f".csparam t_stop={self.stop:.3f}n", ""]
        lines.append(f"vsrc_se src_se 0 {pwl(0, self.se_moves())}")
        for bit in range(cases.BITS):
            start, moves = self.key_moves(bit)
            lines.append(f"vsrc_key{bit} src_key{bit} 0 {pwl(start, moves)}")
        return lines

    def fixture_lines(self):
        """Bench switches and capacitors of the slow searches. Ideal switches,
        so the fixture is no part of the macro: off, each leaves 1 Tohm."""
        lines = [".model fixture_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12"]
        for row in range(cases.WORDS):
            line = f"xmacro.xrow{row}.ml"
            lines.append(f"vfix_{row} fix_on_{row} 0 {pwl(0, self.fixture_moves(row))}")
            lines.append(f"sfix_{row} {line} fix_{row} fix_on_{row} 0 fixture_switch")
            lines.append(f"cfix_{row} fix_{row} 0 {ROW_FIXTURE}")
            if self.one_hit:
                lines.append(f"vhold_{row} hold_on_{row} 0 {pwl(0, self.hold_moves(row))}")
                lines.append(f"shold_{row} {line} 0 hold_on_{row} 0 fixture_switch")
        connect, discharge = self.replica_moves()
        lines += [f"vfix_rep fix_on_rep 0 {pwl(0, connect)}",
                  f"vdis_rep dis_on_rep 0 {pwl(0, discharge)}",
                  "sfix_rep xmacro.xrep.ml fix_rep fix_on_rep 0 fixture_switch",
                  f"cfix_rep fix_rep 0 {REPLICA_FIXTURE}",
                  "sdis_rep fix_rep 0 dis_on_rep 0 fixture_switch"]
        return lines


def pwl(start, moves):
    """PWL of a control, every corner delayed by t_live. The bench sets t_live
    past the end of the run in which the bias settles, so that run has no
    corner, and to zero for the run itself."""
    return sequence.pwl(start, moves, delay="t_live")


def main(argv=None):
    parser = argparse.ArgumentParser(description="searches and fixture of the margin bench")
    parser.add_argument("case")
    parser.add_argument("output")
    parser.add_argument("--one-hit", action="store_true", help="one slow search for each row")
    args = parser.parse_args(argv)
    try:
        plan = MarginPlan(cases.load(args.case), args.one_hit)
    except (OSError, cases.CaseError) as error:
        print(f"margin_plan: {error}", file=sys.stderr)
        return 1
    kind = "one slow search a row" if args.one_hit else "one slow search a word"
    lines = cases.generated_header(args.output, f"margin bench searches, {kind}",
                                   f"canmatch.margin_plan from {args.case}")
    lines += plan.source_lines() + [""] + plan.fixture_lines()
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
