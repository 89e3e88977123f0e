#!/usr/bin/env python3
"""ambgmc model records"""

import argparse
import csv
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ambgmc_model as am  # noqa: E402
import model_bench as mb  # noqa: E402
from ambgmc_measure import (  # noqa: E402
    MeasureError, cutoff, gd_variation, group_delay, group_delay_at, harmonic_db, read_tran, thd_db)

ROOT = am.ROOT
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DESIGN_FOLDERS = ["cells", "model", "signoff", "layout"]
RECORDS_DIR = ROOT / "doc" / "records"
PLOTS_DIR = ROOT / "doc" / "plots"
PARAMS_DIR = ROOT / "model" / "params"

TUNING_DATA = "tuning.json"
TUNING_HEADER = ["corner", "code", "fc_mhz", "gd_ns", "gd_variation_ns"]
FLAT_DELAY_AT = 10e6

THD_DATA = "thd.json"
THD_HEADER = ["sweep", "code", "tone_mhz", "amplitude_mvpp", "thd_db"]
THD_CODES = [0, 7, 15]
AMPLITUDES_MVPP = [100, 200, 300, 400, 500, 600]
TONES_MHZ = [5, 10, 20, 30, 40, 50, 60]
NOMINAL_TONE_MHZ = 20
NOMINAL_AMPLITUDE_MVPP = 300
TRANSISTOR_POINT = (15, NOMINAL_TONE_MHZ, NOMINAL_AMPLITUDE_MVPP)
CONVERGENCE_POINTS = [(15, NOMINAL_TONE_MHZ, 100), (0, 60, NOMINAL_AMPLITUDE_MVPP)]
CONVERGENCE_DB = 0.5
SAMPLES_PER_PERIOD = 1000
SETTLE_PERIODS = 3
KEPT_PERIODS = 2
HARMONICS = 9

# Harmonics below this level are the transient's numerical floor
HARMONIC_FLOOR_DB = -120

# parallel ngspice runs of the THD bench
JOBS = 5

# Transient step of the THD record
# 20 ps is 830 steps per period of the 60 MHz tone. The record checks it by
# halving it at CONVERGENCE_POINTS.
MAX_STEP = 20e-12

# The fixture's source lines, rerouted through the tone sources
TONE_SOURCES = {"vsigp sigp 0 dc 0 ac 0.5": "vsigp sigp tonep dc 0 ac 0.5",
                "vsign sign 0 dc 0 ac -0.5": "vsign sign tonen dc 0 ac -0.5"}


class RecordError(RuntimeError):
    pass


def now():
    return datetime.now(timezone.utc).isoformat(timespec="seconds")


def say(text):
    print(text, flush=True)


