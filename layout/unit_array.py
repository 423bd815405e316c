import math
import sys
from pathlib import Path

import klayout.db as db
import numpy

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/unit_array.gds"
PNG = ROOT / "doc/plots/unit_array_layout.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "hvi": (75, 20), "poly": (66, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met1": (68, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# sheet resistance (ohm/sq) and resistance of one cut (ohm): the kit's Magic technology file,
# sky130A.tech, section extract, typical style (resist and contact lines, milliohm)
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# gm/Id of one MP1 sub-device at 15.625 uA, as scripts/size_units.py prints it
GM_OVER_ID = 4.173
LSB = 1e-3 / 256
DROP_LIMIT = 0.3e-3      # worst drop difference between 16-LSB units, review case R8

# sub-device sizes (cells/unit_array.spice): MP1 one finger a place; a unit's MP2 in fingers of W 40 um in one well;
# single fingers keep the extracted netlist small for the whole-circuit benches
MP1_L, MP1_W = 6.4, 28.92
MP2_L, MP2_FINGER = 2.0, 40.0
SD = 1.0                 # source or drain strip, one contact column
SLOT_X, SLOT_Y = 10.2, 32.0
COLUMNS, ROWS = 16, 5    # 14 active columns and a dummy column at each end
WEIGHTS = {**{unit: 16 for unit in range(15)}, 15: 8, 16: 4, 17: 2, 18: 1, 19: 16}

# place geometry, from the place's lower left corner
DIFF_Y = 3.7
TAP_BOTTOM = (1.6, 2.1)
STRAP = (2.7, 3.2)
TAP_COLUMN = (0.6, 1.1)
MP1_X = 1.7
MP1_WELL_RIGHT = 10.7
MASTER_BUS = (2.7, 3.2)
FCAS_BUS = (0.15, 0.65)
D1_JUMPER = (10.0, 11.0)
C_STUB = (6.0, 7.0)
AVDD_PADS = ((4.0, 9.4), (11.2, 16.6), (18.4, 23.8), (25.6, 31.0))
TRACK_OFFSETS = (3.4, 4.6, 5.8, 7.0, 8.2)   # each row's d1 track in a column, clear of the AVDD stacks
TRACK_W = 0.4
BUS_PITCH = 1.2
WELL_GAP = 2.2           # n-well to n-well at another potential
JOG = 0.8                # MP2's d1 stub turns this far outside its well, clear of the channel's tracks

# MP2 wells a row, in order from the left; the small wells in the middle
TOP_ROW = (0, 1, 2, 3, 15, 16, 4, 5, 6, 7)
BOTTOM_ROW = (8, 9, 10, 11, 17, 18, 12, 13, 14, 19)


def snap(value):
    return round(value * 200) / 200


def rect(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cuts(cell, layout, layer, size, pitch, x0, y0, x1, y1):
    """Fill a box with square cuts of one size at one pitch, centred; return the count."""
    nx = max(1, int((x1 - x0 - size) // pitch) + 1)
    ny = max(1, int((y1 - y0 - size) // pitch) + 1)
    sx = x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2
    sy = y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round((sx + i * pitch) * 200) / 200, round((sy + j * pitch) * 200) / 200
            rect(cell, layout, layer, x, y, x + size, y + size)
    return nx * ny


def label(cell, layout, layer, text, x0, y0, x1, y1):
    rect(cell, layout, layer, x0, y0, x1, y1)
    cell.shapes(layout.layer(*PINS[layer])).insert(db.DBox(x0, y0, x1, y1))
    for layers in (LABELS, PINS):
        cell.shapes(layout.layer(*layers[layer])).insert(db.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))


def device(cell, layout, x, y, length, finger_width, fingers):
    """Draw a thick-oxide pFET's diffusion, gates, contacts and gate strap; return strip and gate centres."""
    width_x = fingers * length + (fingers + 1) * SD
    top = y + DIFF_Y + finger_width
    rect(cell, layout, "diff", x, y + DIFF_Y, x + width_x, top)
    rect(cell, layout, "psdm", x - 0.2, y + DIFF_Y - 0.2, x + width_x + 0.2, top + 0.2)
    strips, gates = [], []
    for index in range(fingers + 1):
        centre = x + SD / 2 + index * (SD + length)
        strips.append(centre)
        cuts(cell, layout, "licon", 0.17, 0.34, centre - 0.085, y + DIFF_Y + 0.1, centre + 0.085, top - 0.1)
        rect(cell, layout, "li", centre - 0.25, y + DIFF_Y, centre + 0.25, top)
        cuts(cell, layout, "mcon", 0.17, 0.36, centre - 0.085, y + DIFF_Y + 0.1, centre + 0.085, top - 0.1)
    for index in range(fingers):
        left = x + SD + index * (SD + length)
        gates.append(left + length / 2)
        rect(cell, layout, "poly", left, y + STRAP[0], left + length, top + 0.3)
    rect(cell, layout, "poly", x + SD, y + STRAP[0], x + width_x - SD, y + STRAP[1])
    for centre in gates:
        half = min(0.6, length / 2)
        cuts(cell, layout, "licon", 0.17, 0.34, centre - half + 0.08, y + STRAP[0] + 0.1, centre + half - 0.08, y + STRAP[1] - 0.1)
        rect(cell, layout, "npc", centre - half, y + STRAP[0] - 0.05, centre + half, y + STRAP[1] + 0.05)
        rect(cell, layout, "li", centre - half, y + STRAP[0], centre + half, y + STRAP[1])
        rect(cell, layout, "mcon", centre - 0.085, y + sum(STRAP) / 2 - 0.085, centre + 0.085, y + sum(STRAP) / 2 + 0.085)
    return strips, gates


def tap(cell, layout, x0, x1, y0, y1):
    rect(cell, layout, "tap", x0, y0, x1, y1)
    rect(cell, layout, "nsdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts(cell, layout, "licon", 0.17, 0.34, x0 + 0.1, y0, x1 - 0.1, y1)
    rect(cell, layout, "li", x0, y0, x1, y1)


def via1(cell, layout, x, y):
    rect(cell, layout, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def strip(cell, layout, x, y0, y1):
    rect(cell, layout, "met1", x - 0.3, y0, x + 0.3, y1)


def stack(cell, layout, x, y0, y1):
    """AVDD via stack from a met1 strip to met5; return the cut counts."""
    counts = {}
    rect(cell, layout, "met2", x - 0.3, y0, x + 0.3, y1)
    counts["via1"] = cuts(cell, layout, "via1", 0.15, 0.32, x - 0.075, y0 + 0.1, x + 0.075, y1 - 0.1)
    rect(cell, layout, "met3", x - 0.4, y0, x + 0.4, y1)
    counts["via2"] = cuts(cell, layout, "via2", 0.2, 0.4, x - 0.1, y0 + 0.1, x + 0.1, y1 - 0.1)
    rect(cell, layout, "met4", x - 0.7, y0, x + 0.7, y1)
    counts["via3"] = cuts(cell, layout, "via3", 0.2, 0.4, x - 0.1, y0 + 0.1, x + 0.1, y1 - 0.1)
    counts["via4"] = cuts(cell, layout, "via4", 0.8, 1.6, x - 0.4, y0 + 0.2, x + 0.4, y1 - 0.2)
    return counts


def ring_stack(cell, layout, x, y, half):
    """AVDD via stack from the guard ring's met1 to met5, laid along the ring."""
    rect(cell, layout, "met2", x - half, y - 0.3, x + half, y + 0.3)
    cuts(cell, layout, "via1", 0.15, 0.32, x - half + 0.1, y - 0.075, x + half - 0.1, y + 0.075)
    rect(cell, layout, "met3", x - half, y - 0.4, x + half, y + 0.4)
    cuts(cell, layout, "via2", 0.2, 0.4, x - half + 0.1, y - 0.1, x + half - 0.1, y + 0.1)
    rect(cell, layout, "met4", x - half, y - 0.7, x + half, y + 0.7)
    cuts(cell, layout, "via3", 0.2, 0.4, x - half + 0.1, y - 0.1, x + half - 0.1, y + 0.1)
    cuts(cell, layout, "via4", 0.8, 1.6, x - half + 0.2, y - 0.4, x + half - 0.2, y + 0.4)


def tap_column(cell, layout, x0, x1, y0, y1):
    """A tap column joined to the tap row below it; its cuts start clear of the row's."""
    rect(cell, layout, "tap", x0, y0, x1, y1)
    rect(cell, layout, "nsdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, layout, "li", x0, y0, x1, y1)
    cuts(cell, layout, "licon", 0.17, 0.34, x0 + 0.165, y0 + 0.8, x1 - 0.165, y1 - 0.1)


def tap_ring(cell, layout, box, kind):
    """A tap ring on the centre line of box: n-tap in a well, or p-tap in the substrate."""
    x0, y0, x1, y1 = box
    implant = "nsdm" if kind == "n" else "psdm"
    for y in (y0, y1):
        rect(cell, layout, "tap", x0 - 0.25, y - 0.25, x1 + 0.25, y + 0.25)
        rect(cell, layout, implant, x0 - 0.45, y - 0.45, x1 + 0.45, y + 0.45)
        rect(cell, layout, "li", x0 - 0.25, y - 0.25, x1 + 0.25, y + 0.25)
        cuts(cell, layout, "licon", 0.17, 0.34, x0 - 0.085, y - 0.085, x1 + 0.085, y + 0.085)
        rect(cell, layout, "met1", x0 - 0.3, y - 0.3, x1 + 0.3, y + 0.3)
        cuts(cell, layout, "mcon", 0.17, 0.36, x0 - 0.085, y - 0.085, x1 + 0.085, y + 0.085)
    for x in (x0, x1):
        # cuts stop short of the corners, where the sides' cut rows would overlap
        rect(cell, layout, "tap", x - 0.25, y0 - 0.25, x + 0.25, y1 + 0.25)
        rect(cell, layout, implant, x - 0.45, y0 - 0.45, x + 0.45, y1 + 0.45)
        rect(cell, layout, "li", x - 0.25, y0 - 0.25, x + 0.25, y1 + 0.25)
        cuts(cell, layout, "licon", 0.17, 0.34, x - 0.085, y0 + 0.6, x + 0.085, y1 - 0.6)
        rect(cell, layout, "met1", x - 0.3, y0 - 0.3, x + 0.3, y1 + 0.3)
        cuts(cell, layout, "mcon", 0.17, 0.36, x - 0.085, y0 + 0.6, x + 0.085, y1 - 0.6)


def mp1_place(cell, layout, x, y, fraction, dummy, track_x):
    """One core place: an MP1 sub-device in the common well, its taps and AVDD stacks; return the stacks."""
    finger = round(MP1_W * fraction, 3)
    full_top = y + DIFF_Y + MP1_W

    # a tap row below and a tap column beside: a 29 um finger is too tall for rows alone (LU.3);
    # the row stops at the drain's centre, clear of the next place's n-implant (nsdm.1)
    # a narrower finger sits at the place's middle height, so its centroid is the place's
    shift = snap((MP1_W - finger) / 2)
    s1, g1 = device(cell, layout, x + MP1_X, y + shift, MP1_L, finger, 1)
    tap(cell, layout, x + TAP_COLUMN[0], s1[-1], y + TAP_BOTTOM[0], y + TAP_BOTTOM[1])
    tap_column(cell, layout, x + TAP_COLUMN[0], x + TAP_COLUMN[1], y + TAP_BOTTOM[0], full_top)
    source, drain = s1
    strip(cell, layout, source, y + TAP_BOTTOM[0], full_top)
    cuts(cell, layout, "mcon", 0.17, 0.36, source - 0.085, y + TAP_BOTTOM[0] + 0.1, source + 0.085, y + TAP_BOTTOM[1] - 0.1)
    strip(cell, layout, drain, y + DIFF_Y, full_top)

    pads = []
    for low, high in AVDD_PADS:
        pads.append((source, y + (low + high) / 2, stack(cell, layout, source, y + low, y + high)))

    if dummy:
        # gate, source and drain shorted: LVS drops the dummy
        rect(cell, layout, "met1", source - 0.3, y + STRAP[0], drain + 0.3, y + DIFF_Y + 0.3)
        return pads

    for centre in g1:
        rect(cell, layout, "met1", centre - 0.3, y + MASTER_BUS[0], centre + 0.3, y + shift + STRAP[1])
        via1(cell, layout, centre, y + sum(MASTER_BUS) / 2)

    # d1: the drain to this place's track
    middle = y + sum(D1_JUMPER) / 2
    rect(cell, layout, "met2", track_x - 0.3, y + D1_JUMPER[0], drain + 0.3, y + D1_JUMPER[1])
    via1(cell, layout, drain, middle)
    rect(cell, layout, "via2", track_x - 0.1, middle - 0.1, track_x + 0.1, middle + 0.1)
    return pads


def mp2_cell(layout, fingers, finger_w):
    """A unit's MP2 in a well of its own, tapped to its sources (d1), gate strap at the bottom.

    Return the cell, its well's width and height, and the x of the d1 and C via2s.
    """
    cell = layout.create_cell(f"mp2_{fingers}x{finger_w:g}")
    s2, g2 = device(cell, layout, MP1_X, 0.0, MP2_L, finger_w, fingers)
    top = DIFF_Y + finger_w
    right = s2[-1] + SD / 2 + 0.6
    rect(cell, layout, "nwell", 0.0, 1.1, right, top + 0.6)
    tap(cell, layout, TAP_COLUMN[0], s2[-1] + SD / 2, TAP_BOTTOM[0], TAP_BOTTOM[1])
    tap_column(cell, layout, TAP_COLUMN[0], TAP_COLUMN[1], TAP_BOTTOM[0], top)
    sources, drains = s2[0::2], s2[1::2]
    for centre in sources:
        strip(cell, layout, centre, TAP_BOTTOM[0], top)
        cuts(cell, layout, "mcon", 0.17, 0.36, centre - 0.085, TAP_BOTTOM[0] + 0.1, centre + 0.085, TAP_BOTTOM[1] - 0.1)
    for centre in drains:
        strip(cell, layout, centre, DIFF_Y, top)
    for centre in g2:
        rect(cell, layout, "met1", centre - 0.3, FCAS_BUS[0], centre + 0.3, STRAP[1])
        via1(cell, layout, centre, sum(FCAS_BUS) / 2)

    # d1 joins the sources, C the drains
    rect(cell, layout, "met2", sources[0] - 0.3, D1_JUMPER[0], sources[-1] + 0.3, D1_JUMPER[1])
    for centre in sources:
        via1(cell, layout, centre, sum(D1_JUMPER) / 2)
    rect(cell, layout, "met2", drains[0] - 0.3, C_STUB[0], drains[-1] + 0.3, C_STUB[1])
    for centre in drains:
        via1(cell, layout, centre, sum(C_STUB) / 2)
    for centre, (low, high) in ((sources[0], D1_JUMPER), (drains[0], C_STUB)):
        middle = (low + high) / 2
        rect(cell, layout, "via2", centre - 0.1, middle - 0.1, centre + 0.1, middle + 0.1)
    return cell, right, top + 0.6, sources[0], drains[0]


def mp2_shape(unit):
    """Fingers and finger width of a unit's MP2: W 40 um for every 4 LSB."""
    weight = WEIGHTS[unit]
    return (weight // 4, MP2_FINGER) if weight >= 4 else (1, MP2_FINGER * weight / 4)


def placement():
    """Map each core place (column, row) to (unit, name, fraction); the dummy columns are absent.

    Each 16-LSB unit takes two point-symmetric pairs of places, so its centroid is the array's centre.
    """
    centre_column, centre_row = (COLUMNS - 1) / 2, ROWS // 2
    offsets = sorted({abs(column - centre_column) for column in range(1, COLUMNS - 1)})
    half_x, half_y = offsets[-1] * SLOT_X, centre_row * SLOT_Y

    # quadrant groups off the centre row, and two groups of two pairs each along it
    groups = [[(x, y), (-x, y), (-x, -y), (x, -y)] for x in offsets for y in range(1, centre_row + 1)]
    groups.append([(offsets[3], 0), (-offsets[3], 0), (-offsets[6], 0), (offsets[6], 0)])
    groups.append([(offsets[4], 0), (-offsets[4], 0), (-offsets[5], 0), (offsets[5], 0)])

    # each group's mean square distance along x, y and the diagonals, each against its edge
    def features(group):
        u = numpy.array([x * SLOT_X / half_x for x, _ in group])
        v = numpy.array([y * SLOT_Y / half_y for _, y in group])
        return numpy.array([(u * u).mean(), (v * v).mean(), ((u + v) ** 2).mean() / 4, ((u - v) ** 2).mean() / 4])
    table = [features(group) for group in groups]
    mean = numpy.mean(table, axis=0)

    # master nearest the mean; thermometer units in switching order keep the running sum near the mean
    master = min(range(len(groups)), key=lambda index: (numpy.abs(table[index] - mean).max(), index))
    left = [index for index in range(len(groups)) if index != master]
    order, running = [], numpy.zeros(4)
    while left:
        best = min(left, key=lambda index: (numpy.abs(running + table[index] - mean).max(), index))
        order.append(best)
        running += table[best] - mean
        left.remove(best)

    places = {}
    at = lambda x, y: (int(round(centre_column + x)), centre_row + y)
    for unit, index in list(enumerate(order)) + [(19, master)]:
        for name, (x, y) in zip("abcd", groups[index]):
            places[at(x, y)] = (unit, name, 1.0)
    # binary units along the centre row, the smallest nearest the centre
    places[at(offsets[0], 0)] = (17, "a", 0.5)
    places[at(-offsets[0], 0)] = (18, "a", 0.25)
    places[at(offsets[1], 0)] = (16, "a", 0.5)
    places[at(-offsets[1], 0)] = (16, "b", 0.5)
    places[at(offsets[2], 0)] = (15, "a", 1.0)
    places[at(-offsets[2], 0)] = (15, "b", 1.0)
    return places


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    places = placement()
    pads, tracks = {}, []

    # core: the MP1 places in the common well, a dummy column at each end
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = column * SLOT_X, row * SLOT_Y
            entry = places.get((column, row))
            track_x = x + TRACK_OFFSETS[row]
            found = mp1_place(top, layout, x, y, entry[2] if entry else 1.0, entry is None, track_x)
            if entry:
                pads[entry[:2]] = found
                tracks.append((entry[0], track_x, y + sum(D1_JUMPER) / 2))

    height = (ROWS - 1) * SLOT_Y + DIFF_Y + MP1_W + 1.5
    right = (COLUMNS - 1) * SLOT_X + MP1_WELL_RIGHT

    # common well and its n-tap guard ring at AVDD
    ring = (-2.0, -3.1, right + 2.0, height + 2.0)
    rect(top, layout, "nwell", *ring)
    middle = (ring[0] + 1.0, ring[1] + 1.0, ring[2] - 1.0, ring[3] - 1.0)
    tap_ring(top, layout, middle, "n")
    for column in range(COLUMNS - 1):
        for y in (middle[1], middle[3]):
            # between two columns' tracks
            ring_stack(top, layout, (column + 1) * SLOT_X, y, 1.2)

    # d1 channels: one met4 bus a unit, the full width, above and below the core
    channels = {"top": (ring[3] + 2.0, 1), "bottom": (ring[1] - 2.0, -1)}
    bus_y = {}
    for side, units in (("top", TOP_ROW), ("bottom", BOTTOM_ROW)):
        start, sign = channels[side]
        for index, unit in enumerate(units):
            bus_y[unit] = (side, start + sign * index * BUS_PITCH)
    bus_x = (ring[0], ring[2])
    for unit, (side, y) in bus_y.items():
        rect(top, layout, "met4", bus_x[0], y - 0.35, bus_x[1], y + 0.35)
        top.shapes(layout.layer(*LABELS["met4"])).insert(db.DText(f"d1_{unit}", bus_x[0] + 1.0, y))

    # d1 tracks: met3 from each place's drain to its unit's bus
    for unit, x, y in tracks:
        side, target = bus_y[unit]
        low, high = (y - 0.3, target + 0.35) if side == "top" else (target - 0.35, y + 0.3)
        rect(top, layout, "met3", x - TRACK_W / 2, low, x + TRACK_W / 2, high)
        rect(top, layout, "via3", x - 0.1, target - 0.1, x + 0.1, target + 0.1)
    track_xs = sorted({x for _, x, _ in tracks})

    # MP2 rows: one well a unit, the bottom row mirrored, so every 16-LSB unit's C is drawn alike
    cells = {}
    wells = {}
    centre_x = (ring[0] + ring[2]) / 2
    c_tracks = {}
    for side, units in (("top", TOP_ROW), ("bottom", BOTTOM_ROW)):
        start, sign = channels[side]
        base = start + sign * ((len(units) - 1) * BUS_PITCH + 0.35 + 0.3 + JOG + 0.2)
        for unit in units:
            shape = mp2_shape(unit)
            if shape not in cells:
                cells[shape] = mp2_cell(layout, *shape)
        width = sum(cells[mp2_shape(unit)][1] for unit in units) + WELL_GAP * (len(units) - 1)
        x = centre_x - width / 2
        taken = []
        for unit in units:
            cell, well_w, well_h, d1_x, c_x = cells[mp2_shape(unit)]
            trans = db.DTrans(db.DTrans.R0 if sign > 0 else db.DTrans.M0, db.DVector(snap(x), base))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            wells[unit] = (snap(x), base, sign, well_w, well_h, cell)
            _, target = bus_y[unit]
            fy = lambda value: base + sign * value

            # d1: down from the jumper, along outside the well, and down to the bus clear of the core's tracks
            jumper = fy(sum(D1_JUMPER) / 2)
            jog = fy(-JOG)
            source_x = snap(x) + d1_x
            stub_x = next(candidate for candidate in sorted(
                (snap(source_x + step * 0.05) for step in range(-200, 201)), key=lambda c: (abs(c - source_x), c))
                if all(abs(candidate - t) >= 0.7 for t in track_xs)
                and all(abs(candidate - other) >= 0.7 for other in taken)
                and bus_x[0] + 0.5 <= candidate <= bus_x[1] - 0.5)
            taken.append(stub_x)
            rect(top, layout, "met3", source_x - 0.2, jumper + sign * 0.3, source_x + 0.2, jog)
            rect(top, layout, "met3", min(source_x, stub_x) - 0.2, jog - 0.2, max(source_x, stub_x) + 0.2, jog + 0.2)
            rect(top, layout, "met3", stub_x - 0.2, jog, stub_x + 0.2, target - sign * 0.35)
            rect(top, layout, "via3", stub_x - 0.1, target - 0.1, stub_x + 0.1, target + 0.1)
            c_tracks.setdefault(side, []).append((unit, snap(x) + c_x, fy(sum(C_STUB) / 2)))
            x += well_w + WELL_GAP
    row_top = max(w[1] + w[4] for w in wells.values() if w[2] > 0)
    row_bottom = min(w[1] - w[4] for w in wells.values() if w[2] < 0)
    row_left = min(w[0] for w in wells.values())
    row_right = max(w[0] + w[3] for w in wells.values())

    # MASTER and FCAS: met2 buses along each core row and each MP2 row, met3 spines on the left
    spine = {"MASTER": ring[0] - 6.0, "FCAS": ring[0] - 4.0}
    master_ys = []
    for row in range(ROWS):
        y = row * SLOT_Y
        rect(top, layout, "met2", spine["MASTER"] - 0.3, y + MASTER_BUS[0], right, y + MASTER_BUS[1])
        master_ys.append(y + sum(MASTER_BUS) / 2)
    fcas_ys = []
    for side, sign in (("top", 1), ("bottom", -1)):
        base = next(w[1] for w in wells.values() if w[2] == sign)
        low, high = sorted((base + sign * FCAS_BUS[0], base + sign * FCAS_BUS[1]))
        rect(top, layout, "met2", spine["FCAS"] - 0.3, low, row_right, high)
        fcas_ys.append((low + high) / 2)
    for name, ys in (("MASTER", master_ys), ("FCAS", fcas_ys)):
        for y in ys:
            rect(top, layout, "via2", spine[name] - 0.1, y - 0.1, spine[name] + 0.1, y + 0.1)
        label(top, layout, "met3", name, spine[name] - 0.3, min(ys) - 0.35, spine[name] + 0.3, max(ys) + 0.35)

    # p-tap ring on VSS around everything, and the block's edge just outside it
    ptap = (min(spine["MASTER"], row_left) - 2.0, row_bottom - 2.0, max(ring[2], row_right) + 2.0, row_top + 2.0)
    tap_ring(top, layout, ptap, "p")
    label(top, layout, "met1", "VSS", ptap[0] - 0.3, ptap[1] + 10.0, ptap[0] + 0.3, ptap[1] + 20.0)
    edge = (ptap[0] - 0.8, ptap[1] - 0.8, ptap[2] + 0.8, ptap[3] + 0.8)
    rect(top, layout, "hvi", *edge)

    # C: met3 from each MP2's drains straight out to the block's edge, pinned there
    for side, found in c_tracks.items():
        for unit, x, y in found:
            end = edge[3] if side == "top" else edge[1]
            low, high = (y - 0.3, end) if side == "top" else (end, y + 0.3)
            rect(top, layout, "met3", x - 0.2, low, x + 0.2, high)
            low, high = (end - 1.5, end) if side == "top" else (end, end + 1.5)
            label(top, layout, "met3", f"C{unit}", x - 0.2, low, x + 0.2, high)

    # AVDD: met5 over the core, fed from a tab at the right edge
    plane = ring
    rect(top, layout, "met5", *plane)
    half = (ring[1] + ring[3]) / 2
    tab = (ring[2], half - 10.0, edge[2], half + 10.0)
    label(top, layout, "met5", "AVDD", *tab)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    top.flatten(True)
    layout.write(str(GDS))
    geometry = {"ring": ring, "edge": edge, "rows": (row_bottom, row_top), "wells": wells}
    return layout, top, places, pads, plane, tab, geometry


def plane_solve(plane, tab, injections, step=2.0, tolerance=1e-12):
    """Potential drop on the met5 plane for a set of point currents, by conjugate gradients.

    Nodes on a square grid of the plane; its right edge along the tab is held at 0 V.
    """
    x0, y0, x1, y1 = plane
    nx, ny = int(round((x1 - x0) / step)) + 1, int(round((y1 - y0) / step)) + 1
    conductance = 1 / SHEET["met5"]
    fixed = numpy.zeros((ny, nx), bool)
    tab_rows = [j for j in range(ny) if tab[1] <= y0 + j * step <= tab[3]]
    fixed[tab_rows, nx - 1] = True
    source = numpy.zeros((ny, nx))
    for x, y, current in injections:
        i, j = int(round((x - x0) / step)), int(round((y - y0) / step))
        source[j, i] += current

    def apply(v):
        out = numpy.zeros_like(v)
        dx = (v[:, 1:] - v[:, :-1]) * conductance
        out[:, 1:] += dx
        out[:, :-1] -= dx
        dy = (v[1:, :] - v[:-1, :]) * conductance
        out[1:, :] += dy
        out[:-1, :] -= dy
        out[fixed] = v[fixed]
        return out

    # drop as a positive potential: -laplacian(v) = current, v = 0 at the tab
    b = source.copy()
    b[fixed] = 0
    v = numpy.zeros_like(b)
    r = b - apply(v)
    p = r.copy()
    rs = (r * r).sum()
    for _ in range(20000):
        ap = apply(p)
        alpha = rs / (p * ap).sum()
        v += alpha * p
        r -= alpha * ap
        new = (r * r).sum()
        if math.sqrt(new) < tolerance * max(1e-30, math.sqrt((b * b).sum())):
            break
        p = r + new / rs * p
        rs = new
    else:
        sys.exit("plane solve did not converge")

    def at(x, y):
        return v[int(round((y - y0) / step)), int(round((x - x0) / step))]
    return at


def report(layout, top, places, pads, plane, tab, geometry):
    box = top.dbbox()
    total = box.width() * box.height()
    print(f"array: {box.width():.1f} x {box.height():.1f} um = {total:.0f} um^2 ({total / 1e6:.4f} mm^2)")

    # what the area buys: bands across the block's width, and the gates and wells inside them
    ring, edge, wells = geometry["ring"], geometry["edge"], geometry["wells"]
    row_bottom, row_top = geometry["rows"]
    top_wells = [w for w in wells.values() if w[2] > 0]
    bottom_wells = [w for w in wells.values() if w[2] < 0]
    top_low = min(w[1] + 1.1 for w in top_wells)
    bottom_high = max(w[1] - 1.1 for w in bottom_wells)
    width = box.width()
    active = len(places)
    dummies = COLUMNS * ROWS - active
    place = SLOT_X * SLOT_Y
    well_area = sum(w[3] * (w[4] - 1.1) for w in wells.values())
    rows_area = width * ((row_top - top_low) + (bottom_high - row_bottom))
    core = width * (ring[3] - ring[1])
    channels = width * ((top_low - ring[3]) + (ring[1] - bottom_high))
    edges = total - core - channels - rows_area
    mp1_gates = sum(MP1_W * fraction * MP1_L for _, _, fraction in places.values())
    mp2_gates = sum(mp2_shape(unit)[0] * mp2_shape(unit)[1] * MP2_L for unit in wells)
    parts = [
        ("MP1 places, 70 sub-devices", active * place, f"gates {mp1_gates:.0f} um^2"),
        (f"dummy places, one finger at each row's ends ({dummies})", dummies * place, ""),
        ("guard ring, spines and spacing in the core's band", core - (active + dummies) * place, ""),
        ("d1 channels with the well spacing", channels, f"{len(TOP_ROW)} buses a side"),
        (f"MP2 rows, {len(wells)} wells", rows_area, f"wells {well_area:.0f} um^2, gates {mp2_gates:.0f} um^2"),
        ("p-tap ring, C pins and edges", edges, ""),
    ]
    print("part                                              um^2     share")
    for name, area, note in parts:
        print(f"{name:<48} {area:8.0f}  {100 * area / total:5.1f} %  {note}")

    # one pad's stack, met5 to met1: its cuts in parallel and a quarter of each pad's length of metal
    counts = next(iter(pads.values()))[0][2]
    pad_length = AVDD_PADS[0][1] - AVDD_PADS[0][0]
    stack_r = sum(CUT[name] / counts[name] for name in ("via1", "via2", "via3", "via4"))
    stack_r += SHEET["met2"] * pad_length / 4 / 0.6 + SHEET["met3"] * pad_length / 4 / 0.8 + SHEET["met4"] * pad_length / 4 / 1.4
    per_pads = len(next(iter(pads.values())))
    local_r = stack_r / per_pads
    print(f"stack: {counts['via4']} via4, {counts['via3']} via3, {counts['via2']} via2, {counts['via1']} via1 a pad, "
          f"{stack_r:.3f} ohm; {per_pads} pads a sub-device, {local_r:.3f} ohm")

    units = {}
    for (unit, name, fraction) in places.values():
        units.setdefault(unit, []).append((name, fraction))
    currents = {(unit, name): 4 * LSB * fraction for unit, name, fraction in places.values()}

    # full scale: every unit and the master drawing their current at once
    injections = []
    for key, found in pads.items():
        for x, y, _ in found:
            injections.append((x, y, currents[key] / len(found)))
    full = plane_solve(plane, tab, injections)

    rows = []
    for unit in sorted(units):
        keys = [(unit, name) for name, _ in units[unit]]
        current = sum(currents[k] for k in keys)
        # resistance from the tab to the unit's sources: the unit alone, spread over its pads
        alone = plane_solve(plane, tab, [(x, y, currents[k] / len(pads[k])) for k in keys for x, y, _ in pads[k]])
        weighted = sum(currents[k] * numpy.mean([alone(x, y) for x, y, _ in pads[k]]) for k in keys) / current
        resistance = weighted / current + local_r / len(keys)
        drop = sum(currents[k] * (numpy.mean([full(x, y) for x, y, _ in pads[k]]) + currents[k] * local_r) for k in keys) / current
        rows.append((unit, current, resistance, drop))

    print("unit  LSB  source path (ohm)  drop at full scale (mV)")
    for unit, current, resistance, drop in rows:
        print(f"C{unit:<4} {current / LSB:4.0f}  {resistance:17.4f}  {drop * 1e3:10.5f}")
    sixteen = [drop for unit, current, _, drop in rows if abs(current - 16 * LSB) < 1e-12]
    spread = max(d for *_, d in rows) - min(d for *_, d in rows)
    spread16 = max(sixteen) - min(sixteen)
    lsb16 = 16 * GM_OVER_ID * spread16
    lsb_all = max(abs(drop - numpy.mean(sixteen)) * GM_OVER_ID * current / LSB for _, current, _, drop in rows)
    print(f"worst drop difference, 16-LSB units: {spread16 * 1e3:.4f} mV = {lsb16:.5f} LSB")
    print(f"worst drop difference, all units: {spread * 1e3:.4f} mV; worst unit's current error from it {lsb_all:.5f} LSB")
    print("extraction is capacitance only: no simulation sees these drops")
    if spread16 > DROP_LIMIT:
        sys.exit(f"R8: drop difference {spread16 * 1e3:.4f} mV is over {DROP_LIMIT * 1e3:.1f} mV")


def net_capacitance(path):
    """Each C and d1 net's total capacitance (fF) in an extracted netlist of the array."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"{path}: no extracted netlist")
    totals = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "unit_array":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            value = spice_number(words[3])
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    wanted = [f"C{unit}" for unit in range(20)] + [f"d1_{unit}" for unit in range(20)]
    missing = [net for net in wanted if net not in totals]
    if missing:
        sys.exit(f"{path}: no capacitance on {', '.join(missing)}")
    for prefix, units in (("C", range(20)), ("d1_", range(20))):
        values = {unit: totals[f"{prefix}{unit}"] * 1e15 for unit in units}
        sixteen = [values[unit] for unit in units if WEIGHTS[unit] == 16]
        print(f"{prefix.rstrip('_')} nets (fF): " + " ".join(f"{prefix}{unit}={values[unit]:.1f}" for unit in units))
        print(f"{prefix.rstrip('_')} nets of the 16-LSB units: {min(sixteen):.1f} to {max(sixteen):.1f} fF, "
              f"{100 * (max(sixteen) - min(sixteen)) / min(sixteen):.1f} % apart")


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = word.lower().rstrip("f") if word.lower().endswith("ff") else word.lower()
    if word.lower().endswith("ff"):
        return float(text) * 1e-15
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def picture(layout):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.clear_layers()
    colours = {"nwell": 0xc8c8ff, "hvi": 0xf0f0f0, "diff": 0x40a040, "poly": 0xd02020, "met2": 0x4080ff,
               "met3": 0xa040c0, "met4": 0xe0a000, "met5": 0x808080}
    for name in ("hvi", "nwell", "diff", "poly", "met2", "met3", "met4", "met5"):
        props = lay.LayerPropertiesNode()
        props.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@1"
        props.fill_color = colours[name]
        props.frame_color = colours[name]
        props.dither_pattern = 0 if name in ("hvi", "nwell", "diff") else 5
        props.transparent = name == "met5"
        if name == "met5":
            props.dither_pattern = 1
            props.fill_color = 0xffffff
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 560, 880)


def main():
    if sys.argv[1:2] == ["--capacitance"]:
        net_capacitance(sys.argv[2])
        return
    layout, top, places, pads, plane, tab, geometry = draw()
    print(f"wrote {GDS.relative_to(ROOT)}")
    report(layout, top, places, pads, plane, tab, geometry)
    if "--no-picture" not in sys.argv:
        picture(layout)
        print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
