"""codechange record figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))

from ambgmc_measure import context, read_numbers, read_tran, recovery_ns, run_post  # noqa: E402

BAND = 10e-3


def settling(folder, name, vector, t_change):
    """Recovery time and largest departure from the level before the change."""
    t, v = read_tran(folder / name, vector)
    with context(name):
        before = v[t < t_change][-1]
        return recovery_ns(t, v, t_change, BAND), np.abs(v[t >= t_change] - before).max()


def measure(folder):
    (t_change,) = read_numbers(folder / "codechange_time.txt", 1)

    # measure common-mode recovery
    print("codechange_post: output common mode")
    recovery, common_peak = settling(folder, "codechange.txt", "vocm", t_change)

    # measure differential glitch
    print("codechange_post: differential output")
    recovery_differential, differential_peak = settling(folder, "codechange_differential.txt", "vout", t_change)

    return [
        ("recovery_ns", recovery),
        ("vocm_peak_mv", common_peak * 1e3),
        ("recovery_differential_ns", recovery_differential),
        ("vout_peak_mv", differential_peak * 1e3),
    ]


if __name__ == "__main__":
    run_post(measure)
