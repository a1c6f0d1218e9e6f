# ----------------------------------------------------------------------------
# icdata.py : stored words and search keys of the array benches
# ----------------------------------------------------------------------------

import argparse
import sys

from . import cases

CORE_COLUMNS = 2


def stored_words(operations):
    stored = [None] * cases.WORDS
    for operation in operations:
        if isinstance(operation, cases.Write):
            stored[operation.address] = operation.data
    if None in stored:
        raise cases.CaseError("every word must be written once")
    return stored


def cell_node(prefix, row, column, layout, net):
    """Node name of net d or db of one storage cell.

    The core's two cells sit in the drawn ml_core, whose netlist is flat and
    names the net d of xcell0 as xcell0_d, on the schematic as on the
    extraction.
    """
    if layout == "cam" and column < CORE_COLUMNS:
        return f"{prefix}{row}.xcore.xcell{column}_{net}"
    return f"{prefix}{row}.xcell{column}.{net}"


def ic_lines(words, prefix, layout):
    lines = []
    for row, word in enumerate(words):
        for column in range(cases.BITS):
            bit = word >> column & 1
            true = cell_node(prefix, row, column, layout, "d")
            false = cell_node(prefix, row, column, layout, "db")
            lines.append(f".ic v({true})={{{bit}*vdd}} v({false})={{{1 - bit}*vdd}}")
    return lines


def key_lines(operations):
    """One parameter a key bit and search, key{bit}_{search}, as 0 or 1."""
    searches = [op for op in operations if isinstance(op, cases.Search)]
    lines = []
    for index, search in enumerate(searches):
        values = " ".join(
            f"key{bit}_{index}={search.key >> bit & 1}" for bit in range(cases.BITS)
        )
        lines.append(f".param {values}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="initial array data of a bench")
    parser.add_argument("case")
    parser.add_argument("output")
    parser.add_argument("--cam", action="append", default=[], help="prefix of canmatch rows")
    parser.add_argument("--base", action="append", default=[], help="prefix of baseline rows")
    args = parser.parse_args(argv)
    try:
        operations = cases.load(args.case)
        words = stored_words(operations)
    except (OSError, cases.CaseError) as error:
        print(f"icdata: {error}", file=sys.stderr)
        return 1
    lines = cases.generated_header(args.output, "stored words and keys of a bench",
                                   f"canmatch.icdata from {args.case}")
    for prefix in args.cam:
        lines += ic_lines(words, prefix, "cam")
    for prefix in args.base:
        lines += ic_lines(words, prefix, "base")
    lines += key_lines(operations)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
