# ----------------------------------------------------------------------------
# waves.py : reading ngspice wrdata files and finding crossings
# ----------------------------------------------------------------------------

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of a file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise WaveError(f"garbled data in {path}: {error}") from None
    if not header or header[0] != "time":
        raise WaveError(f"{path} has no vector names")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} holds {rows.shape} values for {len(header)} vectors")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"time runs backwards in {path}")
    return {name.lower(): rows[:, column] for column, name in enumerate(header)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"vector {name} is missing") from None


def level_at(time, values, at):
    return float(np.interp(at, time, values))


def crossings(time, values, threshold, start=None, end=None, edge="both"):
    """Times where values cross threshold, linearly interpolated."""
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[~above[index]]
    elif edge == "fall":
        index = index[above[index]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    found = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        found = found[found >= start]
    if end is not None:
        found = found[found <= end]
    return found


def first_crossing(time, values, threshold, start=None, end=None, edge="both"):
    found = crossings(time, values, threshold, start, end, edge)
    if found.size == 0:
        raise WaveError(f"no {edge} crossing of {threshold:g} between {start} and {end}")
    return float(found[0])


def supply_current(data, source):
    """Branch current of a voltage source, written as i(NAME) or NAME#branch."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in data:
            return data[name]
    raise WaveError(f"current of {source} is missing")


def integral(time, values, start, end):
    """Trapezoid integral of values over [start, end], ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start}..{end} is outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def mean_power(time, voltage, current, start, end):
    """Average of -v*i over [start, end], the power a source delivers."""
    return integral(time, -voltage * current, start, end) / (end - start)
