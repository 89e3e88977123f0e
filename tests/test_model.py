"""Model characterisation and fits"""

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import ambgmc_model as am  # noqa: E402
from ambgmc_model import ModelError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model"
HEADER = CASES / "header.spice"
IDEAL = CASES / "ideal_cells.spice"
WIRING = CASES / "wiring_cells.spice"
IDEAL_NODESETS = CASES / "ideal_nodeset.spice"
SIZES = ROOT / "cells" / "ambgmc_sizes.spice"

# ideal cells, as set on the .param lines of ideal_cells.spice
GM_LINE = ".param ota_gm=1.2m ota_sign=1"
GM = 1.2e-3
GO = 7e-6
CIN = 30e-15
COUT = 50e-15
C3 = -2.0
FP = 2e9
CMFB_C = 8e-15
BANK_FIXED = 30e-15
BANK_STEP = 6e-15
VCM = 1.1

SIZE_PARAMS = {"unit": None, "q1": "kq1", "q2": "kq2", "q3": "kq3", "i2v": None}
FIXED_K = {"unit": 1.0, "i2v": 2.0}


def sizes_file_params():
    # Read the plain numbers here instead of through am.read_params, which is under test.
    params = {}
    for line in SIZES.read_text().splitlines():
        if line.startswith(".param"):
            params.update((name, float(value)) for name, value in re.findall(r"(\w+)=([0-9.]+)", line))
    return params


def size_k(size):
    return FIXED_K[size] if SIZE_PARAMS[size] is None else sizes_file_params()[SIZE_PARAMS[size]]


def near(value, rel=0.01):
    # Drop pytest's default absolute tolerance of 1e-12, which would pass any femtofarad value.
    return pytest.approx(value, rel=rel, abs=0)


def log_sweep(start=1e3, stop=1e9, per_decade=20):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


# Transconductor fit

@pytest.mark.parametrize("fp", [2e9, 300e6, 20e6])
def test_transconductor_fit(fp):
    freq = log_sweep()
    gm0, fitted = am.fit_transconductor(freq, 1.2e-3 / (1 + 1j * freq / fp))
    assert gm0 == near(1.2e-3)
    assert fitted == near(fp)


def test_transconductor_negative_gm_fails():
    freq = log_sweep()
    with pytest.raises(ModelError, match="not positive"):
        am.fit_transconductor(freq, -1.2e-3 / (1 + 1j * freq / 2e9))


def test_transconductor_phase_lead_fails():
    freq = log_sweep()
    with pytest.raises(ModelError, match="leads"):
        am.fit_transconductor(freq, 1.2e-3 / (1 - 1j * freq / 2e9))


def test_transconductor_late_sweep_fails():
    freq = log_sweep(start=10e6)
    with pytest.raises(ModelError, match="above 1 MHz"):
        am.fit_transconductor(freq, 1.2e-3 / (1 + 1j * freq / 2e9))


def test_transconductor_short_band_fails():
    freq = log_sweep(stop=60e6)
    with pytest.raises(ModelError, match="fewer than 3 points"):
        am.fit_transconductor(freq, 1.2e-3 / (1 + 1j * freq / 2e9))


def test_transconductor_lag_beyond_one_pole_fails():
    freq = log_sweep()
    with pytest.raises(ModelError):
        am.fit_transconductor(freq, 1.2e-3 / (1 + 1j * freq / 300e6) ** 2)


# Cubic fit

@pytest.mark.parametrize("c3", [-2.0, 0.5, -8.0])
def test_cubic_fit(c3):
    v = np.linspace(-0.2, 0.2, 81)
    g1, fitted = am.fit_cubic(v, 1.2e-3 * (v + c3 * v ** 3))
    assert g1 == near(1.2e-3)
    assert fitted == near(c3)


def test_cubic_fit_ignores_offset_and_square():
    v = np.linspace(-0.2, 0.2, 81)
    g1, c3 = am.fit_cubic(v, 2e-6 + 3e-4 * v ** 2 + 1.2e-3 * (v - 2.0 * v ** 3))
    assert g1 == near(1.2e-3)
    assert c3 == near(-2.0)


