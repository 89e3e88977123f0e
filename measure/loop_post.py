"""loop margins from Tian's injections"""

import sys

import numpy as np

from ambgmc_measure import MeasureError, context, loop_margin, read_ac, read_numbers, run_post, tian_loop_gain

CMFB_LOOPS = [f"{node}_c{code}" for node in ("bq1a", "bq1b", "bq2a", "bq2b", "bq3a", "bq3b", "i2v") for code in (0, 15)]
REGULATOR_PADS = ("2p", "15p")


def read_injections(folder, stem):
    freq, tv = read_ac(folder / f"{stem}_tv.txt", "tv", min_points=1, max_start=np.inf)
    freq_i, ti = read_ac(folder / f"{stem}_ti.txt", "ti", min_points=1, max_start=np.inf)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9, atol=0):
        raise MeasureError(f"{stem}_tv.txt and {stem}_ti.txt hold different frequencies")
    return freq, tv, ti


def loop_gain(folder, loop):
    stem = f"tian_{loop}"
    freq, tv, ti = read_injections(folder, stem)
    if len(freq) < 20:
        raise MeasureError(f"{stem}_tv.txt: {len(freq)} points, expected at least 20")

    # prepend separate DC point
    # A deck whose sweep starts above the dominant pole must write its DC
    # point apart, and the phase is then unwrapped from there.
    if (folder / f"{stem}_dc_tv.txt").exists():
        freq_dc, tv_dc, ti_dc = read_injections(folder, f"{stem}_dc")
        if freq_dc[-1] >= freq[0]:
            raise MeasureError(f"{stem}_dc_tv.txt: DC point at {freq_dc[-1]:.4g} Hz is not below the sweep")
        freq = np.concatenate([freq_dc, freq])
        tv = np.concatenate([tv_dc, tv])
        ti = np.concatenate([ti_dc, ti])

    with context(f"loop {loop}"):
        return loop_margin(freq, tian_loop_gain(tv, ti))


def gmloop(folder):
    (switch,) = read_numbers(folder / "mismatch_switch.txt", 1)
    if switch not in (0, 1):
        raise MeasureError(f"mismatch_switch.txt holds {switch:g}, expected 0 or 1")
    if switch == 1:
        print("loop_post: mismatch sample, no loop sweeps to read")
        return []

    # measure Gm loop
    print(f"loop_post: Gm loop from {folder}")
    dc_gain, crossover, margin = loop_gain(folder, "gm")
    figures = [
        ("phase_margin_deg", margin),
        ("crossover_khz", crossover / 1e3),
        ("loop_gain_db", 20 * np.log10(dc_gain)),
    ]

    # measure regulator at each pad load
    margins = []
    for pad in REGULATOR_PADS:
        print(f"loop_post: rext regulator with {pad}F on the pin")
        dc_gain, crossover, margin = loop_gain(folder, f"regulator_{pad}")
        margins.append(margin)
        figures += [
            (f"regulator_pm_{pad}_deg", margin),
            (f"regulator_crossover_{pad}_khz", crossover / 1e3),
            (f"regulator_gain_{pad}_db", 20 * np.log10(dc_gain)),
        ]
    figures.append(("regulator_phase_margin_deg", min(margins)))
    return figures


def cmfb(folder):
    print(f"loop_post: {len(CMFB_LOOPS)} common-mode loops from {folder}")
    figures, margins, gains = [], [], []
    for loop in CMFB_LOOPS:
        dc_gain, crossover, margin = loop_gain(folder, loop)
        margins.append(margin)
        gains.append(20 * np.log10(dc_gain))
        figures += [
            (f"pm_{loop}_deg", margin),
            (f"ugf_{loop}_mhz", crossover / 1e6),
            (f"dc_gain_{loop}_db", gains[-1]),
        ]
    figures += [("phase_margin_deg", min(margins)), ("dc_gain_min_db", min(gains))]
    return figures


BENCHES = {"gmloop": gmloop, "cmfb": cmfb}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"loop_post: error: name one bench of {', '.join(BENCHES)}", file=sys.stderr)
        sys.exit(2)
    run_post(BENCHES[sys.argv[1]])
