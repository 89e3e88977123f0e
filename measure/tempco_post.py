"""tempco bench figures"""

from ambgmc_measure import MeasureError, code_files, context, cutoff, read_ac, run_post

TEMPERATURES = ("m40", "27", "125")
CODES = list(range(16))


def measure(folder):

    # require every code at each temperature
    files = {temp: code_files(folder, f"tc_{temp}") for temp in TEMPERATURES}
    for temp in TEMPERATURES:
        if not files[temp]:
            raise MeasureError(f"no tc_{temp}_cNN.txt files in {folder}, the deck sweeps -40, 27 and 125 C")
        missing = [code for code in CODES if code not in files[temp]]
        if missing:
            names = ", ".join(f"tc_{temp}_c{code:02d}.txt" for code in missing)
            raise MeasureError(f"no {names} in {folder}, the deck sweeps all 16 codes")
    print(f"tempco_post: {len(CODES)} codes at -40, 27 and 125 C")

    # measure drift of each code
    drift = {}
    for code in CODES:
        cutoffs = {}
        for temp in TEMPERATURES:
            path = files[temp][code]
            freq, h = read_ac(path)
            with context(path.name):
                cutoffs[temp] = cutoff(freq, h)
        spread = max(cutoffs.values()) - min(cutoffs.values())
        drift[code] = spread / cutoffs["27"] * 100

    worst = max(CODES, key=lambda code: drift[code])
    figures = [(f"fc_drift_c{code:02d}_pct", drift[code]) for code in CODES]
    figures += [("fc_drift_pct", drift[worst]), ("drift_code", worst)]
    return figures


if __name__ == "__main__":
    run_post(measure)
