#!/usr/bin/env python3
"""Towlo routed logic as a cell netlist"""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCIRCUIT = "towlo_logic"
PORTS = (["VDD", "VSS", "REFCLK", "DIVCLK", "EN", "TM", "WIN0", "WIN1"]
         + [f"LO{bit}" for bit in range(17)] + [f"HI{bit}" for bit in range(17)] + ["PASS"])
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def clean_name(name):
    """Drop a Verilog escape and its closing blank."""
    return name[1:] if name.startswith("\\") else name


def read_cell_library(text):
    """Map each subcircuit to its port list, its text and whether it holds devices."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            body = [lines[index]]
            index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            if index == len(lines):
                raise NetlistError(f"subcircuit {name} has no .ends")
            body.append(lines[index])
            devices = any(line.strip() and line.strip()[0].isalpha() for line in body[1:-1])
            cells[name] = {"ports": ports, "text": "\n".join(body), "devices": devices}
        index += 1
    if not cells:
        raise NetlistError("the cell library holds no subcircuits")
    return cells


def read_output_pins(lef_text):
    """Output pins of each macro in a LEF, which a netlist may leave unconnected."""
    outputs = {}
    macro = pin = None
    for line in lef_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro, pin = words[1], None
            outputs[macro] = set()
        elif macro and len(words) >= 2 and words[0] == "PIN":
            pin = words[1]
        elif macro and pin and len(words) >= 2 and words[0] == "DIRECTION" and words[1] == "OUTPUT":
            outputs[macro].add(pin)
    return outputs


def split_statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(statement.split()) for statement in text.split(";") if statement.strip()]


def port_bits(statement):
    """Expand 'input [16:0] HI' into HI[16] ... HI[0]."""
    match = re.fullmatch(rf"(input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)",
                         statement)
    if not match:
        raise NetlistError(f"unreadable port declaration: {statement}")
    names = [clean_name(name.strip()) for name in match.group(4).split(",")]
    if match.group(2) is None:
        return names
    high, low = int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for name in names for bit in range(high, low + step, step)]


def read_netlist(text, top):
    """Ports, instances and aliases of the top module in a flat gate-level netlist."""
    statements = split_statements(text)
    start = next((index for index, statement in enumerate(statements)
                  if re.match(rf"module\s+{re.escape(top)}\b", statement)), None)
    if start is None:
        raise NetlistError(f"module {top} not found")
    ports, instances, aliases = [], [], []
    for statement in statements[start + 1:]:
        statement = re.sub(r"^endmodule\b\s*", "", statement)
        if not statement:
            continue
        if statement.startswith("module "):
            break
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            ports += port_bits(statement)
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(rf"assign ({IDENTIFIER}(?:\s*\[\d+\])?)\s*=\s*({IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])",
                                 statement)
            if not match:
                raise NetlistError(f"unreadable assignment: {statement}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
        else:
            instances.append(read_instance(statement))
    return ports, instances, aliases


def net_name(text):
    text = text.strip()
    if text in CONSTANTS:
        return text
    match = re.fullmatch(rf"({IDENTIFIER})\s*(\[\d+\])?", text)
    if not match:
        raise NetlistError(f"unreadable net '{text}' (buses and concatenations are not expected)")
    return clean_name(match.group(1)) + (match.group(2) or "")


def read_instance(statement):
    match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
    if not match:
        raise NetlistError(f"unreadable statement: {statement}")
    cell, name, body = match.group(1), clean_name(match.group(2)), match.group(3)
    pins = {}
    for pin, net in re.findall(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)", body):
        if pin in pins:
            raise NetlistError(f"pin {pin} of {name} is connected twice")
        pins[pin] = net_name(net) if net.strip() else None
    leftover = re.sub(r"\.\s*[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)", "", body).replace(",", "").strip()
    if leftover:
        raise NetlistError(f"instance {name} has connections by position: {leftover}")
    return {"cell": cell, "name": name, "pins": pins}


def spice_port(bit):
    """HI[3] becomes HI3, the subcircuit's name for that pin."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