def write_json(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")


# Tuning bench

def tuning_bench():
    data = {"started": now(), "errors": [], "model": [], "transistor": []}
    header, netlist, folder, corner = mb.environment()
    data["corner"] = corner
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    say(f"record_tuning: {corner}, characterising the blocks")

    try:
        _, params_path, osdi = mb.prepare(header, netlist, folder, corner)
        data["params"] = params_path.name
    except am.ModelError as error:
        data["errors"].append(f"characterisation: {error}")
        params_path = None

    # run the model at every code
    if params_path is not None:
        try:
            am.ngspice(mb.model_deck(vdd, params_path, osdi), folder, "model")
        except am.ModelError as error:
            data["errors"].append(f"model: {error}")
        else:
            for code in am.CODES:
                data["model"].append(tuning_point(folder, "model", code, data["errors"]))
    write_json(Path(folder) / TUNING_DATA, data)

    # run the transistors at codes 0, 7 and 15
    try:
        am.ngspice(mb.transistor_deck(header, netlist, folder), folder, "transistor")
    except am.ModelError as error:
        data["errors"].append(f"transistor: {error}")
    else:
        for code in mb.TRANSISTOR_CODES:
            data["transistor"].append(tuning_point(folder, "transistor", code, data["errors"]))

    data["finished"] = now()
    write_json(Path(folder) / TUNING_DATA, data)
    print_tuning_figures(data)
    for error in data["errors"]:
        print(f"record_tuning: error: {error}", file=sys.stderr)
    return 1 if data["errors"] else 0


def tuning_point(folder, prefix, code, errors):
    point = {"code": code}
    try:
        freq, h = mb.responses(folder, prefix, [code])[code]
        point["fc_hz"] = cutoff(freq, h)
        point["gd_s"] = group_delay_at(freq, h, FLAT_DELAY_AT)
        point["variation_s"] = gd_variation(freq, h)
    except MeasureError as error:
        point["error"] = str(error)
        errors.append(f"{prefix} code {code}: {error}")
        say(f"record_tuning: {prefix} code {code}: failed, {error}")
        return point
    say(f"record_tuning: {prefix} code {code}: cut-off {point['fc_hz'] / 1e6:.2f} MHz, "
        f"group delay {point['gd_s'] * 1e9:.3f} ns, variation {point['variation_s'] * 1e9:.3f} ns")
    return point


def print_tuning_figures(data):
    model = {point["code"]: point for point in data["model"] if "error" not in point}
    for code, point in model.items():
        print(f"fc_c{code:02d}_mhz = {point['fc_hz'] / 1e6:.6g}")
        print(f"gd_c{code:02d}_ns = {point['gd_s'] * 1e9:.6g}")
        print(f"gd_variation_c{code:02d}_ns = {point['variation_s'] * 1e9:.6g}")
    for point in data["transistor"]:
        if "error" in point:
            continue
        code = point["code"]
        print(f"fc_transistor_c{code:02d}_mhz = {point['fc_hz'] / 1e6:.6g}")
        print(f"gd_variation_transistor_c{code:02d}_ns = {point['variation_s'] * 1e9:.6g}")
        if code in model:
            print(f"fc_difference_c{code:02d}_pct = {100 * (model[code]['fc_hz'] / point['fc_hz'] - 1):.6g}")
            print(f"gd_variation_difference_c{code:02d}_ns = "
                  f"{(model[code]['variation_s'] - point['variation_s']) * 1e9:.6g}")


# THD decks

def tone_circuit(deck):
    """Circuit part of a bench deck with its source rerouted through the tone."""
    circuit, found, control = deck.partition("\n.control")
    if not found:
        raise RecordError("the deck has no .control section")
    for old, new in TONE_SOURCES.items():
        if circuit.count(old) != 1:
            raise RecordError(f"the fixture has no single line '{old}'")
        circuit = circuit.replace(old, new)
    loads = [line for line in control.splitlines() if line.startswith(("pre_osdi", "alterparam", "reset"))]
    return circuit.rstrip(), "\n".join(loads)


def tone_deck(circuit, loads, code, tone, amplitude_mvpp, step, vdd, name):
    period = 1 / tone
    bits = "\n".join(f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4))
    return f"""{circuit}

* tone, its amplitude set from the deck's own gain at the tone
vamp amp 0 dc 0
btonep tonep 0 v=v(amp)*sin(2*pi*{tone:g}*time)
btonen tonen 0 v=-v(amp)*sin(2*pi*{tone:g}*time)

.control
{loads}
set num_threads=1
set wr_singlescale
set wr_vecnames
let amplitude = 0
{bits}

* scale the input for {amplitude_mvpp} mVpp differential output
ac lin 1 {tone:g} {tone:g}
let gain = mag(v(outp) - v(outn))
let const.amplitude = {amplitude_mvpp / 4000:g} / gain
setplot const
alter vamp dc = $&amplitude

* settle three periods, keep two
tran {period / SAMPLES_PER_PERIOD:.6g} {(SETTLE_PERIODS + KEPT_PERIODS) * period:.6g} {SETTLE_PERIODS * period:.6g} {step:g}
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata {name}.txt vout
.endc
.end
"""


def point_name(kind, code, tone_mhz, amplitude_mvpp, step=MAX_STEP):
    name = f"thd_{kind}_c{code:02d}_{tone_mhz:g}mhz_{amplitude_mvpp:g}mvpp"
    return name if step == MAX_STEP else f"{name}_{step * 1e12:g}ps"


