"""Cut-off, group delay and coverage"""

import numpy as np
import pytest

from ambgmc_measure import (
    MeasureError, coverage_error_pct, coverage_targets, cutoff, dc_gain_db, gd_variation,
    group_delay, group_delay_at, nearest_code)
from signals import bessel_response, exact_group_delay, log_sweep

FREQ = log_sweep(1e6, 1e9, 50)


@pytest.mark.parametrize("corner", [100e6, 150e6, 220e6])
def test_cutoff_of_bessel(corner):
    assert cutoff(FREQ, bessel_response(FREQ, corner)) == pytest.approx(corner, rel=1e-3)


def test_cutoff_is_relative_to_low_frequency_gain():
    h = bessel_response(FREQ, 150e6, gain_db=-6)
    assert cutoff(FREQ, h) == pytest.approx(150e6, rel=1e-3)


def test_cutoff_of_delay_normalized_bessel():
    # A sixth-order Bessel normalized for delay 1/wn falls 3 dB at 2.7034 wn.
    wn_hz = 1 / (2 * np.pi * 2.9e-9)
    h = bessel_response(FREQ, wn_hz, norm="delay")
    assert cutoff(FREQ, h) == pytest.approx(2.7034 * wn_hz, rel=2e-3)


def test_cutoff_on_coarse_sweep():
    freq = log_sweep(1e6, 1e9, 20)
    assert cutoff(freq, bessel_response(freq, 150e6)) == pytest.approx(150e6, rel=5e-3)


def test_cutoff_takes_first_crossing():
    # A notch-like dip below 3 dB and back must win over the later roll-off.
    h = bessel_response(FREQ, 150e6)
    dip = (FREQ > 40e6) & (FREQ < 45e6)
    h[dip] *= 0.5
    assert 39e6 < cutoff(FREQ, h) < 41e6


def test_cutoff_without_crossing_fails():
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        cutoff(FREQ[FREQ < 100e6], bessel_response(FREQ[FREQ < 100e6], 150e6))


