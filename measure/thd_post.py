"""thd bench figures"""

from ambgmc_measure import (
    MeasureError, code_files, context, harmonic_db, read_tran, run_post, thd_db)

TONE = 20e6


def measure(folder):
    files = code_files(folder, "thd")
    if not files:
        raise MeasureError(f"no thd_cNN.txt files in {folder}")
    print(f"thd_post: codes {', '.join(str(code) for code in files)}")

    # measure each code
    figures = []
    for code, path in files.items():
        t, v = read_tran(path)
        with context(path.name):
            thd = thd_db(t, v, TONE)
            figures += [
                ("thd_db", thd),
                (f"thd_c{code:02d}_db", thd),
                (f"hd2_c{code:02d}_db", harmonic_db(t, v, TONE, 2)),
                (f"hd3_c{code:02d}_db", harmonic_db(t, v, TONE, 3)),
                (f"vout_pp_c{code:02d}_mv", (v.max() - v.min()) * 1e3),
            ]
    return figures


if __name__ == "__main__":
    run_post(measure)