def run_tone(folder, kind, circuit, loads, code, tone_mhz, amplitude_mvpp, vdd, step=MAX_STEP):
    name = point_name(kind, code, tone_mhz, amplitude_mvpp, step)
    point = {"kind": kind, "code": code, "tone_mhz": tone_mhz, "amplitude_mvpp": amplitude_mvpp,
             "step_ps": step * 1e12, "name": name}
    started = time.monotonic()
    tone = tone_mhz * 1e6
    try:
        am.ngspice(tone_deck(circuit, loads, code, tone, amplitude_mvpp, step, vdd, name), folder, name)
        t, v = read_tran(Path(folder) / f"{name}.txt")
        point["thd_db"] = thd_db(t, v, tone, HARMONICS)
        point["hd2_db"] = harmonic_db(t, v, tone, 2)
        point["hd3_db"] = harmonic_db(t, v, tone, 3)
        point["vout_mvpp"] = float(v.max() - v.min()) * 1e3
    except (am.ModelError, MeasureError) as error:
        point["error"] = str(error)
    point["seconds"] = time.monotonic() - started
    label = f"record_thd: {kind} code {code}, {tone_mhz:g} MHz, {amplitude_mvpp:g} mVpp, step {step * 1e12:g} ps"
    if "error" in point:
        say(f"{label}: failed, {point['error']}")
    else:
        say(f"{label}: THD {point['thd_db']:.2f} dB, HD2 {point['hd2_db']:.2f} dB, HD3 {point['hd3_db']:.2f} dB, "
            f"{point['vout_mvpp']:.1f} mVpp, {point['seconds']:.0f} s")
    return point


def model_points():
    """Model points of both sweeps, the shared 20 MHz 300 mVpp point once."""
    points = []
    for code in THD_CODES:
        for amplitude in AMPLITUDES_MVPP:
            points.append((code, NOMINAL_TONE_MHZ, amplitude))
        for tone in TONES_MHZ:
            if (code, tone, NOMINAL_AMPLITUDE_MVPP) not in points:
                points.append((code, tone, NOMINAL_AMPLITUDE_MVPP))
    return points


# THD bench

def thd_bench():
    data = {"started": now(), "errors": [], "model": [], "convergence": [], "transistor": [],
            "max_step_ps": MAX_STEP * 1e12, "harmonics": HARMONICS}
    header, netlist, folder, corner = mb.environment()
    data["corner"] = corner
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    say(f"record_thd: {corner}, characterising the blocks")

    try:
        _, params_path, osdi = mb.prepare(header, netlist, folder, corner)
        model_circuit, model_loads = tone_circuit(mb.model_deck(vdd, params_path, osdi))
    except (am.ModelError, RecordError) as error:
        data["errors"].append(f"characterisation: {error}")
        model_circuit = None

    # queue the transistor point first, because it is the longest run
    jobs = []
    code, tone, amplitude = TRANSISTOR_POINT
    try:
        circuit, loads = tone_circuit(mb.transistor_deck(header, netlist, folder))
        jobs.append(("transistor", ("transistor", circuit, loads, code, tone, amplitude, vdd)))
    except RecordError as error:
        data["errors"].append(f"transistor deck: {error}")
    if model_circuit is not None:
        for code, tone, amplitude in model_points():
            jobs.append(("model", ("model", model_circuit, model_loads, code, tone, amplitude, vdd)))
        for code, tone, amplitude in CONVERGENCE_POINTS:
            jobs.append(("convergence", ("model", model_circuit, model_loads, code, tone, amplitude, vdd,
                                         MAX_STEP / 2)))
    say(f"record_thd: {len(jobs)} transient runs, {JOBS} at once")

    # run every point, keeping the results as they come
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [(group, pool.submit(run_tone, folder, *arguments)) for group, arguments in jobs]
        for group, future in futures:
            data[group].append(future.result())
            write_json(Path(folder) / THD_DATA, data)

    # compare the halved step
    for check in data["convergence"]:
        reference = find_point(data["model"], check["code"], check["tone_mhz"], check["amplitude_mvpp"])
        if "error" in check or reference is None or "error" in reference:
            check["moved_db"] = None
            continue
        check["moved_db"] = abs(check["thd_db"] - reference["thd_db"])
        say(f"record_thd: halving the step to {check['step_ps']:g} ps at code {check['code']}, "
            f"{check['tone_mhz']:g} MHz, {check['amplitude_mvpp']:g} mVpp moved THD by {check['moved_db']:.3f} dB")
        if check["moved_db"] > CONVERGENCE_DB:
            data["errors"].append(f"halving the step moved THD by {check['moved_db']:.2f} dB at {check['name']}, "
                                  f"more than {CONVERGENCE_DB} dB")

    for group in ("model", "convergence", "transistor"):
        for point in data[group]:
            if "error" in point:
                data["errors"].append(f"{point['name']}: {point['error']}")
    data["finished"] = now()
    write_json(Path(folder) / THD_DATA, data)
    print_thd_figures(data)
    for error in data["errors"]:
        print(f"record_thd: error: {error}", file=sys.stderr)
    return 1 if data["errors"] else 0


