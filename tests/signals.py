"""Known-answer signals for the measurement tests"""

import numpy as np
from scipy import signal

from ambgmc_measure import prbs7


def log_sweep(start=1e6, stop=1e9, per_decade=50):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(round(decades * per_decade)) + 1)


def bessel_coefficients(corner, norm="mag", order=6):
    # Take norm "butter" for a Butterworth response, whose group delay peaks below cut-off.
    if norm == "butter":
        return signal.butter(order, 2 * np.pi * corner, "low", analog=True)
    return signal.bessel(order, 2 * np.pi * corner, "low", analog=True, norm=norm)


def bessel_response(freq, corner, norm="mag", gain_db=0.0, order=6):
    b, a = bessel_coefficients(corner, norm, order)
    _, h = signal.freqs(b, a, 2 * np.pi * np.asarray(freq))
    return h * 10 ** (gain_db / 20)


def exact_group_delay(freq, corner, norm="mag", order=6):
    # An all-pole section has group delay Re(A'(s) / A(s)) at s = j omega.
    _, a = bessel_coefficients(corner, norm, order)
    s = 2j * np.pi * np.asarray(freq)
    return np.real(np.polyval(np.polyder(a), s) / np.polyval(a, s))


def tone(f0, periods, per_period, levels_db=(), amplitude=0.15, offset=1.2, endpoint=True):
    count = periods * per_period
    t = np.arange(count + 1 if endpoint else count) / (f0 * per_period)
    v = offset + amplitude * np.sin(2 * np.pi * f0 * t)
    for order, level in levels_db:
        v += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * order * f0 * t + 0.3 * order)
    return t, v


def second_order_step(t, t_step, initial, final, zeta, f_natural):
    # Underdamped second-order step with overshoot exp(-pi zeta / sqrt(1 - zeta^2)).
    omega = 2 * np.pi * f_natural
    omega_d = omega * np.sqrt(1 - zeta ** 2)
    tau = np.clip(t - t_step, 0, None)
    shape = 1 - np.exp(-zeta * omega * tau) * (
        np.cos(omega_d * tau) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(omega_d * tau))
    return initial + (final - initial) * shape


def nrz_with_isi(bits, bit_period, isi, delay=0.0, edge_fraction=0.2, per_bit=64):
    # Levels are +/-1 for each bit plus isi times the previous bit, with linear edges.
    symbols = 2.0 * np.asarray(bits) - 1
    previous = np.concatenate([[symbols[0]], symbols[:-1]])
    levels = symbols + isi * previous
    t = np.arange(len(bits) * per_bit) * bit_period / per_bit
    position = t / bit_period
    index = np.minimum(position.astype(int), len(bits) - 1)
    ramp = np.clip((position - index) / edge_fraction, 0, 1)
    v = levels[index - 1] + (levels[index] - levels[index - 1]) * ramp
    v[index == 0] = levels[0]
    return t + delay, v


def prbs_periods(periods, seed=0x7F):
    return prbs7(127 * periods, seed)


def write_wrdata(path, scale, value, scale_name="time", vector="vout"):
    if np.iscomplexobj(value):
        header = f" {scale_name:<15} {vector:<15} {vector:<15}"
        rows = [f" {x: .8e} {y.real: .8e} {y.imag: .8e}" for x, y in zip(scale, value)]
    else:
        header = f" {scale_name:<15} {vector:<15}"
        rows = [f" {x: .8e} {y: .8e}" for x, y in zip(scale, value)]
    path.write_text("\n".join([header] + rows) + "\n")


def exponential_step(t, t_step, initial, final, tau):
    # Single-pole step, which enters a band of fraction x about its final level at tau ln(1/x).
    shape = 1 - np.exp(-np.clip(t - t_step, 0, None) / tau)
    return initial + (final - initial) * shape


def bessel_step(t, t_step, initial, final, corner, order=6):
    # Take the step response from the residues of H(s)/s, so any time grid works.
    b, a = bessel_coefficients(corner, order=order)
    residues, poles, _ = signal.residue(b, np.polymul(a, [1, 0]))
    tau = np.clip(np.asarray(t) - t_step, 0, None)
    shape = np.real(np.exp(np.outer(tau, poles)) @ residues)
    return initial + (final - initial) * shape
