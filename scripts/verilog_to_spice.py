#!/usr/bin/env python3
import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"

PORT_ORDER = (
    ["DVDD", "VSS", "CLK", "TEST"]
    + [f"D{i}" for i in range(8)]
    + ["CMP"]
    + [f"DATA{i}" for i in range(20)]
    + [f"TSEL{i}" for i in range(16)]
    + ["IRST", "SDO", "DCLK", "CCLK"]
)

# output ports that leave the block through a kit cell of their own; none since sdo_driver drives the pin
DRIVERS = {}

IDENTIFIER = r"\\\S+\s|[A-Za-z_][\w$]*(?:\s*\[\d+\])?"


def fail(message):
    sys.exit(f"verilog_to_spice: {message}")


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE):
        name = match.group(1)
        if name.startswith(CELL_PREFIX):
            pins[name] = [pin for pin in match.group(2).split() if "=" not in pin]
    if not pins:
        fail(f"no {CELL_PREFIX} cells in {path}")
    return pins


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return re.sub(r"\s+", "", token)


def split_bits(expression):
    expression = expression.strip()
    if expression.startswith("{"):
        if not expression.endswith("}"):
            fail(f"unbalanced concatenation: {expression}")
        expression = expression[1:-1]
    bits = [match.group(0) for match in re.finditer(IDENTIFIER + r"|\d+'[hb][0-9a-fA-F]+", expression + " ")]
    for bit in bits:
        if "'" in bit:
            fail(f"constant {bit} left in the netlist; map constants with hilomap")
    return [net_name(bit) for bit in bits]


def parse_netlist(path):
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)

    modules = re.findall(r"\bmodule\s+(\S+?)\s*\(", text)
    if len(modules) != 1:
        fail(f"expected one module in {path}, found {len(modules)}")

    ports = [net_name(m.group(1)) for m in re.finditer(r"\b(?:input|output)\s+(" + IDENTIFIER + r")\s*;", text)]

    aliases = []
    for match in re.finditer(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", text, re.DOTALL):
        left, right = split_bits(match.group(1)), split_bits(match.group(2))
        if len(left) != len(right):
            fail(f"assign widths differ: {match.group(0)}")
        aliases.extend(zip(left, right))

    instances = []
    pattern = r"^\s*(" + CELL_PREFIX + r"\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\)\s*;"
    for match in re.finditer(pattern, text, re.MULTILINE | re.DOTALL):
        cell, name, body = match.group(1), net_name(match.group(2)), match.group(3)
        connections = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", body, re.DOTALL):
            bits = split_bits(pin.group(2)) if pin.group(2) else []
            if len(bits) > 1:
                fail(f"{name}.{pin.group(1)} connects {len(bits)} bits")
            connections[pin.group(1)] = bits[0] if bits else None
        instances.append((cell, name, connections))

    other = re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.MULTILINE)
    unknown = sorted({word for word in other if word not in ("module",) and not word.startswith(CELL_PREFIX)})
    if unknown:
        fail(f"instances of cells outside the kit library: {', '.join(unknown)}")
    if not instances:
        fail(f"no cell instances in {path}")
    return ports, aliases, instances


def spice_port(verilog_port):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", verilog_port)
    name = f"{match.group(1)}{match.group(2)}" if match else verilog_port
    return name.upper()


def main():
    parser = argparse.ArgumentParser(description="write the synthesised logic as a SPICE subcircuit of kit cells")
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--top", default="mitcas_logic")
    args = parser.parse_args()

    cell_pins = read_cell_pins(args.cells)
    ports, aliases, instances = parse_netlist(args.netlist)

    # port names
    port_map = {port: spice_port(port) for port in ports}
    expected = set(PORT_ORDER) - set(SUPPLY_PINS.values())
    if set(port_map.values()) != expected:
        missing = sorted(expected - set(port_map.values()))
        extra = sorted(set(port_map.values()) - expected)
        fail(f"netlist ports differ from the fixed order (missing {missing}, extra {extra})")

    # merge assigned nets
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        root_left, root_right = find(left), find(right)
        if root_left == root_right:
            continue
        if root_left in port_map and root_right in port_map:
            fail(f"ports {left} and {right} are one net")
        if root_left in port_map:
            parent[root_right] = root_left
        else:
            parent[root_left] = root_right

    # node names
    nodes = {}
    used = set(PORT_ORDER) | {f"N_{port}_LAUNCH" for port in DRIVERS}

    def node(net):
        root = find(net)
        if root in port_map:
            port = port_map[root]
            return f"n_{port.lower()}_launch" if port in DRIVERS else port
        if root not in nodes:
            base = "n_" + re.sub(r"[^\w]", "_", root).strip("_")
            name, index = base, 1
            while name.upper() in used:
                name, index = f"{base}_{index}", index + 1
            used.add(name.upper())
            nodes[root] = name
        return nodes[root]

    lines = [
        f"* generated by scripts/verilog_to_spice.py from the synthesised netlist {args.netlist}; do not edit",
        f".subckt {args.top} " + " ".join(PORT_ORDER[:13]),
        "+ " + " ".join(PORT_ORDER[13:33]),
        "+ " + " ".join(PORT_ORDER[33:]),
    ]
    for cell, name, connections in instances:
        if cell not in cell_pins:
            fail(f"{cell} is not in {args.cells}")
        terminals = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                terminals.append(node(connections[pin]))
            elif pin in connections:
                terminals.append(node(f"open_{name}_{pin}"))
            else:
                fail(f"{name} ({cell}) leaves pin {pin} out")
        stray = set(connections) - set(cell_pins[cell])
        if stray:
            fail(f"{name} ({cell}) has pins the kit cell lacks: {sorted(stray)}")
        instance = "x" + re.sub(r"[^\w]", "_", name).strip("_")
        lines.append(f"{instance} {' '.join(terminals)} {cell}")
    for port, cell in DRIVERS.items():
        if cell not in cell_pins:
            fail(f"{cell} is not in {args.cells}")
        terminals = {"A": f"n_{port.lower()}_launch", "X": port, **SUPPLY_PINS}
        lines.append(f"xdriver_{port.lower()} {' '.join(terminals[pin] for pin in cell_pins[cell])} {cell}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{args.output}: {len(instances)} cells")


if __name__ == "__main__":
    main()
