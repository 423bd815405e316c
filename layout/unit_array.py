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
LABELS = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# sheet resistance (ohm/sq) and resistance of one cut (ohm): the kit's Magic technology file,
# sky130A.tech, section extract, typical style (resist and contact lines, milliohm)
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# gm/Id of one MP1 sub-device at 15.625 uA, as scripts/size_units.py prints it
GM_OVER_ID = 4.173
LSB = 1e-3 / 256
DROP_LIMIT = 0.3e-3      # worst drop difference between 16-LSB units, review case R8

# sub-device sizes (cells/unit_array.spice); MP1 in one finger, MP2 in two, merged by LVS;
# fewer fingers keep the extracted netlist small for the whole-circuit benches
MP1_L, MP1_W = 6.4, 28.92
MP2_L, MP2_W = 2.0, 40.0
MP1_FINGERS, MP2_FINGERS = 1, 2
SD = 1.0                 # source or drain strip, one contact column
SLOT_X, SLOT_Y = 24.4, 32.0
GRID = 11                # 9 x 9 active places and a ring of dummies

# place geometry, from the place's lower left corner
DIFF_Y = 3.7
TAP_BOTTOM = (1.6, 2.1)
STRAP = (2.7, 3.2)
TAP_COLUMN = (0.6, 1.1)
MP1_X = 1.7
MP1_WELL = (0.0, 10.7)
MP2_TAP_COLUMN = (13.5, 14.0)
MP2_X = 14.6
MP2_WELL = (12.9, 22.2, 1.1, 24.3)
FCAS_BUS = (0.15, 0.65)
MASTER_BUS = (2.7, 3.2)      # over the MP1 gate strap, 2 um from FCAS for less coupling
D1_JUMPER = (10.0, 11.0)
C_STUB = (6.0, 7.0)
AVDD_PADS = ((4.0, 9.4), (11.2, 16.6), (18.4, 23.8), (25.6, 31.0))
TRACK_X0, TRACK_PITCH, TRACK_W = 13.4, 1.2, 0.4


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


def ring_stack(cell, layout, x, y):
    """AVDD via stack from the guard ring's met1 to met5, laid along the ring."""
    rect(cell, layout, "met2", x - 3.0, y - 0.3, x + 3.0, y + 0.3)
    cuts(cell, layout, "via1", 0.15, 0.32, x - 2.9, y - 0.075, x + 2.9, y + 0.075)
    rect(cell, layout, "met3", x - 3.0, y - 0.4, x + 3.0, y + 0.4)
    cuts(cell, layout, "via2", 0.2, 0.4, x - 2.9, y - 0.1, x + 2.9, y + 0.1)
    rect(cell, layout, "met4", x - 3.0, y - 0.7, x + 3.0, y + 0.7)
    cuts(cell, layout, "via3", 0.2, 0.4, x - 2.9, y - 0.1, x + 2.9, y + 0.1)
    cuts(cell, layout, "via4", 0.8, 1.6, x - 2.8, y - 0.4, x + 2.8, y + 0.4)


