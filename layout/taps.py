#!/usr/bin/env python3
"""Tap and guard ring supply check of a drawn block"""

import argparse
import sys

import klayout.db as db

from centroid import CheckError, connect, load, net_name, read_netlist


def tap_nets(layout, top):
    l2n, layer, _, _ = connect(layout, top)
    dbu = layout.dbu
    taps = []
    for polygon in layer["tap"].each_merged():
        # Probe inside the first convex piece, since a ring has a hole
        piece = polygon.decompose_convex()[0]
        centre = piece.bbox().center().to_dtype(dbu)
        net = l2n.probe_net(layer["tap"], centre)
        if net is None:
            raise CheckError(f"no net at the tap at {centre}")
        where = polygon.bbox().to_dtype(dbu)
        in_well = (db.Region(polygon) - layer["nwell"]).is_empty()
        taps.append(("n" if in_well else "p", net_name(net), where))
    return taps


def main():
    parser = argparse.ArgumentParser(description="Check that every tap reaches its supply on metal")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, by default the GDS file's name")
    parser.add_argument("--ground", default="VSS", help="net of the p+ taps")
    parser.add_argument("--supply", default="VDD", help="net of the n+ taps in n-well")
    parser.add_argument("--netlist", help="extracted SPICE netlist whose ports must hold the supplies")
    parser.add_argument("--figures-only", action="store_true",
                        help="exit 0 once measured and leave the verdict to the caller's limit")
    args = parser.parse_args()
    cell = args.cell or args.gds.rsplit("/", 1)[-1].removesuffix(".gds")
    supplies = {"p": args.ground, "n": args.supply}

    try:
        # Take the supplies from the cell's own ports
        if args.netlist:
            ports, _ = read_netlist(args.netlist, cell)
            missing = [name for name in supplies.values() if name not in ports]
            if missing:
                raise CheckError(f"{' '.join(missing)} is no port of {cell} in {args.netlist}")
        layout, top = load(args.gds, cell)
        print(f"taps: {cell} from {args.gds}, p+ taps on {args.ground}, n+ taps on {args.supply}")
        taps = tap_nets(layout, top)
        if not taps:
            raise CheckError(f"{cell} has no tap")
    except CheckError as error:
        print(f"taps: ERROR {error}")
        return 2

    # Count the taps that reach no supply on metal
    off = 0
    for kind, name, where in taps:
        print(f"taps: {kind}+ tap {where} on {name}")
        if name != supplies[kind]:
            off += 1
    print(f"taps_off_supply = {off}")
    if off:
        print(f"taps: FAIL {off} of {len(taps)} taps reach no supply, or the wrong one, on metal")
        return 0 if args.figures_only else 1
    print("taps: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
