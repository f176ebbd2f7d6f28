"""Plots the matchline, replica matchline, strobe and flag of the extracted row in an exact and a one-bit-miss search.

Reads the run of
    signoff sim signoff/cam16x16.toml flag_glitch --corner tt -j 1 --out build/plots/flag_glitch.tt
and writes doc/search_waves.png.

Usage: python3 plots/search_waves.py build/plots/flag_glitch.tt [OUTPUT.png]
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.function_post import MeasureError, read_waves, signal  # noqa: E402

WAVES = Path("spec/flag_glitch/tt/flag_glitch.waves")
OUTPUT = ROOT / "doc" / "search_waves.png"

# cycles of the flag_glitch bench: the second exact search, then the miss on bit 15, the cell farthest from the sense
SEARCHES = [("exact search", 40.0), ("single-bit miss on bit 15", 60.0)]
CYCLE = (-0.5, 12.5)
ZOOM = (0.0, 2.5)
TRACES = [("ml", "matchline (ml)", "tab:blue"), ("rml", "replica matchline (rml)", "tab:orange"),
          ("strobe", "strobe", "tab:green"), ("match", "flag (match)", "tab:red")]


class PlotError(Exception):
    pass


def crossings(time, trace, level):
    """Times at which trace passes level, by linear interpolation."""
    above = trace > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def describe(waves, start):
    """The main figures of one search cycle, times in ns from the start of the cycle."""
    time = waves["time"] * 1e9
    window = (time >= start) & (time <= start + 20.0)
    if window.sum() < 10:
        raise PlotError(f"the cycle at {start:g} ns holds too few timepoints")
    supply = float(np.median(signal(waves, "vdd")))
    figures = {}
    for name in ("ml", "rml", "strobe", "match"):
        trace = signal(waves, name)[window]
        figures[name] = {"least": float(trace.min()), "most": float(trace.max()),
                         "half": [moment - start for moment in crossings(time[window], trace, supply / 2)]}
    return supply, figures


def draw(waves, output):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r requirements.txt)") from None

    time = waves["time"] * 1e9
    figure, axes = plt.subplots(2, len(SEARCHES), figsize=(11, 6.5), sharey=True)
    summary = []
    for column, (title, start) in enumerate(SEARCHES):
        supply, figures = describe(waves, start)
        for row, (low, high) in enumerate((CYCLE, ZOOM)):
            axis = axes[row][column]
            window = (time >= start + low) & (time <= start + high)
            for name, label, colour in TRACES:
                axis.plot(time[window] - start, signal(waves, name)[window], color=colour, label=label, linewidth=1.2)
            axis.axhline(supply / 2, color="grey", linewidth=0.6, linestyle=":")
            axis.set_xlim(low, high)
            axis.grid(alpha=0.3)
        axes[0][column].axvline(10.0, color="grey", linewidth=0.6, linestyle="--")
        axes[0][column].text(10.2, 0.3, "falling edge", fontsize=8, color="grey")
        axes[0][column].set_title(f"{title}, cycle from {start:g} ns", fontsize=10)
        axes[1][column].set_title("rising edge, enlarged", fontsize=9)
        axes[1][column].set_xlabel("time from the clock source's rising edge (ns)")
        summary.append((title, start, figures))

    for row in range(2):
        axes[row][0].set_ylabel("voltage (V)")
    axes[1][0].legend(loc="center right", fontsize=8)
    figure.suptitle(f"Extracted word row and replica at tt, {supply:.2f} V and 27 C (flag_glitch bench)", fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return summary


def report(summary):
    for title, start, figures in summary:
        print(f"{title}, cycle from {start:g} ns:")
        for name, values in figures.items():
            half = ", ".join(f"{moment:.3f} ns" for moment in values["half"]) or "none"
            print(f"  {name}: {values['least']:.3f} to {values['most']:.3f} V, half-supply crossings: {half}")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise PlotError("usage: python3 plots/search_waves.py RUN_FOLDER [OUTPUT.png]")
    folder = Path(arguments[0])
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    output = Path(arguments[1]) if len(arguments) == 2 else OUTPUT
    waves = read_waves(folder / WAVES)
    for name, _, _ in TRACES:
        signal(waves, name)
    report(draw(waves, output))
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, MeasureError) as error:
        print(f"search_waves: {error}", file=sys.stderr)
        sys.exit(1)
