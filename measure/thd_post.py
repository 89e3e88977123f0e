"""thd bench figures"""

from ambgmc_measure import (
    MeasureError, code_files, context, fundamental_pp, harmonic_db, read_numbers, read_tran,
    run_post, thd_db)

TONE = 20e6
DEFAULT_CODES = (0, 7, 15)
OUTPUT_PP = 0.3
OUTPUT_TOLERANCE = 0.03


def declared_codes(folder):
    (code,) = read_numbers(folder / "thd_declared_code.txt", 1)
    if code == -1:
        return DEFAULT_CODES
    if code != int(code) or not 0 <= code <= 15:
        raise MeasureError(f"thd_declared_code.txt: code {code:g} is neither -1 nor a code from 0 to 15")
    return (int(code),)


def measure(folder):

    # check codes against the deck
    codes = declared_codes(folder)
    files = code_files(folder, "thd")
    missing = [code for code in codes if code not in files]
    if missing:
        names = ", ".join(f"thd_c{code:02d}.txt" for code in missing)
        raise MeasureError(f"no {names} in {folder}, the deck declares codes {list(codes)}")
    extra = sorted(set(files) - set(codes))
    if extra:
        raise MeasureError(f"codes {extra} in {folder} were not declared by the deck (codes {list(codes)})")
    print(f"thd_post: codes {', '.join(str(code) for code in codes)}")

    # measure each code
    figures = []
    low, high = OUTPUT_PP * (1 - OUTPUT_TOLERANCE), OUTPUT_PP * (1 + OUTPUT_TOLERANCE)
    for code in codes:
        path = files[code]
        t, v = read_tran(path)
        with context(path.name):
            swing = fundamental_pp(t, v, TONE)
            if not low <= swing <= high:
                raise MeasureError(
                    f"fundamental is {swing * 1e3:.1f} mVpp differential, outside "
                    f"{OUTPUT_PP * 1e3:.0f} mVpp +/- {OUTPUT_TOLERANCE * 100:.0f}%")
            thd = thd_db(t, v, TONE)
            figures += [
                ("thd_db", thd),
                (f"thd_c{code:02d}_db", thd),
                (f"hd2_c{code:02d}_db", harmonic_db(t, v, TONE, 2)),
                (f"hd3_c{code:02d}_db", harmonic_db(t, v, TONE, 3)),
                (f"fundamental_pp_c{code:02d}_mv", swing * 1e3),
                (f"vout_pp_c{code:02d}_mv", (v.max() - v.min()) * 1e3),
            ]
    return figures


if __name__ == "__main__":
    run_post(measure)
