"""ambgmc model characterisation"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from ambgmc_measure import MeasureError, read_numbers, read_wrdata  # noqa: E402

MODEL_DIR = ROOT / "model"
CELLS_DIR = ROOT / "cells"
NODESETS = ROOT / "benches" / "ambgmc_nodeset_bias.spice"
SOURCES = ["ambgmc_ota.va", "ambgmc_bank.va"]
BANKS = ["bq1a", "bq1b", "bq2a", "bq2b", "bq3a", "bq3b"]

# transconductor sizes of the chain, as k, and their model names
# Gm per unit k grows with k (6% at k = 3.46), because the wider devices
# fall in other bins of the kit's models, so each size has its own fit.
CELL_SIZES = {"unit": "1", "q1": "{kq1}", "q2": "{kq2}", "q3": "{kq3}", "i2v": "2"}
CODES = range(16)

# fitting spans
POLE_BAND = (50e6, 750e6)
CAP_BAND = (100e6, 400e6)
CUBIC_SPAN = 0.15

# DC transfer for the third-order term, +/- 0.2 V in 5 mV steps
# The transfer is taken from a slow transient ramp and not from a dc sweep,
# because under ngbehavior=hsa ngspice solves a whole operating point, with gmin
# or source stepping, at every point of a dc sweep. Over one second the ramp's
# capacitive currents are negligible. The cubic is a small part of the current
# at the fast corners, and each ramp point starts from the last, so the ramp is
# solved with a relative tolerance of 1e-6 instead of ngspice's 1e-3.
RAMP_SPAN = 0.2
RAMP_STEPS = 80
RAMP_TIME = 1.0
RAMP_RELTOL = 1e-6

# chain-level names of each biquad's internal node A
BIQUAD_NETS = {
    "xbq1": {"ap": "a1p", "an": "a1n"},
    "xbq2": {"ap": "a2p", "an": "a2n"},
    "xbq3": {"ap": "a3p", "an": "a3n"},
}
CHAIN_NETS = ["inp", "inn", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n",
              "a3p", "a3n", "b3p", "b3n", "outp", "outn"]
GROUND = "vcm"


class ModelError(RuntimeError):
    pass


# SPICE values and netlists

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ModelError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Subckt:
    name: str
    ports: list
    params: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def parse_subckts(text):
    """Subcircuits of a netlist by name, the last definition winning."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    subckts, current = {}, None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = Subckt(words[1], ports, params)
        elif keyword == ".ends":
            if current is None:
                raise ModelError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ModelError(f"subckt {current.name} has no .ends")
    return subckts


def instances(subckt):
    """(name, nets, subckt name) of each x line."""
    found = []
    for line in subckt.lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x":
            found.append((words[0], words[1:-1], words[-1]))
    return found


def capacitors(subckt):
    """(net, net, farads) of each c line."""
    found = []
    for line in subckt.lines:
        words = line.split()
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise ModelError(f"{subckt.name}: capacitor line is short: {line}")
            found.append((words[1], words[2], spice_value(words[3])))
    return found


def read_params(path):
    """Plain numeric .param values of a file."""
    params = {}
    statement = ""
    for line in Path(path).read_text().splitlines() + [""]:
        if line.startswith("+"):
            statement += " " + line[1:]
            continue
        if statement.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", statement):
                params[name] = spice_value(value)
        statement = line.split(";")[0]
    return params


# Wiring

