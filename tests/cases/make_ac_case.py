"""ac case generator"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE.parent.parent / "measure")]

from signals import bessel_response, log_sweep, write_wrdata  # noqa: E402

FOLDER = HERE / "ac_16_codes"
PER_DECADE = 25


def case_cutoff(code):
    return 220e6 / (1 + 1.4 * code / 15)


def case_gain_db(code):
    return 0.1 * (code - 7)


def main():
    FOLDER.mkdir(exist_ok=True)
    freq = log_sweep(1e6, 1e9, PER_DECADE)

    # write one response per code
    for code in range(16):
        h = bessel_response(freq, case_cutoff(code), gain_db=case_gain_db(code))
        write_wrdata(FOLDER / f"ac_c{code:02d}.txt", freq, h, "frequency", "vout")
    print(f"make_ac_case: wrote 16 codes to {FOLDER}")


if __name__ == "__main__":
    main()
