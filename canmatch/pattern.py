# ----------------------------------------------------------------------------
# pattern.py : figures of the pattern bench from its waveforms
# ----------------------------------------------------------------------------

import sys

from . import bench_main, cases, schedule, waves

DATA_FILE = "pattern.dat"
CASE_FILE = "tests/cases/pattern.txt"

# a level counts as a logic value only outside this band, as a share of vdd
LOW_BAND = 0.3
HIGH_BAND = 0.7

# the final code is read this long after cal_done rises, s
CODE_HOLD = 0.5e-9

# trials of a successive-approximation search over codes 1 to 7
TRIALS = 3


def logic_level(value, vdd):
    if value <= LOW_BAND * vdd:
        return 0
    if value >= HIGH_BAND * vdd:
        return 1
    return None


def read_bus(data, name, width, at, vdd):
    """Integer on a bus at time at, or None where a bit is not a logic level."""
    time = data["time"]
    total = 0
    for bit in range(width):
        level = logic_level(waves.level_at(time, waves.vector(data, f"{name}{bit}"), at), vdd)
        if level is None:
            return None
        total |= level << bit
    return total


def count_errors(data, plan, expected, vdd):
    """Wrong match bits, hit flags and addresses, and failed calibrations."""
    time = data["time"]
    errors = 0
    for index, result in enumerate(expected):
        at = plan.sample_time(index) * 1e-9
        match = read_bus(data, "match", cases.WORDS, at, vdd)
        errors += cases.WORDS if match is None else bin(match ^ result.match).count("1")
        hit = logic_level(waves.level_at(time, waves.vector(data, "hit"), at), vdd)
        errors += hit != int(result.hit)
        address = read_bus(data, "addr", 4, at, vdd)
        errors += address != result.address
    errors += calibration_errors(data, plan, vdd)
    return errors


def calibration_trials(data, vdd, start, end):
    """Code and result of each calibration trial, and the final code.

    A trial's code is read when cal_go falls, halfway through the code's hold.
    The window keeps its sample until the next trial samples, so the result
    is read at the next rise of cal_go, or at the rise of cal_done for the
    last trial. The window flip-flops power up in either state, so nothing is
    read before the first trial has sampled. Returns None where cal_done
    never rose.
    """
    time = data["time"]
    done = waves.crossings(time, waves.vector(data, "cal_done"), vdd / 2, start, end, "rise")
    if done.size == 0:
        return None
    go = waves.vector(data, "cal_go")
    rises = waves.crossings(time, go, vdd / 2, start, done[0], "rise")
    falls = waves.crossings(time, go, vdd / 2, start, done[0], "fall")
    # cal_go may settle from the bridge's unknown level before the first trial
    if rises.size:
        falls = falls[falls > rises[0]]
    if rises.size == 0 or rises.size != falls.size:
        raise waves.WaveError(f"{rises.size} rises and {falls.size} falls of cal_go before cal_done")
    fired = waves.vector(data, "cal_fired")
    trials = []
    for index, fall in enumerate(falls):
        at = rises[index + 1] if index + 1 < rises.size else done[0]
        code = read_bus(data, "code", 3, fall, vdd)
        result = logic_level(waves.level_at(time, fired, at), vdd)
        if code is None or result is None:
            raise waves.WaveError(f"calibration trial {index + 1} is not at logic levels")
        trials.append((code, result))
    final = read_bus(data, "code", 3, min(done[0] + CODE_HOLD, end), vdd)
    return trials, final


def kept_code(trials):
    """Code that the trial results call for: the smallest fired, one step up."""
    fired = [code for code, result in trials if result]
    return min(min(fired) + 1, 7) if fired else 7


