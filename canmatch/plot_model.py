# ----------------------------------------------------------------------------
# plot_model.py : datasheet plots of the model bench sweeps
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from . import waves
from .model_compare import CompareError, read_parameters
from .model_decks import CODES, DOMAINS, MISSES
from .model_sweeps import DATA_FILE, SEARCH_WINDOW, Sweep, domain_of

NS = 1e-9
WAVE_ROWS = (0, 1, 16)
WAVE_SPAN = (-0.5 * NS, 4.0 * NS)
CODE_LINE = re.compile(r"^model_code\s*=\s*(\d+)\s*$")
CORNER_LINE = re.compile(r"^#\s*corner\s+(\S+?);?(\s|$)")

# 640 x 400 px at 100 dpi
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def read_corner(path):
    try:
        with open(path) as handle:
            for line in handle:
                match = CORNER_LINE.match(line)
                if match:
                    return match[1]
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    raise CompareError(f"{path} has no corner line")


def load_parameters(path):
    """Parameters and corner of params.txt, with every name the plots use."""
    corner = read_corner(path)
    values = read_parameters(path)
    needed = ["vdd", "t_sense", "c_ml_rep", "v_trip", "i_unit"]
    needed += [f"q_row_{code}_{misses}" for code in CODES for misses in MISSES]
    needed += [f"q_rep_{code}" for code in CODES]
    missing = [name for name in needed if name not in values]
    if missing:
        raise CompareError(f"{path} has no {', '.join(missing)}")
    return values, corner


def read_code(path, fallback=None):
    """Code kept by the calibration, from model.log, else the fallback."""
    try:
        with open(path) as handle:
            for line in handle:
                match = CODE_LINE.match(line.strip())
                if match:
                    code = int(match[1])
                    if code not in CODES:
                        raise CompareError(f"{path}: model_code {code} is not a code of 1 to 7")
                    return code
    except OSError:
        pass
    if fallback is None:
        raise CompareError(f"no model_code in {path} and no --code given")
    if fallback not in CODES:
        raise CompareError(f"code {fallback} is not a code of 1 to 7")
    return fallback


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def row_label(misses):
    return "match" if misses == 0 else f"{misses}-bit miss"


def search_starts(sweep):
    """Rising se and en of each domain in the search phase."""
    se = {name: sweep.edge(f"se_{name}", "rise", *SEARCH_WINDOW) for name in DOMAINS}
    en = {name: sweep.edge(f"en_{name}", "rise", se[name], SEARCH_WINDOW[1]) for name in DOMAINS}
    return se, en


def fire_times(sweep):
    """Replica and matching-row fire times after en, seconds, by code."""
    _, en = search_starts(sweep)
    found = {}
    for code in CODES:
        start = en[domain_of(code)]
        replica = sweep.edge(f"fire_rep{code}", "rise", start, SEARCH_WINDOW[1])
        row = sweep.edge(f"fire{code}_0", "rise", start, SEARCH_WINDOW[1])
        found[code] = (replica - start, row - start)
    return found


def model_fire(parameters, code):
    return parameters["t_sense"] + parameters["c_ml_rep"] * parameters["v_trip"] / (code * parameters["i_unit"])


def match_lines(sweep, code):
    """Match lines of one code's rows and replica against time from se.

    Returns the time axis, the lines by label and the replica's fire time,
    all from se rising.
    """
    se, en = search_starts(sweep)
    name = domain_of(code)
    start = se[name]
    inside = (sweep.time >= start + WAVE_SPAN[0]) & (sweep.time <= start + WAVE_SPAN[1])
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError(f"the run holds no search after se of domain {name}")
    lines = {}
    for misses in WAVE_ROWS:
        lines[row_label(misses)] = sweep.v(f"xrow{code}_{misses}.ml")[inside]
    lines["replica"] = sweep.v(f"xrep{code}.ml")[inside]
    fire = sweep.edge(f"fire_rep{code}", "rise", en[name], SEARCH_WINDOW[1])
    return sweep.time[inside] - start, lines, fire - start


