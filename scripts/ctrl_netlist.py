#!/usr/bin/env python3
"""Write the Yosys JSON netlist of oshtap_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells,
or compare two such subcircuits cell by cell.

Each cell's pins are taken in the order of the kit's own SPICE subcircuit and connected
by name, because that order (inputs, VGND VNB VPB VPWR, outputs) differs from the
Liberty and Verilog order. Taps, fill and decap cells carry no signal and are left out.
"""

import json
import os
import re
import sys

TOP = "oshtap_ctrl"
TOP_PORTS = ["vdd", "vss", "clk", "hold", "rst_n", "en", "core_ok", "code0", "code1", "code2", "chop", "fast", "step"] + [
    f"sel{k}" for k in range(8)
]
RAILS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd_\d+|tap_\d+|fill_\d+|decap_\d+)")


def kit_spice_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("ctrl_netlist: PDK_ROOT is not set")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_kit_pins(path):
    """Return the pin list of every .subckt in the kit file, continuation lines joined."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    """code[0] becomes code0, and anything SPICE dislikes becomes an underscore."""
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """Map every bit number to one net name, preferring ports, then named wires."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise SystemExit(f"port {port} is tied to a constant, which needs a tie cell")
            label = spice_name(port) if len(bits) == 1 else f"{spice_name(port)}{index}"
            if bit in names and names[bit] != label:
                raise SystemExit(f"ports {names[bit]} and {label} share one net, which needs a buffer cell")
            names[bit] = label
    for wire, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                names[bit] = f"net{bit}"
            else:
                names[bit] = spice_name(wire) if len(bits) == 1 else f"{spice_name(wire)}{index}"
    return names


def instance_names(cells):
    """SPICE names of the kept cells, in the order of their names in the netlist."""
    names = {}
    taken = set()
    for cell_name in sorted(cells):
        if PHYSICAL_ONLY.fullmatch(cells[cell_name]["type"]):
            continue
        name = "X" + spice_name(cell_name)
        if name in taken:
            raise SystemExit(f"cell {cell_name} would take the SPICE name {name} a second time")
        taken.add(name)
        names[cell_name] = name
    return names


def read_subcircuit(path):
    """Ports and cells of the oshtap_ctrl subcircuit of a file this script wrote.

    Each cell maps its instance name to its type and its nodes in the kit's pin order,
    which is a connection by pin name.
    """
    ports = None
    cells = {}
    inside = False
    try:
        text = open(path).read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == TOP:
            if ports is not None:
                raise SystemExit(f"{path}:{number}: a second subcircuit {TOP}")
            ports = words[2:]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 3:
            if words[0] in cells:
                raise SystemExit(f"{path}:{number}: instance {words[0]} appears twice")
            cells[words[0]] = (words[-1], tuple(words[1:-1]))
        else:
            raise SystemExit(f"{path}:{number}: unparsed line: {line.rstrip()}")
    if ports is None or inside:
        raise SystemExit(f"{path}: no whole subcircuit {TOP}")
    if not cells:
        raise SystemExit(f"{path}: subcircuit {TOP} holds no cells")
    return ports, cells


def differences(first, second):
    """Every difference in ports, cells and connections between two read subcircuits."""
    found = []
    (ports_a, cells_a), (ports_b, cells_b) = first, second
    if ports_a != ports_b:
        found.append(f"ports differ: {' '.join(ports_a)} against {' '.join(ports_b)}")
    for name in sorted(set(cells_a) | set(cells_b)):
        if name not in cells_b:
            found.append(f"{name} ({cells_a[name][0]}) is only in the first")
        elif name not in cells_a:
            found.append(f"{name} ({cells_b[name][0]}) is only in the second")
        elif cells_a[name] != cells_b[name]:
            found.append(f"{name}: {' '.join(cells_a[name][1])} {cells_a[name][0]} against "
                         f"{' '.join(cells_b[name][1])} {cells_b[name][0]}")
    return found


def compare(first, second):
    found = differences(read_subcircuit(first), read_subcircuit(second))
    if found:
        print(f"{first} and {second} differ ({len(found)} differences):", file=sys.stderr)
        for line in found[:20]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"{first} and {second} hold the same cells and connections")
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        sys.exit(compare(sys.argv[2], sys.argv[3]))
    if len(sys.argv) != 3:
        raise SystemExit("usage: ctrl_netlist.py NETLIST.json OUTPUT.spice | --compare FIRST.spice SECOND.spice")
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        design = json.load(handle)
    module = design["modules"][TOP]
    kit_pins = read_kit_pins(kit_spice_path())
    names = net_names(module)
    instances = instance_names(module["cells"])

    ports = set(TOP_PORTS) - {"vdd", "vss"}
    found = {names[bit] for info in module["ports"].values() for bit in info["bits"]}
    if found != ports:
        raise SystemExit(f"port mismatch: missing {sorted(ports - found)}, extra {sorted(found - ports)}")

    lines = [
        f"* Generated by scripts/ctrl_netlist.py from {os.path.basename(source)}, do not edit",
        "* oshtap_ctrl as sky130_fd_sc_hd cells",
        ".subckt " + " ".join([TOP] + TOP_PORTS),
    ]
    counts = {}
    for cell_name, instance in instances.items():
        cell = module["cells"][cell_name]
        kind = cell["type"]
        if kind not in kit_pins:
            raise SystemExit(f"cell {cell_name} of type {kind} has no subcircuit in the kit")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in RAILS:
                nodes.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                if cell.get("port_directions", {}).get(pin, "output") != "output":
                    raise SystemExit(f"input {pin} of cell {cell_name} is not connected")
                nodes.append(f"unused_{instance[1:]}_{pin}")
                continue
            if len(bits) != 1:
                raise SystemExit(f"pin {pin} of cell {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            nodes.append(CONSTANTS[bit] if isinstance(bit, str) else names[bit])
        extra = set(cell["connections"]) - set(kit_pins[kind])
        if extra:
            raise SystemExit(f"cell {cell_name} uses pins {sorted(extra)} that {kind} lacks")
        lines.append(f"{instance} " + " ".join(nodes) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(".ends")

    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    total = sum(counts.values())
    print(f"{target}: {total} cells")
    for kind in sorted(counts):
        print(f"  {counts[kind]:3d} {kind}")


if __name__ == "__main__":
    main()
