"""Plots the storage-node pairs of every cell, replica row included, through wake-up against the separatrix q = qb.

Reads the run of
    signoff sim signoff/cam16x16.toml wake --corner sf -j 1 --out build/plots/wake.sf
and writes doc/wake_nodes.png. sf is the corner with the least separation in the sign-off run.

Usage: python3 plots/wake_nodes.py build/plots/wake.sf [OUTPUT.png]
"""
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.function_post import MeasureError, read_checks, read_waves, signal  # noqa: E402

CORNER = "sf"
RUN = Path("spec/wake") / CORNER
OUTPUT = ROOT / "doc" / "wake_nodes.png"
BEFORE_RELEASE = 20.0


class PlotError(Exception):
    pass


def distances(cell_waves, cells):
    """Distance of each cell's (q, qb) from the diagonal, on its stored side, in volts: one row a cell."""
    rows = []
    for cell in cells:
        distance = (signal(cell_waves, cell["q"]) - signal(cell_waves, cell["qb"])) / math.sqrt(2)
        rows.append(distance if cell["level"] else -distance)
    return np.array(rows)


def draw(cell_waves, record, output):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r requirements.txt)") from None

    time = cell_waves["time"] * 1e9
    release = record["release_ns"]
    start, end = record["separation_window_ns"]
    window = (time >= start) & (time <= end)
    shown = (time >= release - BEFORE_RELEASE) & (time <= end)
    if window.sum() < 3:
        raise PlotError("the separation window holds no timepoints")

    cells = record["cells"]
    spread = distances(cell_waves, cells)
    inside = spread[:, window]
    worst_cell, worst_step = np.unravel_index(np.argmin(inside), inside.shape)
    worst_time = time[window][worst_step]
    least = float(inside[worst_cell, worst_step])
    worst = cells[worst_cell]
    cell_spread = float(inside.min(axis=1).max()) - least
    search_start, search_end = record["wake_flags_ns"]
    search = (time >= search_start) & (time <= search_end)
    least_in_search = float(spread[:, search].min())

    figure, (plane, trace) = plt.subplots(1, 2, figsize=(12, 5.6), gridspec_kw={"width_ratios": [1, 1.4]})

    # phase plane
    colours = {1: "tab:blue", 0: "tab:orange"}
    for cell in cells:
        q = signal(cell_waves, cell["q"])[window]
        qb = signal(cell_waves, cell["qb"])[window]
        plane.plot(q, qb, color=colours[cell["level"]], linewidth=0.5, alpha=0.35)
        plane.plot(q[0], qb[0], "o", color="black", markersize=2)
    q = signal(cell_waves, worst["q"])[window]
    qb = signal(cell_waves, worst["qb"])[window]
    plane.plot(q, qb, color="tab:red", linewidth=1.4)
    plane.plot(q[worst_step], qb[worst_step], "x", color="tab:red", markersize=9)
    top = 1.05 * max(float(np.max(signal(cell_waves, cell["q"]))) for cell in cells)
    plane.plot([0, top], [0, top], color="black", linestyle="--", linewidth=1.0, label="separatrix (q = qb)")
    plane.plot([], [], color="tab:blue", label="cells holding 1")
    plane.plot([], [], color="tab:orange", label="cells holding 0")
    plane.plot([], [], "o", color="black", markersize=3, label=f"at release ({start:g} ns)")
    plane.plot([], [], color="tab:red", label="cell with the least distance")
    plane.set_xlim(-0.05, top)
    plane.set_ylim(-0.05, top)
    plane.set_aspect("equal")
    plane.set_xlabel("q (V)")
    plane.set_ylabel("qb (V)")
    plane.set_title(f"storage nodes from {start:g} to {end:g} ns", fontsize=10)
    plane.legend(loc="center", fontsize=8)
    plane.grid(alpha=0.3)

    # distance against time
    for index, cell in enumerate(cells):
        trace.plot(time[shown], 1e3 * spread[index, shown], color=colours[cell["level"]], linewidth=0.5, alpha=0.35)
    trace.plot(time[shown], 1e3 * spread[worst_cell, shown], color="tab:red", linewidth=1.4)
    trace.plot(worst_time, 1e3 * least, "x", color="tab:red", markersize=9)
    trace.annotate(f"least {1e3 * least:.1f} mV at {worst_time:.1f} ns,\nevery cell within {1e3 * cell_spread:.2f} mV",
                   xy=(worst_time, 1e3 * least), xytext=(12, -30), textcoords="offset points", fontsize=8,
                   color="tab:red")
    for moment, label in ((release, "release"), (record["first_operation_ns"], "first search")):
        trace.axvline(moment, color="grey", linestyle="--", linewidth=0.8)
        trace.text(moment + 0.5, 0.98, label, transform=trace.get_xaxis_transform(), fontsize=8, color="grey",
                   va="top")
    trace.axvspan(start, end, color="grey", alpha=0.08)
    trace.axhline(0, color="black", linestyle="--", linewidth=1.0)
    trace.set_xlabel("time (ns)")
    trace.set_ylabel("distance from the separatrix (mV)")
    trace.set_title("distance on the stored side, window of the wake_separatrix row shaded", fontsize=10)
    trace.grid(alpha=0.3)

    figure.suptitle(f"Wake-up of all {len(cells)} cells at {CORNER} (wake bench, schematic with extracted rows)",
                    fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)

    at_release = spread[:, np.searchsorted(time, start)]
    at_end = spread[:, window][:, -1]
    return [f"cells: {len(cells)}",
            f"least distance in {start:g} to {end:g} ns: {1e3 * least:.1f} mV, {worst['q']} at {worst_time:.2f} ns",
            f"every cell's least distance within {1e3 * cell_spread:.2f} mV of that",
            f"least in the first search ({search_start:g} to {search_end:g} ns): {1e3 * least_in_search:.1f} mV",
            f"distance at release: {1e3 * at_release.min():.1f} to {1e3 * at_release.max():.1f} mV",
            f"distance at {end:g} ns: {1e3 * at_end.min():.1f} to {1e3 * at_end.max():.1f} mV"]


def main(arguments):
    if len(arguments) not in (1, 2):
        raise PlotError("usage: python3 plots/wake_nodes.py RUN_FOLDER [OUTPUT.png]")
    folder = Path(arguments[0])
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    output = Path(arguments[1]) if len(arguments) == 2 else OUTPUT
    record = read_checks("wake")
    for key in ("cells", "release_ns", "first_operation_ns", "separation_window_ns", "wake_flags_ns"):
        if key not in record:
            raise PlotError(f"the wake checks hold no {key}")
    cell_waves = read_waves(folder / RUN / "wake_cells.waves")
    for line in draw(cell_waves, record, output):
        print(line)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, MeasureError) as error:
        print(f"wake_nodes: {error}", file=sys.stderr)
        sys.exit(1)
