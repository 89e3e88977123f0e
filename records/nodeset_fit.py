#!/usr/bin/env python3
"""ambgmc nodeset fit"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# nodes below the filter's instance, in the order written
NODES = {
    "bias lines and core": ["nbias", "xbias.ng", "ncas", "pbias", "pcas", "ibias", "xbias.track", "xbias.mirror",
                            "xbias.tail"],
    "rext regulator and reference mirror": ["xloop.am", "xloop.ao", "xloop.eb", "xloop.mn", "xloop.at1",
                                            "xloop.at2", "xloop.mi"],
    "replica outputs and error amplifier": ["xloop.rp", "xloop.rn", "xloop.cmr", "xloop.e1", "xloop.e2",
                                            "xloop.pc5", "xloop.vpc", "xloop.es1", "xloop.es2", "xloop.e6",
                                            "xloop.nc8", "xloop.vnc"],
    "start-up detector and latch release": ["xloop.sg", "xloop.kr", "xloop.kh", "xloop.kl", "xloop.sh",
                                            "xloop.shn"],
    "signal nodes": [f"xchain.xbq{stage}.{node}" for stage in (1, 2, 3) for node in ("ap", "an")]
                    + [f"xchain.b{stage}{side}" for stage in (1, 2, 3) for side in "pn"],
    "cmfb lines": [f"xchain.line_bq{stage}{node}" for stage in (1, 2, 3) for node in "ab"] + ["xchain.line_i2v"],
}
TOP_NODES = ["outp", "outn"]
# every other node of the filter, except the banks' code-driven sd nodes
SKIP = re.compile(r"\.sd\d$|_sd\d$")
CORNER = re.compile(r"\* run at \w+, ([\d.]+) V, (-?[\d.]+) C")
PROCESS = "sw_vth0_sky130_fd_pr__pfet_01v8_lvt"
PARAMETERS = re.compile(r"^\.include (\S*parameters_fet_\w+\.spice)", re.M)


class FitError(Exception):
    pass


def process_shift(deck, folder):
    """The kit's PMOS threshold shift of the run's process corner, in V."""
    included = PARAMETERS.search(deck)
    if not included:
        raise FitError(f"{folder}: run.sp includes no FET parameter file")
    text = Path(included[1]).read_text()
    match = re.search(rf"^\.param {PROCESS} = \{{([-\d.e]+)\+corner_factor\*([-\d.e]+)\}}", text, re.M)
    if not match:
        raise FitError(f"{included[1]}: no {PROCESS}")
    return float(match[1]) + float(match[2])


def read_run(folder):
    """Supply, temperature, process shift and node voltages of one operating point run."""
    deck = (folder / "run.sp").read_text()
    match = CORNER.search(deck)
    if not match:
        raise FitError(f"{folder}: no corner line in run.sp")
    shift = process_shift(deck, folder)
    values = {}
    for line in (folder / "operating_point.txt").read_text().splitlines():
        if " = " in line and "#" not in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return float(match[1]), float(match[2]), shift, values


def fit(runs, name):
    """Least-squares a + b vdd + c t + d shift over the runs."""
    rows = np.array([[1.0, vdd, temp, shift] for vdd, temp, shift, _ in runs])
    target = np.array([values[name] for *_, values in runs])
    coefficients, *_ = np.linalg.lstsq(rows, target, rcond=None)
    return coefficients, float(np.max(np.abs(rows @ coefficients - target)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", type=Path, nargs="+", help="signoff run folders of the operating_point bench")
    parser.add_argument("--output", type=Path, required=True, help="hints for the filter instance xdut")
    parser.add_argument("--bias-output", type=Path, required=True,
                        help="hints for benches that place the bias and Gm loop at the top as xbias and xloop")
    parser.add_argument("--command", default="make nodeset")
    args = parser.parse_args()

    folders = sorted(path.parent for folder in args.folders
                     for path in folder.glob("spec/operating_point/*/operating_point.txt"))
    if len(folders) < 6:
        raise FitError(f"{len(folders)} operating points found in {', '.join(map(str, args.folders))}, at least 6 needed")
    runs = [read_run(folder) for folder in folders]
    print(f"nodeset_fit: {len(runs)} operating points")

    # gather the inner nodes that every run has
    listed = {node for nodes in NODES.values() for node in nodes}
    common = set.intersection(*(set(values) for *_, values in runs))
    NODES["inner nodes"] = sorted(name[len("xdut."):] for name in common
                                  if name.startswith("xdut.") and name[len("xdut."):] not in listed
                                  and not SKIP.search(name))

    # fit every node against supply, temperature and process
    fits = {}
    for nodes in list(NODES.values()) + [TOP_NODES]:
        for node in nodes:
            name = node if node in TOP_NODES else f"xdut.{node}"
            if any(name not in values for *_, values in runs):
                raise FitError(f"node {name} missing from an operating point")
            fits[node] = fit(runs, name)
    worst = max(residual for _, residual in fits.values())

    # write the whole filter and the bias-only set
    source = ", ".join(folder.name for folder in folders)
    write(args.output, fits, list(NODES), "xdut.", args.command, source)
    write(args.bias_output, fits, list(NODES)[:4] + ["inner nodes"], "", args.command, source,
          only=("xbias.", "xloop."))
    print(f"nodeset_fit: wrote {args.output} and {args.bias_output}, largest residual {1000 * worst:.1f} mV")


def write(path, fits, labels, prefix, command, source, only=None):
    lines = ["* ambgmc operating point hints",
             f"* Generated by records/nodeset_fit.py ({command}) from the operating points",
             f"* at {source}.",
             f"* Each value is a + b vdd + c tnode + d {PROCESS}, fitted over",
             "* those runs. The last term is the kit's PMOS threshold shift of the process corner,",
             "* and the deck sets tnode to its own temperature before it solves.",
             "",
             ".param tnode=27"]
    for label in labels:
        lines += ["", f"* {label}"]
        nodes = NODES[label] + (TOP_NODES if label == "signal nodes" else [])
        if only and label == "inner nodes":
            nodes = [node for node in nodes if node.startswith(only)]
        for node in nodes:
            (a, b, c, d), _ = fits[node]
            name = node if node in TOP_NODES else f"{prefix}{node}"
            lines.append(f".nodeset v({name})={{{a:.4f}{b:+.4f}*vdd{c:+.6f}*tnode{d:+.4f}*{PROCESS}}}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, ValueError) as error:
        print(f"nodeset_fit: error: {error}", file=sys.stderr)
        sys.exit(1)
