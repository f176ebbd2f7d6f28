"""Prints the cell margins from a hold_snm or read_snm run.

Usage: python3 -m measure.snm_post hold|read, with SIGNOFF_DIR set to the run folder.
"""

import os
import sys

from measure.snm import SweepError, butterfly_lobes, ncurve_margins, read_sweep

MODES = ("hold", "read")


def figures(mode, folder):
    butterfly = read_sweep(os.path.join(folder, f"{mode}_butterfly.txt"),
                           ["v(sweep)", "v(outa)", "v(outb)"])
    ncurve = read_sweep(os.path.join(folder, f"{mode}_ncurve.txt"), ["v(nq)", "inject"])
    lobes = butterfly_lobes(butterfly["v(sweep)"], butterfly["v(outa)"], butterfly["v(outb)"])
    svnm, sinm = ncurve_margins(ncurve["v(nq)"], ncurve["inject"])
    return [
        (f"{mode}_snm_mv", 1e3 * min(lobes)),
        (f"{mode}_svnm_mv", 1e3 * svnm),
        (f"{mode}_sinm_ua", 1e6 * sinm),
    ]


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print("usage: python3 -m measure.snm_post hold|read", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ERROR: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = figures(arguments[0], folder)
    except SweepError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