def test_cubic_too_few_points_fails():
    v = np.linspace(-0.2, 0.2, 5)
    with pytest.raises(ModelError, match="fewer than 5 points"):
        am.fit_cubic(v, 1.2e-3 * v)


def test_cubic_narrow_sweep_fails():
    v = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(ModelError, match="does not span"):
        am.fit_cubic(v, 1.2e-3 * v)


def test_cubic_negative_gm_fails():
    v = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(ModelError, match="not positive"):
        am.fit_cubic(v, -1.2e-3 * v)


# Admittance fits

def test_capacitance_and_conductance():
    freq = log_sweep()
    y = 7e-6 + 2j * np.pi * freq * 50e-15
    assert am.capacitance(freq, y) == near(50e-15)
    assert am.conductance(freq, y) == near(7e-6)


def test_capacitance_in_given_band():
    freq = np.linspace(100e6, 400e6, 7)
    y = 2j * np.pi * freq * 1.2e-12
    assert am.capacitance(freq, y, band=(100e6, 400e6)) == near(1.2e-12)


def test_negative_capacitance_fails():
    freq = log_sweep()
    with pytest.raises(ModelError, match="not positive"):
        am.capacitance(freq, -2j * np.pi * freq * 50e-15, label="cout")


def test_capacitance_short_band_fails():
    freq = log_sweep(stop=120e6)
    with pytest.raises(ModelError, match="fewer than 3 points"):
        am.capacitance(freq, 2j * np.pi * freq * 50e-15)


def test_negative_conductance_fails():
    freq = log_sweep()
    with pytest.raises(ModelError, match="negative"):
        am.conductance(freq, -7e-6 + 2j * np.pi * freq * 50e-15)


def test_conductance_late_sweep_fails():
    freq = log_sweep(start=10e6)
    with pytest.raises(ModelError, match="above 1 MHz"):
        am.conductance(freq, 7e-6 + 2j * np.pi * freq * 50e-15)


# SPICE values

@pytest.mark.parametrize("text, value", [
    ("10f", 10e-15), ("1.5p", 1.5e-12), ("2meg", 2e6), ("3k", 3e3), ("1e-14", 1e-14),
    ("2MEG", 2e6), ("4m", 4e-3), ("-0.5u", -0.5e-6), (".2n", 0.2e-9), ("6fF", 6e-15), ("1.1", 1.1),
])
def test_spice_value(text, value):
    assert am.spice_value(text) == near(value, 1e-9)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "f10", "1 k", "{wunit}", "3k5"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(ModelError, match="cannot read"):
        am.spice_value(text)


# Netlist parsing

PARSE_TEXT = """* cells
.subckt one a b
+ c k=1 w=2 ; params on the heading
* comment inside
r1 a b 1k ; inline comment
c1 a c
+ 10f
   * indented comment
.ends one

.SUBCKT two x y
x1 x y one k=3
.ENDS

.subckt two p q
c2 p q 1p
.ends two
"""


def test_parse_subckts():
    subckts = am.parse_subckts(PARSE_TEXT)
    assert set(subckts) == {"one", "two"}
    one = subckts["one"]
    assert one.ports == ["a", "b", "c"]
    assert one.params == ["k=1", "w=2"]
    assert [line.split() for line in one.lines] == [["r1", "a", "b", "1k"], ["c1", "a", "c", "10f"]]
    assert am.capacitors(one) == [("a", "c", near(10e-15, 1e-9))]


def test_parse_subckts_last_definition_wins():
    two = am.parse_subckts(PARSE_TEXT)["two"]
    assert two.ports == ["p", "q"]
    assert two.lines == ["c2 p q 1p"]


def test_subckt_without_ends_fails():
    with pytest.raises(ModelError, match="no .ends"):
        am.parse_subckts(".subckt one a b\nr1 a b 1k\n")


def test_ends_without_subckt_fails():
    with pytest.raises(ModelError, match="without .subckt"):
        am.parse_subckts("r1 a b 1k\n.ends\n")


def test_short_capacitor_line_fails():
    subckt = am.parse_subckts(".subckt one a b\nc1 a b\n.ends\n")["one"]
    with pytest.raises(ModelError, match="short"):
        am.capacitors(subckt)