def calibration_errors(data, plan, vdd):
    """One error each where calibration never ended, where no trial fired,
    where it took other than three trials, and where the final code is not
    the one that the trials call for."""
    found = calibration_trials(data, vdd, schedule.RESET_RELEASE * 1e-9, plan.search_time(0) * 1e-9)
    if found is None:
        return 1
    trials, final = found
    errors = int(not any(result for _, result in trials))
    errors += len(trials) != TRIALS
    errors += final != kept_code(trials)
    return errors


def search_edges(data, plan, vdd):
    """Index, se crossing, last edge of hit or addr and sample time of every
    search in which an output moved, in s."""
    time = data["time"]
    se = waves.vector(data, "se")
    outputs = ["hit"] + [f"addr{bit}" for bit in range(4)]
    found = []
    for index in range(len(plan.searches)):
        start = waves.first_crossing(
            time, se, vdd / 2, start=plan.search_time(index) * 1e-9, edge="rise"
        )
        end = plan.sample_time(index) * 1e-9
        last = None
        for name in outputs:
            edges = waves.crossings(time, waves.vector(data, name), vdd / 2, start, end)
            if edges.size:
                last = edges[-1] if last is None else max(last, edges[-1])
        if last is not None:
            found.append((index, start, last, end))
    if not found:
        raise waves.WaveError("no output moved in any search, so no delay was seen")
    return found


def slowest_search(data, plan, vdd):
    return max(search_edges(data, plan, vdd), key=lambda edges: edges[2] - edges[1])


def search_delay(data, plan, vdd):
    """Worst time from se rising to the last edge of hit or addr, in ns."""
    _, start, last, _ = slowest_search(data, plan, vdd)
    return (last - start) * 1e9


def delay_stages(data, plan, vdd):
    """Stages of the slowest search, in ns: se to en, en to the replica's
    fire, fire to laen, laen to the last match edge, and that edge to the last
    edge of hit or addr."""
    time = data["time"]
    half = vdd / 2
    matches = [f"match{word}" for word in range(cases.WORDS)]
    index, start, last, end = slowest_search(data, plan, vdd)
    en = waves.first_crossing(time, waves.vector(data, "xmacro.en"), half, start, end, "rise")
    fire = waves.first_crossing(time, waves.vector(data, "xmacro.fire_rep"), half, en, end, "rise")
    laen = waves.first_crossing(time, waves.vector(data, "xmacro.laen"), half, fire, end, "rise")
    match = laen
    for name in matches:
        edges = waves.crossings(time, waves.vector(data, name), half, laen, end)
        if edges.size:
            match = max(match, edges[-1])
    return {
        "stage_search": index,
        "stage_se_en_ns": (en - start) * 1e9,
        "stage_en_fire_ns": (fire - en) * 1e9,
        "stage_fire_laen_ns": (laen - fire) * 1e9,
        "stage_laen_match_ns": (match - laen) * 1e9,
        "stage_match_out_ns": (last - match) * 1e9,
    }


def search_power(data, plan):
    """Macro supply power over the searches, in mW."""
    start, end = (t * 1e-9 for t in plan.power_window())
    current = waves.supply_current(data, "vsup")
    return waves.mean_power(data["time"], waves.vector(data, "vdd"), current, start, end) * 1e3


def final_code(data, vdd):
    code = read_bus(data, "code", 3, data["time"][-1], vdd)
    if code is None:
        raise waves.WaveError("code pins are not at logic levels at the end")
    return code


def figures(data, operations, vdd):
    plan = schedule.Schedule(operations)
    expected = cases.expected_results(operations)
    return {
        "errors": count_errors(data, plan, expected, vdd),
        "t_search_ns": search_delay(data, plan, vdd),
        **delay_stages(data, plan, vdd),
        "p_search_mw": search_power(data, plan),
        "code": final_code(data, vdd),
    }


def main(argv=None):
    return bench_main.run(
        "pattern", lambda data, operations, vdd: figures(data[0], operations, vdd),
        [DATA_FILE], argv, case_file=CASE_FILE, needs_vdd=True,
    )


if __name__ == "__main__":
    sys.exit(main())
