import os
import sys

import klayout.db as db

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "pSD": (14, 0),
}

# RING GEOMETRY (um)
MAIN = (2.31, 4.62)   # NMOS and PMOS widths of the ring schematic
CROSS = (1.155, 2.31)
L_RING = 1.08


def snap(value):
    return round(value * 200) / 200


GATE_X = snap(0.34 + L_RING / 2)   # gate centre from the device origin
DRAIN_X = L_RING + 0.53            # drain contact column
COLUMN = L_RING + 1.18             # stage column pitch, 0.5 um between devices
STAGE = 4 * COLUMN
HOLD_COLUMN = 1.4
GUARD = 0.78
MARGIN = 1.5                       # guard ring to the outer devices, clear of the n-well
HOLD, HOLDB = 9, 10                # tracks of the hold switch gates
Y_RAIL = 1.8                       # itail rail on Metal2
Y_NMOS = 2.6
Y_TRACK = snap(Y_NMOS + MAIN[0] + 1.09)
Y_PMOS = Y_TRACK + 0.5 * HOLDB + 0.9
Y_TAP = Y_PMOS + MAIN[1] + 0.68    # ntap1 on vdd, 1 um tall
Y_TOP_GUARD = Y_TAP + 2.1
HEIGHT = Y_TOP_GUARD + GUARD