def find_point(points, code, tone_mhz, amplitude_mvpp):
    for point in points:
        if (point["code"], point["tone_mhz"], point["amplitude_mvpp"]) == (code, tone_mhz, amplitude_mvpp):
            return point
    return None


def print_thd_figures(data):
    for point in data["model"] + data["transistor"]:
        if "error" not in point:
            print(f"{point['name']}_db = {point['thd_db']:.6g}")
    for check in data["convergence"]:
        if check.get("moved_db") is not None:
            print(f"{check['name']}_moved_db = {check['moved_db']:.6g}")
    code, tone, amplitude = TRANSISTOR_POINT
    model = find_point(data["model"], code, tone, amplitude)
    transistor = find_point(data["transistor"], code, tone, amplitude)
    if model and transistor and "error" not in model and "error" not in transistor:
        print(f"thd_difference_c{code:02d}_db = {model['thd_db'] - transistor['thd_db']:.6g}")


# Collectors

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the git revision: {error}") from None
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *DESIGN_FOLDERS], cwd=ROOT)
    if changed.returncode not in (0, 1):
        raise RecordError(f"git diff failed with status {changed.returncode}")
    return head + (", with local changes" if changed.returncode == 1 else "")


def run_date(runs):
    dates = sorted(data["started"] for data in runs.values() if data.get("started"))
    if not dates:
        return None
    return datetime.fromisoformat(dates[0]).strftime("%Y-%m-%d %H:%M UTC")


