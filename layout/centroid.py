#!/usr/bin/env python3
"""Common-centroid check of a drawn block"""

import argparse
import math
import os
import sys
import tomllib

import klayout.db as db

# SKY130 drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# Probe 5 nm beyond a gate's edge to reach its source or drain
STEP_UM = 0.005


class CheckError(Exception):
    pass


def read_pairs(path, cell):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the pair table {path}: {error}")
    if cell not in table:
        raise CheckError(f"{path} has no pairs for {cell}")
    block = table[cell]
    try:
        limit = float(block["max_offset_um"])
        pairs = block["pair"]
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: no limit or pairs for {cell} ({error})")
    if not pairs:
        raise CheckError(f"{path} lists no pairs for {cell}")

    # Every pair needs both devices, each with a kind, a gate and two diffusion nets
    for pair in pairs:
        missing = [key for key in ("name", "a", "b") if key not in pair]
        for side in ("a", "b"):
            device = pair.get(side, {})
            missing += [f"{side}.{key}" for key in ("name", "kind", "gate", "terminals") if key not in device]
        if missing:
            raise CheckError(f"{path}: incomplete pair table for {cell} (no {', '.join(missing)})")
        for side in ("a", "b"):
            device = pair[side]
            if device["kind"] not in ("nfet", "pfet"):
                raise CheckError(f"{path}: {device['name']} has kind {device['kind']}")
            if len(device["terminals"]) != 2:
                raise CheckError(f"{path}: {device['name']} needs two terminals")
    return limit, pairs


