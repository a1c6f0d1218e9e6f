# ----------------------------------------------------------------------------
# crossings.py : block figures at the crossings against their budgets
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    figure: str
    low: float = None
    high: float = None
    per_vdd: bool = False

    def limits(self, vdd):
        scale = vdd if self.per_vdd else 1.0
        low = None if self.low is None else self.low * scale
        high = None if self.high is None else self.high * scale
        return low, high


# ----------------------------------------------------------------------------
# Budgets of each block bench
# ----------------------------------------------------------------------------

# Levels given per_vdd are shares of the supply of the run.
BUDGETS = {
    "sl_driver": [Budget("sl_rise_ps", high=250), Budget("idle_mv", high=0.05e3, per_vdd=True)],
    "prio_enc": [Budget("enc_delay_ps", high=450), Budget("wrong_outputs", high=0)],
    "wl_decoder": [Budget("wl_rise_ps", high=1000), Budget("wl_idle_mv", high=0.05e3, per_vdd=True)],
    "bl_driver": [Budget("bl_rise_ps", high=1000), Budget("bl_fall_ps", high=1000)],
    "write": [Budget("write_ps", high=1000), Budget("neighbour_v", low=0.9, per_vdd=True)],
    "search_ctrl": [
        Budget("se_to_en_ps", high=450),
        Budget("line_settle_ps", low=0),
        Budget("close_margin_ps", low=50),
        Budget("reopen_order_ps", low=0),
        Budget("held_se_i_v", high=0.05, per_vdd=True),
        Budget("write_se_i_v", high=0.05, per_vdd=True),
    ],
    "laen_buffer": [Budget("fire_to_laen_ps", high=150)],
    "cal_window": [
        Budget("window_ns", low=1.85, high=2.15),
        Budget("cleared_v", high=0.1, per_vdd=True),
        Budget("captured_v", low=0.9, per_vdd=True),
    ],
}

# The encoder's budget is 0.50 ns where the NMOS are fast and the PMOS slow.
PROCESS_BUDGETS = {("prio_enc", "fs"): [Budget("enc_delay_ps", high=500)]}

# a measure line carries its trigger and target times after the value
FIGURE_LINE = re.compile(r"^([a-z0-9_]+)\s+=\s+(\S+)(\s+(targ|trig|from|to|at)=.*)?$")


def budgets(bench, process):
    chosen = {budget.figure: budget for budget in BUDGETS[bench]}
    for budget in PROCESS_BUDGETS.get((bench, process), []):
        chosen[budget.figure] = budget
    return list(chosen.values())


# ----------------------------------------------------------------------------
# Reading a run folder
# ----------------------------------------------------------------------------

def parse_figures(text):
    """Figures printed as 'name = value', the last printing of a name kept."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise FigureError(f"line {number}: cannot read '{line.strip()}'")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise FigureError(f"line {number}: '{found.group(2)}' is not a number") from None
    return figures


def parse_corner(text):
    """Process and supply of a corner.spice written by block_run."""
    process = re.search(r"^\.lib\s+\S+\s+mos_(\w+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not (process and vdd and temp):
        raise FigureError("corner file lacks its process, supply or temperature")
    return process.group(1), float(vdd.group(1)), float(temp.group(1))


def read_run(folder):
    try:
        with open(os.path.join(folder, "figures.txt")) as handle:
            figures = parse_figures(handle.read())
        with open(os.path.join(folder, "corner.spice")) as handle:
            corner = parse_corner(handle.read())
    except OSError as error:
        raise FigureError(f"cannot read {folder}: {error}") from None
    return figures, corner


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def judge(bench, figures, process, vdd):
    """One row (figure, value, low, high, passed) per budget of the bench."""
    rows = []
    for budget in budgets(bench, process):
        if budget.figure not in figures:
            raise FigureError(f"{bench} printed no {budget.figure}")
        value = figures[budget.figure]
        low, high = budget.limits(vdd)
        passed = (low is None or value >= low) and (high is None or value <= high)
        rows.append((budget.figure, value, low, high, passed))
    return rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="block figures at the crossings")
    parser.add_argument("--build", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    misses = 0
    print(f"{'bench':<12} {'crossing':<11} {'corner':<15} {'figure':<16} {'value':>10} "
          f"{'limit':>14}  result")
    try:
        for bench in args.benches:
            if bench not in BUDGETS:
                raise FigureError(f"no budgets for bench {bench}")
            for corner in args.corners:
                figures, (process, vdd, temp) = read_run(os.path.join(args.build, bench, corner))
                where = f"{process} {vdd:g} V {temp:g} C"
                for figure, value, low, high, passed in judge(bench, figures, process, vdd):
                    misses += not passed
                    print(f"{bench:<12} {corner:<11} {where:<15} {figure:<16} {value:>10.4g} "
                          f"{limit_text(low, high):>14}  {'pass' if passed else 'miss'}")
    except FigureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