def test_device_subckt_drops_wire_estimates_only():
    subckt = am.parse_subckts(""".subckt ambgmc_bank p n vss wunit=8
xv0p sd0 p sd0 vss nfet w={wunit}
cwirep p vss 6f
CWIREN n vss 6f
cw1 p n 1f
cvar p vss 2f
.ends
""")["ambgmc_bank"]
    text = am.device_subckt(subckt, "ambgmc_bank_devices")
    assert text.splitlines() == [
        ".subckt ambgmc_bank_devices p n vss wunit=8",
        "xv0p sd0 p sd0 vss nfet w={wunit}",
        "cw1 p n 1f",
        "cvar p vss 2f",
        ".ends ambgmc_bank_devices",
    ]


# Wiring

# worked out by hand from wiring_cells.spice
WIRING_EXPECTED = [
    ("a1n", "a1p", 2e-15),
    ("a1n", "vcm", 4e-15),
    ("a1p", "vcm", 16e-15),
    ("a2n", "vcm", 4e-15),
    ("a2p", "vcm", 9e-15),
    ("b1n", "vcm", 6e-15),
    ("b1p", "vcm", 11e-15),
    ("b3n", "vcm", 4e-15),
    ("b3p", "vcm", 6e-15),
    ("outp", "vcm", 10e-15),
]


def check_wires(wires, expected):
    assert [(net_a, net_b) for net_a, net_b, _ in wires] == [(net_a, net_b) for net_a, net_b, _ in expected]
    for (net_a, net_b, value), (_, _, known) in zip(wires, expected):
        assert value == near(known, 1e-6), f"{net_a} {net_b}"


def test_wiring():
    check_wires(am.wiring(am.parse_subckts(WIRING.read_text())), WIRING_EXPECTED)


@pytest.mark.parametrize("name", ["ambgmc_chain", "ambgmc_biquad2", "ambgmc_bank"])
def test_wiring_missing_subckt_fails(name):
    subckts = am.parse_subckts(WIRING.read_text())
    del subckts[name]
    with pytest.raises(ModelError, match=name):
        am.wiring(subckts)


def test_wiring_missing_biquad_instance_fails():
    text = WIRING.read_text().replace("xbq3 ", "xbqc ")
    with pytest.raises(ModelError, match="expected"):
        am.wiring(am.parse_subckts(text))


def test_wiring_follows_instance_nets():
    text = WIRING.read_text().replace(
        "xbq1 inp inn b1p b1n ", "xbq1 inp inn b1n b1p ").replace(
        "xbq2 b1p b1n ", "xbq2 b1n b1p ")

    # swap the b1 wires of the expected set
    swapped = {"b1p": "b1n", "b1n": "b1p"}
    expected = sorted((swapped.get(net_a, net_a), net_b, value) for net_a, net_b, value in WIRING_EXPECTED)
    check_wires(am.wiring(am.parse_subckts(text)), expected)


# Operating point hints

def test_missing_nodeset_file_fails(tmp_path):
    with pytest.raises(ModelError, match="file not found"):
        am.characterise(HEADER, IDEAL, SIZES, tmp_path, tmp_path / "none.spice")


# End-to-end through ngspice with ideal cells

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    params = am.characterise(HEADER, IDEAL, SIZES, folder, IDEAL_NODESETS)
    return folder, params


def ideal_variant(tmp_path, old, new):
    text = IDEAL.read_text()
    assert text.count(old) == 1, f"{IDEAL.name} has no single line {old!r}"
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def check_cell(cell, size, gm):
    k = size_k(size)
    assert cell["k"] == near(k, 1e-6)
    assert cell["gm"] == near(gm)
    assert cell["gm_large"] == near(gm)
    assert cell["go"] == near(GO)
    assert cell["cin"] == near(CIN)
    assert cell["cout"] == near(COUT)
    assert cell["fp"] == near(FP)
    assert cell["c3"] == near(C3, 0.02)


@pytest.mark.parametrize("size", list(am.CELL_SIZES))
def test_ideal_cell(ideal_run, size):
    _, params = ideal_run
    check_cell(params["cells"][size], size, GM)


def test_ideal_sizes_are_all_fitted(ideal_run):
    _, params = ideal_run
    assert list(params["cells"]) == list(SIZE_PARAMS)


