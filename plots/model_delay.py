"""Plots the search delay against the number of mismatching bits, the model beside the transistors, at every corner.

Reads the five runs of
    signoff sim signoff/cam16x16.toml model --corner C -j 1 --out build/plots/model.C
for C in tt, ss, ff, sf and fs, and writes doc/model_delay.png. Both delays are timed from the row's search-line edge
at half supply to the falling flag at half supply, on the extracted row at the corner's own temperature.

Usage: python3 plots/model_delay.py build/plots/model.tt build/plots/model.ss ... [--output OUTPUT.png]
"""
import sys
from pathlib import Path

from figures import PlotError, printed

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "model_delay.png"
COUNTS = [1, 2, 4, 16]
TRANSISTOR_NAMES = {1: "sbm_delay_ns", 2: "transistor_delay_2_ns", 4: "transistor_delay_4_ns",
                    16: "transistor_delay_16_ns"}


def load(run):
    """The corner, the transistors' and the model's delays of one model run folder."""
    logs = sorted(Path(run).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise PlotError(f"{run}: expected one spec/model/CORNER/command.log, found {len(logs)}")
    corner = logs[0].parent.name
    names = list(TRANSISTOR_NAMES.values()) + [f"model_delay_{count}_ns" for count in COUNTS] + ["delay_error_pct"]
    values = printed(logs[0], names)
    transistors = [values[TRANSISTOR_NAMES[count]] for count in COUNTS]
    model = [values[f"model_delay_{count}_ns"] for count in COUNTS]
    return corner, transistors, model, values["delay_error_pct"]


def main(arguments):
    output = OUTPUT
    if "--output" in arguments:
        index = arguments.index("--output")
        output = Path(arguments[index + 1])
        arguments = arguments[:index] + arguments[index + 2:]
    if not arguments:
        raise PlotError("usage: python3 plots/model_delay.py RUN... [--output OUTPUT.png]")
    runs = [load(run) for run in arguments]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.8))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, transistors, model, error) in enumerate(runs):
        colour = colours[index % len(colours)]
        axes.plot(COUNTS, transistors, "o", color=colour, label=f"{corner} transistors")
        axes.plot(COUNTS, model, "-", color=colour, label=f"{corner} model ({error:.1f}% at 1 bit)")
    axes.set_xscale("log", base=2)
    axes.set_xticks(COUNTS, [str(count) for count in COUNTS])
    axes.set_xlabel("mismatching bits")
    axes.set_ylabel("search-line edge to falling flag (ns)")
    axes.set_ylim(0, None)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.suptitle("Search delay, real-number model against the extracted row (model bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"ERROR: {error}")
        sys.exit(1)
