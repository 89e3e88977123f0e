"""Distortion, step, recovery, eye and PRBS7"""

import numpy as np
import pytest

from ambgmc_measure import (
    MeasureError, eye_opening_pct, fundamental_pp, harmonic_db, hd2_db, hd3_db, overshoot_pct,
    prbs7, recovery_ns, thd_db)
from signals import nrz_with_isi, prbs_periods, second_order_step, tone

F0 = 20e6


# Distortion

def test_thd_of_known_harmonics():
    t, v = tone(F0, 10, 200, [(2, -40), (3, -30), (5, -50)])
    expected = 10 * np.log10(1e-4 + 1e-3 + 1e-5)
    assert thd_db(t, v, F0) == pytest.approx(expected, abs=1e-3)
    assert hd2_db(t, v, F0) == pytest.approx(-40, abs=1e-3)
    assert hd3_db(t, v, F0) == pytest.approx(-30, abs=1e-3)
    assert harmonic_db(t, v, F0, 5) == pytest.approx(-50, abs=1e-3)


def test_thd_stops_at_ninth_harmonic():
    t, v = tone(F0, 10, 200, [(9, -40), (10, -20)])
    assert thd_db(t, v, F0) == pytest.approx(-40, abs=1e-3)
    assert thd_db(t, v, F0, harmonics=10) == pytest.approx(10 * np.log10(1e-4 + 1e-2), abs=1e-3)


def test_thd_ignores_offset_and_scale():
    t, v = tone(F0, 10, 200, [(3, -35)], amplitude=0.3, offset=-0.7)
    assert thd_db(t, v, F0) == pytest.approx(-35, abs=1e-3)


def test_thd_accepts_record_without_end_point():
    t, v = tone(F0, 10, 200, [(2, -45)], endpoint=False)
    assert thd_db(t, v, F0) == pytest.approx(-45, abs=1e-3)


def test_thd_of_clean_tone_is_very_low():
    t, v = tone(F0, 10, 200)
    assert thd_db(t, v, F0) < -200


@pytest.mark.parametrize("endpoint", [True, False])
def test_fundamental_of_distorted_tone(endpoint):
    # Harmonics and offset change the peak-to-peak but not the fundamental.
    t, v = tone(F0, 1, 2000, [(2, -30), (3, -20)], amplitude=0.147, offset=1.1, endpoint=endpoint)
    assert fundamental_pp(t, v, F0) == pytest.approx(0.294, rel=1e-9)
    assert v.max() - v.min() != pytest.approx(0.294, rel=0.01)


def test_fundamental_of_one_period_at_bench_step():
    # One 50 ns period at 25 ps after linearize, as the thd bench writes it.
    t = np.linspace(50e-9, 100e-9, 2001)
    v = 0.15 * np.sin(2 * np.pi * F0 * t + 0.7) + 0.004 * np.sin(6 * np.pi * F0 * t)
    assert fundamental_pp(t, v, F0) == pytest.approx(0.3, rel=1e-9)
    assert hd3_db(t, v, F0) == pytest.approx(20 * np.log10(0.004 / 0.15), abs=1e-6)


def test_thd_of_partial_period_fails():
    t, v = tone(F0, 10, 200, [(3, -30)])
    with pytest.raises(MeasureError, match="not a whole number"):
        thd_db(t[:-50], v[:-50], F0)


def test_thd_of_uneven_sampling_fails():
    t, v = tone(F0, 10, 200, [(3, -30)])
    t = t.copy()
    t[100] += 0.3 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="uniformly"):
        thd_db(t, v, F0)


def test_thd_with_wrong_tone_fails():
    t, v = tone(F0 / 2, 10, 200)
    with pytest.raises(MeasureError, match="no dominant tone"):
        thd_db(t, v, F0)


def test_thd_with_coarse_sampling_fails():
    t, v = tone(F0, 10, 12)
    with pytest.raises(MeasureError, match="too coarse"):
        thd_db(t, v, F0)


# Step

T_STEP = 5e-9
STEP_TIME = np.linspace(0, 100e-9, 20001)


def test_overshoot_of_rising_step():
    zeta = 0.6
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    v = second_order_step(STEP_TIME, T_STEP, 1.05, 1.35, zeta, 200e6)
    assert overshoot_pct(STEP_TIME, v, T_STEP) == pytest.approx(expected, rel=2e-3)


def test_overshoot_of_falling_step():
    zeta = 0.6
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    v = second_order_step(STEP_TIME, T_STEP, 1.35, 1.05, zeta, 200e6)
    assert overshoot_pct(STEP_TIME, v, T_STEP) == pytest.approx(expected, rel=2e-3)


def test_overshoot_averages_final_ripple():
    zeta = 0.6
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    v = second_order_step(STEP_TIME, T_STEP, 1.05, 1.35, zeta, 200e6)
    tail = STEP_TIME >= 90e-9
    v[tail] += 0.02 * np.cos(2 * np.pi * 1e9 * STEP_TIME[tail])
    assert overshoot_pct(STEP_TIME, v, T_STEP) == pytest.approx(expected, rel=2e-3)


