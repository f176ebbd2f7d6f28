"""Flag glitches of the flag_glitch bench: half-supply crossings of the flag where it must hold."""
import os
import sys
from pathlib import Path

import numpy as np

from measure.function_post import MeasureError, read_checks, read_waves, signal


def edges(time, trace, threshold, start, end):
    """Times at which the trace crosses the threshold inside the window, whether each rises, and the side it ends on."""
    window = (time >= start) & (time <= end)
    if window.sum() < 3:
        raise MeasureError(f"the window {start * 1e9:.1f} to {end * 1e9:.1f} ns holds no timepoints")
    times, values = time[window], trace[window]
    above = values > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index]), above[index + 1], int(above[-1])


def crossings(time, trace, threshold, start, end):
    times, _, final = edges(time, trace, threshold, start, end)
    return list(times), final


def strobe_rise(time, strobe, threshold, start, end):
    """The first rising edge of the strobe in the window, or None."""
    times, rising, _ = edges(time, strobe, threshold, start, end)
    return times[rising][0] if rising.any() else None


def checked(windows):
    for window in windows:
        missing = {"from_ns", "to_ns", "level", "changes", "search"} - set(window)
        if missing:
            raise MeasureError(f"a window lacks {', '.join(sorted(missing))}")
    return windows


def latch_delay(windows, found, rises):
    """Longest strobe-to-flag delay of a match after a miss or a reset.

    A matching row's matchline never falls, so the strobe alone sets the flag there, and the delay is the latch's own.
    """
    delays = []
    for window, (times, _), rise in zip(windows, found, rises):
        if window["search"] and window["changes"] == 1 and window["level"] == 1 and rise is not None:
            after = [moment for moment in times if moment >= rise]
            if after:
                delays.append(after[0] - rise)
    if not delays:
        raise MeasureError("no match raised the flag after the strobe, so the latch delay is unknown")
    return max(delays)


def count(waves, windows):
    """Glitches: crossings where the flag must hold, in every window. Errors: windows that end on the wrong side.

    In a search the flag may change only from the strobe's rise to a latch delay after it. Outside a search the
    window's expected changes may come anywhere in it.
    """
    windows = checked(windows)
    time = waves["time"]
    supply = float(np.median(signal(waves, "vdd")))
    flag, strobe = signal(waves, "match"), signal(waves, "strobe")
    spans = [(window["from_ns"] * 1e-9, window["to_ns"] * 1e-9) for window in windows]
    found = [crossings(time, flag, supply / 2, start, end) for start, end in spans]
    rises = [strobe_rise(time, strobe, supply / 2, start, end) if window["search"] else None
             for window, (start, end) in zip(windows, spans)]
    delay = latch_delay(windows, found, rises)

    glitches, errors, latest, notes = 0, 0, 0.0, []
    for window, (times, final), rise in zip(windows, found, rises):
        if window["search"]:
            inside = [moment for moment in times if rise is not None and rise <= moment <= rise + delay]
            extra = len(times) - len(inside) + max(0, len(inside) - window["changes"])
            if window["changes"] and rise is not None:
                after = [moment for moment in times if moment >= rise]
                if after:
                    latest = max(latest, after[0] - rise)
        else:
            extra = max(0, len(times) - window["changes"])
        glitches += extra
        if final != window["level"]:
            errors += 1
        if extra or final != window["level"]:
            moments = ", ".join(f"{moment * 1e9:.3f}" for moment in times) or "none"
            strobe_note = f", strobe at {rise * 1e9:.3f} ns" if rise is not None else ""
            notes.append(f"{window['from_ns']:g} to {window['to_ns']:g} ns: crossings at {moments} ns{strobe_note}, "
                         f"ends {final}")
    return glitches, errors, notes, delay, latest


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: python3 -m measure.glitch_post BENCH")
    bench = arguments[0]
    windows = read_checks(bench)["windows"]
    waves = read_waves(Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.waves")
    glitches, errors, notes, delay, latest = count(waves, windows)
    for note in notes:
        print(f"* flag: {note}")
    print(f"latch_delay_ps = {delay * 1e12:.1f}")
    print(f"change_delay_ps = {latest * 1e12:.1f}")
    print(f"flag_glitches = {glitches}")
    print(f"flag_errors = {errors}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"glitch_post: {error}", file=sys.stderr)
        sys.exit(1)