def wiring(subckts):
    """Wiring capacitors of the chain, on its signal nets, as (net, net, farads).

    Every capacitor line of the biquads and of the chain is kept, with the
    banks' wire estimates, because the banks are characterised without them. A net that is not a signal net of the chain is taken as ac ground.
    The transconductors' own capacitors stay in their characterisation.
    """
    for name in ["ambgmc_chain", "ambgmc_biquad1", "ambgmc_biquad2", "ambgmc_biquad3", "ambgmc_bank"]:
        if name not in subckts:
            raise ModelError(f"subckt {name} is missing from the netlists")
    chain = subckts["ambgmc_chain"]

    # collect capacitors by chain-level net
    pieces = []
    for net_a, net_b, value in capacitors(chain):
        pieces.append((net_a, net_b, value))
    biquads = {name: (nets, cell) for name, nets, cell in instances(chain) if name in BIQUAD_NETS}
    if set(biquads) != set(BIQUAD_NETS):
        raise ModelError(f"ambgmc_chain has biquads {sorted(biquads)}, expected {sorted(BIQUAD_NETS)}")
    for name, (nets, cell) in biquads.items():
        biquad = subckts[cell]
        if len(nets) != len(biquad.ports):
            raise ModelError(f"{name} has {len(nets)} nets, {cell} has {len(biquad.ports)} ports")
        rename = {port: net for port, net in zip(biquad.ports, nets) if net in CHAIN_NETS}
        rename.update(BIQUAD_NETS[name])

        def chain_net(net):
            return rename.get(net, "0")

        for net_a, net_b, value in capacitors(biquad):
            pieces.append((chain_net(net_a), chain_net(net_b), value))

        # the banks' own wire estimates, where the banks are instances
        bank = subckts["ambgmc_bank"]
        estimates = Subckt(bank.name, bank.ports, bank.params, [line for line in bank.lines if is_wire_estimate(line)])
        for _, bank_nets, bank_cell in instances(biquad):
            if bank_cell != "ambgmc_bank":
                continue
            bank_local = dict(zip(bank.ports, bank_nets))
            for net_a, net_b, value in capacitors(estimates):
                pieces.append((chain_net(bank_local.get(net_a, "0")),
                               chain_net(bank_local.get(net_b, "0")), value))

    # merge into one capacitor per pair of nets
    merged = {}
    for net_a, net_b, value in pieces:
        net_a = net_a if net_a in CHAIN_NETS else GROUND
        net_b = net_b if net_b in CHAIN_NETS else GROUND
        if net_a == net_b:
            continue
        key = tuple(sorted([net_a, net_b]))
        merged[key] = merged.get(key, 0.0) + value
    return [(net_a, net_b, value) for (net_a, net_b), value in sorted(merged.items())]


def is_wire_estimate(line):
    return line.split()[0].lower().startswith("cwire")


def device_subckt(subckt, name):
    """A copy of a subckt without its estimated wire loads (cwire lines)."""
    lines = [line for line in subckt.lines if not is_wire_estimate(line)]
    heading = " ".join([".subckt", name] + subckt.ports + subckt.params)
    return "\n".join([heading] + lines + [f".ends {name}"])


# Fitting

def _band(freq, values, band, label):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"{label}: fewer than 3 points from {band[0] / 1e6:.4g} to {band[1] / 1e6:.4g} MHz")
    return freq[inside], values[inside]


def fit_transconductor(freq, gm):
    """Low-frequency Gm and the pole that gives the phase lag in the band."""
    freq, gm = np.asarray(freq, float), np.asarray(gm, complex)
    gm0 = gm[0].real
    if freq[0] > 1e6:
        raise ModelError(f"Gm sweep starts at {freq[0] / 1e6:.4g} MHz, above 1 MHz")
    if gm0 <= 0:
        raise ModelError(f"Gm is {gm0:.4g} S at {freq[0]:.4g} Hz, not positive")
    band_freq, band_gm = _band(freq, gm, POLE_BAND, "Gm")

    # lag in the band, tan(lag) = f / fp
    lag = -np.angle(band_gm / gm0)
    if np.any(lag <= 0):
        raise ModelError("Gm leads in phase, which one pole cannot fit")
    if np.any(lag >= np.pi / 2):
        raise ModelError(f"Gm lags by {np.degrees(lag.max()):.1f} degrees in the band, more than one pole gives")
    inverse = np.sum(band_freq * np.tan(lag)) / np.sum(band_freq ** 2)
    return gm0, 1 / inverse


