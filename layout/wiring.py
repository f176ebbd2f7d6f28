"""Wiring capacitance of nets in an extracted netlist: the sum of the capacitors on each net."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring(path, cell_name):
    """Capacitance on every net of one subcircuit, in fF."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    totals = defaultdict(float)
    inside = found = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise WiringError(f"{path}: unreadable capacitor line {line!r}")
            capacitance = value(words[3]) * 1e15
            totals[words[1]] += capacitance
            totals[words[2]] += capacitance
    if not found:
        raise WiringError(f"{path}: defines no subcircuit {cell_name}")
    return totals


def report(totals, nets, pairs):
    lines = []
    for net in nets:
        if net not in totals:
            raise WiringError(f"no capacitor on net {net}")
        lines.append(f"{net}_wiring_fF = {totals[net]:.3f}")
    worst, where = 0.0, None
    for first, second in pairs:
        if first not in totals or second not in totals:
            raise WiringError(f"no capacitor on net {first} or {second}")
        skew = abs(totals[first] - totals[second]) / min(totals[first], totals[second]) * 100
        if skew >= worst:
            worst, where = skew, (first, second)
    if pairs:
        lines.append(f"storage pair apart the most: {where[0]} {totals[where[0]]:.3f} fF, "
                     f"{where[1]} {totals[where[1]]:.3f} fF")
        lines.append(f"storage_skew_pct = {worst:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.wiring", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", default=[], help="net whose wiring is printed")
    parser.add_argument("--pairs", type=int, default=0,
                        help="number of bits whose xbitN_q and xbitN_qb are compared")
    args = parser.parse_args(argv)
    pairs = [(f"xbit{bit}_q", f"xbit{bit}_qb") for bit in range(args.pairs)]
    try:
        print(report(wiring(args.netlist, args.cell), args.net, pairs))
    except WiringError as error:
        print(f"layout.wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
