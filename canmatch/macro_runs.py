# ----------------------------------------------------------------------------
# macro_runs.py : results of the mode, drift and se limit benches
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from . import cases, pattern, sequence, waves

DATA_FILE = "macro.dat"
LOG_FILE = "run.log"

# outcome of a search cut short by a write or a reset
PREVIOUS, THIS, THIS_WRITTEN, LAST_TRIAL, OTHER = 0, 1, 2, 3, -1
OUTCOME_NAMES = {PREVIOUS: "previous result", THIS: "this search",
                 THIS_WRITTEN: "this search, written word",
                 LAST_TRIAL: "last calibration trial, key on the pins", OTHER: "none of these"}

STORED_LINE = re.compile(r"^stored_(\d+)_(\d+)\s*=\s*(\S+)", re.MULTILINE)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def stored_words(log_text, vdd):
    """Words held by the cells at the end of the run, from the log's measures."""
    bits = {}
    for row, column, value in STORED_LINE.findall(log_text):
        try:
            level = pattern.logic_level(float(value), vdd)
        except ValueError:
            raise waves.WaveError(f"stored_{row}_{column} is not a number") from None
        if level is None:
            raise waves.WaveError(f"cell {row}, {column} ends between logic levels")
        bits[(int(row), int(column))] = level
    if len(bits) != cases.WORDS * cases.BITS:
        raise waves.WaveError(f"{len(bits)} of {cases.WORDS * cases.BITS} cells were read")
    return [sum(bits[(row, column)] << column for column in range(cases.BITS))
            for row in range(cases.WORDS)]


def read_result(data, at, vdd):
    """Latched result at time at, or None where a pin is between levels."""
    match = pattern.read_bus(data, "match", cases.WORDS, at, vdd)
    hit = pattern.logic_level(waves.level_at(data["time"], waves.vector(data, "hit"), at), vdd)
    address = pattern.read_bus(data, "addr", 4, at, vdd)
    if match is None or hit is None or address is None:
        return None
    return cases.Result(match, bool(hit), address)


def answer(words, key):
    match = sum(1 << row for row, word in enumerate(words) if word == key)
    address = (match & -match).bit_length() - 1 if match else 0
    return cases.Result(match, match != 0, address)


def result_errors(seen, expected):
    """Wrong match bits, hit and address; an unreadable result counts in full."""
    if seen is None:
        return cases.WORDS + 2
    return (bin(seen.match ^ expected.match).count("1") + (seen.hit != expected.hit)
            + (seen.address != expected.address))


def result_text(result):
    if result is None:
        return "not at logic levels"
    return f"match {result.match:04X} hit {int(result.hit)} addr {result.address}"


# ----------------------------------------------------------------------------
# Timing and levels of one search
# ----------------------------------------------------------------------------

def se_edges(data, search, vdd):
    """se at half supply, rising and falling, at the macro pin."""
    time, se = data["time"], waves.vector(data, "se")
    rise = waves.first_crossing(time, se, vdd / 2, (search.rise - 0.2) * 1e-9, None, "rise")
    fall = waves.first_crossing(time, se, vdd / 2, rise, None, "fall")
    return rise, fall


def search_delay(data, search, vdd):
    """se rising to the last edge of hit or addr before the sample, in ns."""
    rise, _ = se_edges(data, search, vdd)
    last = None
    for name in ["hit"] + [f"addr{bit}" for bit in range(4)]:
        edges = waves.crossings(data["time"], waves.vector(data, name), vdd / 2,
                                rise, search.sample * 1e-9)
        if edges.size:
            last = edges[-1] if last is None else max(last, edges[-1])
    return None if last is None else (last - rise) * 1e9


