"""ambgmc waveform measurements"""

import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

EYE_MIN_BITS = 127
EYE_MIN_PHASES = 64


class MeasureError(ValueError):
    pass


@contextmanager
def context(label):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


# Data files

def _parse_float(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_wrdata(path, vector=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # check header
    names = rows[0]
    if any(_parse_float(name) is not None for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    if len(names) == 3 and names[1] != names[2]:
        raise MeasureError(f"{path}: holds two vectors ({names[1]}, {names[2]}), expected one")
    if len(names) not in (2, 3):
        raise MeasureError(f"{path}: {len(names)} columns, expected 2 (real) or 3 (complex)")
    if vector is not None and names[1] != vector:
        raise MeasureError(f"{path}: holds vector {names[1]}, expected {vector}")

    # parse rows
    data = []
    for number, fields in enumerate(rows[1:], start=2):
        values = [_parse_float(field) for field in fields]
        if len(values) != len(names) or None in values:
            raise MeasureError(f"{path}: line {number} is garbled: {' '.join(fields)[:60]}")
        data.append(values)
    if len(data) < 2:
        raise MeasureError(f"{path}: {len(data)} data rows, expected at least 2")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinite values")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {names[0]} column is not strictly increasing")
    value = data[:, 1] + 1j * data[:, 2] if len(names) == 3 else data[:, 1]
    return scale, value


def read_ac(path, vector="vout", min_points=20, max_start=1e6):
    freq, h = read_wrdata(path, vector)
    if not np.iscomplexobj(h):
        raise MeasureError(f"{path}: expected a complex AC vector (frequency, real, imag)")
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive")
    if freq[0] > max_start:
        raise MeasureError(f"{path}: sweep starts at {freq[0] / 1e6:.4g} MHz, above {max_start / 1e6:.4g} MHz")
    if len(freq) < min_points:
        raise MeasureError(f"{path}: {len(freq)} points, expected at least {min_points}")
    return freq, h


def read_tran(path, vector="vout", min_points=20):
    time, value = read_wrdata(path, vector)
    if np.iscomplexobj(value):
        raise MeasureError(f"{path}: expected a real transient vector (time, value)")
    if len(time) < min_points:
        raise MeasureError(f"{path}: {len(time)} points, expected at least {min_points}")
    return time, value


def read_numbers(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    fields = path.read_text(errors="replace").split()
    values = [_parse_float(field) for field in fields]
    if len(values) != count or None in values:
        raise MeasureError(f"{path}: expected exactly {count} number(s), found '{' '.join(fields)[:60]}'")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds NaN or infinite values")
    return values


# Input checks

def _check_response(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape:
        raise MeasureError("frequency and response must be 1-D arrays of equal length")
    if len(freq) < 3:
        raise MeasureError(f"{len(freq)} frequency points, expected at least 3")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    return freq, h


def _check_wave(t, v, min_points=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if len(t) < min_points:
        raise MeasureError(f"{len(t)} time points, expected at least {min_points}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must be strictly increasing")
    return t, v


def _db_power(ratio):
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(ratio)
    if not np.isfinite(level):
        raise MeasureError("power ratio is zero or infinite")
    return float(level)


# Frequency response

def cutoff(freq, h):
    freq, h = _check_response(freq, h)
    magnitude = np.abs(h)
    reference = magnitude[0]
    if reference == 0:
        raise MeasureError("zero gain at the lowest frequency")

    # find first downward crossing
    level = reference / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasureError(
            f"response never falls 3 dB below its low-frequency gain up to {freq[-1] / 1e6:.4g} MHz")
    k = below[0]

    # interpolate dB over log frequency
    floor = reference * 1e-12
    db = 20 * np.log10(np.maximum(magnitude[k - 1:k + 1], floor) / reference)
    x = np.log10(freq[k - 1:k + 1])
    target = 20 * np.log10(1 / np.sqrt(2))
    return float(10 ** (x[0] + (target - db[0]) * (x[1] - x[0]) / (db[1] - db[0])))


def dc_gain_db(freq, h):
    freq, h = _check_response(freq, h)
    return _db_power(np.abs(h[0]) ** 2)


def group_delay(freq, h):
    freq, h = _check_response(freq, h)
    phase = np.unwrap(np.angle(h))
    return -np.gradient(phase, 2 * np.pi * freq)


def group_delay_at(freq, h, f):
    freq, h = _check_response(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f / 1e6:.4g} MHz is outside the sweep")
    return float(np.interp(np.log(f), np.log(freq), group_delay(freq, h)))


def gd_variation(freq, h, f_low=10e6, f_high=None):
    freq, h = _check_response(freq, h)
    if f_high is None:
        f_high = cutoff(freq, h)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasureError(
            f"span {f_low / 1e6:.4g} to {f_high / 1e6:.4g} MHz is empty or outside the sweep "
            f"({freq[0] / 1e6:.4g} to {freq[-1] / 1e6:.4g} MHz)")
    inside = (freq > f_low) & (freq < f_high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 sweep points from {f_low / 1e6:.4g} to {f_high / 1e6:.4g} MHz")

    # include both span ends
    delay = group_delay(freq, h)
    ends = np.interp(np.log([f_low, f_high]), np.log(freq), delay)
    span = np.concatenate([ends, delay[inside]])
    return float(span.max() - span.min())


# Tuning

def _cutoff_array(fc_by_code):
    values = list(fc_by_code.values()) if isinstance(fc_by_code, dict) else list(fc_by_code)
    cutoffs = np.asarray(values, dtype=float)
    if cutoffs.size == 0:
        raise MeasureError("no cut-off frequencies given")
    if not np.all(np.isfinite(cutoffs)) or np.any(cutoffs <= 0):
        raise MeasureError("cut-off frequencies must be finite and positive")
    return cutoffs


def coverage_targets(fc_by_code, low=100e6, high=200e6):
    cutoffs = np.unique(_cutoff_array(fc_by_code))
    if not 0 < low < high:
        raise MeasureError("the band must be positive and increasing")

    # take band ends and nearest-code crossovers
    # The error is taken against the target, so the nearest code changes at the mean of
    # two adjacent cut-offs. Between them the error peaks there, elsewhere at a band end.
    crossovers = (cutoffs[:-1] + cutoffs[1:]) / 2
    inside = crossovers[(crossovers > low) & (crossovers < high)]
    return np.concatenate([[low], inside, [high]])


def coverage_error_pct(fc_by_code, targets=None):
    cutoffs = _cutoff_array(fc_by_code)
    if targets is None:
        targets = coverage_targets(fc_by_code)
    targets = np.asarray(targets, dtype=float)
    if targets.size == 0 or np.any(targets <= 0):
        raise MeasureError("targets must be positive")
    nearest = np.abs(cutoffs[np.newaxis, :] - targets[:, np.newaxis]).min(axis=1)
    return float((nearest / targets * 100).max())


def nearest_code(fc_by_code, target):
    _cutoff_array(fc_by_code)
    codes = sorted(fc_by_code)
    return min(codes, key=lambda code: abs(fc_by_code[code] - target))


# Distortion

def _harmonic_amplitudes(t, v, f0, harmonics):
    t, v = _check_wave(t, v, min_points=8)
    if harmonics < 2:
        raise MeasureError("at least the second harmonic is needed")

    # check uniform sampling
    count = len(t)
    step = (t[-1] - t[0]) / (count - 1)
    if np.max(np.abs(np.diff(t) - step)) > 0.01 * step:
        raise MeasureError("time points are not uniformly spaced (use linearize before wrdata)")

    # check whole periods
    # A record from linearize holds both end points, so its last sample repeats the first phase.
    # The tolerance stays below half a sample, so a record of many samples per period
    # without its end point is not taken for one with it.
    periods = (t[-1] - t[0]) * f0
    tolerance = min(1e-3, 0.1 * step * f0)
    if abs(periods - round(periods)) <= tolerance and round(periods) >= 1:
        samples = v[:-1]
    elif abs(periods + step * f0 - round(periods + step * f0)) <= tolerance:
        samples = v
    else:
        raise MeasureError(f"record spans {periods:.4f} periods of {f0 / 1e6:.4g} MHz, not a whole number")
    cycles = int(round(len(samples) * step * f0))
    if harmonics * cycles >= len(samples) / 2:
        raise MeasureError(f"sampling too coarse for harmonic {harmonics} of {f0 / 1e6:.4g} MHz")

    # take harmonic bins as peak amplitudes
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    amplitude = np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])
    total = np.sum(np.abs(spectrum[1:]) ** 2)
    if amplitude[0] == 0 or amplitude[0] ** 2 < 0.5 * total:
        raise MeasureError(f"no dominant tone at {f0 / 1e6:.4g} MHz")
    return amplitude


def thd_db(t, v, f0, harmonics=9):
    amplitude = _harmonic_amplitudes(t, v, f0, harmonics)
    return _db_power(np.sum(amplitude[1:] ** 2) / amplitude[0] ** 2)


def fundamental_pp(t, v, f0):
    return float(2 * _harmonic_amplitudes(t, v, f0, 2)[0])


def harmonic_db(t, v, f0, order):
    amplitude = _harmonic_amplitudes(t, v, f0, order)
    return _db_power((amplitude[order - 1] / amplitude[0]) ** 2)


def hd2_db(t, v, f0):
    return harmonic_db(t, v, f0, 2)


def hd3_db(t, v, f0):
    return harmonic_db(t, v, f0, 3)


# Step and recovery

def _check_event(t, t_event, label):
    if not t[0] < t_event < t[-1]:
        raise MeasureError(f"{label} {t_event:.4g} s is outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")


def _step_levels(t, v, t_step):
    """Level before the step, settled level over the last 10%, and height."""
    initial = v[t < t_step][-1]
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if t[tail][0] <= t_step:
        raise MeasureError("the step falls in the last 10% of the record, so no settled level is left")
    final = v[tail].mean()
    height = final - initial
    if abs(height) <= 1e-6 * np.max(np.abs(v)):
        raise MeasureError("no step: final level equals initial level")
    return initial, final, height


def overshoot_pct(t, v, t_step):
    t, v = _check_wave(t, v, min_points=3)
    _check_event(t, t_step, "step time")

    # take levels before and after
    initial, final, height = _step_levels(t, v, t_step)

    # find peak in step direction
    after = v[t >= t_step]
    peak = after.max() if height > 0 else after.min()
    return float((peak - final) / height * 100)


def settling_ns(t, v, t_step, fraction=0.01):
    t, v = _check_wave(t, v, min_points=3)
    _check_event(t, t_step, "step time")
    if not 0 < fraction < 1:
        raise MeasureError("settling fraction must lie between 0 and 1")

    # take levels before and after
    initial, final, height = _step_levels(t, v, t_step)

    # find last sample outside band
    band = fraction * abs(height)
    excess = np.abs(v - final) - band
    outside = np.flatnonzero((t >= t_step) & (excess > 0))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= t[-1] - 0.1 * (t[-1] - t[0]):
        raise MeasureError(
            f"signal is outside {fraction * 100:.4g}% of the step in the last 10% of the record, so it never settles")

    # interpolate entry into band
    share = excess[last] / (excess[last] - excess[last + 1])
    t_settled = t[last] + share * (t[last + 1] - t[last])
    return float((t_settled - t_step) * 1e9)


def recovery_ns(t, v, t_event, band):
    t, v = _check_wave(t, v, min_points=3)
    _check_event(t, t_event, "event time")
    if not band > 0:
        raise MeasureError("band must be positive")

    # find last sample outside band
    reference = v[t < t_event][-1]
    excess = np.abs(v - reference) - band
    outside = np.flatnonzero((t > t_event) & (excess > 0))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"signal is still outside the {band * 1e3:.4g} mV band at the end of the record")

    # interpolate return into band
    fraction = excess[last] / (excess[last] - excess[last + 1])
    t_back = t[last] + fraction * (t[last + 1] - t[last])
    return float((t_back - t_event) * 1e9)


# Eye

def eye_opening_pct(t, v, bit_period, t_start, phases=128):
    t, v = _check_wave(t, v, min_points=3)
    if phases < EYE_MIN_PHASES:
        raise MeasureError(f"{phases} sampling phases, expected at least {EYE_MIN_PHASES}")
    if not bit_period > 0:
        raise MeasureError("bit period must be positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"eye start {t_start:.4g} s is outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    bits = int(np.floor((t[-1] - t_start) / bit_period * (1 + 1e-9)))
    if bits < EYE_MIN_BITS:
        raise MeasureError(f"{bits} bits after the eye start, expected at least {EYE_MIN_BITS}")

    # fold record on bit period
    offsets = np.arange(bits)[:, np.newaxis] + np.arange(phases)[np.newaxis, :] / phases
    folded = np.interp(t_start + offsets * bit_period, t, v)

    # score each phase
    best = None
    for column in folded.T:
        ones = column > column.mean()
        if ones.all() or not ones.any():
            continue
        amplitude = column[ones].mean() - column[~ones].mean()
        opening = column[ones].min() - column[~ones].max()
        score = 100 * opening / amplitude
        best = score if best is None else max(best, score)
    if best is None:
        raise MeasureError("record is flat at every sampling phase, no eye")
    return float(best)


# Test pattern

def prbs7(n_bits, seed=0x7F):
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    state = seed
    bits = np.empty(n_bits, dtype=int)
    for index in range(n_bits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


# Post scripts

def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a directory")
    return Path(folder)


def code_files(folder, prefix):
    codes = {}
    for path in sorted(folder.glob(f"{prefix}_c*.txt")):
        digits = path.stem[len(prefix) + 2:]
        if len(digits) != 2 or not digits.isdigit():
            raise MeasureError(f"{path.name}: the code must be two digits")
        code = int(digits)
        if code > 15:
            raise MeasureError(f"{path.name}: code {code} is out of range 0 to 15")
        codes[code] = path
    return codes


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not np.isfinite(value):
        raise MeasureError("a figure is NaN or infinite")
    return f"{value:.6g}"


def run_post(measure):
    name = Path(sys.argv[0]).stem
    try:
        figures = measure(signoff_dir())
        lines = [f"{figure} = {_format(value)}" for figure, value in figures]
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


# Loop gain

LOOP_REAL_DEG = 1.0


def tian_loop_gain(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("Tv and Ti must have the same length")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def loop_margin(freq, t, real_deg=LOOP_REAL_DEG):
    """DC loop gain, first 0 dB crossover in Hz and phase margin in degrees of a loop gain T."""
    freq, t = _check_response(freq, t)

    # check negative feedback at DC
    # T(0) must be real and above 1. A negative T(0) is a latch even when its
    # phase reads like a margin, and a T that is already complex at the first
    # point leaves the phase reference unknown.
    first = t[0]
    angle = float(np.degrees(np.angle(first)))
    where = f"at {freq[0]:.4g} Hz"
    if abs(angle) > 90:
        raise MeasureError(
            f"T is negative {where} ({first.real:.4g}{first.imag:+.4g}j): positive feedback, the loop latches")
    if abs(angle) > real_deg:
        raise MeasureError(
            f"T is not real {where} (phase {angle:.3g} deg), so the sweep starts above the dominant pole")
    if abs(first) <= 1:
        raise MeasureError(f"T is {first.real:.4g} {where}, no loop gain above 1")

    # unwrap phase from DC
    phase = np.degrees(np.unwrap(np.angle(t)))
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.abs(t))

    # find first fall through 0 dB
    below = np.flatnonzero(gain_db < 0)
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 0 dB up to {freq[-1]:.4g} Hz")
    k = below[0]

    # interpolate over log frequency
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    x = np.log10(freq[k - 1:k + 1])
    crossover = 10 ** (x[0] + share * (x[1] - x[0]))
    crossover_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(first.real), float(crossover), float(180 + crossover_phase)
