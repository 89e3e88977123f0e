"""ac bench figures"""

from ambgmc_measure import (
    context, coverage_error_pct, cutoff, dc_gain_db, gd_variation, group_delay_at,
    nearest_code, read_ac, run_post)

CODES = range(16)
GD_TARGET = 150e6
GD_LOW = 10e6


def measure(folder):
    print(f"ac_post: reading {len(CODES)} codes from {folder}")
    responses, cutoffs, gains = {}, {}, {}

    # measure each code
    for code in CODES:
        path = folder / f"ac_c{code:02d}.txt"
        freq, h = read_ac(path)
        with context(path.name):
            cutoffs[code] = cutoff(freq, h)
            gains[code] = dc_gain_db(freq, h)
        responses[code] = freq, h

    # pick group delay code
    gd_code = nearest_code(cutoffs, GD_TARGET)
    freq, h = responses[gd_code]
    print(f"ac_post: group delay at code {gd_code}")
    with context(f"ac_c{gd_code:02d}.txt"):
        variation = gd_variation(freq, h, GD_LOW, cutoffs[gd_code])
        flat = group_delay_at(freq, h, GD_LOW)

    figures = []
    for code in CODES:
        figures += [(f"fc_c{code:02d}_mhz", cutoffs[code] / 1e6), ("dc_gain_db", gains[code])]
    figures += [
        ("coverage_error_pct", coverage_error_pct(cutoffs)),
        ("gd_code", gd_code),
        ("gd_flat_ns", flat * 1e9),
        ("gd_variation_ns", variation * 1e9),
    ]
    return figures


if __name__ == "__main__":
    run_post(measure)