def test_ideal_cmfb_and_vcm(ideal_run):
    _, params = ideal_run
    assert params["ccmfb"] == near(CMFB_C)
    assert params["vcm"] == pytest.approx(VCM, abs=1e-3)


@pytest.mark.parametrize("bank", am.BANKS)
def test_ideal_bank(ideal_run, bank):
    _, params = ideal_run
    fingers = sizes_file_params()[f"nv_{bank}"]
    known = [fingers * (BANK_FIXED + BANK_STEP * code) for code in range(16)]
    assert len(params["banks"][bank]) == 16
    for code, (value, expected) in enumerate(zip(params["banks"][bank], known)):
        assert value == near(expected), f"code {code}"


def test_ideal_double_gm(tmp_path):
    netlist = ideal_variant(tmp_path, GM_LINE, ".param ota_gm=2.4m ota_sign=1")
    params = am.characterise(HEADER, netlist, SIZES, tmp_path, IDEAL_NODESETS)
    for size, cell in params["cells"].items():
        check_cell(cell, size, 2 * GM)


def test_ideal_swapped_outputs_fail(tmp_path):
    netlist = ideal_variant(tmp_path, GM_LINE, ".param ota_gm=1.2m ota_sign=-1")
    with pytest.raises(ModelError, match="not positive"):
        am.characterise(HEADER, netlist, SIZES, tmp_path, IDEAL_NODESETS)


def test_ideal_unequal_input_sides(tmp_path):
    # load inp 10% more than inn, as the degeneration's charge partition can
    old = "cip inp vss {k*ota_cin}\ncin inn vss {k*ota_cin}"
    new = "cip inp vss {1.1*k*ota_cin}\ncin inn vss {0.9*k*ota_cin}"
    params = am.characterise(HEADER, ideal_variant(tmp_path, old, new), SIZES, tmp_path, IDEAL_NODESETS)
    for size, cell in params["cells"].items():
        assert cell["cin"] == near(CIN), size


def test_characterisation_decks_hold_no_dc_sweep(ideal_run):
    # Keep dc sweeps out, because under ngbehavior=hsa each point is a whole operating point.
    folder, _ = ideal_run
    for name in ["blocks.sp", "banks.sp"]:
        control = (folder / name).read_text().partition(".control")[2]
        assert control, f"{name} has no .control section"
        assert not re.search(r"^\s*dc\s", control, re.MULTILINE), name


def test_blocks_deck_holds_nodesets(ideal_run):
    folder, _ = ideal_run
    deck = (folder / "blocks.sp").read_text()
    assert f".include {IDEAL_NODESETS}" in deck
    assert "alterparam tnode = $temp" in deck.partition(".control")[2]


def test_ideal_ramp_points(ideal_run):
    folder, _ = ideal_run
    for size in am.CELL_SIZES:
        rows = (folder / f"idc_{size}.txt").read_text().split("\n")[1:]
        v = np.array([float(row.split()[0]) for row in rows if row.strip()])
        assert v == pytest.approx(np.linspace(-am.RAMP_SPAN, am.RAMP_SPAN, am.RAMP_STEPS + 1), abs=1e-9), size