def miss_level(data, search, words, vdd):
    """Highest match line of a missing row from en rising to laen falling, in V."""
    time = data["time"]
    rise, fall = se_edges(data, search, vdd)
    begin = waves.first_crossing(time, waves.vector(data, "xmacro.en"), vdd / 2, rise, None, "rise")
    closes = waves.crossings(time, waves.vector(data, "xmacro.laen"), vdd / 2, begin,
                             search.sample * 1e-9, "fall")
    end = closes[0] if closes.size else search.sample * 1e-9
    inside = (time >= begin) & (time <= end)
    expected = answer(words, search.key)
    levels = [float(np.max(waves.vector(data, f"xmacro.xrow{row}.ml")[inside]))
              for row in range(cases.WORDS) if not expected.match >> row & 1]
    return max(levels) if levels else None


def key_at(plan, at):
    """Key on the pins at time at, in ns."""
    key = None
    for change, value in plan.key_values():
        if change <= at:
            key = value
    return key


def restore_slack(data, plan, vdd):
    """Least time from repf_b rising to en rising in the next search, in ns.

    repf_b rises once the replica has been restored after a search. A search
    whose en rises first starts with every gated PMOS cut.
    """
    time = data["time"]
    slacks = []
    for before, search in zip(plan.searches, plan.searches[1:]):
        _, closed = se_edges(data, before, vdd)
        rise, _ = se_edges(data, search, vdd)
        enable = waves.first_crossing(time, waves.vector(data, "xmacro.en"), vdd / 2, rise, None, "rise")
        restored = waves.crossings(time, waves.vector(data, "xmacro.repf_b"), vdd / 2, closed, None, "rise")
        slacks.append((enable - restored[0]) * 1e9 if restored.size else float("-inf"))
    return min(slacks) if slacks else None


def classify(seen, previous, this, written):
    if seen == previous:
        return PREVIOUS
    if seen == this:
        return THIS
    if seen == written:
        return THIS_WRITTEN
    return OTHER


# ----------------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------------

def check_searches(data, plan, vdd, report):
    """Every search of a plan without writes or resets."""
    errors, delays, levels, highs, lows = 0, [], [], [], []
    for index, search in enumerate(plan.searches):
        expected = answer(plan.words, search.key)
        seen = read_result(data, search.sample * 1e-9, vdd)
        wrong = result_errors(seen, expected)
        errors += wrong
        delay = search_delay(data, search, vdd)
        level = miss_level(data, search, plan.words, vdd)
        rise, fall = se_edges(data, search, vdd)
        highs.append((fall - rise) * 1e9)
        if index + 1 < len(plan.searches):
            lows.append((se_edges(data, plan.searches[index + 1], vdd)[0] - fall) * 1e9)
        if delay is not None:
            delays.append(delay)
        if level is not None:
            levels.append(level)
        report.append(f"search {index} key {search.key:04X}: {result_text(seen)}, "
                      f"expected {result_text(expected)}, {wrong} wrong")
    if not delays:
        raise waves.WaveError("no output moved in any search, so no delay was seen")
    figures = {"errors": errors, "t_search_ns": max(delays), "se_high_ns": min(highs)}
    if lows:
        figures["se_low_ns"] = min(lows)
    if levels:
        figures["miss_level_v"] = max(levels)
    slack = restore_slack(data, plan, vdd)
    if slack is not None:
        figures["restore_slack_ns"] = slack
    return figures


def check_write_mode(data, plan, vdd, report):
    write = plan.writes[0]
    written = list(plan.words)
    written[write.address] = write.data
    first, cut, *rest = plan.searches
    errors = 0

    seen = read_result(data, first.sample * 1e-9, vdd)
    errors += result_errors(seen, answer(plan.words, first.key))
    report.append(f"search 0 key {first.key:04X}: {result_text(seen)}")

    seen_cut = read_result(data, cut.sample * 1e-9, vdd)
    outcome = OTHER if seen_cut is None else classify(
        seen_cut, answer(plan.words, first.key), answer(plan.words, cut.key),
        answer(written, cut.key))
    report.append(f"search 1 key {cut.key:04X}, we raised {write.rise - cut.rise:g} ns after se: "
                  f"{result_text(seen_cut)}, {OUTCOME_NAMES[outcome]}")

    for index, search in enumerate(rest, 2):
        seen = read_result(data, search.sample * 1e-9, vdd)
        wrong = result_errors(seen, answer(written, search.key))
        errors += wrong
        report.append(f"search {index} key {search.key:04X}: {result_text(seen)}, {wrong} wrong")
    return {"errors": errors, "cut_outcome": outcome}, written