class NodeNames:
    """SPICE node names for Verilog nets, unique and clear of the ports."""

    def __init__(self, port_bits, aliases):
        self.nodes = {bit: spice_port(bit) for bit in port_bits}
        self.nodes.update(CONSTANTS)
        self.taken = set(self.nodes.values()) | {"0"}
        self.aliases = {}
        for left, right in aliases:
            self.join(left, right)

    def root(self, net):
        while net in self.aliases:
            net = self.aliases[net]
        return net

    def join(self, left, right):
        left, right = self.root(left), self.root(right)
        if left == right:
            return
        if left in self.nodes and right in self.nodes:
            raise NetlistError(f"assignment shorts {left} to {right}")
        if left in self.nodes:
            self.aliases[right] = left
        else:
            self.aliases[left] = right

    def node(self, net):
        net = self.root(net)
        if net not in self.nodes:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            name, suffix = base, 1
            while name in self.taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            self.nodes[net] = name
            self.taken.add(name)
        return self.nodes[net]


def convert(netlist_text, cells, outputs, top="towlo_selftest", source="netlist", generator="generator"):
    """The towlo_logic subcircuit and the kit cells it uses, as SPICE text."""
    port_list, instances, aliases = read_netlist(netlist_text, top)
    mapped = sorted(spice_port(bit) for bit in port_list)
    expected = sorted(port for port in PORTS if port not in ("VDD", "VSS"))
    if mapped != expected:
        missing = sorted(set(expected) - set(mapped))
        extra = sorted(set(mapped) - set(expected))
        raise NetlistError(f"module {top} ports differ from {SUBCIRCUIT}: missing {missing}, extra {extra}")
    names = NodeNames(port_list, aliases)

    # Connect every instance by its cell's port order
    cards, used, skipped = [], {}, {}
    instance_names = set()
    for instance in instances:
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"cell {instance['cell']} of {instance['name']} is not in the cell library")
        unknown = sorted(set(instance["pins"]) - set(cell["ports"]))
        if unknown:
            raise NetlistError(f"{instance['name']} connects {unknown}, which {instance['cell']} lacks")
        if not cell["devices"]:
            skipped[instance["cell"]] = skipped.get(instance["cell"], 0) + 1
            continue
        nodes = []
        for pin in cell["ports"]:
            net = instance["pins"].get(pin)
            if pin in SUPPLY_PINS:
                if net is not None:
                    raise NetlistError(f"{instance['name']} connects supply pin {pin} itself")
                nodes.append(SUPPLY_PINS[pin])
            elif net is not None:
                nodes.append(names.node(net))
            elif pin in outputs.get(instance["cell"], set()):
                nodes.append(names.node(f"{instance['name']}/{pin}"))
            else:
                raise NetlistError(f"pin {pin} of {instance['name']} ({instance['cell']}) is not connected")
        card = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance["name"])
        while card in instance_names:
            card += "_"
        instance_names.add(card)
        cards.append(f"{card} {' '.join(nodes)} {instance['cell']}")
        used[instance["cell"]] = used.get(instance["cell"], 0) + 1
    if not cards:
        raise NetlistError(f"module {top} has no cell with devices")

    # Write the subcircuit and its cells
    lines = ["* Towlo self-test logic, routed cell netlist",
             f"* Generated by {generator} from {source}. Do not edit.",
             f"* {sum(used.values())} cells with devices. Left out for want of devices:",
             *(f"*   {count} {cell}" for cell, count in sorted(skipped.items())),
             "",
             f".subckt {SUBCIRCUIT} {PORTS[0]} {PORTS[1]} {' '.join(PORTS[2:8])}",
             "+ " + " ".join(PORTS[8:25]),
             "+ " + " ".join(PORTS[25:42]),
             "+ " + " ".join(PORTS[42:]),
             *cards,
             f".ends {SUBCIRCUIT}",
             ""]
    for cell in sorted(used):
        lines += [cells[cell]["text"], ""]
    return "\n".join(lines)


def main(argv):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    parser = argparse.ArgumentParser(description="Write the routed self-test logic as a towlo_logic subcircuit")
    parser.add_argument("netlist", type=Path, help="the flow's Verilog netlist with physical cells")
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--cells", type=Path, default=kit / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--lef", type=Path, default=kit / "lef/sky130_fd_sc_hd.lef")
    args = parser.parse_args(argv[1:])
    try:
        for path in (args.netlist, args.cells, args.lef):
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
        print(f"cells_to_spice: reading {args.netlist}", flush=True)
        cells = read_cell_library(args.cells.read_text())
        outputs = read_output_pins(args.lef.read_text())
        source = os.path.relpath(args.netlist.resolve(), Path.cwd())
        text = convert(args.netlist.read_text(), cells, outputs,
                       source=source, generator="flow/cells_to_spice.py")
    except NetlistError as error:
        print(f"cells_to_spice: failed: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"cells_to_spice: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
