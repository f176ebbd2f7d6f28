# cam_array layout: sixteen word rows at the row pitch, and the replica row apart below the last word
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cam_row import (BITS, CELL_W, COLUMNS, DUMMY_W, LABELS, M2, M3, ML_Y, PITCH, ROW_BOTTOM, ROW_TOP, T1,  # noqa: E402
                     T3, T4, VDD_Y, VSS_RAIL, VSS_Y, VVDD_RAIL, VVSS_Y, WL_Y, Row, box, label, layout, place, via1,
                     via2)

WORDS = 16
REPLICA_GAP = 1.0
OUTPUT = "build/layout/cam_array.gds"

M4 = layout.layer(50, 0)
VIA3 = layout.layer(49, 0)
LABELS[M4] = layout.layer(50, 25)

# Row k sits below row k - 1, so the search-line drivers go above row 0 and row 15 is the farthest word.
ROW_Y = [-word * PITCH for word in range(WORDS)]
REPLICA_Y = -WORDS * PITCH - REPLICA_GAP
TOP = ROW_TOP
BOTTOM = REPLICA_Y + ROW_BOTTOM


def via3(cell, x, y):
    box(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vertical(cell, x, y1, y2, layer=M3):
    box(cell, layer, x - 0.10, min(y1, y2) - 0.145, x + 0.10, max(y1, y2) + 0.145)


def stack12(cell, x, y):
    """Metal1 up to Metal3 on one spot."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, M2, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def main():
    row = Row()
    top = layout.create_cell("cam_array")
    rows = ROW_Y + [REPLICA_Y]
    for y in rows:
        place(top, row.cell, 0.0, y)

    # control lines down the sense column: pre_b and iso reach the replica, the strobe stops at row 15
    lines = {}
    for net, track in (("pre_b", T3), ("iso", T1), ("strobe", T1)):
        left, right = row.segment(net, track)
        lines[net] = (left + 0.25, track)
    lines["vvdd"] = (0.5, sum(VVDD_RAIL) / 2)
    xs = sorted(x for x, _ in lines.values())
    assert all(b - a >= 0.41 for a, b in zip(xs, xs[1:])), lines

    for net in ("pre_b", "iso", "vvdd"):
        x, y = lines[net]
        vertical(top, x, REPLICA_Y + y, TOP - 0.2)
        for y0 in rows:
            if net == "vvdd":
                stack12(top, x, y0 + y)
            else:
                via2(top, x, y0 + y)
    x, y = lines["strobe"]
    vertical(top, x, ROW_Y[-1] + y, TOP - 0.2)
    for y0 in ROW_Y:
        via2(top, x, y0 + y)

    # The replica's flag latch never opens: its strobe input goes down to the sense's vss rail.
    vss_y = REPLICA_Y + sum(VSS_RAIL) / 2
    via2(top, x, REPLICA_Y + y)
    vertical(top, x, REPLICA_Y + y, vss_y)
    stack12(top, x, vss_y)

    # rail straps on Metal4 over the tap columns, two vias a crossing
    straps = (("vss", 0.6, VSS_Y), ("vvss", 1.8, VVSS_Y), ("vdd", 3.0, VDD_Y))
    for tap in row.tap_x:
        for net, offset, rail_y in straps:
            x = tap + offset
            box(top, M4, x - 0.45, BOTTOM, x + 0.45, TOP)
            for y0 in rows:
                y = y0 + rail_y
                box(top, M3, x - 0.35, y - 0.15, x + 0.35, y + 0.15)
                for dx in (-0.21, 0.21):
                    via2(top, x + dx, y)
                    via3(top, x + dx, y)

    # replica columns: search lines of bits 0 to 14 on vss, bitlines on vdd, both search lines of bit 15 on rsl
    for bit, x0 in enumerate(row.bit_x):
        for name, column in COLUMNS:
            x = x0 + column
            if name.startswith("bl"):
                via2(top, x, REPLICA_Y + VDD_Y)
            elif bit < BITS - 1:
                via2(top, x, REPLICA_Y + VSS_Y)
    last = row.bit_x[-1]
    rsl_y = REPLICA_Y + 1.35
    box(top, M4, last + 0.45 - 0.15, rsl_y - 0.15, last + CELL_W - 0.45 + 0.15, rsl_y + 0.15)
    for column in (0.45, CELL_W - 0.45):
        via3(top, last + column, rsl_y)
    label(top, M4, "rsl", last + CELL_W / 2, rsl_y)

    # replica word line held low, through a jumper at the row's end
    x = row.end
    via2(top, x, REPLICA_Y + WL_Y)
    via2(top, x, REPLICA_Y + VSS_Y)
    vertical(top, x, REPLICA_Y + VSS_Y, REPLICA_Y + WL_Y)

    # labels: ports
    for bit, x0 in enumerate(row.bit_x):
        for name, column in COLUMNS:
            label(top, M3, f"{name}{bit}", x0 + column, TOP - 0.2)
    for net, (x, y) in lines.items():
        label(top, M3, net, x, TOP - 0.2)
    for net, offset, _ in straps:
        label(top, M4, net, row.tap_x[0] + offset, TOP - 0.2)
    for word, y0 in enumerate(ROW_Y):
        label(top, M2, f"wl{word}", row.end - 0.3, y0 + WL_Y)
        label(top, M2, f"match{word}", row.track("match", T4), y0 + T4)
        label(top, M2, f"ml{word}", row.first + 0.3, y0 + ML_Y)
    label(top, M2, "rml", row.first + 0.3, REPLICA_Y + ML_Y)

    # labels: storage nodes that the benches set and probe
    for word, y0 in enumerate(ROW_Y):
        row.storage_labels(top, y0, f"xrow{word}_")
    row.storage_labels(top, REPLICA_Y, "xreplica_")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT, options_top(top))
    width = row.end + DUMMY_W
    print(f"cam_array: {width:.2f} x {TOP - BOTTOM:.2f} um, {WORDS} rows at {PITCH:.2f} um and the replica "
          f"{REPLICA_GAP:.2f} um below them")


def options_top(cell):
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    return options


if __name__ == "__main__":
    main()
