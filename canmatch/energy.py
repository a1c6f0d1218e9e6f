# ----------------------------------------------------------------------------
# energy.py : match-line energy ratio and its charge split
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import bench_main, waves

DATA_FILE = "energy.dat"
ROWS = 16

# One search cycle at 200 MHz, from 0.5 ns before se rises. The clamp bias
# draws a static current, so its share of a search is one such cycle.
CYCLE = 5.0e-9
LEAD = 0.5e-9

# supplies of each side
ROW_SUPPLY = "vrows"
REPLICA_SUPPLY = "vrep"
BIAS_SUPPLY = "vbias"
CONTROL_SUPPLY = "vctrl"
LAEN_SUPPLY = "vlaen"
BASE_ROW_SUPPLY = "vbase"
BASE_CONTROL_SUPPLY = "vbctrl"
BASE_PRECHARGE_SUPPLY = "vbpre"
SUPPLIES = (
    ROW_SUPPLY, REPLICA_SUPPLY, BIAS_SUPPLY, CONTROL_SUPPLY, LAEN_SUPPLY,
    BASE_ROW_SUPPLY, BASE_CONTROL_SUPPLY, BASE_PRECHARGE_SUPPLY,
)

# Phases of a search: up to the replica's fire, from the fire to the cut of
# row 0, from the cut to the fall of se, and the close to the end of the cycle.
PHASES = ("fire", "cut", "off", "close")


def supply_charge(data, supply, start, end):
    """Charge a supply source delivers between start and end, in C."""
    time = waves.vector(data, "time")
    return waves.integral(time, -waves.supply_current(data, supply), start, end)


def first_edge(data, name, edge, after, level):
    return waves.first_crossing(waves.vector(data, "time"), waves.vector(data, name), level,
                                start=after, edge=edge)


def events(data):
    """Search start, replica fire, cut of row 0 and close, in s."""
    vdd = waves.vector(data, "vrows")
    half = 0.5 * float(np.median(vdd))
    t_se = first_edge(data, "se", "rise", 0.0, half)
    t_fire = first_edge(data, "fire_rep", "rise", t_se, half)
    t_cut = first_edge(data, "gp0", "rise", t_fire, half)
    t_close = first_edge(data, "se", "fall", t_cut, half)
    return {"se": t_se, "fire": t_fire, "cut": t_cut, "close": t_close}


def phase_charges(data, supply, marks):
    return {
        phase: supply_charge(data, supply, marks[index], marks[index + 1])
        for index, phase in enumerate(PHASES)
    }


def figures(data):
    times = events(data)
    start = times["se"] - LEAD
    end = start + CYCLE
    if times["close"] >= end:
        raise waves.WaveError("the search does not close within one cycle")
    vdd = float(np.median(waves.vector(data, "vrows")))
    marks = [start, times["fire"], times["cut"], times["close"], end]

    # charge of every supply over the cycle and by phase
    split = {supply: phase_charges(data, supply, marks) for supply in SUPPLIES}
    charge = {supply: sum(split[supply].values()) for supply in SUPPLIES}
    for supply in (BASE_ROW_SUPPLY, BASE_PRECHARGE_SUPPLY):
        if charge[supply] <= 0:
            raise waves.WaveError(f"{supply} of the baseline drew no charge")

    # The two copies of search_ctrl drive the same search-line load, so their
    # difference is what en, en_b and the code lines into the rows cost.
    enable = charge[CONTROL_SUPPLY] - charge[BASE_CONTROL_SUPPLY]
    if enable <= 0:
        raise waves.WaveError("search_ctrl of canmatch drew no more than its baseline copy")
    enable_split = {
        phase: split[CONTROL_SUPPLY][phase] - split[BASE_CONTROL_SUPPLY][phase]
        for phase in PHASES
    }

    lines = charge[ROW_SUPPLY] + charge[REPLICA_SUPPLY] + charge[BIAS_SUPPLY]
    canmatch = lines + enable + charge[LAEN_SUPPLY]
    baseline = charge[BASE_ROW_SUPPLY] + charge[BASE_PRECHARGE_SUPPLY]

    femto = 1e15
    results = {
        "ml_ratio": canmatch / baseline,
        "ml_ratio_no_control": lines / charge[BASE_ROW_SUPPLY],
        "e_ml_fj": canmatch * vdd * femto,
        "e_base_fj": baseline * vdd * femto,
        "q_ml_fc": canmatch * femto,
        "q_base_fc": baseline * femto,
        "q_rows_fc": charge[ROW_SUPPLY] * femto,
        "q_row_fc": charge[ROW_SUPPLY] / ROWS * femto,
    }
    for phase in PHASES:
        results[f"q_row_{phase}_fc"] = split[ROW_SUPPLY][phase] / ROWS * femto
    results["q_replica_fc"] = charge[REPLICA_SUPPLY] * femto
    results["q_bias_fc"] = charge[BIAS_SUPPLY] * femto
    results["i_bias_ua"] = charge[BIAS_SUPPLY] / CYCLE * 1e6
    results["q_ctrl_fc"] = charge[CONTROL_SUPPLY] * femto
    results["q_base_ctrl_fc"] = charge[BASE_CONTROL_SUPPLY] * femto
    results["q_en_fc"] = enable * femto
    for phase in PHASES:
        results[f"q_en_{phase}_fc"] = enable_split[phase] * femto
    results["q_laen_fc"] = charge[LAEN_SUPPLY] * femto
    for phase in PHASES:
        results[f"q_laen_{phase}_fc"] = split[LAEN_SUPPLY][phase] * femto
    results["q_row_control_fc"] = (charge[ROW_SUPPLY] + enable + charge[LAEN_SUPPLY]) / ROWS * femto
    results["q_base_rows_fc"] = charge[BASE_ROW_SUPPLY] * femto
    results["q_base_row_fc"] = charge[BASE_ROW_SUPPLY] / ROWS * femto
    results["q_base_pre_fc"] = charge[BASE_PRECHARGE_SUPPLY] * femto
    results["fire_ns"] = (times["fire"] - times["se"]) * 1e9
    results["cut_ps"] = (times["cut"] - times["fire"]) * 1e12
    return results


def main(argv=None):
    return bench_main.run("energy", lambda data: figures(data[0]), [DATA_FILE], argv)


if __name__ == "__main__":
    sys.exit(main())