def test_cutoff_with_nan_fails():
    h = bessel_response(FREQ, 150e6)
    h[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        cutoff(FREQ, h)


def test_dc_gain_sign():
    assert dc_gain_db(FREQ, bessel_response(FREQ, 150e6, gain_db=-1.2)) == pytest.approx(-1.2, abs=1e-3)
    assert dc_gain_db(FREQ, bessel_response(FREQ, 150e6, gain_db=0.8)) == pytest.approx(0.8, abs=1e-3)


def test_group_delay_of_pure_delay_is_positive():
    h = np.exp(-2j * np.pi * FREQ * 2.9e-9)
    assert np.allclose(group_delay(FREQ, h), 2.9e-9, rtol=1e-6)


def test_group_delay_of_delay_normalized_bessel():
    wn_hz = 1 / (2 * np.pi * 2.9e-9)
    h = bessel_response(FREQ, wn_hz, norm="delay")
    assert group_delay_at(FREQ, h, 10e6) == pytest.approx(2.9e-9, rel=1e-3)


def test_group_delay_follows_exact_curve():
    h = bessel_response(FREQ, 150e6)
    band = FREQ < 300e6
    exact = exact_group_delay(FREQ, 150e6)
    assert np.allclose(group_delay(FREQ, h)[band], exact[band], rtol=2e-3)


@pytest.mark.parametrize("corner", [100e6, 150e6, 200e6])
def test_gd_variation_of_bessel(corner):
    h = bessel_response(FREQ, corner)
    dense = np.logspace(7, np.log10(corner), 2000)
    exact = exact_group_delay(dense, corner)
    expected = exact.max() - exact.min()
    assert gd_variation(FREQ, h) == pytest.approx(expected, rel=0.01)


def test_gd_variation_with_delay_peak():
    # A Butterworth response peaks in group delay just below its cut-off.
    # Its sharp peak needs a denser sweep than the Bessel cases.
    freq = log_sweep(1e6, 1e9, 100)
    h = bessel_response(freq, 150e6, norm="butter")
    dense = np.logspace(7, np.log10(150e6), 2000)
    exact = exact_group_delay(dense, 150e6, norm="butter")
    assert exact.argmax() < len(dense) - 1
    assert gd_variation(freq, h) == pytest.approx(exact.max() - exact.min(), rel=0.01)


def test_gd_variation_span_is_respected():
    h = bessel_response(FREQ, 150e6)
    exact = exact_group_delay(np.array([10e6, 75e6, 150e6]), 150e6)
    assert gd_variation(FREQ, h, 10e6, 75e6) == pytest.approx(exact[0] - exact[1], rel=0.02)
    assert gd_variation(FREQ, h, 10e6, 150e6) == pytest.approx(exact[0] - exact[2], rel=0.01)


def test_gd_variation_outside_sweep_fails():
    freq = log_sweep(20e6, 1e9, 50)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gd_variation(freq, bessel_response(freq, 150e6))


def test_gd_variation_with_too_few_points_fails():
    freq = log_sweep(1e6, 1e9, 2)
    with pytest.raises(MeasureError, match="fewer than 3 sweep points"):
        gd_variation(freq, bessel_response(freq, 150e6))


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_takes_worst_target(order):
    # Gaps of 40 and 60 MHz: the worst target is 170 MHz, 30 MHz from both neighbours.
    cutoffs = dict(enumerate([200e6, 140e6, 100e6][::order]))
    assert coverage_error_pct(cutoffs) == pytest.approx(30 / 170 * 100, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_takes_band_edges(order):
    # The lowest code sits 10% above 100 MHz, the highest 5% below 200 MHz.
    cutoffs = dict(enumerate([110e6, 130e6, 150e6, 170e6, 190e6][::order]))
    assert coverage_error_pct(cutoffs) == pytest.approx(10.0, rel=1e-9)


def test_coverage_uses_given_targets():
    assert coverage_error_pct([100e6, 200e6], targets=[150e6]) == pytest.approx(100 / 3, rel=1e-9)
    assert coverage_error_pct([120e6], targets=[100e6, 150e6]) == pytest.approx(20.0, rel=1e-9)


def test_coverage_at_off_grid_crossover():
    # Codes at 141 and 160 MHz hand over at 150.5 MHz, where the 1 MHz grid has no target.
    cutoffs = dict(enumerate([200e6, 180e6, 160e6, 141e6, 125e6, 112e6, 100e6]))
    exact = 9.5 / 150.5 * 100
    grid = coverage_error_pct(cutoffs, targets=np.arange(100, 201) * 1e6)
    print(f"off-grid crossover: exact {exact:.4f} %, 1 MHz grid {grid:.4f} %")
    assert coverage_error_pct(cutoffs) == pytest.approx(exact, rel=1e-12)
    assert grid < exact - 0.25


def test_coverage_targets_are_band_ends_and_crossovers():
    cutoffs = {0: 90e6, 1: 130e6, 2: 170e6, 3: 260e6}
    assert coverage_targets(cutoffs) == pytest.approx([100e6, 110e6, 150e6, 200e6], rel=1e-12)


def test_coverage_matches_dense_targets():
    # Random cut-offs: the exact worst must equal the worst of a 1 kHz grid within its step.
    generator = np.random.default_rng(7)
    dense = np.arange(100e6, 200e6 + 1, 1e3)
    for trial in range(20):
        cutoffs = np.sort(generator.uniform(85e6, 230e6, 16))
        exact = coverage_error_pct(cutoffs)
        assert exact >= coverage_error_pct(cutoffs, targets=dense)
        assert exact == pytest.approx(coverage_error_pct(cutoffs, targets=dense), abs=1e-3)
    print(f"dense targets: {trial + 1} sets of 16 cut-offs agree")


def test_coverage_without_cutoffs_fails():
    with pytest.raises(MeasureError):
        coverage_error_pct({})
    with pytest.raises(MeasureError):
        coverage_error_pct({0: np.nan})


@pytest.mark.parametrize("cutoffs, expected", [
    ({0: 160e6, 1: 145e6, 2: 130e6}, 1),
    ({0: 130e6, 1: 145e6, 2: 160e6}, 1),
    ({0: 170e6, 1: 152e6, 2: 147e6}, 1),
    ({0: 170e6, 1: 147e6, 2: 152e6}, 2),
    ({0: 155e6, 1: 145e6}, 0),
])
def test_nearest_code(cutoffs, expected):
    assert nearest_code(cutoffs, 150e6) == expected
