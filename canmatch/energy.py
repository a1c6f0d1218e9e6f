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

# Supplies that make up the match-line energy: the sixteen word rows, the
# replica row and the clamp bias. The baseline array has one supply.
CANMATCH_SUPPLIES = ("vrows", "vrep", "vbias")
BASELINE_SUPPLY = "vbase"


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


def figures(data):
    times = events(data)
    start = times["se"] - LEAD
    end = start + CYCLE
    if times["close"] >= end:
        raise waves.WaveError("the search does not close within one cycle")
    vdd = float(np.median(waves.vector(data, "vrows")))

    charge = {supply: supply_charge(data, supply, start, end) for supply in CANMATCH_SUPPLIES}
    base = supply_charge(data, BASELINE_SUPPLY, start, end)
    if base <= 0:
        raise waves.WaveError("the baseline drew no energy")

    # rows by phase
    marks = [start, times["fire"], times["cut"], times["close"], end]
    phases = ("fire", "cut", "off", "close")
    split = {
        phase: supply_charge(data, "vrows", marks[index], marks[index + 1]) / ROWS
        for index, phase in enumerate(phases)
    }

    canmatch = sum(charge.values())
    results = {
        "ml_ratio": canmatch / base,
        "e_ml_fj": canmatch * vdd * 1e15,
        "e_base_fj": base * vdd * 1e15,
        "q_row_fc": charge["vrows"] / ROWS * 1e15,
        "q_base_row_fc": base / ROWS * 1e15,
        "q_replica_fc": charge["vrep"] * 1e15,
        "q_bias_fc": charge["vbias"] * 1e15,
    }
    for phase in phases:
        results[f"q_row_{phase}_fc"] = split[phase] * 1e15
    results["fire_ns"] = (times["fire"] - times["se"]) * 1e9
    results["cut_ps"] = (times["cut"] - times["fire"]) * 1e12
    return results


def main(argv=None):
    return bench_main.run("energy", lambda data: figures(data[0]), [DATA_FILE], argv)


if __name__ == "__main__":
    sys.exit(main())
