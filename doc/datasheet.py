#!/usr/bin/env python3
"""ambgmc datasheet"""

import argparse
import csv
import fnmatch
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from record_signoff import RecordError, command_line, read_values  # noqa: E402
from results_table import ROW_LABELS, ROW_NOTES, limit, worst  # noqa: E402

CONFIGS = ["ambgmc", "ambgmc_biquad3"]
TUNING_HEADER = ["corner", "code", "fc_mhz", "gd_ns", "gd_variation_ns"]
THD_HEADER = ["sweep", "code", "tone_mhz", "amplitude_mvpp", "thd_db"]
SOURCES = {
    "model": "model against transistors",
    "layout": "extracted layout",
    "chain": "transistors, biquad 3 extracted (capacitance only)",
    "schematic": "transistors, schematic blocks only",
}

# benches that simulate blocks without the drawn biquad 3
SCHEMATIC_BENCHES = {"cell"}
MODEL_BENCHES = {"model", "shipped_model"}

# bit rates of the code advice, and the cut-off in units of the bit rate
BIT_RATES_MBPS = [155.52, 270]
CUTOFF_PER_BIT_RATE = 0.7
PINS = [
    ("inp, inn", "input", "Differential input. Drive each pin through 50 ohm from a source at vcm. "
     "The input common mode may be vcm +/- 0.1 V, and 300 mVpp differential is nominal."),
    ("outp, outn", "output", "Differential output at vcm. The figures below are for a 150 fF sampler load per side."),
    ("code0 to code3", "input", "Capacitance code at CMOS levels, held static, with code3 as the most significant bit. "
     "Code 0 gives the highest cut-off and code 15 the lowest. The testbenches drive each pin through 1 kohm."),
    ("rext", "analog", "Connect 2.0 kohm to vss off chip. The pin is held near 0.2 V and may carry at most 15 pF "
     "in total (the testbenches use 2 pF of pad capacitance)."),
    ("vcm", "output", "Common-mode reference for the driving stage, 1.0 to 1.2 V over the supply range. "
     "The testbenches only sense it, so the figures hold for an unloaded pin."),
    ("vdd", "supply", "Supply, 1.62 to 1.98 V."),
    ("vss", "supply", "Ground."),
]
SUBCKT_PORTS = "inp inn outp outn code0 code1 code2 code3 rext vcm vdd vss".split()
BLOCK_DIAGRAM = """\
      ambgmc_bias: start-up core, vcm string with dV taps, load and cascode bias
      ambgmc_gmloop: replica of 4 unit cells, rext regulator, error amplifier -> nbias
                  |               |                |               |
 inp ──► [V2I ─► biquad 1] ─► [V2I ─► biquad 2] ─► [V2I ─► biquad 3] ─► [I2V] ──► outp
 inn ──►  Q 0.51, 1.60 fc      Q 0.61, 1.69 fc      Q 1.02, 1.91 fc      gm load ──► outn
               ▲ banks A, B         ▲ banks A, B         ▲ banks A, B (drawn)
 code[3:0] ────┴────────────────────┴────────────────────┘"""


class DatasheetError(Exception):
    pass


# Configurations

def load_config(path):
    path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes

    specs, corners = {}, []
    for part in [tomllib.loads((ROOT / name).read_text()) for name in includes] + [config]:
        for spec in part.get("spec", []):
            specs[spec["name"]] = spec
        corners += part.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the file or its includes")
    return specs, corners


def corner_of(where, corners):
    corner = where.replace(",", " ").split()[0]
    if corner not in corners:
        raise DatasheetError(f"unknown corner in {where!r}")
    return corner


def worst_by_corner(records, specs, corners):
    values = {}
    for record in records:
        if record["row"] not in specs:
            raise DatasheetError(f"row {record['row']} is not in the configuration")
        corner = corner_of(record["where"], corners)
        values.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])
    return {row: {corner: worst(found, specs[row]) for corner, found in by_corner.items()}
            for row, by_corner in values.items()}


