import argparse
import math
import sys
from pathlib import Path

import numpy as np

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# one MP1 sub-device of 4 LSB (cells/unit_array.spice); a gate's weight is its W/L against this one's
SUB_DEVICE = 28.92 / 6.4
SUB_DEVICE_LSB = 4
WEIGHTS = {**{unit: 16 for unit in range(15)}, 15: 8, 16: 4, 17: 2, 18: 1, 19: 16}
SLOPE = 0.01             # 1 %/mm, the gradient the plan's INL budget gives 0.10 LSB
INL_LIMIT = 0.10
DIRECTIONS = (0, 45, 90, 135)


class GeometryError(ValueError):
    pass


def read_gates(path):
    """Each MP1 gate of the drawn array: (unit, x, y, width along x, height along y, weight in LSB).

    A gate is poly over diffusion whose poly reaches MASTER; its unit is the C port that the MP2 on its drain's net
    drives. Dummies (gate on AVDD) and MP2 gates (on FCAS) are left out.
    """
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise GeometryError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GeometryError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_text") for name, spec in TEXTS.items()}
    gate = layers["diff"] & layers["poly"]
    sd = layers["diff"] - layers["poly"]
    l2n.register(sd, "sd")
    l2n.register(gate, "gate")

    # wiring from diffusion and poly up to met5
    chain = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
    for name in chain + ["poly", "tap"]:
        l2n.connect(layers[name])
    l2n.connect(sd)
    l2n.connect(sd, layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    def net(layer, x, y):
        found = l2n.probe_net(layer, db.DPoint(x, y))
        return found.expanded_name() if found else None

    mp1, mp2 = [], []
    for polygon in gate.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        cx, cy = box.center().x, box.center().y
        gate_net = net(layers["poly"], cx, cy)
        sides = (net(sd, box.left - 0.1, cy), net(sd, box.right + 0.1, cy))
        if gate_net == "MASTER":
            mp1.append((box, sides))
        elif gate_net == "FCAS":
            mp2.append(sides)
    if not mp1:
        raise GeometryError(f"{path}: no MP1 gate on MASTER")

    # each d1 net's unit, from the C port across its MP2
    owner = {}
    for sides in mp2:
        for d1, other in (sides, sides[::-1]):
            if other and other.startswith("C") and other[1:].isdigit():
                owner.setdefault(d1, set()).add(int(other[1:]))

    gates = []
    for box, sides in mp1:
        drains = [side for side in sides if side != "AVDD"]
        if len(drains) != 1 or "AVDD" not in sides:
            raise GeometryError(f"MP1 gate at ({box.center().x:.2f}, {box.center().y:.2f}) has sides {sides}")
        units = owner.get(drains[0], set())
        if len(units) != 1:
            raise GeometryError(f"MP1 gate at ({box.center().x:.2f}, {box.center().y:.2f}): its drain net "
                                f"{drains[0]} drives {sorted(units) or 'no'} C port")
        weight = SUB_DEVICE_LSB * (box.height() / box.width()) / SUB_DEVICE
        gates.append((next(iter(units)), box.center().x, box.center().y, box.width(), box.height(), weight))
    check_weights(gates)
    return gates


def check_weights(gates):
    """Every unit present with its drawn weight, within 1 %."""
    drawn = {}
    for unit, *_, weight in gates:
        drawn[unit] = drawn.get(unit, 0.0) + weight
    if sorted(drawn) != sorted(WEIGHTS):
        raise GeometryError(f"units drawn {sorted(drawn)}, expected {sorted(WEIGHTS)}")
    for unit, weight in WEIGHTS.items():
        if abs(drawn[unit] - weight) > 0.01 * weight:
            raise GeometryError(f"unit C{unit} draws {drawn[unit]:.3f} LSB of MP1, expected {weight}")


def netlist_weights(path):
    """Each unit's MP1 weight in LSB in an extracted netlist of the array, and its count of MP1 devices."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such netlist")
    mp1, owner, count, inside = {}, {}, 0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "unit_array"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) >= 6:
            drain, gate, source = words[1:4]
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                ratio = float(sizes["w"]) / float(sizes["l"])
            except (KeyError, ValueError):
                raise GeometryError(f"{path}: no W and L in {line.strip()!r}") from None
            if gate == "MASTER" and source == "AVDD" and drain != "AVDD":
                mp1[drain] = mp1.get(drain, 0.0) + SUB_DEVICE_LSB * ratio / SUB_DEVICE
                count += 1
            elif gate == "FCAS":
                for d1, other in ((source, drain), (drain, source)):
                    if other.startswith("C") and other[1:].isdigit():
                        owner[d1] = int(other[1:])
    if not mp1:
        raise GeometryError(f"{path}: no MP1 device in unit_array")
    weights = {}
    for d1, weight in mp1.items():
        if d1 not in owner:
            raise GeometryError(f"{path}: MP1 drain net {d1} reaches no C port")
        weights[owner[d1]] = weights.get(owner[d1], 0.0) + weight
    return weights, count


def match_netlist(gates, path):
    """The extracted netlist holds the MP1 devices traced from the GDS: the same count and each unit's weight."""
    weights, count = netlist_weights(path)
    drawn = {}
    for unit, *_, weight in gates:
        drawn[unit] = drawn.get(unit, 0.0) + weight
    if count != len(gates) or sorted(weights) != sorted(drawn):
        raise GeometryError(f"{path}: {count} MP1 devices on units {sorted(weights)}, the GDS has {len(gates)} on "
                            f"{sorted(drawn)}")
    for unit, weight in drawn.items():
        if abs(weights[unit] - weight) > 0.01 * weight:
            raise GeometryError(f"{path}: C{unit} has {weights[unit]:.3f} LSB of MP1, the GDS {weight:.3f}")


def centre_and_reach(gates):
    """The array's centre and half-extent (um) over every MP1 gate."""
    xs = [x - w / 2 for _, x, _, w, _, _ in gates] + [x + w / 2 for _, x, _, w, _, _ in gates]
    ys = [y - h / 2 for _, _, y, _, h, _ in gates] + [y + h / 2 for _, _, y, _, h, _ in gates]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2), ((max(xs) - min(xs)) / 2, (max(ys) - min(ys)) / 2)


