"""Post scripts end to end"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ambgmc_measure import prbs7
from make_ac_case import case_cutoff, case_gain_db
from signals import (
    bessel_response, exact_group_delay, log_sweep, nrz_with_isi, prbs_periods,
    exponential_step, second_order_step, tone, write_wrdata)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(script, folder):
    # Keep each script on one thread, because the BLAS pool otherwise spins on every core.
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    path = script if "/" in script else f"measure/{script}"
    return subprocess.run(
        [sys.executable, path], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    return [(name, float(value)) for name, value in pairs]


def figure(result, name):
    values = [value for key, value in figures(result) if key == name]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "error" in lines[0] and message in lines[0], lines[0]


# ac

@pytest.fixture
def ac_case(tmp_path):
    shutil.copytree(CASES / "ac_16_codes", tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_ac_case_of_16_codes():
    result = run_post("ac_post.py", CASES / "ac_16_codes")
    cutoffs = [case_cutoff(code) for code in range(16)]
    for code in range(16):
        assert figure(result, f"fc_c{code:02d}_mhz") == pytest.approx(cutoffs[code] / 1e6, rel=5e-3)

    # gains come in code order
    gains = [value for name, value in figures(result) if name == "dc_gain_db"]
    assert gains == pytest.approx([case_gain_db(code) for code in range(16)], abs=0.01)

    # worst target against the true cut-offs on a 10 kHz grid
    targets = np.arange(100e6, 200e6 + 1, 10e3)
    worst = (np.abs(np.subtract.outer(targets, cutoffs)).min(axis=1) / targets).max() * 100
    assert figure(result, "coverage_error_pct") == pytest.approx(worst, rel=5e-3)

    assert figure(result, "gd_code") == 5
    assert figure(result, "gd_flat_ns") == pytest.approx(exact_group_delay([10e6], 150e6)[0] * 1e9, rel=2e-3)
    assert 0 <= figure(result, "gd_variation_ns") < 0.01


def test_ac_group_delay_peak(ac_case):
    freq = log_sweep(1e6, 1e9, 100)
    write_wrdata(ac_case / "ac_c05.txt", freq, bessel_response(freq, 150e6, norm="butter"), "frequency")
    dense = np.logspace(7, np.log10(150e6), 2000)
    exact = exact_group_delay(dense, 150e6, norm="butter")
    result = run_post("ac_post.py", ac_case)
    assert figure(result, "gd_code") == 5
    assert figure(result, "gd_variation_ns") == pytest.approx((exact.max() - exact.min()) * 1e9, rel=0.01)


@pytest.mark.parametrize("moved", [2, 9])
def test_ac_gd_code_follows_cutoffs(ac_case, moved):
    # The moved code lands nearer 150 MHz than code 5, on either side of it.
    freq = log_sweep(1e6, 1e9, 100)
    write_wrdata(ac_case / f"ac_c{moved:02d}.txt", freq, bessel_response(freq, 150.1e6), "frequency")
    assert figure(run_post("ac_post.py", ac_case), "gd_code") == moved


def test_ac_missing_code_fails(ac_case):
    (ac_case / "ac_c07.txt").unlink()
    assert_fails(run_post("ac_post.py", ac_case), "ac_c07.txt: file not found")


def test_ac_empty_file_fails(ac_case):
    (ac_case / "ac_c03.txt").write_text("")
    assert_fails(run_post("ac_post.py", ac_case), "empty")


def test_ac_garbled_file_fails(ac_case):
    path = ac_case / "ac_c12.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30][:20]
    path.write_text("\n".join(lines))
    assert_fails(run_post("ac_post.py", ac_case), "line 31 is garbled")


def test_ac_nan_fails(ac_case):
    path = ac_case / "ac_c00.txt"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2] + ["nan"])
    path.write_text("\n".join(lines))
    assert_fails(run_post("ac_post.py", ac_case), "NaN")


def test_ac_without_crossing_fails(ac_case):
    freq = log_sweep(1e6, 100e6, 50)
    write_wrdata(ac_case / "ac_c00.txt", freq, bessel_response(freq, 220e6), "frequency")
    assert_fails(run_post("ac_post.py", ac_case), "ac_c00.txt: response never falls 3 dB")


def test_ac_late_sweep_start_fails(ac_case):
    freq = log_sweep(5e6, 1e9, 50)
    write_wrdata(ac_case / "ac_c04.txt", freq, bessel_response(freq, 160e6), "frequency")
    assert_fails(run_post("ac_post.py", ac_case), "ac_c04.txt: sweep starts at 5 MHz, above 1 MHz")


def test_ac_without_signoff_dir_fails():
    assert_fails(run_post("ac_post.py", None), "SIGNOFF_DIR is not set")


def test_ac_with_missing_folder_fails(tmp_path):
    assert_fails(run_post("ac_post.py", tmp_path / "absent"), "not a directory")


# tempco

def write_tempco(folder, drift_by_code):
    # Codes not given drift 0.2% each way, below every case's worst.
    freq = log_sweep(1e6, 1e9, 50)
    drift_by_code = {code: drift_by_code.get(code, (0.2, 0.2)) for code in range(16)}
    for code, (low, high) in drift_by_code.items():
        corner = case_cutoff(code)
        for temp, scale in (("m40", 1 + low / 100), ("27", 1.0), ("125", 1 - high / 100)):
            h = bessel_response(freq, corner * scale)
            write_wrdata(folder / f"tc_{temp}_c{code:02d}.txt", freq, h, "frequency")


@pytest.mark.parametrize("drift_by_code, worst, expected", [
    ({0: (1.0, 2.0), 7: (2.0, 4.0), 15: (1.5, 1.5)}, 7, 6.0),
    ({0: (3.0, 3.0), 7: (1.0, 1.0), 15: (0.5, 0.5)}, 0, 6.0),
    ({0: (0.5, 0.5), 7: (1.0, 1.0), 15: (-1.0, 4.0)}, 15, 4.0),
])
def test_tempco_worst_code(tmp_path, drift_by_code, worst, expected):
    write_tempco(tmp_path, drift_by_code)
    result = run_post("tempco_post.py", tmp_path)
    assert figure(result, "fc_drift_pct") == pytest.approx(expected, abs=0.05)
    assert figure(result, "drift_code") == worst


def test_tempco_missing_code_fails(tmp_path):
    write_tempco(tmp_path, {0: (1.0, 1.0), 7: (1.0, 1.0)})
    (tmp_path / "tc_125_c07.txt").unlink()
    assert_fails(run_post("tempco_post.py", tmp_path), "no tc_125_c07.txt")


def test_tempco_same_codes_missing_at_every_temperature_fails(tmp_path):
    # Three temperatures that agree with each other still lack what the deck sweeps.
    write_tempco(tmp_path, {})
    for temp in ("m40", "27", "125"):
        (tmp_path / f"tc_{temp}_c11.txt").unlink()
    assert_fails(run_post("tempco_post.py", tmp_path), "no tc_m40_c11.txt")


@pytest.mark.parametrize("temp", ["m40", "27", "125"])
def test_tempco_missing_temperature_fails(tmp_path, temp):
    write_tempco(tmp_path, {})
    for path in tmp_path.glob(f"tc_{temp}_c*.txt"):
        path.unlink()
    assert_fails(run_post("tempco_post.py", tmp_path), f"no tc_{temp}_cNN.txt files")


def test_tempco_without_files_fails(tmp_path):
    assert_fails(run_post("tempco_post.py", tmp_path), "no tc_m40_cNN.txt files")


def test_tempco_late_sweep_start_fails(tmp_path):
    write_tempco(tmp_path, {3: (1.0, 1.0)})
    freq = log_sweep(10e6, 1e9, 50)
    write_wrdata(tmp_path / "tc_125_c03.txt", freq, bessel_response(freq, 170e6), "frequency")
    assert_fails(run_post("tempco_post.py", tmp_path), "tc_125_c03.txt: sweep starts at 10 MHz")


def test_tempco_garbled_file_fails(tmp_path):
    write_tempco(tmp_path, {3: (1.0, 1.0)})
    (tmp_path / "tc_m40_c03.txt").write_text(" frequency vout vout\n 1e6 0.5 oops\n")
    assert_fails(run_post("tempco_post.py", tmp_path), "tc_m40_c03.txt: line 2 is garbled")


# thd

def write_thd(folder, levels_by_code, declared=-1, amplitude=0.15):
    for code, levels in levels_by_code.items():
        t, v = tone(20e6, 4, 500, levels, amplitude=amplitude, offset=0.0)
        write_wrdata(folder / f"thd_c{code:02d}.txt", t + 50e-9, v)
    (folder / "thd_declared_code.txt").write_text(f"{declared}\n")


def test_thd_codes(tmp_path):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(2, -45), (3, -36)], 15: [(3, -33), (5, -40)]})
    result = run_post("thd_post.py", tmp_path)
    expected = [-40, 10 * np.log10(10 ** -4.5 + 10 ** -3.6), 10 * np.log10(10 ** -3.3 + 1e-4)]
    assert [value for name, value in figures(result) if name == "thd_db"] == pytest.approx(expected, abs=0.01)
    assert figure(result, "thd_c07_db") == pytest.approx(expected[1], abs=0.01)
    assert figure(result, "hd2_c07_db") == pytest.approx(-45, abs=0.01)
    assert figure(result, "hd3_c15_db") == pytest.approx(-33, abs=0.01)
    assert figure(result, "vout_pp_c00_mv") == pytest.approx(300, rel=0.02)


def test_thd_single_code(tmp_path):
    write_thd(tmp_path, {15: [(3, -38)]}, declared=15)
    result = run_post("thd_post.py", tmp_path)
    assert [name for name, _ in figures(result)].count("thd_db") == 1
    assert figure(result, "thd_db") == pytest.approx(-38, abs=0.01)


def test_thd_fundamental_swing(tmp_path):
    # Strong harmonics leave the fundamental, not the peak-to-peak, at 300 mVpp.
    write_thd(tmp_path, {7: [(2, -20), (3, -15)]}, declared=7)
    result = run_post("thd_post.py", tmp_path)
    assert figure(result, "fundamental_pp_c07_mv") == pytest.approx(300, rel=1e-6)
    assert figure(result, "vout_pp_c07_mv") != pytest.approx(300, rel=0.03)


@pytest.mark.parametrize("amplitude", [0.1456, 0.1544])
def test_thd_amplitude_within_tolerance(tmp_path, amplitude):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(3, -40)], 15: [(3, -40)]}, amplitude=amplitude)
    assert figure(run_post("thd_post.py", tmp_path), "fundamental_pp_c15_mv") == pytest.approx(
        2000 * amplitude, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.14, 0.1454, 0.1546, 0.16])
def test_thd_amplitude_outside_tolerance_fails(tmp_path, amplitude):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(3, -40)], 15: [(3, -40)]})
    write_thd(tmp_path, {7: [(3, -40)]}, amplitude=amplitude)
    assert_fails(run_post("thd_post.py", tmp_path), "thd_c07.txt: fundamental is")


@pytest.mark.parametrize("missing", [0, 7, 15])
def test_thd_missing_code_fails(tmp_path, missing):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(3, -40)], 15: [(3, -40)]})
    (tmp_path / f"thd_c{missing:02d}.txt").unlink()
    assert_fails(run_post("thd_post.py", tmp_path), f"no thd_c{missing:02d}.txt")


def test_thd_missing_declared_code_fails(tmp_path):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(3, -40)], 15: [(3, -40)]}, declared=12)
    assert_fails(run_post("thd_post.py", tmp_path), "no thd_c12.txt")


def test_thd_undeclared_code_fails(tmp_path):
    write_thd(tmp_path, {7: [(3, -40)], 15: [(3, -40)]}, declared=15)
    assert_fails(run_post("thd_post.py", tmp_path), "codes [7]")


def test_thd_without_declared_code_fails(tmp_path):
    write_thd(tmp_path, {0: [(3, -40)], 7: [(3, -40)], 15: [(3, -40)]})
    (tmp_path / "thd_declared_code.txt").unlink()
    assert_fails(run_post("thd_post.py", tmp_path), "thd_declared_code.txt: file not found")


@pytest.mark.parametrize("declared", ["16", "7.5", "-2"])
def test_thd_bad_declared_code_fails(tmp_path, declared):
    write_thd(tmp_path, {15: [(3, -40)]}, declared=declared)
    assert_fails(run_post("thd_post.py", tmp_path), "thd_declared_code.txt: code")


def test_thd_partial_period_fails(tmp_path):
    write_thd(tmp_path, {0: [(3, -40)], 15: [(3, -40)]})
    t, v = tone(20e6, 4, 500, [(3, -40)])
    write_wrdata(tmp_path / "thd_c07.txt", t[:-100], v[:-100])
    assert_fails(run_post("thd_post.py", tmp_path), "thd_c07.txt: record spans")


def test_thd_code_without_padding_fails(tmp_path):
    write_thd(tmp_path, {15: [(3, -38)]}, declared=15)
    shutil.copy(tmp_path / "thd_c15.txt", tmp_path / "thd_c7.txt")
    assert_fails(run_post("thd_post.py", tmp_path), "thd_c7.txt: the code must be two digits")


def test_thd_without_files_fails(tmp_path):
    (tmp_path / "thd_declared_code.txt").write_text("-1\n")
    assert_fails(run_post("thd_post.py", tmp_path), "no thd_c00.txt, thd_c07.txt, thd_c15.txt")


# step

def write_step(folder, initial=1.05, final=1.35):
    t = np.linspace(0, 60e-9, 6001)
    write_wrdata(folder / "step.txt", t, second_order_step(t, 10e-9, initial, final, 0.7, 200e6))
    write_wrdata(folder / "step_centered.txt", t, exponential_step(t, 10e-9, -0.15, 0.15, 2e-9))
    (folder / "step_time.txt").write_text("1.0e-08\n")


@pytest.mark.parametrize("initial, final", [(1.05, 1.35), (1.35, 1.05)])
def test_step(tmp_path, initial, final):
    write_step(tmp_path, initial, final)
    result = run_post("step_post.py", tmp_path)
    expected = 100 * np.exp(-np.pi * 0.7 / np.sqrt(1 - 0.49))
    assert figure(result, "overshoot_pct") == pytest.approx(expected, rel=5e-3)
    assert figure(result, "settling_centered_ns") == pytest.approx(2 * np.log(100), rel=2e-3)
    assert "recovery_ns" not in [name for name, _ in figures(result)]


def test_step_settling_of_second_order_step(tmp_path):
    # Take the answer from the exact waveform on a grid 100 times finer than the file.
    write_step(tmp_path)
    fine = np.linspace(10e-9, 60e-9, 500001)
    shape = second_order_step(fine, 10e-9, 0.0, 1.0, 0.7, 200e6)
    expected = (fine[np.flatnonzero(np.abs(shape - 1) > 0.01)[-1]] - 10e-9) * 1e9
    result = run_post("step_post.py", tmp_path)
    assert figure(result, "settling_ns") == pytest.approx(expected, rel=5e-3)


def test_step_missing_time_fails(tmp_path):
    write_step(tmp_path)
    (tmp_path / "step_time.txt").unlink()
    assert_fails(run_post("step_post.py", tmp_path), "step_time.txt: file not found")


def test_step_garbled_time_fails(tmp_path):
    write_step(tmp_path)
    (tmp_path / "step_time.txt").write_text("10n\n")
    assert_fails(run_post("step_post.py", tmp_path), "step_time.txt: expected exactly 1 number")


def test_step_wrong_vector_fails(tmp_path):
    write_step(tmp_path)
    t = np.linspace(0, 60e-9, 6001)
    write_wrdata(tmp_path / "step.txt", t, second_order_step(t, 10e-9, 0, 0.3, 0.7, 200e6), vector="vocm")
    assert_fails(run_post("step_post.py", tmp_path), "expected vout")


def test_step_missing_centered_step_fails(tmp_path):
    write_step(tmp_path)
    (tmp_path / "step_centered.txt").unlink()
    assert_fails(run_post("step_post.py", tmp_path), "step_centered.txt: file not found")


def test_step_garbled_centered_step_fails(tmp_path):
    write_step(tmp_path)
    path = tmp_path / "step_centered.txt"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000][:12] + " x.y"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post("step_post.py", tmp_path), "step_centered.txt: line 3001 is garbled")


def test_step_centered_step_never_settled_fails(tmp_path):
    write_step(tmp_path)
    t = np.linspace(0, 60e-9, 6001)
    write_wrdata(tmp_path / "step_centered.txt", t, exponential_step(t, 10e-9, -0.15, 0.15, 40e-9))
    assert_fails(run_post("step_post.py", tmp_path), "never settles")


# codechange record

def write_codechange(folder, tau=4e-9, differential_tau=2e-9):
    t = np.linspace(0, 60e-9, 6001)
    vocm = 1.1 + 0.05 * np.exp(-(t - 20e-9) / tau) * (t >= 20e-9)
    write_wrdata(folder / "codechange.txt", t, vocm, vector="vocm")
    vout = -0.02 * np.exp(-(t - 20e-9) / differential_tau) * (t >= 20e-9)
    write_wrdata(folder / "codechange_differential.txt", t, vout)
    (folder / "codechange_time.txt").write_text("2.0e-08\n")


def test_codechange(tmp_path):
    write_codechange(tmp_path)
    result = run_post("records/codechange_post.py", tmp_path)
    assert figure(result, "recovery_ns") == pytest.approx(4 * np.log(5), rel=2e-3)
    assert figure(result, "vocm_peak_mv") == pytest.approx(50, rel=1e-6)
    assert figure(result, "recovery_differential_ns") == pytest.approx(2 * np.log(2), rel=2e-3)
    assert figure(result, "vout_peak_mv") == pytest.approx(20, rel=1e-6)


def test_codechange_missing_time_fails(tmp_path):
    write_codechange(tmp_path)
    (tmp_path / "codechange_time.txt").unlink()
    assert_fails(run_post("records/codechange_post.py", tmp_path), "codechange_time.txt: file not found")


def test_codechange_wrong_vector_fails(tmp_path):
    write_codechange(tmp_path)
    t = np.linspace(0, 60e-9, 6001)
    write_wrdata(tmp_path / "codechange.txt", t, np.full_like(t, 1.1), vector="vout")
    assert_fails(run_post("records/codechange_post.py", tmp_path), "expected vocm")


def test_codechange_unsettled_fails(tmp_path):
    write_codechange(tmp_path, tau=40e-9)
    assert_fails(run_post("records/codechange_post.py", tmp_path), "still outside the 10 mV band")


# eye

def write_eye(folder, isi_155, isi_270):
    bits = np.concatenate([prbs_periods(3), prbs7(1)])
    starts = []
    for label, rate, isi in (("155", 155.52e6, isi_155), ("270", 270e6, isi_270)):
        t, v = nrz_with_isi(bits, 1 / rate, isi, delay=0.4 / rate, per_bit=32)
        write_wrdata(folder / f"eye_{label}.txt", t, 1.2 + 0.15 * v)
        starts.append(127.5 / rate)
    (folder / "eye_start.txt").write_text(f"{starts[0]:.9e} {starts[1]:.9e}\n")


def isi_opening(isi):
    return 100 * (2 - 2 * isi) / (2 - isi / 63)


@pytest.mark.parametrize("isi_155, isi_270", [(0.05, 0.3), (0.3, 0.05)])
def test_eye_rates(tmp_path, isi_155, isi_270):
    write_eye(tmp_path, isi_155, isi_270)
    result = run_post("eye_post.py", tmp_path)
    expected = [isi_opening(isi_155), isi_opening(isi_270)]
    assert [value for name, value in figures(result) if name == "opening_pct"] == pytest.approx(expected, rel=1e-4)
    assert figure(result, "opening_155_pct") == pytest.approx(expected[0], rel=1e-4)
    assert figure(result, "opening_270_pct") == pytest.approx(expected[1], rel=1e-4)


def test_eye_one_start_time_fails(tmp_path):
    write_eye(tmp_path, 0.1, 0.1)
    (tmp_path / "eye_start.txt").write_text("1e-7\n")
    assert_fails(run_post("eye_post.py", tmp_path), "expected exactly 2 number")


def test_eye_missing_record_fails(tmp_path):
    write_eye(tmp_path, 0.1, 0.1)
    (tmp_path / "eye_270.txt").unlink()
    assert_fails(run_post("eye_post.py", tmp_path), "eye_270.txt: file not found")


def test_eye_short_record_fails(tmp_path):
    write_eye(tmp_path, 0.1, 0.1)
    (tmp_path / "eye_start.txt").write_text("1.7e-6 1.0e-7\n")
    assert_fails(run_post("eye_post.py", tmp_path), "eye_155.txt: 117 bits after the eye start")
