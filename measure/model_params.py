"""Parameters of rtl/cam_model.sv: taken from the sweep and timing runs, written to and read from its file."""
import math
from pathlib import Path

import numpy as np


class ParameterError(Exception):
    """A run's output can't give a parameter, or a parameter file is missing or garbled."""


SCALARS = ("vvdd", "vth_row", "vth_replica", "sl_delay", "sl_ramp", "rsl_delay", "rsl_ramp",
           "strobe_delay", "strobe_fall", "latch_delay", "tau_precharge", "time_step")
ML_TABLES = ("c_row", "c_replica", "i_rest", "i_rest_replica")
GRIDS = ("grid_ml", "grid_sl")
NAMES = SCALARS + GRIDS + ML_TABLES + ("i_path",)
TIME_STEP = 2e-12


# crossings and edges

def crossing(time, trace, level, rising, after=0.0):
    """The first time after `after` that trace crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    above = trace > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] != above[index - 1] and above[index] == rising:
            t0, t1, v0, v1 = time[index - 1], time[index], trace[index - 1], trace[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    edge = "rising" if rising else "falling"
    raise ParameterError(f"no {edge} crossing of {level:.4g} after {after * 1e9:.3g} ns")


def linear_edge(t20, t80):
    """Start and duration of the straight ramp from 0 to full swing through the 20% and 80% points."""
    if not t80 > t20:
        raise ParameterError(f"an edge whose 80% point ({t80:.4g} s) does not follow its 20% point ({t20:.4g} s)")
    duration = (t80 - t20) / 0.6
    return t20 - 0.2 * duration, duration


def rc_time_constant(t10, t90):
    """Time constant of an exponential approach from its 10% to its 90% point."""
    if not t90 > t10:
        raise ParameterError("a recovery whose 90% point does not follow its 10% point")
    return (t90 - t10) / math.log(9)


# quasi-static sweeps

def ramps(time, ml, current, start, end):
    """The falling and the rising ramp of a triangle on the matchline between start and end.

    Each ramp is (voltage, current into the line, slope), sorted by voltage."""
    window = (time >= start) & (time <= end)
    if window.sum() < 20:
        raise ParameterError(f"the sweep from {start * 1e9:.3g} to {end * 1e9:.3g} ns holds too few timepoints")
    t, v, i = time[window], ml[window], current[window]
    bottom = int(np.argmin(v))
    parts = []
    for part in (slice(0, bottom + 1), slice(bottom, len(t))):
        tv, vv, iv = t[part], v[part], i[part]
        if len(tv) < 10:
            raise ParameterError("a sweep ramp with too few timepoints")
        slope = np.gradient(vv, tv)
        order = np.argsort(vv)
        parts.append((vv[order], iv[order], slope[order]))
    return parts


def static_current_and_capacitance(falling, rising, grid):
    """Current sunk by the line and its capacitance at each grid voltage, from the two ramps of a triangle.

    Into the line flows I(V) + C dV/dt, so the mean of the two ramps is I(V) and their difference gives C."""
    for voltage, _, _ in (falling, rising):
        if voltage[0] > grid[0] + 1e-3 or voltage[-1] < grid[-1] - 1e-3:
            raise ParameterError(f"a sweep ramp spans {voltage[0]:.3f} to {voltage[-1]:.3f} V, short of the grid")
    down = np.interp(grid, falling[0], falling[1])
    up = np.interp(grid, rising[0], rising[1])
    slope_down = np.interp(grid, falling[0], falling[2])
    slope_up = np.interp(grid, rising[0], rising[2])
    if np.any(slope_down >= 0) or np.any(slope_up <= 0):
        raise ParameterError("a sweep ramp does not move the matchline the way it should")
    sink = (down * slope_up - up * slope_down) / (slope_up - slope_down)
    capacitance = (up - down) / (slope_up - slope_down)
    return sink, capacitance


def path_table(sinks, rest, grid_ml):
    """Current of one compare path at each matchline and search-line voltage: the sink less the row's own rest.

    A compare path can only sink current, more as its search line rises. A table that comes out the other way
    is the mark of a swapped sign in the measurement."""
    table = np.array([sink - rest for sink in sinks]).T
    full = table[1:, -1]
    if np.any(full <= 0):
        worst = int(np.argmin(full)) + 1
        raise ParameterError(f"the compare path sources {-full[worst - 1] * 1e6:.3g} uA into the matchline at "
                             f"{grid_ml[worst]:.3f} V with a full search line: a swapped sign")
    scale = float(np.max(np.abs(table)))
    table[np.abs(table) < 1e-6 * scale] = 0.0
    if np.any(table < -0.02 * scale):
        raise ParameterError("the compare path sources current into the matchline: a swapped sign")
    return np.clip(table, 0.0, None)


# parameter file

def write(path, parameters, heading):
    """Write the parameter file; heading lines become comments."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ParameterError("no value for " + ", ".join(missing))
    lines = [f"# {line}" for line in heading]
    for name in SCALARS:
        lines.append(f"{name} {float(parameters[name]):.9g}")
    for name in GRIDS + ML_TABLES:
        values = np.asarray(parameters[name], dtype=float)
        lines.append(f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values))
    table = np.asarray(parameters["i_path"], dtype=float)
    lines.append(f"i_path {table.size} " + " ".join(f"{value:.9g}" for value in table.ravel()))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file back, with the checks that the model makes on it."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    words = []
    for line in path.read_text().splitlines():
        words += line.split("#", 1)[0].split()
    values, position = {}, 0

    def number():
        nonlocal position
        if position >= len(words):
            raise ParameterError(f"{path}: the file ends inside {name}")
        try:
            value = float(words[position])
        except ValueError:
            raise ParameterError(f"{path}: unreadable number {words[position]!r} in {name}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is not finite")
        position += 1
        return value

    while position < len(words):
        name = words[position]
        position += 1
        if name not in NAMES:
            raise ParameterError(f"{path}: unknown name {name!r}")
        if name in values:
            raise ParameterError(f"{path}: a second {name}")
        if name in SCALARS:
            values[name] = number()
        else:
            count = number()
            if count != int(count) or count < 2:
                raise ParameterError(f"{path}: bad count in {name}")
            values[name] = np.array([number() for _ in range(int(count))])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no " + ", ".join(missing))
    check(values, path)
    values["i_path"] = values["i_path"].reshape(len(values["grid_ml"]), len(values["grid_sl"]))
    return values


