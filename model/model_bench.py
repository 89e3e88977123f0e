#!/usr/bin/env python3
"""ambgmc model against the transistors"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ambgmc_model as am  # noqa: E402
from ambgmc_measure import MeasureError, cutoff, gd_variation, group_delay_at, read_ac  # noqa: E402

TRANSISTOR_CODES = [0, 7, 15]
CHAIN_NODESETS = am.ROOT / "benches" / "ambgmc_nodeset.spice"
PARAMS_DIR = am.MODEL_DIR / "params"


def fixture(cell):
    """Source, code pins, rext and sampler load around one filter."""
    return f"""* supply
vdd vdd 0 {{vdd}}

* source at the chip's vcm, 50 ohm per side
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5
bsrcm srcm 0 v=v(vcm)
esrcp srcp srcm sigp 0 1
esrcn srcn srcm sign 0 1
rsrcp srcp inp 50
rsrcn srcn inn 50

* code pins through 1 kohm
vcode0 cs0 0 dc 0
vcode1 cs1 0 dc 0
vcode2 cs2 0 dc 0
vcode3 cs3 0 dc 0
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k

* off-chip resistor with its pad, sampler load
rrext rext 0 2k
cpad rext 0 2p
cloadp outp 0 150f
cloadn outn 0 150f

xdut inp inn outp outn code0 code1 code2 code3 rext vcm vdd 0 {cell}
"""


HINT_TEMPERATURE = """* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset"""


def sweep(codes, prefix, first=""):
    """Control lines that sweep the given codes and write each response."""
    body = "\n".join([
        "  ac dec 100 100k 2g",
        "  let vout = v(outp) - v(outn)",
        f'  set name = "{prefix}_c$code"',
        "  wrdata {$name}.txt vout",
        '  echo "code $code swept"',
    ])
    return f""".control
{first}
set num_threads=1
set wr_singlescale
set wr_vecnames
{am.code_loop(codes, body)}
.endc
.end
"""


def transistor_deck(header, netlist, folder):
    # top and chain without their includes, which the netlist replaces
    top = (am.CELLS_DIR / "ambgmc.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    (Path(folder) / "ambgmc_top.spice").write_text(top + "\n")
    return f"""ambgmc transistor chain
.include {header}
.include {netlist}
.include {am.CELLS_DIR / 'ambgmc_sizes.spice'}
.include {am.CELLS_DIR / 'ambgmc_biquad1.spice'}
.include {am.CELLS_DIR / 'ambgmc_biquad2.spice'}
.include ambgmc_top.spice
.include {CHAIN_NODESETS}
.csparam vddv={{vdd}}

{fixture('ambgmc')}
{sweep(TRANSISTOR_CODES, 'transistor', HINT_TEMPERATURE)}"""


def model_deck(vdd, params, osdi):
    loads = "\n".join(f"pre_osdi {path}" for path in osdi)
    return f"""ambgmc model chain
.include {am.MODEL_DIR / 'ambgmc_model.spice'}
.include {params}
.param vdd={vdd}
.csparam vddv={{vdd}}

{fixture('ambgmc_model')}
{sweep(am.CODES, 'model', loads)}"""


def responses(folder, prefix, codes):
    found = {}
    for code in codes:
        freq, h = read_ac(Path(folder) / f"{prefix}_c{code:02d}.txt", "vout")
        found[code] = (freq, h)
    return found


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise am.ModelError(f"{', '.join(missing)} not set; run this through signoff")
    return [Path(os.environ[name]) if name != "SIGNOFF_CORNER" else os.environ[name] for name in names]


def prepare(header, netlist, folder, corner):
    """Compile the model and fit its parameters at one corner."""
    osdi = am.compile_model(folder)
    params = am.characterise(header, netlist, am.CELLS_DIR / "ambgmc_sizes.spice", folder)
    for line in am.summary(params):
        print(f"model: {line}")

    # gather the wiring of the chain as simulated
    subckts = am.parse_subckts((am.CELLS_DIR / "ambgmc.spice").read_text())
    for name in ["ambgmc_biquad1.spice", "ambgmc_biquad2.spice"]:
        subckts.update(am.parse_subckts((am.CELLS_DIR / name).read_text()))
    subckts.update(am.parse_subckts(Path(netlist).read_text()))
    wires = am.wiring(subckts)
    print(f"model: {len(wires)} wiring capacitors, {sum(value for *_, value in wires) * 1e15:.1f} fF in all")

    params_path = Path(folder) / "ambgmc_model_params.spice"
    params_path.write_text(am.params_text(params, am.CELLS_DIR / "ambgmc_sizes.spice", wires,
                                          f"ambgmc model parameters at {corner}"))
    return params, params_path, osdi


def shipped_params(corner):
    """The committed parameter set of one corner."""
    path = PARAMS_DIR / f"{corner}.spice"
    if not path.is_file():
        raise am.ModelError(f"no parameter set model/params/{corner}.spice for corner {corner}")
    return path


def main(shipped=False):
    header, netlist, folder, corner = environment()

    # fit the parameters, or take the committed set as a user includes it
    if shipped:
        osdi = am.compile_model(folder)
        params_path = shipped_params(corner)
        print(f"model: the committed parameter set model/params/{corner}.spice")
    else:
        _, params_path, osdi = prepare(header, netlist, folder, corner)

    # run the model and the transistors
    am.ngspice(model_deck(os.environ.get("SIGNOFF_VDD", "1.8"), params_path, osdi), folder, "model")
    am.ngspice(transistor_deck(header, netlist, folder), folder, "transistor")
    try:
        model = responses(folder, "model", am.CODES)
        transistor = responses(folder, "transistor", TRANSISTOR_CODES)

        # compare cut-offs
        errors = []
        figures = []
        for code in TRANSISTOR_CODES:
            fc_model = cutoff(*model[code])
            fc_transistor = cutoff(*transistor[code])
            error = 100 * (fc_model / fc_transistor - 1)
            errors.append(abs(error))
            print(f"model: code {code}: cut-off {fc_model / 1e6:.2f} MHz in the model, "
                  f"{fc_transistor / 1e6:.2f} MHz in the transistors ({error:+.2f}%)")
            figures += [(f"fc_model_c{code:02d}_mhz", fc_model / 1e6),
                        (f"fc_transistor_c{code:02d}_mhz", fc_transistor / 1e6)]

        # group delay of every code
        variations = []
        for code in am.CODES:
            freq, h = model[code]
            variation = gd_variation(freq, h)
            variations.append(variation)
            print(f"model: code {code}: cut-off {cutoff(freq, h) / 1e6:.2f} MHz, group delay "
                  f"{group_delay_at(freq, h, 10e6) * 1e9:.3f} ns, variation {variation * 1e9:.3f} ns")
    except MeasureError as error:
        raise am.ModelError(str(error)) from None

    figures = [("fc_error_pct", max(errors)), ("gd_variation_ns", 1e9 * max(variations))] + figures
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="ambgmc model against the transistors")
    parser.add_argument("--shipped", action="store_true",
                        help="run the committed parameter set of the corner in place of a fit")
    arguments = parser.parse_args()
    try:
        main(arguments.shipped)
    except am.ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