def fit_cubic(v, current):
    """g1 and c3 of i = g1 (v + c3 v^3) over +/- CUBIC_SPAN."""
    v, current = np.asarray(v, float), np.asarray(current, float)
    inside = np.abs(v) <= CUBIC_SPAN + 1e-9
    if np.count_nonzero(inside) < 5:
        raise ModelError(f"fewer than 5 points within +/- {CUBIC_SPAN} V")
    if v[inside].min() > -CUBIC_SPAN / 2 or v[inside].max() < CUBIC_SPAN / 2:
        raise ModelError(f"the sweep does not span +/- {CUBIC_SPAN / 2} V")
    basis = np.column_stack([v[inside], v[inside] ** 3, np.ones(np.count_nonzero(inside)), v[inside] ** 2])
    (g1, g3, _, _), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    if g1 <= 0:
        raise ModelError(f"large-signal Gm is {g1:.4g} S, not positive")
    return g1, g3 / g1


def capacitance(freq, admittance, band=CAP_BAND, label="capacitance"):
    """Mean of Im(Y)/w over the band."""
    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    band_freq, band_y = _band(freq, admittance, band, label)
    value = float(np.mean(band_y.imag / (2 * np.pi * band_freq)))
    if value <= 0:
        raise ModelError(f"{label} is {value:.4g} F, not positive")
    return value