def check_reset_mode(data, plan, vdd, report):
    first, cut, last = plan.searches
    reset = plan.resets[0]
    time = data["time"]
    errors = 0

    seen = read_result(data, first.sample * 1e-9, vdd)
    errors += result_errors(seen, answer(plan.words, first.key))
    report.append(f"search 0 key {first.key:04X}: {result_text(seen)}")

    done = waves.vector(data, "cal_done")
    dropped = waves.crossings(time, done, vdd / 2, reset.fall * 1e-9, reset.rise * 1e-9, "fall")
    ready = waves.crossings(time, done, vdd / 2, reset.rise * 1e-9, last.rise * 1e-9, "rise")
    if not ready.size:
        errors += 1
        report.append("cal_done did not rise again before the next search")

    # after the reset and its calibration, before the next search; the last
    # trial searched the words for the key on the pins as cal_done rose
    seen_cut = read_result(data, cut.sample * 1e-9, vdd)
    outcome = OTHER
    if seen_cut is not None:
        trial_key = key_at(plan, ready[0] * 1e9 if ready.size else last.rise)
        for kind, result in ((PREVIOUS, answer(plan.words, first.key)),
                             (LAST_TRIAL, answer(plan.words, trial_key)),
                             (THIS, answer(plan.words, cut.key))):
            if seen_cut == result:
                outcome = kind
                break
    report.append(f"search 1 key {cut.key:04X}, rst_n low {reset.fall - cut.rise:g} ns after se: "
                  f"{result_text(seen_cut)} before the next search, {OUTCOME_NAMES[outcome]}")

    seen = read_result(data, last.sample * 1e-9, vdd)
    wrong = result_errors(seen, answer(plan.words, last.key))
    errors += wrong
    report.append(f"search 2 key {last.key:04X}: {result_text(seen)}, {wrong} wrong")
    figures = {
        "errors": errors,
        "cut_outcome": outcome,
        "done_dropped": int(dropped.size > 0),
        "ready_ns": (ready[0] * 1e9 - reset.rise) if ready.size else float("nan"),
        "code": pattern.final_code(data, vdd),
    }
    return figures, plan.words


def figures(data, log_text, plan_name, plan, vdd):
    report = []
    if plan_name == "write_mode":
        results, final_words = check_write_mode(data, plan, vdd, report)
    elif plan_name == "reset_mode":
        results, final_words = check_reset_mode(data, plan, vdd, report)
    else:
        results, final_words = check_searches(data, plan, vdd, report), plan.words
    held = stored_words(log_text, vdd)
    changed = [row for row in range(cases.WORDS) if held[row] != final_words[row]]
    results["stored_errors"] = sum(bin(held[row] ^ final_words[row]).count("1")
                                   for row in range(cases.WORDS))
    report.append("stored words as expected" if not changed
                  else "stored words differ in rows " + ", ".join(map(str, changed)))
    return results, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="results of a macro bench")
    parser.add_argument("plan", choices=sorted(sequence.PLANS))
    parser.add_argument("case")
    parser.add_argument("--dir", default=".")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--high", type=float, default=sequence.HIGH)
    parser.add_argument("--low", type=float, default=sequence.LOW)
    parser.add_argument("--calibration", type=float, default=sequence.CALIBRATION)
    args = parser.parse_args(argv)
    try:
        plan = sequence.PLANS[args.plan](cases.load(args.case), args)
        data = waves.read_wrdata(os.path.join(args.dir, DATA_FILE))
        with open(os.path.join(args.dir, LOG_FILE)) as handle:
            log_text = handle.read()
        results, report = figures(data, log_text, args.plan, plan, args.vdd)
    except (OSError, cases.CaseError, waves.WaveError) as error:
        print(f"macro_runs: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(f"# {line}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