def test_netlist_without_bank_fails(tmp_path):
    text = IDEAL.read_text().replace(".subckt ambgmc_bank ", ".subckt ambgmc_varactors ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(ModelError, match="ambgmc_bank is missing"):
        am.characterise(HEADER, netlist, SIZES, tmp_path, IDEAL_NODESETS)


def test_failed_simulation_fails(tmp_path):
    netlist = ideal_variant(tmp_path, ".subckt ambgmc_gmloop ", ".subckt ambgmc_gmloop_spare ")
    with pytest.raises(ModelError, match="ngspice failed"):
        am.characterise(HEADER, netlist, SIZES, tmp_path, IDEAL_NODESETS)


def test_failed_bank_simulation_fails(tmp_path):
    netlist = ideal_variant(tmp_path, "rhalfa vdd half 100k", "rhalfa vdd half {bank_missing}")
    with pytest.raises(ModelError, match="banks: ngspice failed"):
        am.characterise(HEADER, netlist, SIZES, tmp_path, IDEAL_NODESETS)


# Missing and garbled outputs

def copy_run(ideal_run, tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(ideal_run[0], folder)
    return folder


def garble_number(path):
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[1] = "1.2.3e-4"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def insert_header(path, other):
    lines = path.read_text().splitlines()
    lines.insert(5, (path.parent / other).read_text().splitlines()[0])
    path.write_text("\n".join(lines) + "\n")


def replace_header(path, other):
    lines = path.read_text().splitlines()
    lines[0] = (path.parent / other).read_text().splitlines()[0]
    path.write_text("\n".join(lines) + "\n")


def test_copied_run_fits_as_before(ideal_run, tmp_path):
    folder = copy_run(ideal_run, tmp_path)
    assert am.fit_blocks(folder, SIZES) == ideal_run[1]


@pytest.mark.parametrize("name", [
    "gm_unit.txt", "yin_q1.txt", "yout_q2.txt", "idc_q3.txt", "gm_i2v.txt",
    "ycm.txt", "vcm.txt", "bank_bq1a_c00.txt", "bank_bq2b_c09.txt", "bank_bq3b_c15.txt",
])
def test_missing_output_fails(ideal_run, tmp_path, name):
    folder = copy_run(ideal_run, tmp_path)
    (folder / name).unlink()
    with pytest.raises(ModelError, match=re.escape(name)):
        am.fit_blocks(folder, SIZES)


@pytest.mark.parametrize("name", [
    "gm_unit.txt", "yin_q2.txt", "yout_i2v.txt", "idc_q1.txt", "ycm.txt", "bank_bq1b_c08.txt",
])
def test_garbled_number_fails(ideal_run, tmp_path, name):
    folder = copy_run(ideal_run, tmp_path)
    garble_number(folder / name)
    with pytest.raises(ModelError, match=re.escape(name)):
        am.fit_blocks(folder, SIZES)


@pytest.mark.parametrize("name, other", [
    ("gm_q1.txt", "gm_unit.txt"),
    ("yin_q3.txt", "yout_q3.txt"),
    ("yout_unit.txt", "yin_unit.txt"),
    ("idc_i2v.txt", "idc_unit.txt"),
    ("ycm.txt", "yout_unit.txt"),
    ("bank_bq3a_c04.txt", "bank_bq3b_c04.txt"),
])
def test_header_of_another_vector_fails(ideal_run, tmp_path, name, other):
    folder = copy_run(ideal_run, tmp_path)
    replace_header(folder / name, other)
    with pytest.raises(ModelError, match=re.escape(name)):
        am.fit_blocks(folder, SIZES)


@pytest.mark.parametrize("name, other", [
    ("gm_q2.txt", "yin_q2.txt"),
    ("idc_unit.txt", "idc_q1.txt"),
    ("bank_bq2a_c12.txt", "bank_bq2b_c12.txt"),
])
def test_inserted_header_fails(ideal_run, tmp_path, name, other):
    folder = copy_run(ideal_run, tmp_path)
    insert_header(folder / name, other)
    with pytest.raises(ModelError, match=re.escape(name)):
        am.fit_blocks(folder, SIZES)


@pytest.mark.parametrize("text", ["", "1.1V", "1.1 1.2", "nan", "v(vcm) = 1.1"])
def test_garbled_vcm_fails(ideal_run, tmp_path, text):
    folder = copy_run(ideal_run, tmp_path)
    (folder / "vcm.txt").write_text(text + "\n")
    with pytest.raises(ModelError, match="vcm.txt"):
        am.fit_blocks(folder, SIZES)


@pytest.mark.parametrize("name", ["gm_q3.txt", "yout_q1.txt", "bank_bq1a_c03.txt"])
def test_nan_output_fails(ideal_run, tmp_path, name):
    path = copy_run(ideal_run, tmp_path) / name
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[2] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="NaN"):
        am.fit_blocks(path.parent, SIZES)


def test_sizes_without_damping_fails(ideal_run, tmp_path):
    folder = copy_run(ideal_run, tmp_path)
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(SIZES.read_text().replace("kq2=", "kqx="))
    with pytest.raises(ModelError, match="kq2"):
        am.fit_blocks(folder, sizes)