def row_energy(parameters):
    """Charge times vdd per search of one row, J, by row and code."""
    vdd = parameters["vdd"]
    found = {}
    for misses in MISSES:
        found[row_label(misses)] = [parameters[f"q_row_{code}_{misses}"] * vdd for code in CODES]
    found["replica"] = [parameters[f"q_rep_{code}"] * vdd for code in CODES]
    return found


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    # no software tag, so a rerun on the same data gives the same file
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def draw_waveforms(path, time, lines, fire, v_trip, code, corner):
    plt, fig, axes = figure()
    for label, values in lines.items():
        # the replica lies on the matching row, so it is dotted over it
        style = {"color": "black", "linestyle": ":", "linewidth": 1.6} if label == "replica" else {"linewidth": 1.2}
        axes.plot(time / NS, values, label=label, **style)
    axes.axhline(v_trip, color="grey", linestyle="--", linewidth=1.0, label=f"trip level {v_trip:.3f} V")
    level = float(np.interp(fire, time, lines["replica"]))
    axes.plot(fire / NS, level, "kv", markersize=6, label=f"replica fires, {fire / NS:.3f} ns")
    axes.set_xlim(time[0] / NS, time[-1] / NS)
    axes.set_xlabel("time from se rising (ns)")
    axes.set_ylabel("match line (V)")
    axes.set_title(f"Match lines at code {code}, corner {corner}")
    axes.legend(loc="lower right", fontsize=8)
    save(plt, fig, path)


def draw_fire(path, fires, parameters, corner):
    plt, fig, axes = figure()
    codes = np.array(list(CODES))
    axes.plot(codes, [fires[code][0] / NS for code in CODES], "o", label="replica row")
    axes.plot(codes, [fires[code][1] / NS for code in CODES], "s", fillstyle="none", label="matching word row")
    grid = np.linspace(codes[0], codes[-1], 121)
    axes.plot(grid, model_fire(parameters, grid) / NS, "-", linewidth=1.0, color="grey",
              label=r"model $t_\mathrm{sense} + C_\mathrm{ml,rep}\,V_\mathrm{trip} / (k\,I_\mathrm{unit})$")
    axes.set_xticks(codes)
    axes.set_xlabel("segment code k")
    axes.set_ylabel("fire time from en (ns)")
    axes.set_title(f"Fire time against code, corner {corner}")
    axes.legend(fontsize=8)
    save(plt, fig, path)


def draw_energy(path, energy, corner):
    plt, fig, axes = figure()
    codes = list(CODES)
    markers = ["o", "s", "x", "D"]
    for index, (label, values) in enumerate(energy.items()):
        if label == "replica":
            style = {"color": "black", "linestyle": "--", "marker": "^"}
        else:
            style = {"linestyle": "-", "marker": markers[index], "fillstyle": "none"}
        axes.plot(codes, np.array(values) * 1e15, markersize=5, linewidth=1.0, label=label, **style)
    axes.set_xticks(codes)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("segment code k")
    axes.set_ylabel("charge × vdd per search (fJ)")
    axes.set_title(f"Energy of one row per search, corner {corner}")
    axes.legend(fontsize=8, ncol=2)
    save(plt, fig, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of the model bench sweeps")
    parser.add_argument("run", help="run folder of the model bench at one corner")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--code", type=int, help="code of the waveform plot when model.log has none")
    args = parser.parse_args(argv)
    try:
        parameters, corner = load_parameters(os.path.join(args.run, "params.txt"))
        code = read_code(os.path.join(args.run, "model.log"), args.code)
        sweep = Sweep(waves.read_wrdata(os.path.join(args.run, DATA_FILE)), parameters["vdd"])
        time, lines, fire = match_lines(sweep, code)
        fires = fire_times(sweep)
    except (CompareError, waves.WaveError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    paths = [os.path.join(args.out, name) for name in ("ml_waveforms.png", "fire_vs_code.png", "energy_vs_code.png")]
    draw_waveforms(paths[0], time, lines, fire, parameters["v_trip"], code, corner)
    draw_fire(paths[1], fires, parameters, corner)
    draw_energy(paths[2], row_energy(parameters), corner)
    for path in paths:
        print(f"plot_model: {path}, {os.path.getsize(path) / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
