"""Step settling"""

import numpy as np
import pytest

from ambgmc_measure import MeasureError, settling_ns
from signals import bessel_step, exponential_step

T_STEP = 5e-9
TIME = np.linspace(0, 100e-9, 20001)
TAU = 5e-9


# Known answers

@pytest.mark.parametrize("initial, final", [(0.0, 0.3), (0.3, 0.0), (-0.15, 0.15)])
def test_settling_of_exponential(initial, final):
    v = exponential_step(TIME, T_STEP, initial, final, TAU)
    expected = TAU * np.log(100) * 1e9
    assert settling_ns(TIME, v, T_STEP) == pytest.approx(expected, rel=1e-3)


def test_settling_follows_the_band():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    expected = TAU * np.log(20) * 1e9
    assert settling_ns(TIME, v, T_STEP, fraction=0.05) == pytest.approx(expected, rel=1e-3)


def test_settling_ignores_offset_and_scale():
    v = 1.1 + 40 * exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    assert settling_ns(TIME, v, T_STEP) == pytest.approx(TAU * np.log(100) * 1e9, rel=1e-3)


def test_settling_of_bessel_scales_with_cutoff():
    # The ideal sixth-order Bessel response (magnitude normalized) settles within 1% in 0.720 / fc.
    slow = settling_ns(TIME, bessel_step(TIME, T_STEP, 0.0, 0.3, 150e6), T_STEP)
    fast = settling_ns(TIME, bessel_step(TIME, T_STEP, 0.0, 0.3, 300e6), T_STEP)
    assert slow == pytest.approx(4.80, abs=0.01)
    assert fast == pytest.approx(slow / 2, rel=2e-3)


def test_settling_counts_last_excursion():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    v[(TIME > 60e-9) & (TIME < 61e-9)] += 0.01
    assert settling_ns(TIME, v, T_STEP) == pytest.approx(56, abs=0.01)


def test_settling_before_step_is_ignored():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    v[TIME < 2e-9] = 0.5
    assert settling_ns(TIME, v, T_STEP) == pytest.approx(TAU * np.log(100) * 1e9, rel=1e-3)


def test_slow_tail_reads_long():
    # A 1.5 ns main response with a 10% tail of 7 ns, as a compressed filter shows.
    fast = exponential_step(TIME, T_STEP, 0.0, 0.27, 1.5e-9)
    tail = exponential_step(TIME, T_STEP, 0.0, 0.03, 7e-9)
    expected = 7 * np.log(10)
    assert settling_ns(TIME, fast + tail, T_STEP) == pytest.approx(expected, rel=2e-2)


# Bad input

def test_settling_without_step_fails():
    with pytest.raises(MeasureError, match="no step"):
        settling_ns(TIME, np.full_like(TIME, 1.2), T_STEP)


def test_settling_with_step_outside_record_fails():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    with pytest.raises(MeasureError, match="outside the record"):
        settling_ns(TIME, v, 200e-9)


def test_settling_that_never_ends_fails():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    tail = TIME > 92e-9
    v[tail] += 0.01 * np.sin(2 * np.pi * 1e9 * TIME[tail])
    with pytest.raises(MeasureError, match="never settles"):
        settling_ns(TIME, v, T_STEP)


def test_settling_of_short_record_fails():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    short = TIME < 5.4e-9
    with pytest.raises(MeasureError, match="last 10%"):
        settling_ns(TIME[short], v[short], T_STEP)


@pytest.mark.parametrize("fraction", [0, 1, -0.01])
def test_settling_with_bad_band_fails(fraction):
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        settling_ns(TIME, v, T_STEP, fraction=fraction)


def test_settling_of_garbled_wave_fails():
    v = exponential_step(TIME, T_STEP, 0.0, 0.3, TAU)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settling_ns(TIME, v, T_STEP)
