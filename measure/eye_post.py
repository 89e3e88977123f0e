"""eye bench figures"""

from ambgmc_measure import context, eye_opening_pct, read_numbers, read_tran, run_post

RATES = {"155": 155.52e6, "270": 270e6}


def measure(folder):
    starts = dict(zip(RATES, read_numbers(folder / "eye_start.txt", len(RATES))))

    # measure each bit rate
    openings = {}
    for label, rate in RATES.items():
        print(f"eye_post: {label} Mb/s")
        t, v = read_tran(folder / f"eye_{label}.txt", "vout")
        with context(f"eye_{label}.txt"):
            openings[label] = eye_opening_pct(t, v, 1 / rate, starts[label])

    figures = [("opening_pct", openings[label]) for label in RATES]
    figures += [(f"opening_{label}_pct", openings[label]) for label in RATES]
    return figures


if __name__ == "__main__":
    run_post(measure)
