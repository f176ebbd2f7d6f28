# cam_row layout: 16 CAM cells and ml_sense on one matchline, from the kit's PCells
import os

import pya

# device sizes (um), as in spice/cam_half.sp and spice/ml_sense.sp
PULL_UP_W, PULL_UP_L = 0.15, 0.20
PULL_DOWN_W, PULL_DOWN_L = 0.50, 0.13
ACCESS_W, ACCESS_L = 0.15, 0.13
COMPARE_W, COMPARE_L = 0.30, 0.13

PRECHARGE_W, PRECHARGE_L = 0.60, 0.13
KEEPER_INVERTER_P_W, KEEPER_INVERTER_P_L = 0.60, 0.13
KEEPER_INVERTER_N_W, KEEPER_INVERTER_N_L = 0.15, 0.40
KEEPER_W, KEEPER_L = 0.15, 2.00
STROBE_P_W, STROBE_P_L = 0.30, 0.13
STROBE_N_W, STROBE_N_L = 0.15, 0.13
SENSE_P_W, SENSE_P_L = 1.20, 0.13
SENSE_N2_W, SENSE_N2_L = 0.30, 0.13
SENSE_N1_W, SENSE_N1_L = 0.15, 0.40
HOLD_P_W, HOLD_P_L = 0.15, 0.13
HOLD_N_W, HOLD_N_L = 0.15, 0.13
FEEDBACK_P_W, FEEDBACK_P_L = 0.30, 0.13
FEEDBACK_N_W, FEEDBACK_N_L = 0.15, 0.13
RESET_W, RESET_L = 0.60, 0.13
OUT_P_W, OUT_P_L = 1.20, 0.13
OUT_N_W, OUT_N_L = 0.80, 0.13
CLAMP_W, CLAMP_L = 0.30, 0.13

BITS = 16
TAPS_AFTER = (3, 11)

CELL_W = 2.8
DUMMY_W = 1.25
ROW_BOTTOM, ROW_TOP = -0.67, 4.03
PITCH = ROW_TOP - ROW_BOTTOM

OUTPUT = "build/layout/cam_row.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
M1 = layout.layer(8, 0)
M2 = layout.layer(10, 0)
M3 = layout.layer(30, 0)
VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
LABELS = {M1: layout.layer(8, 25), M2: layout.layer(10, 25), M3: layout.layer(30, 25)}

devices = {}


def device(kind, w, l):
    key = (kind, w, l)
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    return devices[key]


