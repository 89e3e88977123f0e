"""tempco bench figures"""

from ambgmc_measure import MeasureError, code_files, context, cutoff, read_ac, run_post

TEMPERATURES = ("m40", "27", "125")


def measure(folder):

    # find codes at each temperature
    files = {temp: code_files(folder, f"tc_{temp}") for temp in TEMPERATURES}
    codes = sorted(files["27"])
    if not codes:
        raise MeasureError(f"no tc_27_cNN.txt files in {folder}")
    for temp in TEMPERATURES:
        if sorted(files[temp]) != codes:
            raise MeasureError(f"codes at tc_{temp} ({sorted(files[temp])}) differ from tc_27 ({codes})")
    print(f"tempco_post: {len(codes)} codes at -40, 27 and 125 C")

    # measure drift of each code
    drift = {}
    for code in codes:
        cutoffs = {}
        for temp in TEMPERATURES:
            path = files[temp][code]
            freq, h = read_ac(path)
            with context(path.name):
                cutoffs[temp] = cutoff(freq, h)
        spread = max(cutoffs.values()) - min(cutoffs.values())
        drift[code] = spread / cutoffs["27"] * 100

    worst = max(codes, key=lambda code: drift[code])
    figures = [(f"fc_drift_c{code:02d}_pct", drift[code]) for code in codes]
    figures += [("fc_drift_pct", drift[worst]), ("drift_code", worst)]
    return figures


if __name__ == "__main__":
    run_post(measure)
