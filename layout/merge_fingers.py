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

    # group fingers by terminals, model and length; drain and source may swap
    for line in lines:
        if not line.startswith("X"):
            other.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_device(line)
        if set(params) - set(AREA_KEYS) - {"w", "l"}:
            sys.exit(f"merge_fingers: unexpected parameters on {name}")
        count += 1
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, bulk, model, params["l"])
        total = devices.setdefault(key, dict.fromkeys(("w",) + AREA_KEYS, 0.0))
        for item in ("w",) + AREA_KEYS:
            total[item] += float(params[item])
        total.setdefault("widths", set()).add(params["w"])
        total["nf"] = total.get("nf", 0) + 1

    # write the merged devices where the fingers stood
    if not devices or not any(line.startswith(".ends") for line in other):
        sys.exit("merge_fingers: no devices or no .ends in " + source_path)
    with open(target_path, "w") as target:
        for line in other:
            if line.startswith(".ends"):
                for index, (key, total) in enumerate(devices.items()):
                    drain, gate, source, bulk, model, length = key
                    sizes = " ".join(f"{item}={total[item]:.6g}" for item in AREA_KEYS)
                    # Keep the finger count where the fingers are equal, so the
                    # models bin on the drawn finger width.
                    fingers = f" nf={total['nf']}" if len(total["widths"]) == 1 else ""
                    target.write(f"XM{index} {drain} {gate} {source} {bulk} {model} {sizes} w={total['w']:.6g} l={length}{fingers}\n")
            target.write(line + "\n")
    print(f"merge_fingers: {count} fingers into {len(devices)} devices, {target_path}")


if __name__ == "__main__":
    main()