def test_overshoot_ignores_disturbance_before_step():
    v = second_order_step(STEP_TIME, T_STEP, 0.0, 0.3, 0.8, 200e6)
    v[STEP_TIME < 2e-9] = 0.5
    expected = 100 * np.exp(-np.pi * 0.8 / np.sqrt(1 - 0.64))
    assert overshoot_pct(STEP_TIME, v, T_STEP) == pytest.approx(expected, rel=2e-3)


def test_overshoot_of_damped_step_is_small():
    v = second_order_step(STEP_TIME, T_STEP, 0.0, 0.3, 0.999, 200e6)
    assert 0 <= overshoot_pct(STEP_TIME, v, T_STEP) < 0.01


def test_overshoot_without_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        overshoot_pct(STEP_TIME, np.full_like(STEP_TIME, 1.2), T_STEP)


def test_overshoot_with_step_outside_record_fails():
    v = second_order_step(STEP_TIME, T_STEP, 0.0, 0.3, 0.6, 200e6)
    with pytest.raises(MeasureError, match="outside the record"):
        overshoot_pct(STEP_TIME, v, 200e-9)


# Recovery

T_EVENT = 20e-9


def excursion(amplitude, tau, glitch=None):
    t = np.linspace(0, 200e-9, 40001)
    v = np.full_like(t, 1.1)
    after = t >= T_EVENT
    v[after] += amplitude * np.exp(-(t[after] - T_EVENT) / tau)
    if glitch is not None:
        v[(t > glitch) & (t < glitch + 1e-9)] += 0.05
    return t, v


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_recovery_of_exponential(amplitude):
    t, v = excursion(amplitude, 5e-9)
    assert recovery_ns(t, v, T_EVENT, 0.01) == pytest.approx(5 * np.log(10), rel=1e-3)


def test_recovery_counts_last_excursion():
    t, v = excursion(0.1, 5e-9, glitch=80e-9)
    assert recovery_ns(t, v, T_EVENT, 0.01) == pytest.approx(61, abs=0.01)


def test_recovery_inside_band_is_zero():
    t, v = excursion(0.005, 5e-9)
    assert recovery_ns(t, v, T_EVENT, 0.01) == 0.0


def test_recovery_that_never_settles_fails():
    t, v = excursion(0.1, 5e-9)
    v[-100:] += 0.05
    with pytest.raises(MeasureError, match="still outside"):
        recovery_ns(t, v, T_EVENT, 0.01)


# Eye

RATE = 270e6
BIT = 1 / RATE


def isi_eye(isi, delay, per_bit=64):
    bits = np.concatenate([prbs_periods(3), prbs7(1)])
    t, v = nrz_with_isi(bits, BIT, isi, delay=delay, per_bit=per_bit)
    return t, 1.2 + 0.15 * v


def expected_isi_opening(isi):
    # Over whole PRBS7 periods the mean of the ones is 1 and of the zeros -1 + isi / 63.
    return 100 * (2 - 2 * isi) / (2 - isi / 63)


@pytest.mark.parametrize("delay", [0.0, 0.3 * BIT, 0.7 * BIT])
def test_eye_with_known_isi(delay):
    t, v = isi_eye(0.2, delay)
    start = delay + 127.5 * BIT
    assert eye_opening_pct(t, v, BIT, start) == pytest.approx(expected_isi_opening(0.2), rel=1e-6)


@pytest.mark.parametrize("isi", [0.0, 0.1, 0.45])
def test_eye_opening_follows_isi(isi):
    t, v = isi_eye(isi, 0.0)
    assert eye_opening_pct(t, v, BIT, 127.25 * BIT) == pytest.approx(expected_isi_opening(isi), rel=1e-6)


def test_eye_takes_best_phase():
    # Edges that fill 90% of the bit leave only a short flat part to find.
    bits = np.concatenate([prbs_periods(3), prbs7(1)])
    for delay in (0.05 * BIT, 0.55 * BIT):
        t, v = nrz_with_isi(bits, BIT, 0.0, delay=delay, edge_fraction=0.9, per_bit=256)
        assert eye_opening_pct(t, v, BIT, delay + 127.5 * BIT) == pytest.approx(100, abs=0.01)


def test_eye_with_wrong_bit_period_collapses():
    t, v = isi_eye(0.0, 0.0)
    assert eye_opening_pct(t, v, BIT, 0.0) == pytest.approx(100, abs=1e-6)
    assert eye_opening_pct(t, v, 1 / 155.52e6, 0.0) < 50


def test_eye_with_too_few_bits_fails():
    t, v = isi_eye(0.2, 0.0)
    with pytest.raises(MeasureError, match="expected at least 127"):
        eye_opening_pct(t, v, BIT, 300 * BIT)


def test_eye_with_too_few_phases_fails():
    t, v = isi_eye(0.2, 0.0)
    with pytest.raises(MeasureError, match="phases"):
        eye_opening_pct(t, v, BIT, 0.0, phases=32)


def test_eye_of_flat_record_fails():
    t = np.linspace(0, 300 * BIT, 5000)
    with pytest.raises(MeasureError, match="flat"):
        eye_opening_pct(t, np.full_like(t, 1.2), BIT, 0.0)


# PRBS7

def test_prbs7_is_maximal_length():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_follows_recurrence():
    bits = prbs7(300, seed=0x15)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_longest_runs():
    text = "".join(map(str, prbs7(254)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


@pytest.mark.parametrize("seed", [0, 128])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)