def centroids(gates, centre):
    """Each unit's weighted centroid, relative to centre (um)."""
    sums = {}
    for unit, x, y, _, _, weight in gates:
        total = sums.setdefault(unit, [0.0, 0.0, 0.0])
        total[0] += weight * (x - centre[0])
        total[1] += weight * (y - centre[1])
        total[2] += weight
    return {unit: (sx / total, sy / total) for unit, (sx, sy, total) in sums.items()}


def unit_errors(gates, centre, reach, angle, kind, slope=SLOPE):
    """Each unit's current error in LSB under a gradient along angle (degrees) through centre.

    kind "linear": slope per mm along the direction. kind "quadratic": k d^2 with 2 k R = slope, R the array's
    reach along the direction, so both have the same slope at the edge. A gate's error is the mean over its area.
    """
    c, s = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    edge = (reach[0] * abs(c) + reach[1] * abs(s)) * 1e-3
    errors = {}
    for unit, x, y, w, h, weight in gates:
        d = ((x - centre[0]) * c + (y - centre[1]) * s) * 1e-3
        if kind == "linear":
            relative = slope * d
        elif kind == "quadratic":
            spread = ((w * c) ** 2 + (h * s) ** 2) / 12 * 1e-6
            relative = slope / (2 * edge) * (d * d + spread)
        else:
            raise ValueError(kind)
        errors[unit] = errors.get(unit, 0.0) + weight * relative
    return errors


def code_currents(errors):
    """Output current in LSB at each of the 256 codes: thermometer units C0 first, binary bits on C15 to C18."""
    currents = np.zeros(256)
    for code in range(256):
        on = list(range(code >> 4)) + [15 + bit for bit in range(4) if code >> (3 - bit) & 1]
        currents[code] = sum(WEIGHTS[unit] + errors.get(unit, 0.0) for unit in on)
    return currents


def worst_inl(errors):
    """Largest |INL| in LSB against the endpoint line, over all 256 codes."""
    currents = code_currents(errors)
    lsb = (currents[-1] - currents[0]) / 255
    return float(np.max(np.abs((currents - currents[0]) / lsb - np.arange(256))))


def report(gates):
    centre, reach = centre_and_reach(gates)
    offsets = centroids(gates, centre)
    figures = {}
    print(f"MP1 gates: {len(gates)}, array centre ({centre[0]:.3f}, {centre[1]:.3f}) um, "
          f"reach {reach[0]:.1f} x {reach[1]:.1f} um")
    print("unit  LSB  centroid offset (um)")
    for unit in sorted(offsets):
        dx, dy = offsets[unit]
        print(f"C{unit:<4} {WEIGHTS[unit]:3d}  ({dx:8.4f}, {dy:8.4f})  {math.hypot(dx, dy):8.4f}")

    # units drawn in more than one place share the array's centre; C17 and C18 are one sub-device each
    shared = [unit for unit in offsets if sum(1 for g in gates if g[0] == unit) > 1]
    worst = max(shared, key=lambda unit: (math.hypot(*offsets[unit]), unit))
    figures["centroid_offset_um"] = math.hypot(*offsets[worst])
    print(f"worst centroid offset, units in two places or more: C{worst}, {figures['centroid_offset_um']:.4f} um")

    print("gradient, 1 %/mm       worst unit error (LSB)  INL (LSB)")
    inl = 0.0
    for kind in ("linear", "quadratic"):
        for angle in DIRECTIONS:
            errors = unit_errors(gates, centre, reach, angle, kind)
            each = worst_inl(errors)
            unit = max(errors, key=lambda u: (abs(errors[u]), u))
            print(f"{kind:<9} {angle:3d} deg     C{unit:<3} {errors[unit]:+.5f}          {each:.5f}")
            inl = max(inl, each)
    figures["gradient_inl_lsb"] = inl
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 scripts/array_geometry.py")
    parser.add_argument("gds", help="the drawn unit array")
    parser.add_argument("--netlist", help="its extracted netlist, which must hold the same MP1 devices")
    args = parser.parse_args(argv)
    try:
        gates = read_gates(args.gds)
        if args.netlist is not None:
            match_netlist(gates, args.netlist)
            print(f"{args.netlist}: the same {len(gates)} MP1 devices and unit weights as the GDS")
        figures = report(gates)
    except GeometryError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    if figures["gradient_inl_lsb"] > INL_LIMIT:
        print(f"gradient INL {figures['gradient_inl_lsb']:.4f} LSB is over {INL_LIMIT} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