def read_runs(run_folder, bench, corners, name, failures):
    runs = {}
    for corner in corners:
        path = Path(run_folder) / "spec" / bench / corner / name
        if not path.is_file():
            failures.append(f"{corner}: the run wrote no {name} (see {path.parent}/command.log)")
            continue
        try:
            runs[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            failures.append(f"{corner}: {path} is not valid JSON ({error})")
            continue
        if not runs[corner].get("finished"):
            failures.append(f"{corner}: the run stopped before it finished (see {path.parent}/command.log)")
        failures += [f"{corner}: {error}" for error in runs[corner].get("errors", [])]
    return runs


def run_table(command, date, status, revision_text):
    return ["| Run | |", "|---|---|",
            f"| Command | `{command}` |",
            f"| Date | {date or 'unknown, no run wrote its start time'} |",
            f"| Revision | {revision_text} |",
            f"| signoff exit status | {status} |", ""]


def failure_section(failures, status):
    if status != 0:
        failures = [f"signoff sim exited with status {status}"] + failures
    if not failures:
        return []
    return ["## Failures", "", "These points failed, so their cells above are empty or the page is short:", ""] \
        + [f"- {failure}" for failure in failures] + [""]


def harmonic_text(level):
    return f"below {HARMONIC_FLOOR_DB:g}" if level < HARMONIC_FLOOR_DB else f"{level:.2f}"


def number(value, scale=1.0, digits=2):
    return "" if value is None else f"{value * scale:.{digits}f}"


def collect_tuning(run_folder, command, status):
    # read the revision before the parameter sets in model/ are rewritten
    revision_text = revision()
    failures = []
    runs = read_runs(run_folder, "record_tuning", CORNERS, TUNING_DATA, failures)
    date = run_date(runs)

    # write the model rows
    RECORDS_DIR.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        points = {point["code"]: point for point in runs.get(corner, {}).get("model", [])}
        for code in am.CODES:
            point = points.get(code, {})
            if corner in runs and code not in points:
                failures.append(f"{corner}: no model result at code {code}")
            rows.append([corner, code, number(point.get("fc_hz"), 1e-6, 3), number(point.get("gd_s"), 1e9, 4),
                         number(point.get("variation_s"), 1e9, 4)])
    with (RECORDS_DIR / "tuning.csv").open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(TUNING_HEADER)
        writer.writerows(rows)

    # copy the parameter sets
    PARAMS_DIR.mkdir(parents=True, exist_ok=True)
    copied = []
    for corner, data in runs.items():
        source = Path(run_folder) / "spec" / "record_tuning" / corner / data.get("params", "")
        if not data.get("params") or not source.is_file():
            failures.append(f"{corner}: no parameter file, so model/params/{corner}.spice was left as it was")
            continue
        day = datetime.fromisoformat(data["started"]).strftime("%Y-%m-%d")
        (PARAMS_DIR / f"{corner}.spice").write_text(
            f"* Generated by make record-tuning on {day}; do not edit by hand\n" + source.read_text())
        copied.append(corner)

    # plot the typical corner
    plotted = False
    if "tt" in runs:
        try:
            plot_responses(Path(run_folder) / "spec" / "record_tuning" / "tt", date)
            plotted = True
        except (MeasureError, RecordError) as error:
            failures.append(f"tt: no response plot, {error}")
    else:
        failures.append("tt: no response plot, the typical corner did not run")

    # write the page
    lines = [
        "# Tuning record",
        "",
        "This page is generated by `make record-tuning`, which runs the command below",
        "and then `python3 model/records.py collect-tuning`. Do not edit it by hand.",
        "",
        "The filter's cut-off is set by its 4-bit code, code 0 being the highest. This",
        "record gives the cut-off, the flat group delay at 10 MHz and the group delay",
        "variation from 10 MHz to the cut-off of all 16 codes at each corner, from the",
        "Verilog-A model with the parameters characterised at that corner. The",
        "transistor table beside it compares the model with the transistor chain at",
        "codes 0, 7 and 15, with biquad 3 extracted from its layout and the other",
        "blocks as schematics with estimated wire loads. Every other figure on this",
        "page comes from the model.",
        "",
    ] + run_table(command, date, status, revision_text) + [
        "## Model",
        "",
        "The same rows are in `tuning.csv` beside this page.",
        "",
        "| Corner | Code | Cut-off (MHz) | Group delay at 10 MHz (ns) | Variation (ns) |",
        "|---|---|---|---|---|",
    ] + [f"| {' | '.join(str(field) for field in row)} |" for row in rows] + [
        "",
        "## Model against transistors",
        "",
        "Differences are the model minus the transistors.",
        "",
        "| Corner | Code | Cut-off, model (MHz) | Cut-off, transistors (MHz) | Difference (%) "
        "| Variation, model (ns) | Variation, transistors (ns) | Difference (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        data = runs.get(corner, {})
        model = {point["code"]: point for point in data.get("model", []) if "error" not in point}
        for point in data.get("transistor", []):
            code = point["code"]
            if "error" in point:
                lines.append(f"| {corner} | {code} | {number(model.get(code, {}).get('fc_hz'), 1e-6)} | failed | "
                             f"| {number(model.get(code, {}).get('variation_s'), 1e9, 3)} | failed | |")
                continue
            fc_difference = variation_difference = None
            if code in model:
                fc_difference = 100 * (model[code]["fc_hz"] / point["fc_hz"] - 1)
                variation_difference = model[code]["variation_s"] - point["variation_s"]
            lines.append(
                f"| {corner} | {code} | {number(model.get(code, {}).get('fc_hz'), 1e-6)} "
                f"| {number(point['fc_hz'], 1e-6)} | {number(fc_difference, 1, 2)} "
                f"| {number(model.get(code, {}).get('variation_s'), 1e9, 3)} | {number(point['variation_s'], 1e9, 3)} "
                f"| {number(variation_difference, 1e9, 3)} |")
    lines.append("")
    if plotted:
        lines += ["## Response", "",
                  "The plot shows the magnitude, normalised to its value at 100 kHz, and the group",
                  "delay of all 16 codes at the typical corner, from the model of this run.", "",
                  "![Model response at tt](../plots/response.png)", ""]
    lines += [
        "## Parameter sets", "",
        "Each corner's characterised parameters are copied to `model/params/CORNER.spice`,",
        "which you can include with the model to run it without characterising.",
        f"This run wrote {', '.join(copied) if copied else 'none of them'}.", "",
    ] + failure_section(failures, status)
    (RECORDS_DIR / "tuning.md").write_text("\n".join(lines))
    written = [RECORDS_DIR / "tuning.md", RECORDS_DIR / "tuning.csv"] + ([PLOTS_DIR / "response.png"] if plotted else []) \
        + [PARAMS_DIR / f"{corner}.spice" for corner in copied]
    say(f"records: wrote {', '.join(str(path) for path in written)}")
    for failure in failures:
        print(f"records: failed: {failure}", file=sys.stderr)
    return 1 if failures or status != 0 else 0


def plot_responses(folder, date):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    responses = mb.responses(folder, "model", am.CODES)
    figure, (magnitude_axis, delay_axis) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(responses)))
    for colour, (code, (freq, h)) in zip(colours, sorted(responses.items())):
        shown = (freq >= 1e6) & (freq <= 1e9)
        label = f"code {code}" if code in (0, 7, 15) else None
        magnitude_axis.semilogx(freq[shown], 20 * np.log10(np.abs(h[shown]) / np.abs(h[0])), color=colour,
                                linewidth=0.8, label=label)
        delay_axis.semilogx(freq[shown], group_delay(freq, h)[shown] * 1e9, color=colour, linewidth=0.8)
    magnitude_axis.set_ylim(-60, 5)
    magnitude_axis.set_xlabel("Frequency (Hz)")
    magnitude_axis.set_ylabel("Magnitude (dB)")
    magnitude_axis.legend(fontsize=7, loc="lower left")
    delay_axis.set_ylim(0, 6)
    delay_axis.set_xlabel("Frequency (Hz)")
    delay_axis.set_ylabel("Group delay (ns)")
    for axis in (magnitude_axis, delay_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(f"ambgmc model, tt, all codes (make record-tuning, {date})", fontsize=9)
    figure.tight_layout()
    PLOTS_DIR.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS_DIR / "response.png")
    plt.close(figure)


