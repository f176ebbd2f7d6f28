"""Plots the hold butterflies at the retention bias and the read butterflies at 1.08 V of the 40 mismatch samples.

Reads the runs of
    signoff sim signoff/cam16x16.toml hold_snm --corner sf --at temp=85 --samples 40 -j 1 --out build/plots/hold_snm.sf85
    signoff sim signoff/cam16x16.toml read_snm --corner ff --at vdd=1.08 --samples 40 -j 1 --out build/plots/read_snm.ff
and writes doc/butterflies.png. These are the corners where each margin was least in the sign-off run.

Usage: python3 plots/butterflies.py build/plots/hold_snm.sf85 build/plots/read_snm.ff [OUTPUT.png]
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.snm import SweepError, butterfly_lobes, read_sweep  # noqa: E402

SAMPLES = 40
OUTPUT = ROOT / "doc" / "butterflies.png"
COLUMNS = ["v(sweep)", "v(outa)", "v(outb)"]
PANELS = [
    ("hold", "spec/hold_snm", "sf_temp_85.0_sample_", "hold at the retention bias, sf, 1.08 V, 85 C"),
    ("read", "spec/read_snm", "ff_vdd_1.08_sample_", "read with the word line on, ff, 1.08 V, 85 C"),
]


class PlotError(Exception):
    pass


def sample_folders(run, bench, prefix):
    """The run's sample folders, by sample number; all of 1 to SAMPLES must be there."""
    found = {}
    for folder in (run / bench).glob(f"{prefix}*"):
        number = re.fullmatch(re.escape(prefix) + r"(\d+)", folder.name)
        if number and folder.is_dir():
            found[int(number.group(1))] = folder
    missing = sorted(set(range(1, SAMPLES + 1)) - set(found))
    if missing:
        raise PlotError(f"{run / bench}: samples {missing[:5]} of {SAMPLES} are missing")
    return [found[number] for number in range(1, SAMPLES + 1)]


def largest_square(x, out_a, out_b, points=4001):
    """Lower-left corner and side of the largest square in the smaller lobe, as butterfly_lobes finds it."""
    root2 = math.sqrt(2.0)
    u_a, v_a = (x - out_a) / root2, (x + out_a) / root2
    u_b, v_b = (out_b - x) / root2, (out_b + x) / root2
    order = np.argsort(u_b)
    u_b, v_b = u_b[order], v_b[order]
    grid = np.linspace(max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1]), points)
    lower, upper = np.interp(grid, u_a, v_a), np.interp(grid, u_b, v_b)
    gap = upper - lower
    index = int(np.argmax(gap)) if gap.max() < -gap.min() else int(np.argmin(gap))
    corners = [((grid[index] + v) / root2, (v - grid[index]) / root2) for v in (lower[index], upper[index])]
    left, bottom = min(corner[0] for corner in corners), min(corner[1] for corner in corners)
    return left, bottom, abs(gap[index]) / root2


def retention_bias(folder):
    """vvss of one hold sample, as the bench printed it."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such log")
    found = re.findall(r"^retention_vvss_v = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines of retention_vvss_v, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{log}: retention_vvss_v is not a number") from None


def load(run, bench, prefix, mode):
    samples, biases = [], []
    for folder in sample_folders(run, bench, prefix):
        sweep = read_sweep(str(folder / f"{mode}_butterfly.txt"), COLUMNS)
        curves = [sweep[name] for name in COLUMNS]
        samples.append((folder.name, curves, min(butterfly_lobes(*curves))))
        if mode == "hold":
            biases.append(retention_bias(folder))
    return samples, biases


def draw(panels, output):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.patches import Rectangle
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r requirements.txt)") from None

    figure, axes = plt.subplots(1, len(panels), figsize=(11, 6.2))
    lines = []
    for axis, (title, (samples, biases)) in zip(axes, panels):
        margins = np.array([margin for _, _, margin in samples]) * 1e3
        worst = int(np.argmin(margins))
        for index, (_, (x, out_a, out_b), _) in enumerate(samples):
            if index == worst:
                continue
            axis.plot(x, out_a, color="#6baed6", linewidth=0.6)
            axis.plot(out_b, x, color="#fd8d3c", linewidth=0.6)
        name, (x, out_a, out_b), margin = samples[worst]
        axis.plot(x, out_a, color="tab:red", linewidth=1.4)
        axis.plot(out_b, x, color="tab:red", linewidth=1.4)
        left, bottom, side = largest_square(x, out_a, out_b)
        if abs(side - margin) > 1e-4:
            raise PlotError(f"{name}: the square of {side * 1e3:.1f} mV differs from the margin {margin * 1e3:.1f} mV")
        axis.add_patch(Rectangle((left, bottom), side, side, fill=False, edgecolor="black", linewidth=1.2))

        low, high = float(min(x.min(), out_b.min())), float(max(x.max(), out_a.max()))
        axis.set_xlim(low, high)
        axis.set_ylim(low, high)
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
        axis.set_xlabel("input of half A, output of half B (V)")
        axis.set_ylabel("output of half A, input of half B (V)")
        axis.set_title(title, fontsize=10)
        mean, sigma = float(margins.mean()), float(margins.std(ddof=1))
        sample = name.rsplit("_", 1)[-1]
        facts = [f"{len(samples)} samples", f"worst {margins[worst]:.1f} mV (sample {sample}, red)",
                 f"mean {mean:.1f} mV, sigma {sigma:.1f} mV", f"mean less 3 sigma {mean - 3 * sigma:.1f} mV"]
        if biases:
            facts.append(f"vvss {min(biases):.3f} to {max(biases):.3f} V, {biases[worst]:.3f} V in red")
        axis.text(0.97, 0.97, "\n".join(facts), transform=axis.transAxes, ha="right", va="top", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "grey", "alpha": 0.9})
        lines.append(f"{title}: " + ", ".join(facts[1:]))

    figure.suptitle("Cell butterflies of the mismatch samples, schematic (the square is the worst sample's SNM)",
                    fontsize=11)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output, dpi=75)
    plt.close(figure)
    return lines


def main(arguments):
    if len(arguments) not in (2, 3):
        raise PlotError("usage: python3 plots/butterflies.py HOLD_RUN_FOLDER READ_RUN_FOLDER [OUTPUT.png]")
    output = Path(arguments[2]) if len(arguments) == 3 else OUTPUT
    panels = []
    for run, (mode, bench, prefix, title) in zip(arguments[:2], PANELS):
        run = Path(run)
        if not run.is_dir():
            raise PlotError(f"{run}: no such run folder")
        panels.append((title, load(run, bench, prefix, mode)))
    for line in draw(panels, output):
        print(line)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, SweepError) as error:
        print(f"butterflies: {error}", file=sys.stderr)
        sys.exit(1)