def source_of(config, spec):
    if config == "ambgmc_biquad3":
        return SOURCES["layout"]
    if spec["figure"].split(".")[0] in MODEL_BENCHES:
        return SOURCES["model"]
    if spec["figure"].split(".")[0] in SCHEMATIC_BENCHES:
        return SOURCES["schematic"]
    return SOURCES["chain"]


# Records

def need(path, kind="record"):
    if not path.is_file():
        raise DatasheetError(f"{display(path)}: {kind} not found")
    return path


def display(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def markdown_rows(lines):
    for line in lines:
        line = line.strip()
        if line.startswith("|") and line.endswith("|") and not set(line) <= set("|-: "):
            # split on the pipes that Markdown does not escape
            yield [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def run_table(page):
    text = need(page).read_text()
    fields = {cells[0]: cells[1] for cells in markdown_rows(text.split("## Table")[0].splitlines())
              if len(cells) == 2}
    if "Date" not in fields:
        raise DatasheetError(f"{display(page)}: no Date row in its run table")
    return fields, text


def signoff_table(page, text, specs):
    if "## Table" not in text:
        raise DatasheetError(f"{display(page)}: no signoff table")
    rows = list(markdown_rows(text.split("## Table", 1)[1].splitlines()))
    if not rows or rows[0][:5] != ["Row", "Limit", "Worst", "Unit", "Where"] or rows[0][-1] != "Status":
        raise DatasheetError(f"{display(page)}: the signoff table has an unexpected header")
    by_about = {cells[0]: dict(zip(rows[0], cells)) for cells in rows[1:]}

    table = {}
    for name, spec in specs.items():
        if spec["about"] not in by_about:
            raise DatasheetError(f"{display(page)}: no line for row {name}")
        table[name] = by_about[spec["about"]]
    return table


def verdict_word(status, spec):
    for word in ("not measured", "missed", "met"):
        if status.startswith(word):
            return word + (" (stretch)" if spec.get("stretch") else "")
    raise DatasheetError(f"unknown signoff status {status!r}")


def record_date(csv_path):
    page = csv_path.with_suffix(".md")
    if page.is_file():
        return f"run of {run_table(page)[0]['Date']}", page
    result = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%cd", "--date=format:%Y-%m-%d",
                             "--", str(csv_path)], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{display(csv_path)}: has no record page with a Date row and is not committed")
    return f"committed on {result.stdout.strip()}", csv_path


def read_table(path, header, integers=(), words=()):
    need(path)
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        found = next(reader, None)
        if found != header:
            raise DatasheetError(f"{display(path)}: header is {found}, expected {','.join(header)}")
        records = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise DatasheetError(f"{display(path)}: line {number} has {len(fields)} fields")
            record = {}
            for name, field in zip(header, fields):
                try:
                    if name in words:
                        record[name] = field
                    elif name in integers:
                        record[name] = int(field)
                    else:
                        record[name] = float(field)
                        if not math.isfinite(record[name]):
                            raise ValueError
                except ValueError:
                    raise DatasheetError(f"{display(path)}: line {number}: {name} {field!r} is not valid") from None
            records.append(record)
    if not records:
        raise DatasheetError(f"{display(path)}: holds no data")
    return records


def read_tuning(path, corners):
    records = read_table(path, TUNING_HEADER, integers=("code",), words=("corner",))
    curves = {}
    for record in records:
        if record["corner"] not in corners:
            raise DatasheetError(f"{display(path)}: unknown corner {record['corner']}")
        codes = curves.setdefault(record["corner"], {})
        if record["code"] in codes:
            raise DatasheetError(f"{display(path)}: code {record['code']} twice at {record['corner']}")
        codes[record["code"]] = record
    for corner in corners:
        if sorted(curves.get(corner, {})) != list(range(16)):
            raise DatasheetError(f"{display(path)}: codes 0 to 15 are not all present at {corner}")
    return curves


def read_thd(path):
    records = read_table(path, THD_HEADER, integers=("code",), words=("sweep",))
    sweeps = {"amplitude": {}, "tone": {}}
    for record in records:
        if record["sweep"] not in sweeps:
            raise DatasheetError(f"{display(path)}: unknown sweep {record['sweep']!r}")
        if not 0 <= record["code"] <= 15:
            raise DatasheetError(f"{display(path)}: code {record['code']} is out of range")
        axis = "amplitude_mvpp" if record["sweep"] == "amplitude" else "tone_mhz"
        points = sweeps[record["sweep"]].setdefault(record["code"], {})
        if record[axis] in points:
            raise DatasheetError(f"{display(path)}: {record['sweep']} point {record[axis]:g} twice at code {record['code']}")
        points[record[axis]] = record["thd_db"]
    for sweep, curves in sweeps.items():
        if not curves:
            raise DatasheetError(f"{display(path)}: no {sweep} sweep")
    return sweeps


def read_pending(path):
    need(path)
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{display(path)}: line {number} has no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def eye_figures(page):
    fields, text = run_table(page)
    figures = {cells[0]: cells[1] for cells in markdown_rows(text.splitlines()) if len(cells) == 2}
    for name in ("eye_code_155", "eye_code_270", "opening_155_pct", "opening_270_pct"):
        if name not in figures or not re.fullmatch(r"-?[\d.]+(e-?\d+)?", figures[name]):
            raise DatasheetError(f"{display(page)}: no figure {name}")
    return fields, figures


def thd_comparison(page):
    """Model and transistor THD at the one point that the THD record runs on both."""
    rows = {cells[0]: cells for cells in markdown_rows(need(page).read_text().splitlines())}
    found = {}
    for label in ("Model", "Transistors"):
        cells = rows.get(label)
        if cells is None or len(cells) < 2 or not re.fullmatch(r"-?[\d.]+", cells[1]):
            raise DatasheetError(f"{display(page)}: no THD of the {label.lower()} in its comparison table")
        found[label] = float(cells[1])
    return found["Model"], found["Transistors"]


def subckt_ports(path):
    for line in need(path, "netlist").read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "ambgmc"]:
            return fields[2:]
    raise DatasheetError(f"{display(path)}: no subckt ambgmc")


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_cutoff(curves, corners, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in corners:
        codes = sorted(curves[corner])
        axis.plot(codes, [curves[corner][code]["fc_mhz"] for code in codes], marker="o", markersize=3, label=corner)
    for edge in (100, 200):
        axis.axhline(edge, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("cut-off (MHz)")
    axis.set_xticks(range(16))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_thd(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7, 4), dpi=100, sharey=True)
    labels = {"amplitude": "output amplitude (mVpp differential), 20 MHz", "tone": "tone (MHz), 300 mVpp"}
    for axis, (sweep, curves) in zip(axes, sweeps.items()):
        for code, points in sorted(curves.items()):
            axis.plot(sorted(points), [points[x] for x in sorted(points)], marker="o", markersize=3,
                      label=f"code {code}")
        axis.axhline(-32, color="gray", linestyle="--", linewidth=0.8)
        axis.set_xlabel(labels[sweep], fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("THD (dB)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Page

def number(value):
    return f"{value:.3g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]


def cite(page, fields):
    text = f"`{display(page)}` (run of {fields['Date']}"
    return text + (f", revision {fields['Revision']})" if "Revision" in fields else ")")


def build(records, plots, out):
    def link(path):
        return Path(os.path.relpath(path, out.parent)).as_posix()

    # read the configurations and sign-off records
    print("datasheet: reading the configurations and sign-off records")
    configs = {}
    for name in CONFIGS:
        specs, corners = load_config(f"signoff/{name}.toml")
        page = records / f"signoff_{name}.md"
        fields, text = run_table(page)
        try:
            values = read_values(need(records / f"signoff_{name}.csv"))
        except RecordError as error:
            raise DatasheetError(str(error)) from None
        configs[name] = dict(specs=specs, corners=corners, page=page, fields=fields,
                             signoff=signoff_table(page, text, specs),
                             worst=worst_by_corner(values, specs, [corner["name"] for corner in corners]))
    corners = configs["ambgmc"]["corners"]
    names = [corner["name"] for corner in corners]
    for name in CONFIGS:
        if [corner["name"] for corner in configs[name]["corners"]] != names:
            raise DatasheetError(f"signoff/{name}.toml has other corners than signoff/ambgmc.toml")

    # read the other records
    print("datasheet: reading the tuning, THD and eye records")
    tuning_path, thd_path = records / "tuning.csv", records / "thd.csv"
    curves = read_tuning(tuning_path, names)
    tuning_date, tuning_page = record_date(tuning_path)
    sweeps = read_thd(thd_path)
    thd_date, thd_page = record_date(thd_path)
    thd_model, thd_transistors = thd_comparison(thd_page)
    eye_page = records / "eye.md"
    eye_fields, eye = eye_figures(eye_page)
    pending = read_pending(ROOT / "signoff" / "pending")
    if subckt_ports(ROOT / "cells" / "ambgmc.spice") != SUBCKT_PORTS:
        raise DatasheetError("the ports of subckt ambgmc differ from the pin table")
    linked = {name: need(path, "plot") for name, path in [
        ("response", plots / "response.png"), ("eye", plots / "eye.png"),
        ("layout", ROOT / "doc" / "ambgmc_biquad3_layout.png")]}

    # draw the plots
    plots.mkdir(parents=True, exist_ok=True)
    print(f"datasheet: drawing {display(plots / 'cutoff.png')} and {display(plots / 'thd.png')}")
    plot_cutoff(curves, names, plots / "cutoff.png")
    plot_thd(sweeps, plots / "thd.png")

    # name the codes nearest 0.7 times each bit rate at tt, from the tuning table
    if "tt" not in curves:
        raise DatasheetError(f"{display(tuning_path)}: no typical corner for the code advice")
    advice = {rate: min(range(16), key=lambda code: abs(curves["tt"][code]["fc_mhz"] - CUTOFF_PER_BIT_RATE * rate))
              for rate in BIT_RATES_MBPS}
    eye_codes = {155.52: int(float(eye["eye_code_155"])), 270: int(float(eye["eye_code_270"]))}
    if eye_codes == advice:
        eye_agreement = ("The eye bench, which picks its codes on the transistors, chose the same codes "
                         f"in {cite(eye_page, eye_fields)}.")
    else:
        eye_agreement = (f"The eye bench, which picks its codes on the transistors, chose {eye_codes[155.52]} and "
                         f"{eye_codes[270]} in {cite(eye_page, eye_fields)}.")

    chain, biquad = configs["ambgmc"], configs["ambgmc_biquad3"]
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    lines = [
        f"This page is generated by `{command_line()}` from the committed records. Do not edit it by hand.",
        "",
        "# ambgmc datasheet",
        "",
        "ambgmc is a sixth-order linear-phase (Bessel) gm-C low-pass filter in SKY130 for",
        "the front end of a 155 to 270 Mb/s optical receiver. You place it between the",
        "variable-gain amplifier and the equalizer, where it limits the noise bandwidth",
        "and keeps the group delay flat. A 4-bit capacitance code tunes the cut-off from",
        "100 to 200 MHz. Every capacitor node carries a binary bank of MOS varactors whose",
        "shared terminal sits on the differential virtual ground, so no switch is in",
        "series with a signal node. A Gm reference loop holds every transconductor at",
        "2.4/(2 rext), 1.2 mS with the 2.0 kohm off-chip resistor, so the cut-off does not",
        "move with process or temperature through Gm. The IP is transistor level, uses",
        "only kit devices and contains no logic.",
        "",
        "## Block diagram",
        "",
        "```",
        BLOCK_DIAGRAM,
        "```",
        "",
        "## Pins",
        "",
        "The pins are the ports of subckt `ambgmc` in `cells/ambgmc.spice`.",
        "",
        *table(["Pin", "Direction", "Connection"], PINS),
        "",
        "## Using the filter",
        "",
        "Every figure on this page was measured in the testbench fixture",
        "`benches/ambgmc_fixture.spice`, which is the connection that you should copy:",
        "",
        "- a differential source at vcm with 50 ohm in series with each input and 50 ps edges,",
        "- the code pins driven to the rails through 1 kohm each,",
        "- rext of 2.0 kohm to vss with 2 pF on the pin,",
        "- 150 fF on each output.",
        "",
        "Gm follows 2.4/(2 rext), so a different rext scales every cut-off by the inverse",
        "ratio. Choose the code from the tuning table below. At the typical corner the",
        f"code nearest {CUTOFF_PER_BIT_RATE} times the bit rate is {advice[155.52]} for 155.52 Mb/s and {advice[270]} for 270 Mb/s",
        f"in that table. {eye_agreement} A code change while the",
        "filter runs moves the output common mode for a short time, which the common-mode",
        "loops remove.",
        "",
        "## Operating conditions",
        "",
        f"The filter is specified from {min(vdds)} to {max(vdds)} V and from {min(temps)} to {max(temps)} C.",
        "",
        *table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
               [[corner["name"], corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typical")]
                for corner in corners]),
        "",
        "## Results",
        "",
        "Each entry is the worst value of the row at that corner, over every code, input",
        "common mode and mismatch sample that the row covers. The status is the one that",
        "signoff printed for the whole row, and a blank entry means that the row is not",
        "run at that corner. Stretch rows gate nothing. The chain rows come",
        f"from {cite(chain['page'], chain['fields'])}, verdict {chain['fields'].get('Verdict', 'not recorded')}, and",
        f"biquad3_q from {cite(biquad['page'], biquad['fields'])}, verdict",
        f"{biquad['fields'].get('Verdict', 'not recorded')}. signoff labels the chain figures \"schematic\" because",
        "not every block is drawn, although biquad 3 is simulated from its extracted layout.",
        "",
    ]

    # tabulate every row at every corner
    rows = []
    for name in CONFIGS:
        config = configs[name]
        for row, spec in config["specs"].items():
            found = config["worst"].get(row, {})
            cells = [number(found[corner]) if corner in found else "" for corner in names]
            status = verdict_word(config["signoff"][row]["Status"], spec)
            rows.append([ROW_LABELS.get(row, row), limit(spec), *cells, status, source_of(name, spec)])
    lines += table(["Row", "Limit", *names, "Status", "Source"], rows)
    lines += ["", "Each row measures the following.", ""]
    lines += table(["Row", "Description"], [[row, ". ".join(filter(None, [spec["about"], ROW_NOTES.get(row)]))]
                                            for name in CONFIGS for row, spec in configs[name]["specs"].items()])
    lines.append("")

    # list the unmet rows
    lines += [
        "## Unmet rows and open items",
        "",
        "These rows and items stand in `signoff/pending`. Each figure is the worst that",
        "signoff printed in the record named above.",
        "",
    ]
    unmet, other = [], []
    for key, reason in pending:
        parts = key.split(":")
        matched = False
        if len(parts) == 3 and parts[1] == "spec":
            for name in fnmatch.filter(CONFIGS, parts[0]):
                for row in fnmatch.filter(configs[name]["specs"], parts[2]):
                    line = configs[name]["signoff"][row]
                    figure = " ".join(filter(None, [line["Worst"], line["Unit"], "at", line["Where"]]))
                    figure = figure if line["Worst"] else "not measured"
                    unmet.append([row, limit(configs[name]["specs"][row]), figure, reason])
                    matched = True
        if not matched:
            other.append([key, reason])
    lines += table(["Row", "Limit", "Figure", "Reason"], unmet) if unmet else ["No row is unmet."]
    if other:
        lines += ["", *table(["Item", "Reason"], other)]
    lines.append("")

    # tuning
    gd = {corner: [curves[corner][code] for code in range(16)] for corner in names}
    lines += [
        "## Tuning",
        "",
        f"The tuning curves come from the Verilog-A model at each corner, `{display(tuning_path)}`",
        f"({tuning_date}, page `{display(tuning_page)}`). The model's cut-off is held",
        "against the transistors by the row model_cutoff above.",
        "",
        f"![Cut-off against code]({link(plots / 'cutoff.png')})",
        "",
        *table(["Code", *[f"{corner} (MHz)" for corner in names]],
               [[code, *[number(curves[corner][code]["fc_mhz"]) for corner in names]] for code in range(16)]),
        "",
        "The flat group delay is taken at 10 MHz. Its variation from 10 MHz to the",
        "cut-off is given for the worst of the 16 codes.",
        "",
        *table(["Corner", "Flat delay (ns)", "Largest variation (ns)"],
               [[corner, f"{number(min(r['gd_ns'] for r in gd[corner]))} to {number(max(r['gd_ns'] for r in gd[corner]))}",
                 number(max(r["gd_variation_ns"] for r in gd[corner]))] for corner in names]),
        "",
        f"The magnitude and group delay of the model at tt for all 16 codes are plotted in `{display(linked['response'])}`.",
        "",
        f"![Magnitude and group delay]({link(linked['response'])})",
        "",
    ]

    # linearity
    codes = sorted(set(sweeps["amplitude"]) | set(sweeps["tone"]))
    lines += [
        "## Linearity",
        "",
        f"The THD sweeps come from the Verilog-A model at tt, `{display(thd_path)}` ({thd_date},",
        f"page `{display(thd_page)}`). The specification's limit of -32 dB at 300 mVpp and 20 MHz is",
        "drawn dashed, and the transistor figures at every corner are the thd rows above.",
        f"At code 15, 20 MHz and 300 mVpp the model gives {thd_model:.1f} dB where the",
        f"transistors give {thd_transistors:.1f} dB (the comparison on that page). The model has a",
        "third-order term alone, so read its sweeps for the shape of the curves, about",
        f"{abs(thd_model - thd_transistors):.0f} dB {'below' if thd_model < thd_transistors else 'above'} the transistors at that point.",
        "",
        f"![THD against amplitude and tone]({link(plots / 'thd.png')})",
        "",
    ]
    for sweep, heading in (("amplitude", "Amplitude (mVpp)"), ("tone", "Tone (MHz)")):
        points = sorted(set().union(*[set(curve) for curve in sweeps[sweep].values()]))
        lines += table([heading, *[f"code {code} (dB)" for code in codes]],
                       [[number(point), *[number(sweeps[sweep][code][point]) if point in sweeps[sweep].get(code, {})
                                          else "" for code in codes]] for point in points])
        lines.append("")

    # eye
    lines += [
        "## Eye",
        "",
        "The eye diagrams are PRBS7 at 155.52 and 270 Mb/s through the whole filter at the",
        f"typical corner, from {cite(eye_page, eye_fields)}.",
        "",
        *table(["Bit rate", "Code", "Vertical opening (%)"],
               [["155.52 Mb/s", eye["eye_code_155"], eye["opening_155_pct"]],
                ["270 Mb/s", eye["eye_code_270"], eye["opening_270_pct"]]]),
        "",
        f"![Eye diagrams]({link(linked['eye'])})",
        "",
        "## Layout of biquad 3",
        "",
        "Biquad 3 (Q 1.02) with its two banks is drawn by `layout/ambgmc_biquad3.py`, and",
        "the chain is simulated with its extracted netlist. DRC, LVS and biquad3_q are",
        f"in {cite(biquad['page'], biquad['fields'])}.",
        "",
        f"![Layout of biquad 3]({link(linked['layout'])})",
        "",
    ]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"datasheet: wrote {display(out)}")


def main():
    parser = argparse.ArgumentParser(description="Build the datasheet from the committed records.")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records", help="record folder")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="plot folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md", help="datasheet page")
    args = parser.parse_args()
    try:
        build(args.records.resolve(), args.plots.resolve(), args.out.resolve())
    except DatasheetError as error:
        sys.exit(f"datasheet: error: {error}")


if __name__ == "__main__":
    main()