def load(gds, cell):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    if not layout.has_cell(cell):
        raise CheckError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def connect(layout, top):
    """Nets of the flattened layout through contacts and metals, named by labels

    Taps join only through their own contacts, never through the substrate.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    layer = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    label = {name: l2n.make_text_layer(layout.layer(*spec), name + "_label") for name, spec in LABELS.items()}

    # Split diffusion into gates and source/drain
    gate = layer["diff"] & layer["poly"]
    source_drain = layer["diff"] - layer["poly"]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")

    # Keep a MIM's top plate apart from met3 under it
    via3_top = layer["via3"] & layer["capm"]
    via3_plain = layer["via3"] - layer["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_plain, "via3_plain")

    # Connect contacts and metals, with labels naming the nets
    conductors = [gate, source_drain, layer["poly"], layer["tap"], layer["licon"], layer["li"],
                  layer["mcon"], layer["met1"], layer["via"], layer["met2"], layer["via2"],
                  layer["met3"], via3_plain, via3_top, layer["capm"], layer["met4"],
                  layer["via4"], layer["met5"]]
    for region in conductors:
        l2n.connect(region)
    for lower, upper in [(gate, layer["poly"]), (layer["poly"], layer["licon"]),
                         (source_drain, layer["licon"]), (layer["tap"], layer["licon"]),
                         (layer["licon"], layer["li"]), (layer["li"], layer["mcon"]),
                         (layer["mcon"], layer["met1"]), (layer["met1"], layer["via"]),
                         (layer["via"], layer["met2"]), (layer["met2"], layer["via2"]),
                         (layer["via2"], layer["met3"]), (layer["met3"], via3_plain),
                         (via3_plain, layer["met4"]), (layer["capm"], via3_top),
                         (via3_top, layer["met4"]), (layer["met4"], layer["via4"]),
                         (layer["via4"], layer["met5"])]:
        l2n.connect(lower, upper)
    for name in LABELS:
        l2n.connect(layer[name], label[name])
    l2n.extract_netlist()
    return l2n, layer, gate, source_drain


def extract(layout, top):
    """Gates, with their nets, from the flattened layout

    Each gate (poly over diffusion) is named by the net of its poly and the
    nets of the diffusion on its two sides, traced through contacts and
    metals to the top cell's labels, so a gate drawn with the wrong net table
    counts towards the device whose nets it carries, wherever it sits.
    """
    l2n, layer, gate, source_drain = connect(layout, top)

    # Name each gate's net and the nets on both sides of it
    dbu = layout.dbu
    gates = []
    for polygon in gate.each_merged():
        box = polygon.bbox()
        centre = polygon.to_dtype(dbu).bbox().center()
        if polygon.num_points() != 4 or not polygon.is_box():
            raise CheckError(f"gate at {centre} is not a rectangle")
        gate_net = l2n.probe_net(gate, db.DPoint(centre.x, centre.y))
        if gate_net is None:
            raise CheckError(f"no net at the gate at {centre}")
        sides = []
        step = STEP_UM
        probes = [(box.left * dbu - step, centre.y, "width"), (box.right * dbu + step, centre.y, "width"),
                  (centre.x, box.bottom * dbu - step, "height"), (centre.x, box.top * dbu + step, "height")]
        for x, y, across in probes:
            net = l2n.probe_net(source_drain, db.DPoint(x, y))
            if net is not None:
                sides.append(net_name(net))
                width = (box.height() if across == "width" else box.width()) * dbu
        if len(sides) != 2:
            raise CheckError(f"gate at {centre} has {len(sides)} diffusion sides, not 2")
        inside_well = (db.Region(polygon) - layer["nwell"]).is_empty()
        gates.append({
            "kind": "pfet" if inside_well else "nfet",
            "gate": net_name(gate_net),
            "terminals": sorted(sides),
            "x": centre.x, "y": centre.y,
            "area": polygon.area() * dbu * dbu,
            "width": width,
        })
    return gates


def read_netlist(path, cell):
    """Kit MOSFETs of one subcircuit of a SPICE netlist, following includes"""
    lines = []

    def gather(name, depth):
        if depth > 8:
            raise CheckError(f"includes nest too deep at {name}")
        try:
            with open(name) as handle:
                text = handle.read()
        except OSError as error:
            raise CheckError(f"cannot read the netlist {name}: {error}")
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() in (".include", ".inc") and len(words) > 1:
                target = words[1].strip("'\"")
                gather(os.path.join(os.path.dirname(name), target), depth + 1)
            else:
                lines.append(line)

    gather(path, 0)

    # Join continuation lines and keep the cell's own subcircuit
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = None, [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = set(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            model = next((word for word in words[1:] if "fet" in word and "=" not in word), None)
            if model is None or len(words) < 5:
                continue
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width = float(params["w"]) * float(params.get("m", "1"))
            except (KeyError, ValueError):
                raise CheckError(f"no width on the device line {words[0]} of {path}")
            devices.append({
                "kind": "pfet" if "pfet" in model else "nfet",
                "gate": words[2], "terminals": sorted([words[1], words[3]]), "width": width,
            })
    if ports is None:
        raise CheckError(f"{path} has no subcircuit {cell}")
    return ports, devices


def netlist_width(ports, devices, device):
    """Width of a device in the extracted netlist; "*" is any net but a port"""
    total = 0.0
    wanted = sorted(device["terminals"])
    for found in devices:
        if found["kind"] != device["kind"] or found["gate"] != device["gate"]:
            continue
        terminals = list(found["terminals"])
        for name in wanted:
            if name == "*":
                inner = [net for net in terminals if net not in ports]
                if not inner:
                    break
                terminals.remove(inner[0])
            elif name in terminals:
                terminals.remove(name)
            else:
                break
        else:
            total += found["width"]
    return total


def net_name(net):
    name = net.name
    return name if name else "*"


def matches(gate, device):
    if gate["kind"] != device["kind"] or gate["gate"] != device["gate"]:
        return False
    return gate["terminals"] == sorted(device["terminals"])


def centroid(gates, device):
    found = [gate for gate in gates if matches(gate, device)]
    if not found:
        raise CheckError(f"no gate of {device['name']} ({device['kind']}, gate {device['gate']}, "
                         f"terminals {' '.join(device['terminals'])})")
    area = sum(gate["area"] for gate in found)
    x = sum(gate["x"] * gate["area"] for gate in found) / area
    y = sum(gate["y"] * gate["area"] for gate in found) / area
    return x, y, len(found), sum(gate["width"] for gate in found)


def check(gds, table, cell, netlist=None):
    limit, pairs = read_pairs(table, cell)
    layout, top = load(gds, cell)
    print(f"centroid: {cell} from {gds}, limit {limit} um")
    gates = extract(layout, top)
    print(f"centroid: {len(gates)} gates")
    if netlist:
        ports, devices = read_netlist(netlist, cell)
        print(f"centroid: {len(devices)} MOSFETs in {netlist}")
    results = []
    for pair in pairs:
        points = []
        for side in ("a", "b"):
            device = pair[side]
            x, y, count, width = centroid(gates, device)
            print(f"centroid: {device['name']} has {count} gates, {width:.2f} um wide, "
                  f"centroid ({x:.3f}, {y:.3f}) um")

            # Compare the width with the extracted netlist's
            if netlist:
                extracted = netlist_width(ports, devices, device)
                if abs(extracted - width) > 0.01 * width:
                    raise CheckError(f"{device['name']} is {width:.2f} um wide in the GDS but "
                                     f"{extracted:.2f} um in {netlist}")
            points.append((x, y))
        offset = math.dist(*points)
        results.append((pair["name"], offset))
        print(f"centroid_{pair['name']}_um = {offset:.4f}")
    return limit, results


def main():
    parser = argparse.ArgumentParser(description="Compare the gate centroids of matched devices")
    parser.add_argument("gds")
    parser.add_argument("table", help="TOML table of matched pairs for each cell")
    parser.add_argument("--cell", help="top cell, by default the GDS file's name")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose device widths must agree")
    parser.add_argument("--figures-only", action="store_true",
                        help="exit 0 once measured and leave the verdict to the caller's limit")
    args = parser.parse_args()
    cell = args.cell or args.gds.rsplit("/", 1)[-1].removesuffix(".gds")

    try:
        limit, results = check(args.gds, args.table, cell, args.netlist)
    except CheckError as error:
        print(f"centroid: ERROR {error}")
        return 2

    # Fail any pair beyond the limit
    failed = [name for name, offset in results if offset > limit]
    if failed:
        print(f"centroid: FAIL {' '.join(failed)} beyond {limit} um")
        return 0 if args.figures_only else 1
    print("centroid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
