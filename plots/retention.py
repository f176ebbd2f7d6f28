"""Plots the array's retention current and vvss over the five corners at -20 and 85 C, without mismatch.

Reads the run of
    signoff sim signoff/cam16x16.toml hold_snm --corner tt,ss,ff,sf,fs --at temp=-20,85 --samples 0 -j 1 --out build/plots/hold_snm.corners
and writes doc/retention.png. The figures are the retention operating point of the hold_snm bench: 256 array cells
and the replica row's 16 on the footer, with the bitline precharge on.

Usage: python3 plots/retention.py build/plots/hold_snm.corners [OUTPUT.png]
"""
import re
import sys
from pathlib import Path

from figures import PlotError, printed

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "retention.png"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-20, 85]
FIGURES = ["retention_vvss_v", "retention_array_ua"]
ARRAY_BUDGET_NA = 450
VVSS_BUDGET = (0.25, 0.40)


def supply(header):
    """The corner's vdd from the run's model header, which must load no mismatch library."""
    if not header.is_file():
        raise PlotError(f"{header}: no such file")
    text = header.read_text()
    if "mismatch" in text:
        raise PlotError(f"{header}: the run has mismatch, expected a run with --samples 0")
    found = re.findall(r"^\.param vdd=(\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{header}: no single .param vdd line")
    return float(found[0])


def load(run):
    results = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = run / "spec" / "hold_snm" / f"{corner}_temp_{float(temperature)}"
            values = printed(folder / "command.log", FIGURES)
            values["vdd"] = supply(folder / "header.spice")
            results[corner, temperature] = values
    return results


def draw(results, output):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r requirements.txt)") from None

    figure, (current, bias) = plt.subplots(1, 2, figsize=(11, 4.8))
    positions = range(len(CORNERS))
    labels = [f"{corner}\n{results[corner, TEMPERATURES[0]]['vdd']:.2f} V" for corner in CORNERS]
    styles = {-20: ("tab:blue", "o", -0.12, -1), 85: ("tab:red", "s", 0.12, 1)}
    for temperature in TEMPERATURES:
        colour, marker, offset, side = styles[temperature]
        shift = [position + offset for position in positions]
        amps = [1e3 * results[corner, temperature]["retention_array_ua"] for corner in CORNERS]
        volts = [results[corner, temperature]["retention_vvss_v"] for corner in CORNERS]
        current.semilogy(shift, amps, marker, color=colour, label=f"{temperature} C")
        bias.plot(shift, volts, marker, color=colour, label=f"{temperature} C")
        for x, amp, volt in zip(shift, amps, volts):
            place = {"xytext": (5 * side, 4), "textcoords": "offset points", "fontsize": 7,
                     "ha": "left" if side > 0 else "right"}
            current.annotate(f"{amp:.3g}", (x, amp), **place)
            bias.annotate(f"{volt:.3f}", (x, volt), **place)

    current.axhline(ARRAY_BUDGET_NA, color="grey", linestyle="--", linewidth=0.8)
    current.text(len(CORNERS) - 0.6, ARRAY_BUDGET_NA * 1.15, f"array budget {ARRAY_BUDGET_NA} nA", fontsize=8,
                 color="grey", ha="right")
    current.set_ylim(top=2 * ARRAY_BUDGET_NA)
    current.set_ylabel("current from vdd into the cells and precharge (nA)")
    current.set_title("retention current of 272 cells", fontsize=10)
    bias.axhspan(*VVSS_BUDGET, color="tab:green", alpha=0.1, label="footer budget")
    bias.set_ylim(VVSS_BUDGET[0] - 0.02, VVSS_BUDGET[1] + 0.02)
    bias.set_ylabel("vvss (V)")
    bias.set_title("retention bias", fontsize=10)
    for axis in (current, bias):
        axis.set_xticks(list(positions), labels)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8, loc="lower right" if axis is current else "upper left")

    figure.suptitle("Retention operating point of the array on the footer, schematic, no mismatch (hold_snm bench)",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise PlotError("usage: python3 plots/retention.py RUN_FOLDER [OUTPUT.png]")
    run = Path(arguments[0])
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    output = Path(arguments[1]) if len(arguments) == 2 else OUTPUT
    results = load(run)
    draw(results, output)
    for (corner, temperature), values in results.items():
        print(f"{corner} {values['vdd']:.2f} V {temperature} C: vvss {values['retention_vvss_v']:.4f} V, "
              f"current {1e3 * values['retention_array_ua']:.3g} nA")
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