def place(cell, child, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(cell, x, y):
    """Via1 on a Metal1 pad with end caps along y; the Metal2 above is drawn by the caller."""
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(cell, x, y, cap="y"):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if cap == "y":
        box(cell, M1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    else:
        box(cell, M1, x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def label(cell, layer, text, x, y):
    cell.shapes(LABELS[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# tracks (y) shared by the cell, the taps and ml_sense
# The matchline and the word line keep 0.6 um from every rail beside them, and vvss sits midway between the
# q and qb straps so that both storage nodes see the same rail.
ML_Y = 0.15
VSS_Y = 0.96
WL_Y = 1.78
LATCH_Y = 2.00
PULL_UP_Y = 3.41
VDD_Y = PULL_UP_Y + 0.15
RAIL_HALF = 0.10
SEARCH_Y = -0.52
Q_Y, QB_Y = 2.75, 3.19
VVSS_Y = (Q_Y + QB_Y) / 2 + 0.05


def rails(cell, x1, x2, tracks=(ML_Y, VSS_Y, WL_Y, VVSS_Y, VDD_Y)):
    for y in tracks:
        box(cell, M2, x1, y - RAIL_HALF, x2, y + RAIL_HALF)


# one half, drawn on the left; the right half is its mirror image about the cell's centre
def draw_half(cell, mirror):
    def x(value):
        return CELL_W - value if mirror else value

    def put(child, x0, y0):
        place(cell, child, x(x0), y0, mirror)

    def rect(layer, x1, y1, x2, y2):
        box(cell, layer, x(x1), y1, x(x2), y2)

    # compare pair: ML on the cell edge, shared with the next cell
    put(device("nmos", COMPARE_W, COMPARE_L), -0.15, 0.0)
    put(device("nmos", COMPARE_W, COMPARE_L), 0.36, 0.0)
    via1(cell, x(0.0), ML_Y)
    rect(M1, -0.105, ML_Y - 0.285, 0.105, ML_Y + 0.145)
    rect(M1, 0.43, -0.27, 0.59, 0.3)

    # search gate, led out beside the compare source, up to its column
    poly_contact(cell, x(1.02), SEARCH_Y)
    rect(POLY, 0.70, SEARCH_Y - 0.07, 1.02, -0.18)
    via1(cell, x(1.02), SEARCH_Y)
    rect(M1, 0.90, SEARCH_Y - 0.15, 1.23, SEARCH_Y + 0.145)
    rect(M2, 0.305, SEARCH_Y - 0.13, 1.165, SEARCH_Y + 0.13)
    via2(cell, x(0.45), SEARCH_Y)

    # compare source to vss
    rect(M1, 0.94, 0.0, 1.10, VSS_Y)
    via1(cell, x(1.0), VSS_Y)

    # data gate to the storage node
    poly_contact(cell, x(0.255), 0.60)
    rect(M1, 0.175, 0.57, 0.59, 0.73)
    rect(M1, 0.43, 0.57, 0.59, LATCH_Y + 0.1)

    # latch pull-down, and the access device sharing its drain contact
    put(device("nmos", PULL_DOWN_W, PULL_DOWN_L), -0.15, LATCH_Y)
    put(device("nmos", ACCESS_W, ACCESS_L), 0.36, LATCH_Y + 0.10)
    rect(M1, -0.08, LATCH_Y + 0.4, 0.08, VVSS_Y)
    via1(cell, x(0.0), VVSS_Y)

    # bitline contact up to its column
    bitline_y = LATCH_Y + 0.25
    via1(cell, x(1.08), bitline_y)
    rect(M1, 0.78, bitline_y - 0.145, 1.185, bitline_y + 0.145)
    rect(M2, 0.87, bitline_y - 0.16, 1.29, bitline_y + 0.19)
    via2(cell, x(1.08), bitline_y)

    # latch pull-up, its source on the cell edge
    put(device("pmos", PULL_UP_W, PULL_UP_L), -0.15, PULL_UP_Y)
    via1(cell, x(0.0), VDD_Y)
    rect(M1, -0.105, VDD_Y - 0.145, 0.105, VDD_Y + 0.285)
    rect(M1, 0.43, LATCH_Y + 0.4, 0.59, PULL_UP_Y + 0.28)

    # latch gate from pull-down to pull-up
    rect(POLY, 0.19, LATCH_Y + 0.5, 0.32, PULL_UP_Y - 0.07)
    rect(POLY, 0.19, PULL_UP_Y - 0.27, 0.42, PULL_UP_Y - 0.07)

    # columns
    for column in (0.45, 1.08):
        rect(M3, column - 0.10, ROW_BOTTOM, column + 0.10, ROW_TOP)


def draw_cell():
    cell = layout.create_cell("cam_cell")
    draw_half(cell, False)
    draw_half(cell, True)

    # word line across both access gates
    box(cell, POLY, 0.73, LATCH_Y - 0.135, CELL_W - 0.73, LATCH_Y + 0.01)
    poly_contact(cell, CELL_W / 2, WL_Y)
    via1(cell, CELL_W / 2, WL_Y)
    box(cell, M1, CELL_W / 2 - 0.105, WL_Y - 0.29, CELL_W / 2 + 0.105, WL_Y + 0.145)

    # cross-coupling: q (left drains) to the right gate, qb (right drains) to the left gate
    q_x, qb_x = 1.19, CELL_W - 1.19
    poly_contact(cell, q_x, Q_Y, cap="x")
    box(cell, POLY, q_x, Q_Y - 0.065, CELL_W - 0.19, Q_Y + 0.065)
    box(cell, M1, 0.59, Q_Y - 0.08, q_x, Q_Y + 0.08)
    poly_contact(cell, qb_x, QB_Y, cap="x")
    box(cell, POLY, 0.19, QB_Y - 0.065, qb_x, QB_Y + 0.065)
    box(cell, M1, qb_x, QB_Y - 0.08, CELL_W - 0.59, QB_Y + 0.08)
    box(cell, M1, CELL_W - 0.72, QB_Y - 0.08, CELL_W - 0.43, PULL_UP_Y + 0.28)

    # A stub of qb mirrors the q strap over the bitline contact, so both nodes see the same bitline and
    # strap coupling.
    box(cell, M1, q_x + 0.36, Q_Y - 0.08, CELL_W - 0.59, Q_Y + 0.08)

    rails(cell, 0.0, CELL_W)

    # n-well strip
    box(cell, NWELL, 0.0, PULL_UP_Y - 0.31, CELL_W, PULL_UP_Y + 0.61)
    return cell


# ml_sense: NMOS row under a PMOS row in its own vvdd well, joined by M2 tracks in between.
# Wide devices are split into 0.6 um (PMOS) or 0.4 um (NMOS) fingers to fit the row height.
N_TOP = 0.55
P_BOTTOM = 2.25
VSS_RAIL = (-0.55, -0.25)
VVDD_RAIL = (3.05, 3.35)
T1, T2, T3, T4 = 0.88, 1.30, 1.72, 2.14
SENSE_GAP = 0.45
ARRAY_GAP = 3.5


def drain_x(w, l):
    return 0.53 + l if w >= 0.3 else 0.59 + l


def gate_x(w, l):
    return (0.34 if w >= 0.3 else 0.37) + l / 2


def length(w, l):
    return 0.68 + l if w >= 0.3 else 0.74 + l


def track_span(xs):
    """x span of a sense track's Metal2 segment through the vias at xs, at least 0.6 um long."""
    return min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.6)


class Sense:
    def __init__(self, cell):
        self.cell = cell
        self.x = 0.0
        self.tracks = {}
        self.well_ties = []

    def nmos(self, w, l, x0, mirror=False):
        bottom = N_TOP - max(w, 0.3)
        place(self.cell, device("nmos", w, l), x0, bottom, mirror)
        return bottom

    def pmos(self, w, l, x0, mirror=False):
        place(self.cell, device("pmos", w, l), x0, P_BOTTOM, mirror)
        return P_BOTTOM + max(w, 0.3)

    def to_vss(self, x, bottom):
        box(self.cell, M1, x - 0.08, VSS_RAIL[1], x + 0.08, bottom + 0.02)

    def to_vvdd(self, x, top):
        box(self.cell, M1, x - 0.08, top - 0.02, x + 0.08, VVDD_RAIL[0])

    def inner(self, x, row):
        """Stack node between two gates, widened to the minimum Metal1 area."""
        if row == "n":
            box(self.cell, M1, x - 0.08, N_TOP - 0.6, x + 0.08, N_TOP - 0.02)
        else:
            box(self.cell, M1, x - 0.08, P_BOTTOM + 0.02, x + 0.08, P_BOTTOM + 0.6)

    def column(self, x, track, row, net):
        """Drain or source strip led to its track."""
        edge = N_TOP - 0.02 if row == "n" else P_BOTTOM + 0.02
        box(self.cell, M1, x - 0.08, edge, x + 0.08, track)
        self.via(x, track, net)

    def gate(self, g1, g2, contact_x, track, row, net, grow=None):
        """Gate poly led into the channel to a contact on its track."""
        edge = N_TOP if row == "n" else P_BOTTOM
        box(self.cell, POLY, g1, edge, g2, track)
        poly_contact(self.cell, contact_x, track)
        self.via(contact_x, track, net, grow or ("up" if row == "n" else "down"))

    def via(self, x, track, net, grow=None):
        via1(self.cell, x, track)
        # a contact and its via alone fall short of the minimum Metal1 area
        if grow == "up":
            box(self.cell, M1, x - 0.105, track - 0.145, x + 0.105, track + 0.29)
        elif grow == "down":
            box(self.cell, M1, x - 0.105, track - 0.29, x + 0.105, track + 0.145)
        elif grow == "right":
            box(self.cell, M1, x - 0.105, track - 0.145, x + 0.265, track + 0.145)
        self.tracks.setdefault((net, track), []).append(x)

    def draw_tracks(self):
        for (net, track), xs in self.tracks.items():
            left, right = track_span(xs)
            box(self.cell, M2, left, track - RAIL_HALF, right, track + RAIL_HALF)

    def draw_implant(self, width):
        """One pSD band over the PMOS row, broken around the well ties."""
        edges = [-0.5] + [x for tie in self.well_ties for x in (tie - 0.1, tie + 0.62)] + [width + 0.18]
        for left, right in zip(edges[0::2], edges[1::2]):
            if right - left > 0.31:
                box(self.cell, PSD, left, P_BOTTOM - 0.3, right, P_BOTTOM + 0.9)

    def well_tie(self):
        x0 = self.x
        place(self.cell, device("ntap1", 0.52, 0.52), x0, P_BOTTOM)
        box(self.cell, M1, x0 + 0.18, P_BOTTOM + 0.2, x0 + 0.34, VVDD_RAIL[0])
        self.well_ties.append(x0)
        self.x += 0.52 + SENSE_GAP

    def substrate_tie(self):
        x0 = self.x
        place(self.cell, device("ptap1", 0.5, 0.5), x0, N_TOP - 0.5)
        box(self.cell, M1, x0 + 0.17, VSS_RAIL[1], x0 + 0.33, N_TOP - 0.3)
        self.x += 0.5 + SENSE_GAP

    def inverter(self, p_w, p_l, n_w, n_l, fingers, input_net, input_track, output_net, output_track):
        """PMOS over NMOS on shared gates, fingers mirrored about a shared drain."""
        x0 = self.x
        n_shift = gate_x(p_w, p_l) - gate_x(n_w, n_l)
        gates = [gate_x(p_w, p_l)]
        top = self.pmos(p_w, p_l, x0)
        bottom = self.nmos(n_w, n_l, x0 + n_shift)
        self.to_vvdd(x0 + 0.15, top)
        self.to_vss(x0 + n_shift + 0.15, bottom)
        drain = drain_x(p_w, p_l)
        if fingers == 2:
            self.pmos(p_w, p_l, x0 + 2 * drain, True)
            self.nmos(n_w, n_l, x0 + 2 * drain, True)
            self.to_vvdd(x0 + 2 * drain - 0.15, top)
            self.to_vss(x0 + 2 * drain - 0.15, bottom)
            gates.append(2 * drain - gates[0])
        for g in gates:
            box(self.cell, POLY, x0 + g - p_l / 2, N_TOP, x0 + g + p_l / 2, P_BOTTOM)
        if fingers == 2:
            contact_x = x0 + gates[0] - 0.40
            box(self.cell, POLY, contact_x, input_track - 0.065, x0 + gates[1] + p_l / 2, input_track + 0.065)
        else:
            contact_x = x0 + gates[0] - 0.12
        poly_contact(self.cell, contact_x, input_track)
        self.via(contact_x, input_track, input_net, "up")
        n_drain = n_shift + drain_x(n_w, n_l)
        box(self.cell, M1, x0 + min(drain, n_drain) - 0.08, N_TOP - 0.02, x0 + max(drain, n_drain) + 0.08, P_BOTTOM + 0.02)
        self.via(x0 + drain, output_track, output_net)
        width = (2 * drain + 0.15) if fingers == 2 else length(p_w, p_l)
        self.x += width + SENSE_GAP

    def single(self, row, w, l, signal_net, signal_track, gate_net, gate_track):
        """One device: signal terminal on the left, supply on the right."""
        x0 = self.x
        if row == "n":
            edge = self.nmos(w, l, x0)
            self.to_vss(x0 + drain_x(w, l), edge)
        else:
            edge = self.pmos(w, l, x0)
            self.to_vvdd(x0 + drain_x(w, l), edge)
        if signal_net:
            self.column(x0 + 0.15, signal_track, row, signal_net)
        g = gate_x(w, l)
        self.gate(x0 + g - l / 2, x0 + g + l / 2, x0 + g + 0.12, gate_track, row, gate_net)
        self.x += length(w, l) + SENSE_GAP


def draw_sense():
    cell = layout.create_cell("ml_sense")
    sense = Sense(cell)

    sense.substrate_tie()
    sense.well_tie()

    # flag driver and clamp
    sense.inverter(OUT_P_W / 2, OUT_P_L, OUT_N_W / 2, OUT_N_L, 2, "miss", T2, "match", T4)
    sense.single("n", CLAMP_W, CLAMP_L, "match", T4, "iso", T1)

    # reset and hold inverter
    sense.single("n", RESET_W, RESET_L, "held", T3, "iso", T1)
    sense.inverter(HOLD_P_W, HOLD_P_L, HOLD_N_W, HOLD_N_L, 1, "miss", T2, "held", T3)

    # feedback, PMOS stack: vvdd, held, hold_p, strobe, miss
    x0 = sense.x
    top = sense.pmos(FEEDBACK_P_W, FEEDBACK_P_L, x0)
    sense.pmos(FEEDBACK_P_W, FEEDBACK_P_L, x0 + drain_x(FEEDBACK_P_W, FEEDBACK_P_L) - 0.15)
    sense.to_vvdd(x0 + 0.15, top)
    g1 = gate_x(FEEDBACK_P_W, FEEDBACK_P_L)
    g2 = g1 + drain_x(FEEDBACK_P_W, FEEDBACK_P_L) - 0.15
    half = FEEDBACK_P_L / 2
    sense.gate(x0 + g1 - half, x0 + g1 + half, x0 + g1 - 0.12, T3, "p", "held")
    sense.gate(x0 + g2 - half, x0 + g2 + half, x0 + g2 - 0.12, T1, "p", "strobe")
    sense.column(x0 + g2 + 0.255, T2, "p", "miss")
    sense.inner(x0 + drain_x(FEEDBACK_P_W, FEEDBACK_P_L), "p")
    sense.x = x0 + 2 * drain_x(FEEDBACK_P_W, FEEDBACK_P_L) + SENSE_GAP

    # feedback, NMOS stack: vss, held, hold_n, strobeb, miss
    x0 = sense.x
    pitch = drain_x(FEEDBACK_N_W, FEEDBACK_N_L) - 0.15
    bottom = sense.nmos(FEEDBACK_N_W, FEEDBACK_N_L, x0)
    sense.nmos(FEEDBACK_N_W, FEEDBACK_N_L, x0 + pitch)
    sense.to_vss(x0 + 0.15, bottom)
    g1 = gate_x(FEEDBACK_N_W, FEEDBACK_N_L)
    g2 = g1 + pitch
    half = FEEDBACK_N_L / 2
    sense.gate(x0 + g1 - half, x0 + g1 + half, x0 + g1 - 0.12, T3, "n", "held")
    sense.gate(x0 + g2 - half, x0 + g2 + half, x0 + g2 - 0.12, T3, "n", "strobeb")
    sense.column(x0 + 2 * pitch + 0.15, T2, "n", "miss")
    sense.inner(x0 + pitch + 0.15, "n")
    sense.x = x0 + 2 * pitch + 0.3 + SENSE_GAP

    sense.well_tie()
    sense.substrate_tie()

    # strobe phases
    sense.inverter(STROBE_P_W, STROBE_P_L, STROBE_N_W, STROBE_N_L, 1, "strobe", T1, "strobeb", T3)

    # sense NMOS stack: miss, strobe, sense_n, ml, vss
    x0 = sense.x
    bottom = sense.nmos(SENSE_N2_W, SENSE_N2_L, x0)
    x1 = x0 + drain_x(SENSE_N2_W, SENSE_N2_L) - 0.15
    sense.nmos(SENSE_N1_W, SENSE_N1_L, x1)
    sense.to_vss(x1 + drain_x(SENSE_N1_W, SENSE_N1_L), N_TOP - 0.3)
    sense.column(x0 + 0.15, T2, "n", "miss")
    sense.inner(x1 + 0.15, "n")
    g = gate_x(SENSE_N2_W, SENSE_N2_L)
    sense.gate(x0 + g - SENSE_N2_L / 2, x0 + g + SENSE_N2_L / 2, x0 + g + 0.12, T1, "n", "strobe", "right")
    g = x1 + gate_x(SENSE_N1_W, SENSE_N1_L)
    sense.gate(g - SENSE_N1_L / 2, g + SENSE_N1_L / 2, g, T1, "n", "ml")
    sense.x = x1 + length(SENSE_N1_W, SENSE_N1_L) + SENSE_GAP

    # sense PMOS stacks: vvdd, ml, sense_p, strobeb, miss, and the mirror image
    x0 = sense.x
    w, l = SENSE_P_W / 2, SENSE_P_L
    pitch = drain_x(w, l) - 0.15
    top = sense.pmos(w, l, x0)
    sense.pmos(w, l, x0 + pitch)
    sense.pmos(w, l, x0 + 4 * pitch + 0.3, True)
    sense.pmos(w, l, x0 + 3 * pitch + 0.3, True)
    sense.to_vvdd(x0 + 0.15, top)
    sense.to_vvdd(x0 + 4 * pitch + 0.15, top)
    ml_gates = (gate_x(w, l), 4 * pitch + 0.3 - gate_x(w, l))
    strobe_gates = (gate_x(w, l) + pitch, 3 * pitch + 0.3 - gate_x(w, l))
    for g in ml_gates:
        box(cell, POLY, x0 + g - l / 2, T1, x0 + g + l / 2, P_BOTTOM)
    box(cell, POLY, x0 + ml_gates[0] - l / 2, T1 - 0.065, x0 + ml_gates[1] + l / 2, T1 + 0.065)
    poly_contact(cell, x0 + ml_gates[0], T1)
    sense.via(x0 + ml_gates[0], T1, "ml", "down")
    for g in strobe_gates:
        box(cell, POLY, x0 + g - l / 2, T3, x0 + g + l / 2, P_BOTTOM)
    contact_x = x0 + strobe_gates[0] - 0.115
    box(cell, POLY, contact_x, T3 - 0.065, x0 + strobe_gates[1] + l / 2, T3 + 0.065)
    poly_contact(cell, contact_x, T3)
    sense.via(contact_x, T3, "strobeb", "up")
    sense.column(x0 + 2 * pitch + 0.15, T2, "p", "miss")
    # the two sense_p nodes, strapped over the stacks
    strap_y = 2.55
    for x in (x0 + pitch + 0.15, x0 + 3 * pitch + 0.15):
        box(cell, VIA1, x - 0.095, strap_y - 0.095, x + 0.095, strap_y + 0.095)
        box(cell, M1, x - 0.105, strap_y - 0.145, x + 0.105, strap_y + 0.145)
    box(cell, M2, x0 + pitch, strap_y - 0.10, x0 + 3 * pitch + 0.3, strap_y + 0.10)
    sense.x = x0 + 4 * pitch + 0.3 + SENSE_GAP

    # keeper inverter, keeper and precharge
    sense.single("n", KEEPER_INVERTER_N_W, KEEPER_INVERTER_N_L, "mlb", T2, "ml", T1)
    sense.single("p", KEEPER_INVERTER_P_W, KEEPER_INVERTER_P_L, "mlb", T2, "ml", T1)
    sense.single("p", KEEPER_W, KEEPER_L, "ml", T1, "mlb", T2)
    sense.single("p", PRECHARGE_W, PRECHARGE_L, "ml", T1, "pre_b", T3)
    sense.substrate_tie()

    sense.draw_tracks()
    sense.draw_implant(sense.x - SENSE_GAP)
    width = sense.x - SENSE_GAP
    box(cell, M1, 0.0, VSS_RAIL[0], width, VSS_RAIL[1])
    box(cell, M1, 0.0, VVDD_RAIL[0], width, VVDD_RAIL[1])
    box(cell, NWELL, 0.0, P_BOTTOM - 0.31, width, VVDD_RAIL[0] - 0.2 + 0.31)
    return cell, width, sense.tracks


# Dummy devices continue the diffusion of the cell beside them, as a neighbour's half would, so that the end
# cells and the cells beside the taps see the same diffusion, poly and first metal as the others. The compare
# dummies are a pair that never conducts (both gates on vss), and the latch and pull-up dummies have every
# terminal on one net (vvss or vdd).


def draw_dummy():
    cell = layout.create_cell("cam_dummy")

    # compare row: a pair like the cell's, both gates on vss and its far end on vss
    place(cell, device("nmos", COMPARE_W, COMPARE_L), -0.15, 0.0)
    place(cell, device("nmos", COMPARE_W, COMPARE_L), 0.36, 0.0)
    for x in (0.255, 0.765):
        box(cell, POLY, x - 0.065, 0.30, x + 0.065, 0.62)
        poly_contact(cell, x, 0.62)
    box(cell, M1, 0.94, 0.0, 1.10, 0.56)
    box(cell, M1, 0.43, -0.27, 0.59, 0.3)

    # latch row: diffusion and gates on vvss
    place(cell, device("nmos", PULL_DOWN_W, PULL_DOWN_L), -0.15, LATCH_Y)
    place(cell, device("nmos", ACCESS_W, ACCESS_L), 0.36, LATCH_Y + 0.10)
    tie_y = LATCH_Y + 0.65
    box(cell, M1, 0.43, LATCH_Y, 0.59, tie_y + 0.08)
    box(cell, M1, 1.00, LATCH_Y + 0.12, 1.16, tie_y + 0.08)
    box(cell, M1, -0.08, tie_y - 0.08, 1.16, tie_y + 0.23)
    box(cell, POLY, 0.73, LATCH_Y + 0.40, 0.86, tie_y)
    poly_contact(cell, 0.255, tie_y + 0.15, cap="x")
    poly_contact(cell, 0.795, tie_y + 0.15, cap="x")
    box(cell, POLY, 0.19, LATCH_Y + 0.6, 0.32, tie_y)

    # compare gates down to the vss rail
    box(cell, M1, 0.175, 0.49, 1.10, VSS_Y + 0.145)
    via1(cell, 0.51, VSS_Y)

    # pull-up row: diffusion and gate on vdd
    place(cell, device("pmos", PULL_UP_W, PULL_UP_L), -0.15, PULL_UP_Y)
    gate_y = PULL_UP_Y + 0.53
    box(cell, M1, 0.56, PULL_UP_Y + 0.02, 0.72, gate_y + 0.08)
    box(cell, M1, -0.08, PULL_UP_Y + 0.29, 0.72, gate_y + 0.08)
    poly_contact(cell, 0.32, gate_y, cap="x")

    box(cell, NWELL, -0.1, PULL_UP_Y - 0.31, 1.10, PULL_UP_Y + 0.61)
    return cell


# row assembly
TAP_W = 2 * DUMMY_W + 1.1
STORAGE_LABEL = "xbit{bit}_{node}"
COLUMNS = (("slb", 0.45), ("bl", 1.08), ("blb", CELL_W - 1.08), ("sl", CELL_W - 0.45))


def well_tie_without_buried_layer():
    """The kit's ntap1 with its nBuLay square left out.

    That square reaches 0.24 um past the tap, and stacked rows put the next row's compare diffusion 0.64 um from
    it, where NBL.e asks for 1.0 um. The tap needs no buried layer, so a plain copy of the PCell without it is used.
    """
    source = device("ntap1", 0.52, 0.52)
    cell = layout.create_cell("cam_well_tie")
    buried = layout.find_layer(32, 0)
    for index in layout.layer_indexes():
        if index != buried:
            cell.shapes(index).insert(source.shapes(index))
    return cell


def draw_tap(dummy):
    cell = layout.create_cell("cam_tap")
    middle = TAP_W / 2
    place(cell, well_tie_without_buried_layer(), middle - 0.26, PULL_UP_Y - 0.11)
    via1(cell, middle, VDD_Y)
    box(cell, M1, middle - 0.2, VDD_Y - 0.2, middle + 0.2, VDD_Y + 0.2)
    place(cell, device("ptap1", 0.5, 0.5), middle - 0.25, VSS_Y - 0.25)
    via1(cell, middle, VSS_Y)
    box(cell, M1, middle - 0.2, VSS_Y - 0.2, middle + 0.2, VSS_Y + 0.2)
    rails(cell, 0.0, TAP_W)
    box(cell, NWELL, 0.0, PULL_UP_Y - 0.31, TAP_W, PULL_UP_Y + 0.61)
    place(cell, dummy, 0.0, 0.0)
    place(cell, dummy, TAP_W, 0.0, True)
    return cell


class Row:
    """The drawn row without labels, and the places that the labels and the array need."""

    def __init__(self):
        bit_cell = draw_cell()
        dummy = draw_dummy()
        tap_cell = draw_tap(dummy)
        sense_cell, self.sense_w, self.sense_tracks = draw_sense()
        top = self.cell = layout.create_cell("cam_row")

        place(top, sense_cell, 0.0, 0.0)
        self.first = first = self.sense_w + ARRAY_GAP
        x = first
        self.bit_x = []
        self.tap_x = []
        for bit in range(BITS):
            self.bit_x.append(x)
            place(top, bit_cell, x, 0.0)
            x += CELL_W
            if bit in TAPS_AFTER:
                self.tap_x.append(x)
                place(top, tap_cell, x, 0.0)
                x += TAP_W
        self.end = end = x
        place(top, dummy, first, 0.0, True)
        place(top, dummy, end, 0.0)

        # matchline: up from the sense tracks to its rail over the cells
        ml_x = self.sense_w + 0.6
        ml_left = max(self.sense_tracks[("ml", T1)])
        box(top, M2, ml_left, T1 - RAIL_HALF, ml_x + 0.15, T1 + RAIL_HALF)
        box(top, M2, ml_x - 0.15, ML_Y - RAIL_HALF, end + 0.15, ML_Y + RAIL_HALF)
        via2(top, ml_x, T1)
        via2(top, ml_x, ML_Y)
        box(top, M3, ml_x - 0.10, ML_Y - 0.145, ml_x + 0.10, T1 + 0.145)

        # vss: sense rail up to the M2 rail
        vss_x = self.sense_w + 1.6
        box(top, M1, self.sense_w - 0.1, VSS_RAIL[0], vss_x + 0.08, VSS_RAIL[1])
        box(top, M1, vss_x - 0.08, VSS_RAIL[1], vss_x + 0.08, VSS_Y)
        via1(top, vss_x, VSS_Y)
        box(top, M2, vss_x - 0.15, VSS_Y - RAIL_HALF, end + DUMMY_W, VSS_Y + RAIL_HALF)
        rails(top, first - 0.2, end + 0.2, (WL_Y,))
        rails(top, first - DUMMY_W, end + DUMMY_W, (VSS_Y, VVSS_Y, VDD_Y))

    def track(self, net, track):
        return self.sense_tracks[(net, track)][0]

    def segment(self, net, track):
        return track_span(self.sense_tracks[(net, track)])

    def storage_labels(self, cell, dy=0.0, prefix=""):
        for bit, x0 in enumerate(self.bit_x):
            label(cell, M1, prefix + STORAGE_LABEL.format(bit=bit, node="q"), x0 + 0.51, dy + LATCH_Y + 0.8)
            label(cell, M1, prefix + STORAGE_LABEL.format(bit=bit, node="qb"), x0 + CELL_W - 0.51, dy + LATCH_Y + 0.8)


def main():
    row = Row()
    top = row.cell

    # labels: ports, then storage nodes for the benches
    for net, y in (("ml", ML_Y), ("vss", VSS_Y), ("wl", WL_Y), ("vvss", VVSS_Y), ("vdd", VDD_Y)):
        label(top, M2, net, row.first + 0.3, y)
    label(top, M1, "vvdd", 0.5, sum(VVDD_RAIL) / 2)
    for net, track in (("pre_b", T3), ("strobe", T1), ("iso", T1), ("match", T4)):
        label(top, M2, net, row.track(net, track), track)
    for bit, x0 in enumerate(row.bit_x):
        for name, column in COLUMNS:
            label(top, M3, f"{name}{bit}", x0 + column, ROW_TOP - 0.2)
    row.storage_labels(top)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"cam_row: {row.end:.2f} x {PITCH:.2f} um, ml_sense {row.sense_w:.2f} um")


if __name__ == "__main__":
    main()
