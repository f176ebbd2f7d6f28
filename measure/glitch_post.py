"""Flag glitches of the flag_glitch bench: half-supply crossings of the flag beyond those each cycle expects."""
import os
import sys
from pathlib import Path

import numpy as np

from measure.function_post import MeasureError, read_checks, read_waves, signal


def crossings(time, trace, threshold, start, end):
    window = (time >= start) & (time <= end)
    if window.sum() < 3:
        raise MeasureError(f"the window {start * 1e9:.1f} to {end * 1e9:.1f} ns holds no timepoints")
    above = trace[window] > threshold
    return int(np.count_nonzero(above[1:] != above[:-1])), int(above[-1])


def count(waves, windows):
    """Glitches: crossings beyond the expected change, in every window. Errors: windows that end on the wrong side."""
    time = waves["time"]
    supply = float(np.median(signal(waves, "vdd")))
    flag = signal(waves, "match")
    glitches, errors, notes = 0, 0, []
    for window in windows:
        found, final = crossings(time, flag, supply / 2, window["from_ns"] * 1e-9, window["to_ns"] * 1e-9)
        extra = max(0, found - window["changes"])
        glitches += extra
        if final != window["level"]:
            errors += 1
        if extra or final != window["level"]:
            notes.append(f"{window['from_ns']:g} to {window['to_ns']:g} ns: {found} crossings, ends {final}")
    return glitches, errors, notes


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.glitch_post BENCH")
    bench = arguments[0]
    windows = read_checks(bench)["windows"]
    waves = read_waves(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.waves")
    glitches, errors, notes = count(waves, windows)
    for note in notes:
        print(f"* flag: {note}")
    print(f"flag_glitches = {glitches}")
    print(f"flag_errors = {errors}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"glitch_post: {error}", file=sys.stderr)
        sys.exit(1)
