"""Latch-up tie distance (LU.b) and wide-line spacing (M1.e/f, Mn.e/f, TM2.bR) of a drawn GDS on IHP SG13G2."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype), as in the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# The tie search grows the ties by an inscribed polygon of this many sides, so the
# distance comes out at most 1/cos(pi/256) too large (1.5 nm at 20 um), never too small.
CIRCLE_SIDES = 256

DEFAULT_WINDOW_UM = 1.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    """The GDS can't be read, or holds nothing that a rule can be measured on."""


@dataclass
class TieResult:
    distance: float
    where: tuple
    nplus_count: int
    tie_count: int


@dataclass
class SpacingResult:
    margin: float
    case: str
    rule: WideRule = None
    space: float = None
    where: tuple = None
    wide_layers: tuple = ()


# reading

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: can't be read as a layout ({error})") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path}: holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


def point_um(layout, point):
    return (um(layout, point.x), um(layout, point.y))


# LU.b

def tie_areas(layout, cell):
    """N+ active and substrate ties outside NWell, derived as the kit's ihp-sg13g2.drc does.

    That deck (with rule_decks/feol/7_2_latchup.drc) takes N+ as Activ outside pSD and
    the nSD block, so drawn nSD plays no part, and a tie as Activ inside pSD, both in
    PWell, which is the layout extent less PWell block, NWell and a 1 nm rim of DigiSub.
    sg13g2_maximal.drc derives N+ from nSD instead, but carries no LU.b.
    """
    chip = db.Region(cell.bbox())
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nsd_block = region(layout, cell, NSD_BLOCK)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    digisub = region(layout, cell, DIGISUB)

    digisub_gap = digisub - digisub.sized(-dbu(layout, 0.001))
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def circle(radius):
    points = []
    for index in range(CIRCLE_SIDES):
        angle = 2 * math.pi * index / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(circle(radius))


def tie_distance(layout, cell):
    """Largest distance from any point of N+ in PWell to the nearest substrate tie."""
    nplus, ties = tie_areas(layout, cell)
    if nplus.is_empty():
        raise RulesError(f"{cell.name}: no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RulesError(f"{cell.name}: no substrate tie (Activ in pSD outside NWell)")

    # The kit deck only flags an N+ area that no tie reaches at all. The rule asks for
    # every portion of it, so we bisect on the radius at which the grown ties cover
    # all N+, which catches a far end of a long diffusion as well.
    box = nplus.bbox() + ties.bbox()
    diagonal = math.hypot(box.width(), box.height())
    low = 0
    high = int(math.ceil(diagonal / math.cos(math.pi / CIRCLE_SIDES))) + 2
    rest = nplus
    if not uncovered(nplus, ties, high).is_empty():
        raise RulesError(f"{cell.name}: tie search failed to cover the N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    where = point_um(layout, next(rest.each()).bbox().center())
    return TieResult(um(layout, high), where, nplus.count(), ties.count())


# wide-line spacing

def rule_pairs(layout, metal, wide, rule, window):
    """Edge pairs of a metal layer facing its wide parts, with space and location."""
    required = dbu(layout, rule.space)
    run = dbu(layout, rule.run) + dbu(layout, 0.001)

    # We search beyond the required space with the projection metric, which measures
    # across the parallel run alone. The deck's own pairs (euclidian, to the required
    # space) are taken as well, so slanted edges are judged as the deck judges them.
    near = metal.separation_check(wide, required + dbu(layout, window),
                                  metrics=db.Region.Projection, min_projection=run)
    deck = metal.separation_check(wide, required, metrics=db.Region.Euclidian,
                                  min_projection=run)
    for pairs in (near, deck):
        for pair in pairs.each():
            yield um(layout, pair.distance()), point_um(layout, pair.bbox().center())


def spacing_margin(layout, cell, window=DEFAULT_WINDOW_UM):
    """Least space less required space beside wide lines, capped at the search window."""
    if window <= 0:
        raise RulesError("the search window must be positive")

    inductor = region(layout, cell, IND)
    metals = {name: region(layout, cell, spec) for name, spec in METALS.items()}
    worst = None
    wide_layers = []

    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        source = metal - inductor if rule.layer == "TopMetal2" else metal
        half = dbu(layout, rule.width / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        if rule.layer not in wide_layers:
            wide_layers.append(rule.layer)

        for space, where in rule_pairs(layout, metal, wide, rule, window):
            margin = space - rule.space
            if worst is None or margin < worst.margin:
                worst = SpacingResult(margin, "measured", rule, space, where)

    if not wide_layers:
        return SpacingResult(window, "no wide line")
    if worst is None:
        return SpacingResult(window, "no neighbour", wide_layers=tuple(wide_layers))
    worst.wide_layers = tuple(wide_layers)
    return worst


# report

def report(cell, ties, spacing, window):
    lines = [
        f"LU.b in {cell.name}: {ties.nplus_count} N+ areas outside NWell, {ties.tie_count} substrate ties",
        f"LU.b farthest N+ point near ({ties.where[0]:.3f}, {ties.where[1]:.3f}) um",
        f"tie_distance_um = {ties.distance:.3f}",
    ]

    if spacing.case == "no wide line":
        lines.append("wide spacing: no line on Metal1 to Metal5 or TopMetal2 is wide enough for M1.e, M1.f, "
                     f"Mn.e, Mn.f or TM2.bR, so the rule does not apply and the margin is the {window:.3f} um search window")
    elif spacing.case == "no neighbour":
        lines.append(f"wide spacing: wide lines on {', '.join(spacing.wide_layers)}, none with a neighbour within "
                     f"the required space plus {window:.3f} um, so the margin is at least that window")
    else:
        rule = spacing.rule
        lines.append(f"wide spacing: wide lines on {', '.join(spacing.wide_layers)}")
        lines.append(f"wide spacing worst: {rule.name} on {rule.layer}, space {spacing.space:.3f} um against "
                     f"{rule.space:.3f} um, near ({spacing.where[0]:.3f}, {spacing.where[1]:.3f}) um")
    lines.append(f"spacing_margin_um = {spacing.margin:.3f}")
    return "\n".join(lines)


def check_netlist(path, cell_name):
    """The run's netlist must define the measured cell, so the drawing measured is the one that is simulated."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such netlist")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s", re.IGNORECASE | re.MULTILINE)
    if not pattern.search(path.read_text(errors="replace")):
        raise RulesError(f"{path}: defines no subcircuit {cell_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="LU.b tie distance and wide-line spacing margin of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="the run's netlist, which must define the checked cell")
    parser.add_argument("--window", type=float, default=DEFAULT_WINDOW_UM,
                        help="how far beyond the required space neighbours are measured, um")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        if args.netlist is not None:
            check_netlist(args.netlist, cell.name)
        ties = tie_distance(layout, cell)
        spacing = spacing_margin(layout, cell, args.window)
    except RulesError as error:
        print(f"layout.rules: error: {error}", file=sys.stderr)
        return 1
    print(report(cell, ties, spacing, args.window))
    return 0


if __name__ == "__main__":
    sys.exit(main())
