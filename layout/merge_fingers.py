#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist."""

import re
import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_device(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = dict(field.split("=", 1) for field in fields[6:])
    return name, drain, gate, source, bulk, model, params


def main():
    source_path, target_path = sys.argv[1], sys.argv[2]
    lines = open(source_path).read().splitlines()
    devices = OrderedDict()
    other = []
    count = 0
    subcircuits = []
    inside = False

    # refuse continuation lines
    continued = [number for number, line in enumerate(lines, start=1) if line.startswith("+")]
    if continued:
        sys.exit(f"merge_fingers: {source_path} line {continued[0]}: continuation lines are not supported")

    # group equal fingers by terminals, model, length and width; drain and source may swap
    for number, line in enumerate(lines, start=1):

        # refuse a second subcircuit
        # The merged devices are written back before the one .ends, so the fingers
        # of a second subcircuit would be moved into the first.
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            subcircuits.append(line.split()[1])
            if len(subcircuits) > 1:
                sys.exit(f"merge_fingers: {source_path} line {number}: second subcircuit {subcircuits[1]} "
                         f"after {subcircuits[0]}, only one subcircuit can be merged")
            inside = True
        elif keyword == ".ends":
            inside = False
        if not line.startswith("X"):
            other.append(line)
            continue
        if not inside:
            sys.exit(f"merge_fingers: {source_path} line {number}: device outside a subcircuit")
        name, drain, gate, source, bulk, model, params = parse_device(line)
        if set(params) - set(AREA_KEYS) - {"w", "l"}:
            sys.exit(f"merge_fingers: unexpected parameters on {name}")
        count += 1
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, bulk, model, params["l"], params["w"])
        total = devices.setdefault(key, dict.fromkeys(AREA_KEYS, 0.0))
        for item in AREA_KEYS:
            total[item] += float(params[item])
        total["fingers"] = total.get("fingers", 0) + 1

    # write the merged devices where the fingers stood
    # Each group is one finger with m copies, so the models bin on the drawn
    # finger width as in the fingered netlist. Its diffusion is the group's
    # mean, and mult scales the mismatch as for the whole width.
    if not devices or not any(line.startswith(".ends") for line in other):
        sys.exit("merge_fingers: no devices or no .ends in " + source_path)
    with open(target_path, "w") as target:
        for line in other:
            if line.startswith(".ends"):
                for index, (key, total) in enumerate(devices.items()):
                    drain, gate, source, bulk, model, length, width = key
                    fingers = total["fingers"]
                    sizes = " ".join(f"{item}={total[item] / fingers:.6g}" for item in AREA_KEYS)
                    copies = f" m={fingers} mult={fingers}" if fingers > 1 else ""
                    target.write(f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} w={width} l={length}{copies}\n")
            target.write(line + "\n")
    print(f"merge_fingers: {count} fingers into {len(devices)} devices, {target_path}")


if __name__ == "__main__":
    main()
