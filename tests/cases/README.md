# Test cases

The `ac_16_codes` folder holds one AC file for each of the 16 codes, written in the `wrdata` format of the `ac` bench. Each file is an ideal sixth-order Bessel response (magnitude normalized) from 1 MHz to 1 GHz at 25 points per decade.

| Quantity | Value at code N |
|---|---|
| cut-off | 220 MHz / (1 + 1.4 N / 15) |
| DC gain | 0.1 (N - 7) dB |

Code 5 sits exactly at 150 MHz, so it is the group delay code. You can rewrite the folder with `python3 tests/cases/make_ac_case.py`.

The `bad` folder holds short files that the reader must reject: empty, header only, no header, a garbled field, a short row, a NaN, two vectors in one file and a time column out of order.

The `ngspice` folder holds the files that ngspice itself writes for `rc.sp`, an RC low-pass of 1 kohm and 1 pF driven by a 20 MHz tone: an AC sweep and two periods of the linearized tone. You can rewrite them with `ngspice -b rc.sp` in that folder.

The `loops` folder holds `ideal_loops.sp`, an ngspice deck of ideal two-pole loops with known phase margins, written in the format of the `gmloop` and `cmfb` benches, and its own notes.
