#!/usr/bin/env python3
"""Write the synthesised logic as a SPICE subcircuit of sg13g2 standard cells.

Yosys' own write_spice orders cell pins alphabetically and drops the supplies, while the
kit's cell netlists have their own pin order, so pins are mapped here by name.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def kit_pin_orders(path):
    orders = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def node(name, bits, index, offset=0):
    base = re.sub(r"\W", "_", name).strip("_")
    return base if len(bits) == 1 else f"{base}_{index + offset}"


def bit_names(module):
    """Net number to SPICE node name. Ports name their nets first, and no two ports may share one."""
    names = {}
    for name, port in module["ports"].items():
        offset = module["netnames"].get(name, {}).get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name} bit {index} is tied to constant {bit}")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {name} share one net; buffer one of them in synthesis")
            names[bit] = node(name, port["bits"], index, offset)
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node(name, net["bits"], index, net.get("offset", 0))
    return names


def port_list(module, names, order):
    """Port nodes in the given order of port names. Ports split into bits (name[N]) follow their index."""
    groups = {}
    for port in module["ports"]:
        match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        base, index = (match[1], int(match[2])) if match else (port, 0)
        groups.setdefault(base, []).append((index, port))
    if sorted(order) != sorted(groups):
        raise SystemExit(f"port order {' '.join(order)} does not list the ports {' '.join(groups)}")
    return [names[bit] for name in order for _, port in sorted(groups[name]) for bit in module["ports"][port]["bits"]]


def write(design, top, kit, out, order):
    module = design["modules"][top]
    orders = kit_pin_orders(kit)
    names = bit_names(module)
    lines = [f".subckt {top} vddd vss " + " ".join(port_list(module, names, order))]

    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"{top}: cell {name} is a {kind}, which the kit's netlist does not define")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                raise SystemExit(f"{top}: pin {pin} of {name} ({kind}) is not connected to one net")
            bit = bits[0]
            if bit in ("0", "1", "x", "z"):
                raise SystemExit(f"{top}: pin {pin} of {name} is tied to constant {bit}; map constants to tie cells")
            nodes.append(names[bit])
        lines.append(f"xcell{index} " + " ".join(nodes) + f" {kind}")

    lines.append(f".ends {top}")
    Path(out).write_text(f"* {top}: written by scripts/logic_spice.py from the Yosys netlist, do not edit\n"
                         + "\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--top", default="wastro_logic")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS))
    arguments = parser.parse_args()
    write(json.loads(Path(arguments.json).read_text()), arguments.top, arguments.kit, arguments.out, arguments.ports.split())


if __name__ == "__main__":
    sys.exit(main())
