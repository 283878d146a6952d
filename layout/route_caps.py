#!/usr/bin/env python3
import argparse
import collections
import os
import re
import sys

# Nets that the top level routes, with the leaf ports that each joins. A leaf
# port's own wiring is in that leaf's extraction; the difference is the route.
NETS = {
    "vmaster": [("virma_dac", "vmaster"), ("virma_core", "vmaster"), ("virma_powerdown", "vmaster")],
    "vbn": [("virma_dac", "vbn"), ("virma_bias", "vbn"), ("virma_powerdown", "vbn")],
    "vbp": [("virma_dac", "vbp"), ("virma_powerdown", "vbp")],
    "vbc": [("virma_dac", "vbc"), ("virma_powerdown", "vbc"), ("virma_comparator", "vbc")],
    "vgb": [("virma_core", "vgb"), ("virma_bias", "vgb"), ("virma_powerdown", "vgb")],
    "vga": [("virma_core", "vga"), ("virma_bias", "vga"), ("virma_powerdown", "vga")],
    "vbl": [("virma_core", "vbl"), ("virma_bias", "vbl"), ("virma_powerdown", "vbl")],
    "iref_int": [("virma_dac", "iref_int"), ("virma_powerdown", "iref_int")],
    "sense_p": [("virma_core", "sense_p"), ("virma_comparator", "inn")],
    "sense_n": [("virma_core", "sense_n"), ("virma_comparator", "inp")],
    "decision": [("virma_comparator", "out")],
    "bit4": [("virma_dac", "code4")],
    "bit3": [("virma_dac", "code3")],
    "bit2": [("virma_dac", "code2")],
    "bit1": [("virma_dac", "code1")],
    "bit0": [("virma_dac", "code0")],
    "rf_in": [("virma_core", "rf_in")],
    "rf_out": [("virma_core", "rf_out"), ("virma_powerdown", "rf_out")],
}
PORTS = {"rf_in", "rf_out"}


class CapsError(Exception):
    pass


def net_caps(path):
    """Total capacitance on each net of an extracted netlist, in fF."""
    if not os.path.exists(path):
        raise CapsError(f"no extraction {path}")
    totals = collections.defaultdict(float)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            if len(fields) < 4:
                raise CapsError(f"{path}: unreadable line: {line.strip()}")
            value = float(re.sub(r"[fF]$", "e-15", fields[3]))
            for net in fields[1:3]:
                totals[net] += value * 1e15
    return totals


def route_caps(folder):
    macro = net_caps(os.path.join(folder, "virma.spice"))
    leaves = {}
    routes = {}
    for net, ports in NETS.items():
        name = net if net in PORTS else f"xanalog_{net}"
        if name not in macro:
            raise CapsError(f"net {name} is not in the macro's extraction")
        own = 0.0
        for cell, port in ports:
            if cell not in leaves:
                leaves[cell] = net_caps(os.path.join(folder, f"{cell}.spice"))
            if port not in leaves[cell]:
                raise CapsError(f"port {port} is not in the extraction of {cell}")
            own += leaves[cell][port]
        routes[net] = (macro[name], own, macro[name] - own)
    return routes


def main():
    parser = argparse.ArgumentParser(description="capacitance that the macro's routes add to each net")
    parser.add_argument("folder", help="folder of signoff extract's netlists")
    args = parser.parse_args()
    try:
        routes = route_caps(args.folder)
    except CapsError as error:
        print(f"route_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'net':10s} {'macro fF':>9s} {'leaves fF':>9s} {'route fF':>9s}")
    for net, (total, own, route) in routes.items():
        print(f"{net:10s} {total:9.1f} {own:9.1f} {route:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
