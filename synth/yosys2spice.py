#!/usr/bin/env python3
"""Write a Yosys netlist of kit standard cells as a SPICE subcircuit.

    yosys2spice.py NETLIST.json KIT.spice TOP > TOP.spice

NETLIST.json is Yosys's write_json after mapping onto the kit's cells;
KIT.spice is the kit's cell netlist (its .subckt lines give each cell's node
order, VDD and VSS last). The output is `.subckt TOP` with TOP's ports in
their RTL order, a bus NAME[3:0] written as NAME0..NAME3, then VDD VSS, and
one X line for each cell instance with its nodes in the kit's order.

It fails (exit 1, nothing written) on a cell that the kit does not have, a
pin that the kit's cell does not have, an input pin left open, a constant or
undefined bit on any connection, and two ports on one net.
"""

import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def kit_subckts(path):
    """Map each .subckt name in the kit's netlist to its list of nodes."""
    cells = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


def spice_name(name):
    """A Yosys name as a SPICE node or instance name."""
    name = name.lstrip("\\$")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.strip("_") or "n"


def convert(design, kit, top):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    mod = modules[top]

    # Port bits keep the port's name: NAME for one bit, NAME<i> on a bus.
    ports = []
    names = {}
    for pname, port in mod["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for i, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {pname} bit {i} is the constant {bit!r}")
            node = pname if len(bits) == 1 else f"{pname}{offset + i}"
            if node in SUPPLIES:
                raise NetlistError(f"port {node} clashes with a supply name")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} are one net")
            names[bit] = node
            ports.append(node)

    # Other nets: a visible name if Yosys kept one, else n<bit>.
    taken = set(names.values()) | set(SUPPLIES)
    for nname, net in sorted(mod.get("netnames", {}).items(),
                             key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(nname) + (f"_{i}" if len(bits) > 1 else "")
            if net.get("hide_name", 0):
                base = f"n{bit}"
            node = base
            while node in taken:
                node = f"{base}_{bit}"
                base = node
            names[bit] = node
            taken.add(node)

    lines = []
    instances = set()
    for cname, cell in mod["cells"].items():
        ctype = cell["type"]
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: type {ctype} is not a kit cell")
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        for pin in conns:
            if pin not in kit[ctype]:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not in the kit's .subckt")
        # Yosys's own names (hide_name) are long: number those instead.
        if cell.get("hide_name", 0):
            inst = f"X{len(lines)}_{ctype.replace('sg13g2_', '')}"
        else:
            inst = "X" + spice_name(cname)
        while inst in instances:
            inst += "_"
        instances.add(inst)
        nodes = []
        for pin in kit[ctype]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = conns.get(pin)
            if bits is None or len(bits) == 0:
                if dirs.get(pin) == "output":
                    nodes.append(f"nc_{inst[1:]}_{pin}")
                    continue
                raise NetlistError(f"cell {cname} ({ctype}): input pin {pin} is open")
            if len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is tied to the constant {bit!r}")
            if bit not in names:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is on net {bit}, which has no name")
            nodes.append(names[bit])
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")

    if not lines:
        raise NetlistError(f"module {top} has no cells")
    return ports, lines


def wrap(head, words, width=78):
    """SPICE lines of head and words, continued with '+' past width."""
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    json_path, kit_path, top = argv[1:]
    try:
        with open(json_path) as f:
            design = json.load(f)
        kit = kit_subckts(kit_path)
        ports, lines = convert(design, kit, top)
    except (OSError, ValueError, KeyError, NetlistError) as err:
        sys.stderr.write(f"yosys2spice: {err}\n")
        return 1
    out = [
        f"* {top}: generated by synth/yosys2spice.py from Yosys's netlist of",
        f"* rtl/{top}.sv on the kit's sg13g2_stdcell cells. Do not edit.",
    ]
    out += wrap(f".subckt {top}", ports + list(SUPPLIES))
    out += lines
    out.append(f".ends {top}")
    sys.stdout.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