def check(values, source):
    grid_ml, grid_sl = values["grid_ml"], values["grid_sl"]
    for name in ML_TABLES:
        if len(values[name]) != len(grid_ml):
            raise ParameterError(f"{source}: {name} has {len(values[name])} points for {len(grid_ml)} on grid_ml")
    if len(values["i_path"]) != len(grid_ml) * len(grid_sl):
        raise ParameterError(f"{source}: i_path does not hold a point for each pair of grid_ml and grid_sl")
    for name, grid in (("grid_ml", grid_ml), ("grid_sl", grid_sl)):
        spacing = np.diff(grid)
        if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0]:
            raise ParameterError(f"{source}: {name} is not an even rising grid")
    if min(values["c_row"]) <= 0 or min(values["c_replica"]) <= 0:
        raise ParameterError(f"{source}: a capacitance that is not positive")
    if not 0 < values["vth_row"] < values["vvdd"] or not 0 < values["vth_replica"] < values["vvdd"]:
        raise ParameterError(f"{source}: a sense threshold outside the supply")
    path = np.asarray(values["i_path"]).reshape(len(grid_ml), len(grid_sl))
    if np.any(path[1:, -1] <= 0) or np.any(path < -1e-9):
        raise ParameterError(f"{source}: the compare path sources current into the matchline: a swapped sign")
