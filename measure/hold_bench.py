"""The hold_snm bench: the array's retention operating point, then the margins of two fresh halves at its vvss.

We run the two apart because a sweep in the array's deck would solve the whole array again at every point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from benches.gen_hold_snm import BITS, ROWS, check_pattern, storage_nodes
from measure.snm import SweepError
from measure.snm_post import figures as margin_figures

ROOT = Path(__file__).resolve().parent.parent
ARRAY_DECK = ROOT / "benches" / "hold_snm.sp"
RESISTOR = "rppd w=0.5u l=2u"
STEP = 0.025
OVERSHOOT = 0.05
SEED_OFFSET = 100000


class BenchError(Exception):
    """A deck can't be written, a simulation failed, or its output can't be read."""


# decks

# In retention the match and search lines sit at 0 V. Every search device then has all its
# terminals there, and so has the data device of a half whose q is low, its gate at vvss. They
# carry next to nothing (leaving out the 272 low data devices moved vvss by 0.004 mV at tt and
# 85 C), so the array goes without them: 816 of its 2,777 kit transistors, which ngspice would
# otherwise parse with six model cards each. Each one leaves a capacitor behind that takes its
# mismatch draws, 24 for a kit transistor (four on each of its six instance lines, taken or not),
# so every other device draws what it does in the full cell.
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DRAWS_PER_MOS = 24


def subcircuit(text, name):
    """The lines of subcircuit NAME in a netlist, its .subckt line first, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise BenchError(f"{len(heads)} definitions of {name} in the run's cells, expected one")
    for end in range(heads[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[heads[0]:end]
    raise BenchError(f"{name}: no .ends")


def retention_halves(netlist):
    """hold_half_high and hold_half_low: the run's cam_half less what carries no current in retention."""
    head, *body = subcircuit(netlist, "cam_half")
    terminals = [word for word in head.split()[2:] if "=" not in word]
    if len(terminals) != 9:
        raise BenchError(f"cam_half has {len(terminals)} terminals, expected 9 (q qb bl wl ml sl vdd vvss vss)")
    match, search = terminals[4], terminals[5]
    draws = " + ".join(["agauss(0, 1, 1)"] * DRAWS_PER_MOS)

    high = [head.replace("cam_half", "hold_half_high", 1)]
    low = [head.replace("cam_half", "hold_half_low", 1)]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        if not {match, search} & set(nodes):
            high.append(line)
            low.append(line)
            continue
        if not (words[0][0] in "xX" and nodes[-1] in MOS):
            raise BenchError(f"cam_half: {words[0]} is on {match} or {search} and is not a kit transistor")
        placeholder = f"c{words[0]} {nodes[-2]} {nodes[-2]} {{1e-18 + 0 * ({draws})}}"
        high.append(placeholder if search in nodes else line)
        low.append(placeholder)
    return high + [".ends hold_half_high"] + low + [".ends hold_half_low"]


def bench_deck(deck, first, leave_out=None):
    """A deck of benches/ for a command bench: its title, the lines first (the run's models and cells), then its body
    with each .include named by its full path, less the includes that leave_out matches."""
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    title, *body = deck.read_text().splitlines()
    lines = [title, *first]
    for line in body:
        found = re.match(r"\.include\s+(\S+)", line)
        if found and leave_out and re.match(leave_out, found.group(1)):
            continue
        if found:
            path = (deck.parent / found.group(1)).resolve()
            if not path.is_file():
                raise BenchError(f"{path}: no such file, run make benches")
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def array_deck(header, netlist):
    """benches/hold_snm.sp with the run's models, cells and retention halves."""
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    return bench_deck(ARRAY_DECK, [f".include {header}", f".include {netlist}", *retention_halves(cells)])


def halves_deck(header, netlist, seed, vvss, supply):
    lines = ["hold_snm: butterfly and N-curve of two fresh cell halves at the retention vvss"]

    # The halves draw their mismatch in a run of their own, so they are fresh devices
    # that share nothing with the array's cells. Their seed is moved off the array's, so
    # that no half repeats the draws of a device that sets vvss. ngspice keeps the first
    # seed option it reads (and warns of the header's), so this one goes first.
    if seed:
        lines.append(f".option seed={int(seed) + SEED_OFFSET}")
    lines += [
        f".include {header}",
        f".include {netlist}",
        "",
        "vddh vddh 0 {vdd}",
        f"vhold vbias 0 {vvss:.10g}",
        "",
        "* bitlines held at vdd, word, search and match lines low",
        f"xrpre preb 0 0 {RESISTOR}",
        "xpreh blh blbh preb vddh bl_precharge",
        f"xrwlh wlh 0 0 {RESISTOR}",
        f"xrmlh mlh 0 0 {RESISTOR}",
        f"xrslh slh 0 0 {RESISTOR}",
        "",
        "* butterfly: two open halves, and N-curve: a closed latch with q forced through a low",
        "* resistance, both from one sweep",
        "vsweep sweep 0 0",
        f"xrina sweep ina 0 {RESISTOR}",
        f"xrinb sweep inb 0 {RESISTOR}",
        "xbfa outa ina blh wlh mlh slh vddh vbias 0 cam_half",
        "xbfb outb inb blbh wlh mlh slh vddh vbias 0 cam_half",
        "xrforce sweep nq 0 rsil w=2u l=2u",
        "xnca nq nqb blh wlh mlh slh vddh vbias 0 cam_half",
        "xncb nqb nq blbh wlh mlh slh vddh vbias 0 cam_half",
        "",
        ".control",
        f"dc vsweep {vvss - OVERSHOOT:.10g} {supply + OVERSHOOT:.10g} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata hold_butterfly.txt v(sweep) v(outa) v(outb)",
        "let inject = -i(vsweep)",
        "wrdata hold_ncurve.txt v(nq) inject",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# running

def simulate(folder, name, text):
    """Write NAME.sp into the run folder and run it; ngspice's output goes to NAME.log, whose text is returned."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise BenchError(f"{log}: ngspice failed: {first}")
    return text


def read_raw(path):
    """The single point of an ASCII raw file, as a dict of vector name to value."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: raw file is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        end = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise BenchError(f"{path}: {points} points, expected one operating point")

    names = [line.split()[1] for line in lines[start:end] if line.strip()]
    words = " ".join(lines[end + 1:]).split()
    if len(names) != count or len(words) != count + 1:
        raise BenchError(f"{path}: {len(names)} names and {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise BenchError(f"{path}: not a number among the values") from None
    return dict(zip(names, values))


# retention checks

def voltage(point, node):
    for name in (f"v({node})", node):
        if name in point:
            return point[name]
    raise BenchError(f"no node {node} in the operating point")


def current(point, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in point:
            return point[name]
    raise BenchError(f"no current of {source} in the operating point")


def retention_figures(point):
    """vvss, the array's supply current, the least split and the cells under half the cell supply."""
    vvss = voltage(point, "vvss")
    supply = voltage(point, "vdda")
    array_ua = -1e6 * current(point, "vdda")
    splits = {}
    for word in range(ROWS):
        for bit in range(BITS):
            high, low = storage_nodes(word, bit)
            splits[f"xc{word}_{bit}"] = voltage(point, high) - voltage(point, low)
    weak = sorted(cell for cell, split in splits.items() if split < (supply - vvss) / 2)
    return vvss, supply, array_ua, 1e3 * min(splits.values()), weak


def main():
    check_pattern()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"ERROR: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    seed = os.environ.get("SIGNOFF_SEED", "")

    try:
        simulate(folder, "retention", array_deck(header, netlist))
        point = read_raw(folder / "retention.raw")
        vvss, supply, array_ua, least_mv, weak = retention_figures(point)
        print(f"retention_vvss_v = {vvss:.6g}")
        print(f"retention_array_ua = {array_ua:.6g}")
        print(f"retention_split_mv = {least_mv:.6g}")
        if weak:
            cause = ""
            if "gmin stepping" in (folder / "retention.log").read_text():
                cause = " (ngspice fell back to gmin stepping, which drops the nodesets)"
            print(f"ERROR: {len(weak)} cells ended closer than half the cell supply after the retention "
                  f"operating point, first {weak[0]}{cause}")
            return 1

        simulate(folder, "halves", halves_deck(header, netlist, seed, vvss, supply))
        results = margin_figures("hold", folder)
    except (BenchError, SweepError) as error:
        print(f"ERROR: {error}")
        return 1
    for name, value in results:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