def collect_thd(run_folder, command, status):
    failures = []
    runs = read_runs(run_folder, "record_thd", ["tt"], THD_DATA, failures)
    data = runs.get("tt", {"model": [], "convergence": [], "transistor": []})
    date = run_date(runs)

    # write the sweeps
    rows = []
    for code in THD_CODES:
        for amplitude in AMPLITUDES_MVPP:
            rows.append(["amplitude", code, NOMINAL_TONE_MHZ, amplitude])
    for code in THD_CODES:
        for tone in TONES_MHZ:
            rows.append(["tone", code, tone, NOMINAL_AMPLITUDE_MVPP])
    values = {}
    for row in rows:
        point = find_point(data["model"], *row[1:])
        values[tuple(row[1:])] = None if point is None or "error" in point else point["thd_db"]
        if point is None and "tt" in runs:
            failures.append(f"no model point at code {row[1]}, {row[2]} MHz, {row[3]} mVpp")
        row.append(number(values[tuple(row[1:])]))
    RECORDS_DIR.mkdir(parents=True, exist_ok=True)
    with (RECORDS_DIR / "thd.csv").open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(THD_HEADER)
        writer.writerows(rows)

    def sweep_table(first, keys, point_of):
        table = [f"| {first} | " + " | ".join(f"Code {code} (dB)" for code in THD_CODES) + " |",
                 "|---" * (len(THD_CODES) + 1) + "|"]
        for key in keys:
            cells = [number(values.get(point_of(code, key))) or "failed" for code in THD_CODES]
            table.append(f"| {key} | " + " | ".join(cells) + " |")
        return table + [""]

    # describe the step check
    step_lines = []
    for check in data["convergence"]:
        if check.get("moved_db") is None:
            step_lines.append(f"The check at code {check['code']}, {check['tone_mhz']:g} MHz and "
                              f"{check['amplitude_mvpp']:g} mVpp failed, so the step is not shown to be fine enough.")
        else:
            step_lines.append(f"At code {check['code']}, {check['tone_mhz']:g} MHz and {check['amplitude_mvpp']:g} mVpp, "
                              f"halving the step to {check['step_ps']:g} ps moved THD by {check['moved_db']:.3f} dB.")
    if not data["convergence"]:
        step_lines.append("The step check did not run.")

    # compare with the transistors
    code, tone, amplitude = TRANSISTOR_POINT
    model = find_point(data["model"], code, tone, amplitude) or {}
    transistor = find_point(data["transistor"], code, tone, amplitude) or {}
    comparison = ["| Netlist | THD (dB) | HD2 (dB) | HD3 (dB) | Output (mVpp) |", "|---|---|---|---|---|"]
    for label, point in (("Model", model), ("Transistors", transistor)):
        if "thd_db" in point:
            comparison.append(f"| {label} | {point['thd_db']:.2f} | {harmonic_text(point['hd2_db'])} "
                              f"| {point['hd3_db']:.2f} | {point['vout_mvpp']:.1f} |")
        else:
            comparison.append(f"| {label} | failed | | | |")
    evidence = []
    if "thd_db" in model and "thd_db" in transistor:
        hd2_difference = ""
        if model["hd2_db"] >= HARMONIC_FLOOR_DB:
            hd2_difference = f"{model['hd2_db'] - transistor['hd2_db']:+.2f}"
        comparison.append(f"| Difference, model minus transistors | {model['thd_db'] - transistor['thd_db']:+.2f} "
                          f"| {hd2_difference} | {model['hd3_db'] - transistor['hd3_db']:+.2f} "
                          f"| {model['vout_mvpp'] - transistor['vout_mvpp']:+.1f} |")
        evidence = [
            "The model has only a third-order term in each transconductor, so its THD is",
            "HD3-dominated and it misses HD2 and the transistors' compression, as this",
            f"point shows, where the transistors give HD2 of {transistor['hd2_db']:.1f} dB (the model's is "
            f"{harmonic_text(model['hd2_db'])} dB)",
            f"and {transistor['vout_mvpp']:.1f} mVpp of output where the model gives {model['vout_mvpp']:.1f} mVpp.",
            ""]

    lines = [
        "# Distortion record",
        "",
        "This page is generated by `make record-thd`, which runs the command below and",
        "then `python3 model/records.py collect-thd`. Do not edit it by hand.",
        "",
        "The filter must keep its distortion low at 300 mVpp differential output. This",
        "record gives the THD of the Verilog-A model at the typical corner, with the",
        "parameters characterised in the same run, against the output amplitude at",
        "20 MHz and against the tone frequency at 300 mVpp, at codes 0, 7 and 15.",
        "Every figure comes from the model, except the transistor row of the last",
        "table, which comes from the transistor chain with biquad 3 extracted from its",
        "layout and the other blocks as schematics with estimated wire loads.",
        "",
    ] + run_table(command, date, status, revision()) + [
        "## Method",
        "",
        "Each point follows the `thd` bench. An AC run at the tone sets the input for",
        "the wanted differential output amplitude, the transient settles three periods",
        f"of the tone and keeps two, and THD sums harmonics 2 to {data.get('harmonics', HARMONICS)}. "
        "The transient",
        f"uses a fixed maximum step of {data.get('max_step_ps', MAX_STEP * 1e12):g} ps. "
        "The step was checked by halving it at",
        f"two points, and the check fails when THD moves by more than {CONVERGENCE_DB} dB.",
        "",
    ] + step_lines + [
        "",
        "## Against output amplitude",
        "",
        f"Tone {NOMINAL_TONE_MHZ} MHz. The same rows are in `thd.csv` beside this page.",
        "",
    ] + sweep_table("Output (mVpp)", AMPLITUDES_MVPP, lambda code, key: (code, NOMINAL_TONE_MHZ, key)) + [
        "## Against tone frequency",
        "",
        f"Output {NOMINAL_AMPLITUDE_MVPP} mVpp differential.",
        "",
    ] + sweep_table("Tone (MHz)", TONES_MHZ, lambda code, key: (code, key, NOMINAL_AMPLITUDE_MVPP)) + [
        "## Model against transistors",
        "",
        f"Code {code}, {tone} MHz, {amplitude} mVpp, the same deck and step on both netlists.",
        "",
    ] + comparison + [""] + evidence + failure_section(failures, status)
    (RECORDS_DIR / "thd.md").write_text("\n".join(lines))
    say(f"records: wrote {RECORDS_DIR / 'thd.md'} and {RECORDS_DIR / 'thd.csv'}")
    for failure in failures:
        print(f"records: failed: {failure}", file=sys.stderr)
    return 1 if failures or status != 0 else 0


def main():
    parser = argparse.ArgumentParser(description="ambgmc model records")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("tuning", help="tuning bench, run by signoff at each corner")
    commands.add_parser("thd", help="distortion bench, run by signoff at tt")
    for name in ("collect-tuning", "collect-thd"):
        collector = commands.add_parser(name, help="write the record from a run folder")
        collector.add_argument("run", type=Path, help="signoff sim output folder")
        collector.add_argument("--command", required=True, help="command of the run, for the page")
        collector.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    args = parser.parse_args()

    try:
        if args.action == "tuning":
            return tuning_bench()
        if args.action == "thd":
            return thd_bench()
        if args.action == "collect-tuning":
            return collect_tuning(args.run, args.command, args.status)
        return collect_thd(args.run, args.command, args.status)
    except (am.ModelError, RecordError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