# HELPERS
def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    place(cell, device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    if (bottom, top) == ("Metal1", "Metal3"):
        rect(cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)  # Metal2 minimum area


def gate_contact(cell, x, y):
    via(cell, x, y, "GatPoly", "Metal1")
    via(cell, x, y)
    rect(cell, "Metal1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def wire(cell, layer, x1, y1, x2, y2, width):
    """Straight wire between two centre points."""
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def label(cell, layer, name, x1, y1, x2, y2):
    """Metal, pin (datatype 2) and text (datatype 25) of one port."""
    rect(cell, layer, x1, y1, x2, y2)
    number = LAYERS[layer][0]
    cell.shapes(cell.layout().layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(cell.layout().layer(number, 25)).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def track_y(track):
    return Y_TRACK + 0.5 * track


def guard_ring(cell, width, height):
    layout = cell.layout()
    place(cell, device(layout, "ptap1", w=f"{width:.3f}u", l=f"{GUARD}u"), 0, 0)
    place(cell, device(layout, "ptap1", w=f"{width:.3f}u", l=f"{GUARD}u"), 0, height - GUARD)
    side = device(layout, "ptap1", w=f"{GUARD}u", l=f"{height - 2 * GUARD:.3f}u")
    place(cell, side, 0, GUARD)
    place(cell, side, width - GUARD, GUARD)
    # The kit's taps leave Metal1 notches at the corners, so Metal1 is drawn over the whole ring.
    for x1, y1, x2, y2 in ((0, 0, width, GUARD), (0, height - GUARD, width, height),
                           (0, 0, GUARD, height), (width - GUARD, 0, width, height)):
        rect(cell, "Metal1", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)


# STAGE CELL
# Four inverter columns A to D, sources on the itail rail and on vdd. Gate contacts and drain vias
# depend on the stage's tracks and are added by the ring.
def draw_stage(layout):
    stage = layout.create_cell("ring_stage")
    for column, (wn, wp) in enumerate((MAIN, CROSS, CROSS, MAIN)):
        x = column * COLUMN
        place(stage, device(layout, "nmos", w=f"{wn}u", l=f"{L_RING}u", ng="1"), x, Y_NMOS)
        place(stage, device(layout, "pmos", w=f"{wp}u", l=f"{L_RING}u", ng="1"), x, Y_PMOS)
        rect(stage, "GatPoly", x + GATE_X - 0.2, Y_NMOS + wn, x + GATE_X + 0.2, Y_PMOS)  # narrow, away from the drain strip
        rect(stage, "Metal1", x + DRAIN_X - 0.08, Y_NMOS, x + DRAIN_X + 0.08, Y_PMOS + wp)
        rect(stage, "Metal1", x + 0.07, Y_RAIL, x + 0.23, Y_NMOS + wn)
        via(stage, x + 0.15, Y_RAIL)
        rect(stage, "Metal1", x + 0.07, Y_PMOS, x + 0.23, Y_TAP + 0.5)
    return stage


# Shorted devices at each end of the array, NMOS on vss and PMOS on vdd, so LVS drops them.
def draw_dummy(layout):
    dummy = layout.create_cell("ring_dummy")
    y_gate_n = Y_NMOS + MAIN[0] + 0.4
    y_gate_p = Y_PMOS - 0.4
    for column, (wn, wp) in enumerate((MAIN, CROSS, CROSS, MAIN)):
        x = column * COLUMN
        place(dummy, device(layout, "nmos", w=f"{wn}u", l=f"{L_RING}u", ng="1"), x, Y_NMOS)
        place(dummy, device(layout, "pmos", w=f"{wp}u", l=f"{L_RING}u", ng="1"), x, Y_PMOS)
        for y_gate, y_poly, y_strip in ((y_gate_n, Y_NMOS + wn, GUARD / 2), (y_gate_p, Y_PMOS, Y_TAP + 0.5)):
            rect(dummy, "GatPoly", x + 0.34, y_poly, x + 0.34 + L_RING, y_gate)
            via(dummy, x + GATE_X, y_gate, "GatPoly", "Metal1")
            rect(dummy, "Metal1", x + GATE_X, y_gate - 0.08, x + DRAIN_X + 0.08, y_gate + 0.08)
            rect(dummy, "Metal1", x + DRAIN_X - 0.08, y_gate, x + DRAIN_X + 0.08, y_strip)
            rect(dummy, "Metal1", x + 0.07, y_gate, x + 0.23, y_strip)
    return dummy


# HOLD SWITCHES
# The l = 0.13 um gates are too short for a contact beside the drain strip, so each gate is
# jogged in poly over the source side and contacted there.
def gate_jog(cell, x, y_from, y_track):
    rect(cell, "GatPoly", x + 0.34, y_from, x + 0.47, y_track)
    rect(cell, "GatPoly", x, y_track - 0.15, x + 0.47, y_track + 0.15)
    gate_contact(cell, x + 0.15, y_track)


def draw_hold(cell, x_inverter, x_switch, ph_track, phb_track):
    layout = cell.layout()
    nmos = lambda w: device(layout, "nmos", w=w, l="0.13u", ng="1")
    pmos = lambda w: device(layout, "pmos", w=w, l="0.13u", ng="1")

    # inverter, hold to holdb, source on vss
    x = x_inverter
    place(cell, nmos("0.5u"), x, Y_NMOS)
    place(cell, pmos("1u"), x, Y_PMOS)
    gate_jog(cell, x, Y_NMOS + 0.5, track_y(HOLD))
    rect(cell, "GatPoly", x + 0.34, track_y(HOLD), x + 0.47, Y_PMOS)
    rect(cell, "Metal1", x + 0.58, Y_NMOS, x + 0.74, Y_PMOS + 1)
    via(cell, x + 0.66, track_y(HOLDB))
    rect(cell, "Metal1", x + 0.07, GUARD / 2, x + 0.23, Y_NMOS + 0.5)
    rect(cell, "Metal1", x + 0.07, Y_PMOS, x + 0.23, Y_TAP + 0.5)

    # switches, NMOS pulls ph to itail, PMOS pulls phb to vdd
    x = x_switch
    place(cell, nmos("1u"), x, Y_NMOS)
    place(cell, pmos("2u"), x, Y_PMOS)
    gate_jog(cell, x, Y_NMOS + 1, track_y(HOLD))
    gate_jog(cell, x, Y_PMOS, track_y(HOLDB))
    rect(cell, "Metal1", x + 0.58, Y_NMOS, x + 0.74, track_y(ph_track))
    rect(cell, "Metal1", x + 0.58, track_y(phb_track), x + 0.74, Y_PMOS + 2)
    via(cell, x + 0.66, track_y(ph_track))
    via(cell, x + 0.66, track_y(phb_track))
    rect(cell, "Metal1", x + 0.07, Y_RAIL, x + 0.23, Y_NMOS + 1)
    via(cell, x + 0.15, Y_RAIL)
    rect(cell, "Metal1", x + 0.07, Y_PMOS, x + 0.23, Y_TAP + 0.5)
    wire(cell, "Metal2", x_inverter + 0.66, track_y(HOLDB), x + 0.15, track_y(HOLDB), 0.26)
    return x + 0.15, x + 0.66


# RING CELL
# Stages are interleaved (0, 15, 1, 14, ...) so that every connection spans at most two stages
# and no wire runs back along the array. Each connection k to k + 1 has its ph and phb on tracks
# chosen by the half of the ring and the parity of k. Neighbouring tracks then carry nets that
# are almost in phase or barely overlap, and track 4 stays empty between the two halves, whose
# nets run side by side at all phase differences. The hold switch drains need ph below phb.
def position(stage):
    return 2 * stage if stage < 8 else 31 - 2 * stage


def tracks(stage):
    base = 0 if stage < 8 else 5
    return base + stage % 2, base + 2 + stage % 2


def draw_ring(layout, labelled=False):
    ring = layout.create_cell("ring")
    stage_cell = draw_stage(layout)
    dummy = draw_dummy(layout)

    x_hold_left = GUARD + MARGIN
    x_dummy_left = x_hold_left + 2 * HOLD_COLUMN + 0.2
    x_first = x_dummy_left + STAGE
    x_dummy_right = x_first + 16 * STAGE
    x_hold_right = x_dummy_right + STAGE
    width = x_hold_right + HOLD_COLUMN + 0.81 + MARGIN + GUARD

    place(ring, dummy, x_dummy_left, 0)
    place(ring, dummy, x_dummy_right, 0)
    for k in range(16):
        place(ring, stage_cell, x_first + position(k) * STAGE, 0)

    # hold switches, stage 0 at the left end and stage 8 at the right end
    gate_left, drain_left = draw_hold(ring, x_hold_left, x_hold_left + HOLD_COLUMN, *tracks(0))
    gate_right, drain_right = draw_hold(ring, x_hold_right + HOLD_COLUMN, x_hold_right, *tracks(8))
    y = track_y(HOLD)
    rect(ring, "Metal2", 0, y - 0.13, gate_left, y + 0.13)
    rect(ring, "Metal2", gate_right, y - 0.13, width, y + 0.13)

    # track points of every ph and phb net
    points = {}
    for k in range(16):
        x = x_first + position(k) * STAGE
        drain = [x + column * COLUMN + DRAIN_X for column in range(4)]
        gate = [x + column * COLUMN + GATE_X for column in range(4)]
        ph, phb = f"ph{k}", f"phb{k}"
        points.setdefault(ph, []).extend([("d", drain[0]), ("d", drain[1]), ("g", gate[2])])
        points.setdefault(phb, []).extend([("d", drain[2]), ("d", drain[3]), ("g", gate[1])])
        previous = (k - 1) % 16
        into_a, into_d = ("phb15", "ph15") if k == 0 else (f"ph{previous}", f"phb{previous}")
        points.setdefault(into_a, []).append(("g", gate[0]))
        points.setdefault(into_d, []).append(("g", gate[3]))

    for k in range(16):
        for net, track in zip((f"ph{k}", f"phb{k}"), tracks(k)):
            y = track_y(track)
            for kind, x in points[net]:
                if kind == "g":
                    gate_contact(ring, x, y)
                else:
                    via(ring, x, y)
            xs = [x for _, x in points[net]]
            if k in (0, 8):
                xs.append(drain_left if k == 0 else drain_right)
            wire(ring, "Metal2", min(xs), y, max(xs), y, 0.26)

    # rails
    x_rail_left = x_hold_left + HOLD_COLUMN
    rect(ring, "Metal2", x_rail_left, Y_RAIL - 0.3, x_hold_right + 0.3, Y_RAIL + 0.3)
    x_tap = x_hold_left - 0.3
    tap_length = width - 2 * x_tap
    place(ring, device(layout, "ntap1", w=f"{tap_length:.3f}u", l="1u"), x_tap, Y_TAP)
    rect(ring, "pSD", x_hold_left - 0.18, Y_PMOS - 0.3, x_hold_right + HOLD_COLUMN + 0.99, Y_PMOS + MAIN[1] + 0.3)
    rect(ring, "NWell", x_tap - 0.3, Y_PMOS - 0.31, x_tap + tap_length + 0.3, Y_TAP + 1.24)
    rect(ring, "Metal2", 0, Y_TAP + 0.2, width, Y_TAP + 0.8)
    for i in range(int(tap_length // 10)):
        via(ring, x_tap + 5 + 10 * i, Y_TAP + 0.5)
    guard_ring(ring, width, HEIGHT)

    # Labels only for a check of the ring alone. In vcoint the top cell labels every port.
    if labelled:
        for k in range(16):
            for net, track in zip((f"ph{k}", f"phb{k}"), tracks(k)):
                x = points[net][0][1]
                label(ring, "Metal2", net, x - 0.145, track_y(track) - 0.13, x + 0.145, track_y(track) + 0.13)
        label(ring, "Metal2", "itail", x_rail_left, Y_RAIL - 0.3, x_rail_left + 1, Y_RAIL + 0.3)
        label(ring, "Metal2", "vdd", 0, Y_TAP + 0.2, 1, Y_TAP + 0.8)
        label(ring, "Metal1", "vss", 0, 0, GUARD, GUARD)
        label(ring, "Metal2", "hold0", 0, track_y(HOLD) - 0.13, 0.5, track_y(HOLD) + 0.13)
        label(ring, "Metal2", "hold8", width - 0.5, track_y(HOLD) - 0.13, width, track_y(HOLD) + 0.13)
    return ring, points, width, (x_rail_left, x_hold_right + 0.3)


# TRANSCONDUCTOR
def draw_gm(layout):
    cell = layout.create_cell("gm")
    layers = {
        "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
        "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m2pin": (10, 2), "m2text": (10, 25),
    }
    layer = {name: layout.layer(*number) for name, number in layers.items()}
    pins = {}

    # Every coordinate is in nm on the 5 nm grid.
    def rect(name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(name, params, x, y):
        device = layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))

    def via(lower, x, y):
        cut, below, above = {1: ("via1", "m1", "m2"), 2: ("via2", "m2", "m3")}[lower]
        rect(cut, x - 95, y - 95, x + 95, y + 95)
        rect(below, x - 200, y - 200, x + 200, y + 200)
        rect(above, x - 200, y - 200, x + 200, y + 200)

    def stack(x, y):
        via(1, x, y)
        via(2, x, y)

    def vertical(x, y1, y2):
        rect("m3", x - 150, y1, x + 150, y2)

    def contacts(x1, x2, y):
        count = (x2 - x1 - 160) // 340 + 1
        start = x1 + (x2 - x1 - 160 - (count - 1) * 340) // 2 // 5 * 5
        for k in range(count):
            rect("cont", start + 340 * k, y, start + 340 * k + 160, y + 160)

    def gate_head(fingers, y, height=500):
        # Poly bridge over the finger ends with a contacted Metal1 strap, kept 100 nm off Activ.
        rect("poly", fingers[0][0], y, fingers[-1][1], y + height)
        for x1, x2 in fingers:
            contacts(x1 + 100, x2 - 100, y + height // 2 - 80)
        rect("m1", fingers[0][0], y + height // 2 - 130, fingers[-1][1], y + height // 2 + 130)

    def guard_ring(x1, y1, x2, y2):
        # Sides of 340n - 20 nm put the contacts of the corner overlaps on one grid.
        width = ((x2 - x1 + 20 + 339) // 340) * 340 - 20
        height = ((y2 - y1 + 20 + 339) // 340) * 340 - 20
        for y in (y1, y1 + height - 1000):
            place("ptap1", {"w": f"{width / 1000:.3f}u", "l": "1u"}, x1, y)
        for x in (x1, x1 + width - 1000):
            place("ptap1", {"w": "1u", "l": f"{height / 1000:.3f}u"}, x, y1)
        return x1 + width, y1 + height

    def pin(name, x1, y1, x2, y2):
        box = db.Box(x1, y1, x2, y2)
        rect("m2", x1, y1, x2, y2)
        rect("m2pin", x1, y1, x2, y2)
        cell.shapes(layer["m2text"]).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
        cell.shapes(layer["m2pin"]).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))
        pins[name] = box

    width, height = 76000, 56000

    # FLOORPLAN
    pair_x, pair_y, row_pitch = 4200, 26800, 13600
    res_x, res_y, res_pitch = 10400, 4000, 1600
    mirror_x, mirror_y, mirror_pitch = 22500, 4000, 3400
    load_x, load_y = 26000, 17800

    # Metal3 columns
    gate_x = {"A": 4800, "C": 6000, "B": 7200}
    source_x = {"A": res_x + res_pitch + 250, "C": res_x + 2 * res_pitch + 250, "B": res_x + 3 * res_pitch + 250}
    drain_x = {"A": 22000, "B": 54000, "C": 30000}
    com_x = mirror_x + 10530
    ibias_x = mirror_x + 22210
    ry_x = load_x + 10820 + 2530

    # INPUT PAIR AND REPLICA
    # Two rows of 2-finger units, A = xmip, B = xmin, C = xmr. Each device has two units a row and
    # every row is mirror-symmetric, so the three centroids coincide.
    rows = ["ABCCBA", "CABBAC"]
    track = {"SA": 800, "SC": 2200, "SB": 3600, "DA": 6400, "DC": 7800, "DB": 9200,
             "GA": 11100, "GC": 11900, "GB": 12700}
    unit_pitch = 9660
    for index, pattern in enumerate(rows):
        y = pair_y + (1 - index) * row_pitch
        for name in track:
            rect("m2", pair_x, y + track[name] - 150 - 50 * (name[0] != "G"),
                 pair_x + 67920, y + track[name] + 150 + 50 * (name[0] != "G"))

        # dummies, all terminals on vss through the ring
        for x, ring_side in ((pair_x, pair_x - 1700), (pair_x + 63240, pair_x + 67920 + 1700)):
            place("nmos", {"w": "10u", "l": "4u", "ng": "1"}, x, y)
            gate_head([(x + 340, x + 4340)], y + 10100, 580)
            rect("m1", x + 70, y + 10000, x + 230, y + 10520)
            rect("m1", x + 4450, y + 10000, x + 4610, y + 10520)
            rect("m1", ring_side, y + 10260, x + 4610 if ring_side < x else x, y + 10520)

        for k, device in enumerate(pattern):
            x = pair_x + 5280 + unit_pitch * k
            place("nmos", {"w": "20u", "l": "4u", "ng": "2"}, x, y)
            gate_head([(x + 340, x + 4340), (x + 4720, x + 8720)], y + 10100, 580)
            rect("m1", x + 4380, y + 10260, x + 4680, y + track["G" + device] + 150)
            via(1, x + 4530, y + track["G" + device])
            via(1, x + 150, y + track["S" + device])
            via(1, x + 8910, y + track["S" + device])
            via(1, x + 4530, y + track["D" + device])

        for device in "ABC":
            via(2, gate_x[device], y + track["G" + device])
            via(2, source_x[device], y + track["S" + device])
            via(2, drain_x[device], y + track["D" + device])

    pair_top = guard_ring(pair_x - 2200, pair_y - 2200, pair_x + 67920 + 2200, pair_y + row_pitch + 12850 + 1400)

    # SOURCE RESISTORS
    # Dummy, xrsp, xrr, xrsn, dummy. The dummies tie both ends to vss.
    for k in range(5):
        place("rppd", {"w": "0.5u", "l": "17u", "b": "0"}, res_x + res_pitch * k, res_y)
    for x, ring_side in ((res_x, res_x - 1900), (res_x + 4 * res_pitch, res_x + 4 * res_pitch + 2400)):
        for y in (res_y - 430, res_y + 17130):
            rect("m1", ring_side, y, x + 480 if ring_side < x else x + 20, y + 300)
    for device in "ACB":
        vertical(source_x[device], res_y + 17280 - 150, pair_y + row_pitch + track["S" + device] + 150)
        stack(source_x[device], res_y + 17280)
    rect("m1", res_x + res_pitch + 20, res_y - 430, res_x + 3 * res_pitch + 480, res_y - 130)
    via(1, source_x["B"], res_y - 280)
    guard_ring(res_x - 2400, res_y - 2600, res_x + 4 * res_pitch + 700 + 2000, res_y + 17610 + 1400)

    # COMPARISON MIRROR
    # xmx is three 4-finger parts, which LVS merges back to one 12-finger device. The substrate
    # strips sit 400 nm below the gates because pSD must keep 300 nm from an NMOS gate (pSD.j).
    for i in range(4):
        y = mirror_y + mirror_pitch * i
        place("ptap1", {"w": "43.840u", "l": "1u"}, mirror_x - 1500, y - 1400)
    place("ptap1", {"w": "1u", "l": "11.200u"}, mirror_x - 1500, mirror_y - 1400)
    for i in range(3):
        y = mirror_y + mirror_pitch * i
        place("nmos", {"w": "4u", "l": "10u", "ng": "4"}, mirror_x, y)
        fingers = [(mirror_x + 340 + 10380 * k, mirror_x + 10340 + 10380 * k) for k in range(4)]
        gate_head(fingers, y + 1100)
        for k in (0, 2, 4):
            rect("m1", mirror_x + 70 + 10380 * k, y - 600, mirror_x + 230 + 10380 * k, y)
        for k in (1, 3):
            via(1, mirror_x + 150 + 10380 * k, y + 500)
        rect("m2", mirror_x + 10380, y + 350, mirror_x + 31590, y + 650)
        via(2, com_x, y + 500)
        stack(ibias_x, y + 1350)

    y = mirror_y + 3 * mirror_pitch
    for x in (mirror_x, mirror_x + 11680):
        place("nmos", {"w": "1u", "l": "10u", "ng": "1"}, x, y)
        rect("m1", x + 70, y - 600, x + 230, y)
    gate_head([(mirror_x + 340, mirror_x + 10340), (mirror_x + 12020, mirror_x + 22020)], y + 1100)
    rect("m1", mirror_x + 10450, y + 1000, mirror_x + 10610, y + 1350)
    stack(ibias_x, y + 500)
    stack(ry_x, y + 1350)
    vertical(ibias_x, 0, y + 650)
    vertical(com_x, res_y - 430, mirror_y + 2 * mirror_pitch + 650)
    rect("m2", source_x["B"] - 150, res_y - 430, com_x + 150, res_y - 130)
    via(2, com_x, res_y - 280)
    rect("m1", res_x + 4 * res_pitch + 2300, 8000, mirror_x - 1000, 8400)

    # REPLICA LOAD
    place("ntap1", {"w": "13.5u", "l": "1u"}, load_x, load_y)
    place("pmos", {"w": "12u", "l": "2u", "ng": "4"}, load_x, load_y + 1800)
    place("pmos", {"w": "3u", "l": "2u", "ng": "1"}, load_x + 10820, load_y + 1800)
    rect("nwell", load_x - 500, load_y - 400, load_x + 13820 + 500, load_y + 4800 + 400)
    fingers = [(load_x + 340 + 2380 * k, load_x + 2340 + 2380 * k) for k in range(4)]
    fingers.append((load_x + 10820 + 340, load_x + 10820 + 2340))
    gate_head(fingers, load_y + 4900)
    for x in (load_x + 70, load_x + 4830, load_x + 9590, load_x + 10890):
        rect("m1", x, load_y + 800, x + 160, load_y + 1800)
    for x in (load_x + 2450, load_x + 7210):
        rect("m1", x, load_y + 4800, x + 160, load_y + 5150)
    for x in (load_x + 1000, load_x + 6000, load_x + 12000):
        via(1, x, load_y + 500)
    rect("m2", load_x + 850, load_y + 300, width, load_y + 700)
    stack(ry_x, load_y + 3300)
    vertical(ry_x, mirror_y + 3 * mirror_pitch + 1200, load_y + 3450)
    stack(drain_x["C"], load_y + 5150)
    vertical(drain_x["C"], load_y + 5000, pair_y + row_pitch + track["DC"] + 150)

    # GATES AND OUTPUTS
    for device, name in (("A", "pvgp"), ("B", "pvgn"), ("C", "vcm")):
        vertical(gate_x[device], 0, pair_y + row_pitch + track["G" + device] + 150)
        via(2, gate_x[device], 250)
        pin(name, gate_x[device] - 250, 0, gate_x[device] + 250, 500)
    via(2, ibias_x, 250)
    pin("ibias", ibias_x - 250, 0, ibias_x + 250, 500)
    for device, name in (("A", "ip"), ("B", "in")):
        vertical(drain_x[device], pair_y + track["D" + device] - 150, height)
        via(2, drain_x[device], height - 250)
        pin(name, drain_x[device] - 250, height - 500, drain_x[device] + 250, height)

    # SUPPLY RAILS
    # vss on the left edge and vdd on the right edge, full height on Metal2.
    pin("vss", 0, 0, 1000, height)
    pin("vdd", width - 1000, 0, width, height)
    for y in (pair_y, pair_y + row_pitch + 6000, pair_top[1] - 500):
        rect("m2", 0, y - 200, pair_x - 1700, y + 200)
        via(1, pair_x - 1700, y)
    for y in (res_y + 4000, res_y + 12000):
        rect("m2", 0, y - 200, res_x - 1900, y + 200)
        via(1, res_x - 1900, y)

    return cell, pins


# TOP ASSEMBLY
# The rings stand 0.5 um apart. Abutted or shared guard rings put the end contacts of the two
# taps closer than Cnt.b allows for some ring widths. Metal bridges the gap for the guard rings,
# the vdd rails and the rst stubs (hold8 of ring P, hold0 of ring N).
# Every route from gm rises on Metal3 and jogs on Metal2, so the order of the gm pins does not matter.
RING_GAP = 0.5
GM_GAP = 6.0


def route_up(cell, x_from, y_from, x_to, y_to, y_jog, bottom="Metal2"):
    """From a Metal2 pin up to a rail, on Metal3, with a Metal2 jog where the two x differ."""
    if x_from == x_to:
        via(cell, x_from, y_from, "Metal2", "Metal3")
    else:
        wire(cell, "Metal2", x_from, y_from, x_from, y_jog, 0.3)
        wire(cell, "Metal2", x_from, y_jog, x_to, y_jog, 0.3)
        via(cell, x_to, y_jog, "Metal2", "Metal3")
        y_from = y_jog
    rect(cell, "Metal3", x_to - 0.2, y_from - 0.1, x_to + 0.2, y_to + 0.1)
    via(cell, x_to, y_to, bottom, "Metal3")


def draw_vcoint(layout):
    top = layout.create_cell("vcoint")
    ring, points, width, rail = draw_ring(layout)
    x_ring_n = width + RING_GAP
    place(top, ring, 0, 0)
    place(top, ring, x_ring_n, 0)
    for y1, y2 in ((0.12, GUARD - 0.12), (HEIGHT - GUARD + 0.12, HEIGHT - 0.12)):
        rect(top, "Metal1", width - GUARD, y1, x_ring_n + GUARD, y2)
    rect(top, "Metal2", width - 1, Y_TAP + 0.2, x_ring_n + 1, Y_TAP + 0.8)

    gm, gm_pins = draw_gm(layout)
    gm_box = gm.dbbox()
    x_gm = round((width + x_ring_n) / 2 - gm_box.center().x, 2)
    y_gm = -GM_GAP - gm_box.top
    place(top, gm, x_gm, y_gm)
    pins = {name: box.to_dtype(layout.dbu).moved(x_gm, y_gm) for name, box in gm_pins.items()}

    # gm outputs to the itail rails, supplies to the ring rails
    def within(x, low, high):
        return min(max(x, low + 1), high - 1)

    targets = {
        "ip": (within(pins["ip"].center().x, *rail), Y_RAIL, -0.75 * GM_GAP, "Metal2"),
        "in": (within(pins["in"].center().x, x_ring_n + rail[0], x_ring_n + rail[1]), Y_RAIL, -0.5 * GM_GAP, "Metal2"),
        "vdd": (within(pins["vdd"].center().x, 0, x_ring_n + width), Y_TAP + 0.5, -0.25 * GM_GAP, "Metal2"),
        "vss": (within(pins["vss"].center().x, 0, x_ring_n + width), GUARD / 2, -0.25 * GM_GAP - 0.5, "Metal1"),
    }
    # Each route leaves its pin on a Metal2 stub and changes layer outside gm, clear of its vias.
    y_out = -GM_GAP + 0.4
    for name, (x, y, y_jog, bottom) in targets.items():
        x_pin = pins[name].center().x
        rect(top, "Metal2", x_pin - 0.15, pins[name].top - 0.1, x_pin + 0.15, y_out + 0.1)
        route_up(top, x_pin, y_out, x, y, y_jog, bottom)

    # unused holds on vss, ring P at stage 0 and ring N at stage 8
    via(top, GUARD / 2, track_y(HOLD))
    via(top, x_ring_n + width - GUARD / 2, track_y(HOLD))
    y_hold = track_y(HOLD)
    label(top, "Metal2", "rst", width - GUARD, y_hold - 0.13, x_ring_n + GUARD, y_hold + 0.13)

    # PINS
    for prefix, x_ring in (("p", 0), ("n", x_ring_n)):
        for k in range(16):
            for net, track in zip((f"ph{k}", f"phb{k}"), tracks(k)):
                x = x_ring + points[net][0][1]
                y = track_y(track)
                label(top, "Metal2", net.replace("ph", "ph" + prefix, 1), x - 0.145, y - 0.13, x + 0.145, y + 0.13)
    for name in ("pvgp", "pvgn", "vcm", "ibias"):
        box = pins[name]
        label(top, "Metal2", name, box.left, box.bottom, box.right, box.top)
    label(top, "Metal2", "vdd", 0, Y_TAP + 0.2, 1, Y_TAP + 0.8)
    label(top, "Metal1", "vss", 0, 0, GUARD, GUARD)
    return top


# The optional second argument "ring" writes the ring alone, labelled for its own LVS.
if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    if sys.argv[2:] == ["ring"]:
        draw_ring(layout, labelled=True)
    else:
        draw_vcoint(layout)
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
