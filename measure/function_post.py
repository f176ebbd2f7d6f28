"""Whole-macro figures from a run's waves: wrong flags and bits, wake-up time and the storage nodes' separation."""
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class MeasureError(Exception):
    pass


def read_waves(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of names, then one row a timepoint."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waves file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable row") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values for {len(names)} names")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} timepoints")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def signal(waves, name):
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the waves hold no {name}")


def level_at(waves, name, time_s, supply):
    """1 above 70% of the supply, 0 below 30%, None in between (an error either way)."""
    time = waves["time"]
    if not time[0] <= time_s <= time[-1]:
        raise MeasureError(f"{name} is checked at {time_s * 1e9:.2f} ns, outside the run")
    value = float(np.interp(time_s, time, signal(waves, name)))
    if value > 0.7 * supply:
        return 1
    if value < 0.3 * supply:
        return 0
    return None


def count_errors(waves, record):
    """Every output sampled at every check time against the expected word, mask and level."""
    words, bits = record["words"], record["bits"]
    supply = float(np.median(signal(waves, "vdd")))
    errors, first = 0, []
    for check in record["checks"]:
        expected = {f"match{word}": (check["match"] >> word) & 1 for word in range(words)}
        expected |= {f"rdata{bit}": (check["rdata"] >> bit) & 1 for bit in range(bits)}
        expected["ready"] = check["ready"]
        for name, level in expected.items():
            found = level_at(waves, name, check["t_ns"] * 1e-9, supply)
            if found != level:
                errors += 1
                if len(first) < 5:
                    first.append(f"{name} at {check['t_ns']} ns: {found}, expected {level}")
    return errors, first


def wake_time(waves, record):
    """Release of pd to the moment after which every flag of the first search stays on its final, correct side."""
    supply = float(np.median(signal(waves, "vdd")))
    start, end = (value * 1e-9 for value in record["wake_flags_ns"])
    time = waves["time"]
    window = (time >= start) & (time <= end)
    if window.sum() < 3:
        raise MeasureError("the first search's window holds no timepoints")
    settled = start
    for word in range(record["words"]):
        expected = (record["expected_flags"] >> word) & 1
        trace = signal(waves, f"match{word}")[window]
        wrong = trace < 0.5 * supply if expected else trace > 0.5 * supply
        if wrong[-1]:
            return math.inf
        if wrong.any():
            last = np.nonzero(wrong)[0][-1]
            settled = max(settled, time[window][last + 1])
    return (settled - record["release_ns"] * 1e-9) * 1e9


def separation(cell_waves, record):
    """Least distance from the diagonal q = qb, on the stored side, in mV. The diagonal is the symmetric cell's separatrix."""
    start, end = (value * 1e-9 for value in record["separation_window_ns"])
    time = cell_waves["time"]
    window = (time >= start) & (time <= end)
    if window.sum() < 3:
        raise MeasureError("the separation window holds no timepoints")
    least = math.inf
    for cell in record["cells"]:
        distance = (signal(cell_waves, cell["q"])[window] - signal(cell_waves, cell["qb"])[window]) / math.sqrt(2)
        if not cell["level"]:
            distance = -distance
        least = min(least, float(distance.min()))
    return least * 1e3


def read_checks(bench):
    """benches/BENCH.checks.json, which the bench's generator writes beside its deck."""
    checks = ROOT / "benches" / f"{bench}.checks.json"
    if not checks.is_file():
        raise MeasureError(f"{checks}: no such checks file")
    return json.loads(checks.read_text())


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.function_post BENCH")
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = read_checks(bench)
    waves = read_waves(folder / f"{bench}.waves")
    errors, first = count_errors(waves, record)
    for line in first:
        print(f"* wrong: {line}")
    print(f"errors = {errors}")
    if "wake_flags_ns" in record:
        print(f"wake_ns = {wake_time(waves, record):.4g}")
    if "cells" in record:
        print(f"separation_mv = {separation(read_waves(folder / f'{bench}_cells.waves'), record):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"function_post: {error}", file=sys.stderr)
        sys.exit(1)