def fit_output(freq, admittance, band=(10e6, 1e9)):
    """go, and c0, cs and rs of Y = go + jw c0 + jw cs/(1 + jw rs cs)."""
    from scipy.optimize import least_squares

    freq, admittance = np.asarray(freq, float), np.asarray(admittance, complex)
    go = conductance(freq, admittance, "output conductance")
    band_freq, band_y = _band(freq, admittance - go, band, "output admittance")
    omega = 2 * np.pi * band_freq

    # fit in fF and ps, relative to the admittance
    def residual(p):
        c0, cs, tau = p[0] * 1e-15, p[1] * 1e-15, p[2] * 1e-12
        model = 1j * omega * c0 + 1j * omega * cs / (1 + 1j * omega * tau)
        error = (model - band_y) / np.abs(band_y)
        return np.concatenate([error.real, error.imag])

    first = capacitance(freq, admittance, band=band, label="output capacitance") * 1e15
    fit = least_squares(residual, [first, first / 2, 100], bounds=([0, 0, 0], [1e5, 1e5, 1e5]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError(f"output admittance does not fit one series branch "
                         f"(worst error {100 * np.max(np.abs(fit.fun)):.1f}%)")
    c0, cs, tau = fit.x[0] * 1e-15, fit.x[1] * 1e-15, fit.x[2] * 1e-12
    if c0 <= 0:
        raise ModelError(f"output capacitance is {c0:.4g} F, not positive")
    rs = tau / cs if cs > 0 else 1e3
    return go, c0, cs, rs


def conductance(freq, admittance, label="conductance"):
    """Re(Y) at the lowest frequency."""
    if freq[0] > 1e6:
        raise ModelError(f"{label}: sweep starts at {freq[0] / 1e6:.4g} MHz, above 1 MHz")
    value = float(np.real(admittance[0]))
    if value < 0:
        raise ModelError(f"{label} is {value:.4g} S, negative")
    return value


# Simulation

def ngspice(deck, folder, label):
    """Run one deck in batch mode and fail on any error."""
    folder = Path(folder)
    path = folder / f"{label}.sp"
    path.write_text(deck)
    print(f"model: running {label}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{label}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise ModelError(f"{label}: ngspice failed ({detail}), see {log}")
    return log


def compile_model(folder):
    """Compile the Verilog-A sources with OpenVAF into the folder."""
    outputs = []
    for source in SOURCES:
        output = Path(folder) / source.replace(".va", ".osdi")
        print(f"model: compiling {source}", flush=True)
        result = subprocess.run(["openvaf", str(MODEL_DIR / source), "-o", str(output)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not output.is_file():
            raise ModelError(f"openvaf failed on {source}: {(result.stdout + result.stderr).strip()[-300:]}")
        outputs.append(output)
    return outputs


# Characterisation deck

def code_loop(codes, body):
    """Control lines that set each code on the vcode sources and run body."""
    listed = " ".join(f"{code:02d}" for code in codes)
    return f"""foreach code {listed}
  let bit0 = ($code % 2) * vddv
  let bit1 = (floor($code / 2) % 2) * vddv
  let bit2 = (floor($code / 4) % 2) * vddv
  let bit3 = (floor($code / 8) % 2) * vddv
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
{body}
  destroy all
end"""


def ramp_source():
    """Source line of vdiff: 0 V for the operating points, a ramp with a breakpoint at every step."""
    points = []
    for step in range(RAMP_STEPS + 1):
        points.append(f"{RAMP_TIME * step / RAMP_STEPS:.6g} {-RAMP_SPAN + 2 * RAMP_SPAN * step / RAMP_STEPS:.6g}")
    return f"vdiff vdiff 0 dc 0 ac 1 pwl({' '.join(points)})"


def blocks_deck(header, netlist, sizes, nodesets):
    cell_lines = []
    for size, k in CELL_SIZES.items():
        cell_lines += [
            f"ei{size}p i{size}p vcmx vdiff 0 0.5",
            f"ei{size}n i{size}n vcmx vdiff 0 -0.5",
            f"x{size} i{size}p i{size}n o{size}p o{size}n cmfb{size} nbias pbias ncas pcas vdd 0 ambgmc_ota k={k}",
            f"xcm{size} h{size}p h{size}n vcm cmfb{size} nbias pcas vdd 0 ambgmc_cmfb n={k}",
            f"eh{size}p h{size}p vcmx vout 0 0.5",
            f"eh{size}n h{size}n vcmx vout 0 -0.5",
            f"vs{size}p h{size}p o{size}p dc 0",
            f"vs{size}n h{size}n o{size}n dc 0",
        ]
    cell_text = "\n".join(cell_lines)
    # Take the input admittance as the mean of both sides. The degeneration
    # devices sit at Vds = 0, where the sign of the solver's residue picks their
    # charge partition, so either side alone reads high or low by chance.
    gm_writes = "\n".join(
        f"let gm_{size} = i(vs{size}n) - i(vs{size}p)\nlet yin_{size} = i(ei{size}n) - i(ei{size}p)\n"
        f"wrdata gm_{size}.txt gm_{size}\nwrdata yin_{size}.txt yin_{size}" for size in CELL_SIZES)
    out_writes = "\n".join(
        f"let yout_{size} = i(vs{size}p) - i(vs{size}n)\nwrdata yout_{size}.txt yout_{size}" for size in CELL_SIZES)
    dc_writes = "\n".join(
        f"let idc_{size} = i(vs{size}n) - i(vs{size}p)\nwrdata idc_{size}.txt idc_{size}" for size in CELL_SIZES)
    step = RAMP_TIME / RAMP_STEPS
    return f"""ambgmc model characterisation
.include {header}
.include {netlist}
.include {sizes}
.csparam vddv={{vdd}}

* supply, bias and the Gm loop
vdd vdd 0 {{vdd}}
rext rext 0 2k
cpad rext 0 2p
xbias vcm vtop vbot vref nbias pbias ncas pcas ibias vdd 0 ambgmc_bias
xloop rext vcm vtop vbot vref nbias nbias pbias ncas pcas ibias vdd 0 ambgmc_gmloop

* copy of vcm for the drives
* The drives return their currents through this copy, so the held outputs'
* dc current never reaches the divider that sets vcm.
evcm vcmx 0 vcm 0 1

* operating point hints of the bias and the Gm loop
.include {nodesets}

* transconductors, inputs around vcm, outputs held at vcm
{ramp_source()}
vout vout 0 dc 0 ac 0
{cell_text}

* common-mode sense inputs, n = 1
ecmp hcmp vcmx vout 0 0.5
ecmn hcmn vcmx vout 0 -0.5
vcmp hcmp scmp 0
vcmn hcmn scmn 0
xcmt scmp scmn vcm cmfbt nbias pcas vdd 0 ambgmc_cmfb n=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* find the operating point
op
let vcm_v = v(vcm)
echo "$&vcm_v" > vcm.txt

* sweep Gm and the input admittance
ac dec 20 1k 1g
{gm_writes}
destroy all

* sweep the output and sense admittances
alter vdiff acmag=0
alter vout acmag=1
ac dec 20 1k 1g
{out_writes}
let ycm = i(vcmp) - i(vcmn)
wrdata ycm.txt ycm
destroy all

* ramp the input for the third-order term
option reltol={RAMP_RELTOL:g}
tran {step:.6g} {RAMP_TIME:g} 0 {step:.6g}
linearize
let vsweep = v(vdiff)
setscale vsweep
{dc_writes}
.endc
.end
"""


def banks_deck(header, netlist, sizes, bank_text, vcm):
    bank_lines = []
    for bank in BANKS:
        bank_lines += [
            f"e{bank}p h{bank}p vcmx vbank 0 0.5",
            f"e{bank}n h{bank}n vcmx vbank 0 -0.5",
            f"v{bank}p h{bank}p s{bank}p 0",
            f"v{bank}n h{bank}n s{bank}n 0",
            f"x{bank} s{bank}p s{bank}n code0 code1 code2 code3 vdd 0 ambgmc_bank_devices nv={{nv_{bank}}}",
        ]
    bank_writes = "\n".join(
        f"  let y{bank} = i(v{bank}p) - i(v{bank}n)\n  set name = \"bank_{bank}_c$code\"\n  wrdata {{$name}}.txt y{bank}"
        for bank in BANKS)
    return f"""ambgmc bank characterisation
.include {header}
.include {netlist}
.include {sizes}
{bank_text}
.csparam vddv={{vdd}}

* supply and the operating point's vcm
vdd vdd 0 {{vdd}}
vcmx vcmx 0 dc {vcm:.9g}

* banks at their widths, codes through 1 kohm
vbank vbank 0 dc 0 ac 1
vcode0 cs0 0 dc 0
vcode1 cs1 0 dc 0
vcode2 cs2 0 dc 0
vcode3 cs3 0 dc 0
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k
{chr(10).join(bank_lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep each code of the banks
{code_loop(CODES, "  ac lin 7 100meg 400meg" + chr(10) + bank_writes)}
.endc
.end
"""


def characterise(header, netlist, sizes, folder, nodesets=NODESETS):
    """Fit every model parameter from block simulations at one corner."""
    folder = Path(folder)
    subckts = parse_subckts(Path(netlist).read_text())
    if "ambgmc_bank" not in subckts:
        raise ModelError(f"{netlist}: subckt ambgmc_bank is missing")
    bank_text = device_subckt(subckts["ambgmc_bank"], "ambgmc_bank_devices")
    if not Path(nodesets).is_file():
        raise ModelError(f"{nodesets}: file not found")
    ngspice(blocks_deck(header, netlist, sizes, nodesets), folder, "blocks")

    # sweep the banks at the blocks' vcm
    # The banks see vcm only through an ideal copy, so their deck leaves out the
    # bias and the Gm loop, whose operating point would be solved at every code.
    try:
        (vcm,) = read_numbers(folder / "vcm.txt", 1)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    ngspice(banks_deck(header, netlist, sizes, bank_text, vcm), folder, "banks")
    return fit_blocks(folder, sizes)


def fit_blocks(folder, sizes):
    """Model parameters from the outputs of the characterisation deck."""
    folder = Path(folder)
    try:
        # transconductors, per unit k
        scale = read_params(sizes)
        cells = {}
        for size, k in CELL_SIZES.items():
            if k.startswith("{") and k.strip("{}") not in scale:
                raise ModelError(f"{sizes}: no parameter {k.strip('{}')}")
            k = scale[k.strip("{}")] if k.startswith("{") else float(k)
            freq, gm = read_wrdata(folder / f"gm_{size}.txt", f"gm_{size}")
            gm0, fp = fit_transconductor(freq, gm)
            freq, yin = read_wrdata(folder / f"yin_{size}.txt", f"yin_{size}")
            cin = capacitance(freq, yin, label=f"input capacitance of {size}")
            freq, yout = read_wrdata(folder / f"yout_{size}.txt", f"yout_{size}")
            go, cout, cs, rs = fit_output(freq, yout)
            v, current = read_wrdata(folder / f"idc_{size}.txt", f"idc_{size}")
            g1, c3 = fit_cubic(v, current)
            cells[size] = {"k": k, "gm": gm0 / k, "gm_large": g1 / k, "c3": c3, "go": go / k,
                           "cin": cin / k, "cout": cout / k, "fp": fp, "cs": cs / k, "rs": rs * k}
        freq, ycm = read_wrdata(folder / "ycm.txt", "ycm")
        ccmfb = capacitance(freq, ycm, label="common-mode sense capacitance")
        (vcm,) = read_numbers(folder / "vcm.txt", 1)

        # banks
        banks = {}
        for bank in BANKS:
            banks[bank] = []
            for code in CODES:
                freq, y = read_wrdata(folder / f"bank_{bank}_c{code:02d}.txt", f"y{bank}")
                banks[bank].append(capacitance(freq, y, band=(100e6, 400e6), label=f"bank {bank} code {code}"))
    except MeasureError as error:
        raise ModelError(str(error)) from None

    return {"cells": cells, "ccmfb": ccmfb, "vcm": vcm, "banks": banks}


# Parameter file

def params_text(params, sizes, wires, title):
    scale = read_params(sizes)
    lines = [f"* {title}", ""]
    lines.append(f".param vcm_v={params['vcm']:.6g} ccmfb={params['ccmfb']:.6g}")
    lines.append(" ".join([".param"] + [f"kq{index}={scale[f'kq{index}']:.6g}" for index in (1, 2, 3)]
                          + [f"ncm{index}={scale[f'ncm{index}']:.6g}" for index in (1, 2, 3)]))
    lines.append("")
    for size, cell in params["cells"].items():
        lines.append(f".model ambgmc_gm_{size} ambgmc_ota_model gm={cell['gm']:.6g} c3={cell['c3']:.6g} "
                     f"go={cell['go']:.6g} cin={cell['cin']:.6g} cout={cell['cout']:.6g} fp={cell['fp']:.6g} "
                     f"cs={cell['cs']:.6g} rs={cell['rs']:.6g}")
    for bank in BANKS:
        values = " ".join(f"c{code}={value:.6g}" for code, value in enumerate(params["banks"][bank]))
        lines.append(f".model ambgmc_bank_{bank} ambgmc_bank_model {values}")
    lines.append("")
    lines.append(f".subckt ambgmc_model_wiring {' '.join(CHAIN_NETS)} {GROUND}")
    for index, (net_a, net_b, value) in enumerate(wires):
        lines.append(f"cw{index} {net_a} {net_b} {value:.6g}")
    lines.append(".ends ambgmc_model_wiring")
    return "\n".join(lines) + "\n"


def summary(params):
    """Parameter lines for a log, with no figures in them."""
    banks = params["banks"]
    return [
        f"cell {size} (k {cell['k']:.4g}), per unit k: gm {cell['gm'] * 1e3:.4f} mS "
        f"(large-signal {cell['gm_large'] * 1e3:.4f} mS), c3 {cell['c3']:.4g} /V2, go {cell['go'] * 1e6:.3f} uS, "
        f"fp {cell['fp'] / 1e9:.3f} GHz, cin {cell['cin'] * 1e15:.2f} fF, cout {cell['cout'] * 1e15:.2f} fF, "
        f"series {cell['cs'] * 1e15:.2f} fF through {cell['rs'] / 1e3:.3g} kohm"
        for size, cell in params["cells"].items()
    ] + [f"cmfb sense {params['ccmfb'] * 1e15:.2f} fF, vcm {params['vcm']:.4f} V"] + [f"bank {bank}: code 0 {banks[bank][0] * 1e15:.1f} fF, code 15 {banks[bank][15] * 1e15:.1f} fF"
         for bank in BANKS]
