"""Loop margins from Tian's injections"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ambgmc_measure import MeasureError, loop_margin, tian_loop_gain
from loop_post import CMFB_LOOPS, REGULATOR_PADS
from signals import log_sweep, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
IDEAL_DECK = ROOT / "tests" / "cases" / "loops" / "ideal_loops.sp"

# values of the loops in ideal_loops.sp: g, r1, c1, rs, c2
IDEAL_LOOPS = {
    "gm": (1e-3, 1e6, 159e-12, 1e3, 159e-12),
    "regulator_2p": (0.3e-3, 1e6, 30e-12, 10e3, 10e-12),
    "regulator_15p": (1e-3, 1e6, 100e-12, 20e3, 20e-12),
}

# driver output resistance over load resistance of the synthetic injections
SOURCE_RATIO = 0.25


def two_pole_gain(freq, g, r1, c1, rs, c2):
    s = 2j * np.pi * np.asarray(freq)
    return g * r1 / (1 + s * (r1 * c1 + r1 * c2 + rs * c2) + s * s * r1 * rs * c1 * c2)


def exact_margin(gain):
    crossover = 10 ** brentq(lambda x: abs(gain(10 ** x)) - 1, -3, 12, xtol=1e-12)
    return crossover, 180 + np.degrees(np.angle(gain(crossover)))


def injections(t):
    # Split T into the Tv and Ti of a driver with output resistance ro into a load rl.
    a = t * (1 + SOURCE_RATIO)
    return a + SOURCE_RATIO, (1 + a) / SOURCE_RATIO


def one_pole(freq, dc_gain, pole):
    return dc_gain / (1 + 1j * np.asarray(freq) / pole)


def write_loop(folder, loop, freq, t):
    tv, ti = injections(t)
    write_wrdata(folder / f"tian_{loop}_tv.txt", freq, tv, "frequency", "tv")
    write_wrdata(folder / f"tian_{loop}_ti.txt", freq, ti, "frequency", "ti")


def write_gmloop(folder, gm_gain, freq=None):
    # Only the Gm loop takes the given sweep, the regulator loops stay sound.
    sweep = log_sweep(1e-2, 1e9, 20)
    freq = sweep if freq is None else freq
    (folder / "mismatch_switch.txt").write_text("0\n")
    write_loop(folder, "gm", freq, gm_gain(freq))
    for loop in ("regulator_2p", "regulator_15p"):
        write_loop(folder, loop, sweep, two_pole_gain(sweep, *IDEAL_LOOPS[loop]))


def run_post(bench, folder):
    print(f"test_loops: loop_post.py {bench} on {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "measure/loop_post.py", bench], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "error" in lines[0] and message in lines[0], lines[0]


def run_ideal_deck(folder, sign=1):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = IDEAL_DECK.read_text()
    assert text.count(".param sign=1\n") == 1
    (folder / IDEAL_DECK.name).write_text(text.replace(".param sign=1\n", f".param sign={sign}\n"))
    print(f"test_loops: ngspice on {IDEAL_DECK.name} with sign {sign}")
    result = subprocess.run(
        [ngspice, "-b", IDEAL_DECK.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout[-2000:]


# Tian's formula

def test_injections_give_back_the_loop_gain():
    freq = log_sweep(1, 1e9, 10)
    t = two_pole_gain(freq, *IDEAL_LOOPS["gm"])
    assert np.allclose(tian_loop_gain(*injections(t)), t, rtol=1e-9)


def test_ideal_voltage_injection_alone():
    # A driver of infinite output impedance takes all the current, so T equals Tv.
    tv = np.array([100.0, 10 - 5j])
    assert np.allclose(tian_loop_gain(tv, np.full(2, 1e15)), tv, rtol=1e-9)


# ngspice deck of ideal elements

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_loops")
    run_ideal_deck(folder)
    return folder


def test_ideal_deck_margins(ideal_run):
    values = figures(run_post("gmloop", ideal_run))
    names = {"gm": "phase_margin_deg", "regulator_2p": "regulator_pm_2p_deg", "regulator_15p": "regulator_pm_15p_deg"}
    for loop, name in names.items():
        crossover, margin = exact_margin(lambda f: two_pole_gain(f, *IDEAL_LOOPS[loop]))
        print(f"test_loops: {loop} reads {values[name]:.3f} deg against {margin:.3f} deg")
        assert values[name] == pytest.approx(margin, abs=0.2)
    assert values["crossover_khz"] == pytest.approx(exact_margin(
        lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))[0] / 1e3, rel=0.01)
    assert values["loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert values["regulator_phase_margin_deg"] == pytest.approx(values["regulator_pm_15p_deg"])


def test_ideal_deck_sweep_starts_above_dominant_pole(ideal_run):
    # Referred to the sweep's first point, this loop would read about 87 degrees high.
    first = np.loadtxt(ideal_run / "tian_gm_tv.txt", skiprows=1)[0, 0]
    dominant = 1 / (2 * np.pi * 1e6 * (159e-12 + 159e-12))
    assert first > 10 * dominant


def test_ideal_deck_without_dc_point_fails(ideal_run, tmp_path):
    shutil.copytree(ideal_run, tmp_path, dirs_exist_ok=True)
    for name in ("tian_gm_dc_tv.txt", "tian_gm_dc_ti.txt"):
        (tmp_path / name).unlink()
    assert_fails(run_post("gmloop", tmp_path), "not real")


def test_ideal_deck_latch_fails(tmp_path):
    run_ideal_deck(tmp_path, sign=-1)
    assert_fails(run_post("gmloop", tmp_path), "positive feedback")


# Synthetic loops

def test_two_pole_dominant_pole_below_start_with_dc_point(tmp_path):
    params = IDEAL_LOOPS["gm"]
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *params), freq=log_sweep(1e4, 1e9, 20))
    dc = np.array([1e-3, 1e-2])
    tv, ti = injections(two_pole_gain(dc, *params))
    write_wrdata(tmp_path / "tian_gm_dc_tv.txt", dc, tv, "frequency", "tv")
    write_wrdata(tmp_path / "tian_gm_dc_ti.txt", dc, ti, "frequency", "ti")
    _, margin = exact_margin(lambda f: two_pole_gain(f, *params))
    assert figures(run_post("gmloop", tmp_path))["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("per_decade", [10, 20, 50])
def test_two_pole_margin_by_density(per_decade):
    for params in IDEAL_LOOPS.values():
        freq = log_sweep(1e-2, 1e9, per_decade)
        gain = two_pole_gain(freq, *params)
        dc_gain, crossover, margin = loop_margin(freq, gain)
        exact_crossover, exact = exact_margin(lambda f: two_pole_gain(f, *params))
        assert dc_gain == pytest.approx(params[0] * params[1], rel=1e-6)
        assert crossover == pytest.approx(exact_crossover, rel=0.02)
        assert margin == pytest.approx(exact, abs=0.5 if per_decade == 10 else 0.2)


def test_phase_unwraps_past_minus_180():
    # A double pole at 100 kHz puts the crossover phase near -217 degrees.
    def gain(f):
        return 1000 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e5) ** 2

    freq = log_sweep(1, 1e9, 50)
    crossover, _ = exact_margin(gain)
    exact = 180 - np.degrees(np.arctan(crossover / 1e3) + 2 * np.arctan(crossover / 1e5))
    _, _, read = loop_margin(freq, gain(freq))
    assert exact < 0
    assert read == pytest.approx(exact, abs=0.2)


def test_latch_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: one_pole(f, -1000, 1e3))
    assert_fails(run_post("gmloop", tmp_path), "positive feedback")


def test_weak_latch_fails():
    freq = log_sweep(1e-2, 1e9, 20)
    with pytest.raises(MeasureError, match="positive feedback"):
        loop_margin(freq, one_pole(freq, -1.5, 1e3))


def test_no_crossover_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: one_pole(f, 1000, 1e3), freq=log_sweep(1e-2, 1e5, 20))
    assert_fails(run_post("gmloop", tmp_path), "never falls to 0 dB")


def test_complex_first_point_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: one_pole(f, 1000, 1e3), freq=log_sweep(1e2, 1e9, 20))
    assert_fails(run_post("gmloop", tmp_path), "not real")


def test_gain_below_one_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: one_pole(f, 0.5, 1e3))
    assert_fails(run_post("gmloop", tmp_path), "no loop gain above 1")


def test_different_sweeps_fail(tmp_path):
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))
    freq = log_sweep(1e-2, 1e9, 21)
    _, ti = injections(two_pole_gain(freq, *IDEAL_LOOPS["gm"]))
    write_wrdata(tmp_path / "tian_gm_ti.txt", freq, ti, "frequency", "ti")
    assert_fails(run_post("gmloop", tmp_path), "different frequencies")


def test_dc_point_inside_sweep_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))
    dc = np.array([1.0, 10.0])
    tv, ti = injections(two_pole_gain(dc, *IDEAL_LOOPS["gm"]))
    write_wrdata(tmp_path / "tian_gm_dc_tv.txt", dc, tv, "frequency", "tv")
    write_wrdata(tmp_path / "tian_gm_dc_ti.txt", dc, ti, "frequency", "ti")
    assert_fails(run_post("gmloop", tmp_path), "not below the sweep")


def test_missing_injection_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))
    (tmp_path / "tian_regulator_15p_ti.txt").unlink()
    assert_fails(run_post("gmloop", tmp_path), "file not found")


def test_swapped_vectors_fail(tmp_path):
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))
    shutil.copy(tmp_path / "tian_gm_tv.txt", tmp_path / "tian_gm_ti.txt")
    assert_fails(run_post("gmloop", tmp_path), "expected ti")


# Mismatch samples

def test_mismatch_sample_prints_no_margin(tmp_path):
    (tmp_path / "mismatch_switch.txt").write_text("1\n")
    result = run_post("gmloop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert " = " not in result.stdout
    assert "mismatch sample" in result.stdout


def test_missing_switch_fails(tmp_path):
    write_gmloop(tmp_path, lambda f: two_pole_gain(f, *IDEAL_LOOPS["gm"]))
    (tmp_path / "mismatch_switch.txt").unlink()
    assert_fails(run_post("gmloop", tmp_path), "file not found")


def test_nominal_run_without_sweeps_fails(tmp_path):
    (tmp_path / "mismatch_switch.txt").write_text("0\n")
    assert_fails(run_post("gmloop", tmp_path), "file not found")


# cmfb

def cmfb_gain(freq, margin):
    # Place the second pole for the wanted margin at a 100 MHz crossover.
    crossover, dc_gain = 1e8, 5.0
    second = crossover * np.tan(np.radians(margin))
    first = crossover / np.sqrt(dc_gain ** 2 - 1)
    return dc_gain / (1 + 1j * np.asarray(freq) / first) / (1 + 1j * np.asarray(freq) / second)


def write_cmfb(folder, margins_deg):
    freq = log_sweep(1e3, 1e11, 10)
    for loop, margin in zip(CMFB_LOOPS, margins_deg):
        write_loop(folder, loop, freq, cmfb_gain(freq, margin))


def test_cmfb_worst_loop(tmp_path):
    margins = np.linspace(50, 80, len(CMFB_LOOPS))
    margins[5] = 47
    write_cmfb(tmp_path, margins)
    values = figures(run_post("cmfb", tmp_path))
    assert len([name for name in values if name.startswith("pm_")]) == len(CMFB_LOOPS)
    _, worst = exact_margin(lambda f: cmfb_gain(f, 47))
    assert values["phase_margin_deg"] == pytest.approx(values[f"pm_{CMFB_LOOPS[5]}_deg"])
    assert values["phase_margin_deg"] == pytest.approx(worst, abs=0.5)
    assert values["dc_gain_min_db"] == pytest.approx(20 * np.log10(5), abs=0.01)


def test_cmfb_missing_loop_fails(tmp_path):
    write_cmfb(tmp_path, np.full(len(CMFB_LOOPS), 60.0))
    (tmp_path / f"tian_{CMFB_LOOPS[-1]}_tv.txt").unlink()
    assert_fails(run_post("cmfb", tmp_path), "file not found")


def test_unknown_bench_fails(tmp_path):
    result = run_post("supply", tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


# Bench decks against the post script

def test_cmfb_deck_sweeps_every_loop():
    text = (ROOT / "benches" / "cmfb.sp").read_text()
    codes = [line.split()[2:] for line in text.splitlines() if line.strip().startswith("foreach code ")]
    loops = [line.split()[2:] for line in text.splitlines() if line.strip().startswith("foreach loop ")]
    assert codes == [["0", "15"]] and len(loops) == 1
    assert sorted(f"{loop}_c{code}" for loop in loops[0] for code in codes[0]) == sorted(CMFB_LOOPS)
    assert 'set name = "tian_{$loop}_c$code"' in text
    for vector in ("tv", "ti"):
        assert f"wrdata {{$name}}_{vector}.txt {vector}" in text


def test_gmloop_deck_writes_every_loop():
    text = (ROOT / "benches" / "gmloop.sp").read_text()
    pads = [line.split()[2:] for line in text.splitlines() if line.strip().startswith("foreach pad ")]
    assert pads == [list(REGULATOR_PADS)]
    for vector in ("tv", "ti"):
        assert f"wrdata tian_gm_{vector}.txt {vector}" in text
        assert f"wrdata tian_regulator_{{$pad}}_{vector}.txt {vector}" in text
    assert "> mismatch_switch.txt" in text