def tap_column(cell, layout, x0, x1, y0, y1):
    """A tap column joined to the tap row below it; its cuts start clear of the row's."""
    rect(cell, layout, "tap", x0, y0, x1, y1)
    rect(cell, layout, "nsdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, layout, "li", x0, y0, x1, y1)
    cuts(cell, layout, "licon", 0.17, 0.34, x0 + 0.165, y0 + 0.8, x1 - 0.165, y1 - 0.1)


def slot(cell, layout, x, y, fraction, dummy, track, name=None):
    """One place: MP1 in the common well and, unless a dummy, MP2 in its own well beside it.

    Return the AVDD pads of MP1's source strip.
    """
    mp1_finger = round(MP1_W * fraction / MP1_FINGERS, 3)
    mp2_finger = round(MP2_W * fraction / MP2_FINGERS, 3)
    full_top = y + DIFF_Y + MP1_W / MP1_FINGERS

    # MP1, a tap row below and a tap column beside it: a 29 um finger is too tall for rows alone (LU.3)
    s1, g1 = device(cell, layout, x + MP1_X, y, MP1_L, mp1_finger, MP1_FINGERS)
    tap(cell, layout, x + TAP_COLUMN[0], s1[-1] + SD / 2, y + TAP_BOTTOM[0], y + TAP_BOTTOM[1])
    tap_column(cell, layout, x + TAP_COLUMN[0], x + TAP_COLUMN[1], y + TAP_BOTTOM[0], full_top)
    source, drain = s1[0], s1[1]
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

    # MP2 in its own well, tapped to its source
    s2, g2 = device(cell, layout, x + MP2_X, y, MP2_L, mp2_finger, MP2_FINGERS)
    rect(cell, layout, "nwell", x + MP2_WELL[0], y + MP2_WELL[2], x + MP2_WELL[1], y + MP2_WELL[3])
    mp2_top = y + DIFF_Y + MP2_W / MP2_FINGERS
    tap(cell, layout, x + MP2_TAP_COLUMN[0], s2[-1] + SD / 2, y + TAP_BOTTOM[0], y + TAP_BOTTOM[1])
    tap_column(cell, layout, x + MP2_TAP_COLUMN[0], x + MP2_TAP_COLUMN[1], y + TAP_BOTTOM[0], mp2_top)
    for centre in s2[0::2]:
        strip(cell, layout, centre, y + TAP_BOTTOM[0], mp2_top)
        cuts(cell, layout, "mcon", 0.17, 0.36, centre - 0.085, y + TAP_BOTTOM[0] + 0.1, centre + 0.085, y + TAP_BOTTOM[1] - 0.1)
    for centre in s2[1::2]:
        strip(cell, layout, centre, y + DIFF_Y, mp2_top)

    # d1: MP1 drain to MP2 sources
    rect(cell, layout, "met2", drain - 0.3, y + D1_JUMPER[0], s2[-1] + 0.3, y + D1_JUMPER[1])
    for centre in [drain] + s2[0::2]:
        via1(cell, layout, centre, y + sum(D1_JUMPER) / 2)
    cell.shapes(layout.layer(69, 5)).insert(db.DText(name, (drain + s2[0]) / 2, y + sum(D1_JUMPER) / 2))

    for centre in g1:
        rect(cell, layout, "met1", centre - 0.3, y + MASTER_BUS[0], centre + 0.3, y + STRAP[1])
        via1(cell, layout, centre, y + sum(MASTER_BUS) / 2)
    for centre in g2:
        rect(cell, layout, "met1", centre - 0.3, y + FCAS_BUS[0], centre + 0.3, y + STRAP[1])
        via1(cell, layout, centre, y + sum(FCAS_BUS) / 2)

    # C: MP2 drain to this place's track
    track_x = x + TRACK_X0 + track * TRACK_PITCH
    drains = s2[1::2]
    rect(cell, layout, "met2", min(drains[0], track_x) - 0.3, y + C_STUB[0], max(drains[-1], track_x) + 0.3, y + C_STUB[1])
    for centre in drains:
        via1(cell, layout, centre, y + sum(C_STUB) / 2)
    rect(cell, layout, "via2", track_x - 0.1, y + sum(C_STUB) / 2 - 0.1, track_x + 0.1, y + sum(C_STUB) / 2 + 0.1)
    return pads


def placement():
    """Map each grid place (column, row) to (unit, quadrant, fraction); dummies are absent."""
    half = GRID // 2
    places = {}
    quadrant = [(x, y) for x in range(1, half) for y in range(1, half)]
    radius = lambda p: (p[0] * SLOT_X) ** 2 + (p[1] * SLOT_Y) ** 2
    quadrant.sort(key=lambda p: (radius(p), p))
    # master at the place nearest the mean radius; thermometer units alternate inner and outer places
    mean = sum(radius(p) for p in quadrant) / len(quadrant)
    master = min(quadrant, key=lambda p: abs(radius(p) - mean))
    rest = [p for p in quadrant if p != master]
    order = []
    while rest:
        order.append(rest.pop(0))
        if rest:
            order.append(rest.pop())
    assignment = dict(zip(list(range(15)), order))
    assignment[19] = master
    for unit, (x, y) in assignment.items():
        for name, (sx, sy) in zip("abcd", [(1, 1), (-1, 1), (-1, -1), (1, -1)]):
            places[(half + sx * x, half + sy * y)] = (unit, name, 1.0)
    # the 2-LSB and 1-LSB units beside the centre, the nearer neighbours at this place pitch
    places[(half, half + 1)] = (15, "a", 1.0)
    places[(half, half - 1)] = (15, "b", 1.0)
    places[(half, half)] = (16, "a", 1.0)
    places[(half + 1, half)] = (17, "a", 0.5)
    places[(half - 1, half)] = (18, "a", 0.25)
    return places


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    places = placement()
    active_rows = sorted({row for (_, row) in places})
    pads = {}
    tracks = {}

    for column in range(GRID):
        for row in range(GRID):
            x, y = column * SLOT_X, row * SLOT_Y
            entry = places.get((column, row))
            track = active_rows.index(row) if entry else 0
            name = f"d1_{entry[0]}{entry[1]}" if entry else None
            found = slot(top, layout, x, y, entry[2] if entry else 1.0, entry is None, track, name)
            if entry:
                pads[entry[:2]] = found
                tracks[entry[:2]] = (x + TRACK_X0 + track * TRACK_PITCH, y + sum(C_STUB) / 2)

    width = GRID * SLOT_X
    height = (GRID - 1) * SLOT_Y + DIFF_Y + MP1_W / MP1_FINGERS + 1.5
    right = (GRID - 1) * SLOT_X + MP2_WELL[1] + 2.2

    # common well: one stripe a column, joined by the guard ring
    for column in range(GRID):
        rect(top, layout, "nwell", column * SLOT_X + MP1_WELL[0], -1.1, column * SLOT_X + MP1_WELL[1], height)
    ring = (-2.0, -3.1, right + 2.0, height + 2.0)
    rect(top, layout, "nwell", ring[0], ring[1], ring[2], -1.1)
    rect(top, layout, "nwell", ring[0], height, ring[2], ring[3])
    rect(top, layout, "nwell", ring[0], ring[1], 0.0, ring[3])
    rect(top, layout, "nwell", right, ring[1], ring[2], ring[3])
    middle = ((ring[0] + 0.0) / 2, (ring[1] - 1.1) / 2, (right + ring[2]) / 2, (height + ring[3]) / 2)
    for y in (middle[1], middle[3]):
        tap(top, layout, middle[0] - 0.25, middle[2] + 0.25, y - 0.25, y + 0.25)
        rect(top, layout, "met1", middle[0] - 0.3, y - 0.3, middle[2] + 0.3, y + 0.3)
        cuts(top, layout, "mcon", 0.17, 0.36, middle[0] - 0.085, y - 0.085, middle[2] + 0.085, y + 0.085)
    for x in (middle[0], middle[2]):
        # cuts stop short of the corners, where the sides' cut rows would overlap
        rect(top, layout, "tap", x - 0.25, middle[1] - 0.25, x + 0.25, middle[3] + 0.25)
        rect(top, layout, "nsdm", x - 0.45, middle[1] - 0.45, x + 0.45, middle[3] + 0.45)
        rect(top, layout, "li", x - 0.25, middle[1] - 0.25, x + 0.25, middle[3] + 0.25)
        cuts(top, layout, "licon", 0.17, 0.34, x - 0.085, middle[1] + 0.6, x + 0.085, middle[3] - 0.6)
        rect(top, layout, "met1", x - 0.3, middle[1] - 0.3, x + 0.3, middle[3] + 0.3)
        cuts(top, layout, "mcon", 0.17, 0.36, x - 0.085, middle[1] + 0.6, x + 0.085, middle[3] - 0.6)
    for column in range(GRID):
        for y in (middle[1], middle[3]):
            ring_stack(top, layout, column * SLOT_X + 8.5, y)
    rect(top, layout, "hvi", ring[0] - 1.0, ring[1] - 1.0, ring[2] + 1.0, ring[3] + 1.0)

    # MASTER and FCAS: met2 buses along each row, met3 spines on the left
    spine = {"MASTER": -8.0, "FCAS": -6.0}
    for row in active_rows:
        y = row * SLOT_Y
        rect(top, layout, "met2", spine["MASTER"] - 0.3, y + MASTER_BUS[0], right, y + MASTER_BUS[1])
        rect(top, layout, "met2", spine["FCAS"] - 0.3, y + FCAS_BUS[0], right, y + FCAS_BUS[1])
        for name, bus in (("MASTER", MASTER_BUS), ("FCAS", FCAS_BUS)):
            centre = y + sum(bus) / 2
            rect(top, layout, "via2", spine[name] - 0.1, centre - 0.1, spine[name] + 0.1, centre + 0.1)
    for name, x in spine.items():
        label(top, layout, "met3", name, x - 0.3, active_rows[0] * SLOT_Y + FCAS_BUS[0] - 0.1,
              x + 0.3, active_rows[-1] * SLOT_Y + MASTER_BUS[1] + 0.1)

    # C: one met3 track a place up to the met4 bus of its unit above the array
    channel = ring[3] + 2.0
    buses = {}
    for (unit, name), (x, y) in tracks.items():
        bus_y = channel + unit * 1.2
        buses.setdefault(unit, []).append(x)
        rect(top, layout, "met3", x - TRACK_W / 2, y - 0.3, x + TRACK_W / 2, bus_y + 0.35)
        rect(top, layout, "via3", x - 0.1, bus_y - 0.1, x + 0.1, bus_y + 0.1)
    for unit, xs in buses.items():
        bus_y = channel + unit * 1.2
        label(top, layout, "met4", f"C{unit}", spine["MASTER"], bus_y - 0.35, max(xs) + 0.35, bus_y + 0.35)

    # AVDD: met5 over the array, fed from a tab at the bottom centre
    plane = (ring[0], ring[1], ring[2], ring[3])
    rect(top, layout, "met5", *plane)
    tab = (width / 2 - 10.0, ring[1] - 12.0, width / 2 + 10.0, ring[1])
    label(top, layout, "met5", "AVDD", *tab)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    top.flatten(True)
    layout.write(str(GDS))
    return layout, top, places, pads, plane, tab


def plane_solve(plane, tab, injections, step=2.0, tolerance=1e-12):
    """Potential drop on the met5 plane for a set of point currents, by conjugate gradients.

    Nodes on a square grid of the plane; the tab's edge is held at 0 V.
    """
    x0, y0, x1, y1 = plane
    nx, ny = int(round((x1 - x0) / step)) + 1, int(round((y1 - y0) / step)) + 1
    conductance = 1 / SHEET["met5"]
    fixed = numpy.zeros((ny, nx), bool)
    tab_columns = [i for i in range(nx) if tab[0] <= x0 + i * step <= tab[2]]
    fixed[0, tab_columns] = True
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


def report(layout, top, places, pads, plane, tab):
    box = top.dbbox()
    print(f"array: {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um^2 "
          f"({box.width() * box.height() / 1e6:.4f} mm^2)")

    # wells on MP2 sources: place pitch against MP2 sharing the common well (diffusion gap 1 um)
    shared = MP1_X + MP1_FINGERS * MP1_L + (MP1_FINGERS + 1) * SD + 1.0 + MP2_FINGERS * MP2_L + (MP2_FINGERS + 1) * SD + 1.0
    places_total = GRID * GRID
    cost = (SLOT_X - shared) * SLOT_Y
    print(f"MP2 wells: {len(places)} on their own sources; the place pitch grows by {SLOT_X - shared:.1f} um, "
          f"{cost:.1f} um^2 a place, {cost * places_total:.0f} um^2 over the {places_total} places "
          f"({100 * cost * places_total / (box.width() * box.height()):.1f} % of the array)")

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
    view.save_image(str(PNG), 900, 700)


def main():
    layout, top, places, pads, plane, tab = draw()
    print(f"wrote {GDS.relative_to(ROOT)}")
    report(layout, top, places, pads, plane, tab)
    if "--no-picture" not in sys.argv:
        picture(layout)
        print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
