# Measurements

The benches write their waveforms with `wrdata`, and a post script in this folder turns them into figures. signoff runs each post script from the project root after its deck, with `SIGNOFF_DIR` naming the run folder. The shared code is in `ambgmc_measure.py`.

## Writing the data files

Every deck must set both options before its first `wrdata`, so that each file has one scale column and a header line of vector names:

```
set wr_singlescale
set wr_vecnames
```

Write one vector for each file. An AC vector gives the columns `frequency real imag` and a transient vector gives `time value`. Name the vector with `let` (for example `let vout = v(outp) - v(outn)`), because the post scripts check the name in the header.

| Bench | Files in `SIGNOFF_DIR` | Vector | Content |
|---|---|---|---|
| `ac` | `ac_c00.txt` to `ac_c15.txt` | vout | AC sweep of the differential output over a 1 V differential source, starting at or below 1 MHz and ending above the cut-off of code 0 |
| `tempco` | `tc_m40_cNN.txt`, `tc_27_cNN.txt`, `tc_125_cNN.txt` | vout | the same sweep at -40, 27 and 125 C, with the same codes at every temperature |
| `thd` | `thd_cNN.txt` | vout | transient of the differential output after `linearize`, spanning a whole number of 20 MHz periods |
| `step` | `step.txt` | vout | transient of the differential output around the input step from 0 to 300 mV |
| | `step_centered.txt` | vout | the same for the step from -150 to +150 mV, at the same step time |
| | `step_time.txt` | | the step time in seconds, one number |
| | `codechange.txt` | vocm | transient of the output common mode around the code change |
| | `codechange_time.txt` | | the code change time in seconds, one number |
| `eye` | `eye_155.txt`, `eye_270.txt` | vout | transient of the differential output for the PRBS7 input at 155.52 and 270 Mb/s |
| | `eye_start.txt` | | the start of the measured part of each record in seconds, two numbers (155.52 Mb/s first) |

Use at least 50 points per decade in AC sweeps. The cut-off is interpolated linearly in dB over log frequency and the group delay is a finite difference of the unwrapped phase, so a sparse sweep reads low by a few tenths of a percent and misses the top of a sharp delay peak. An `NN` in a file name is the code in two digits.

Every record must hold at least 20 points. At least 127 bits (one PRBS7 period) must follow the eye start, and the last 10% of each step record must come after the step and after the output has settled.

## Figures

| Script | Figure | Meaning |
|---|---|---|
| `ac_post.py` | `fc_cNN_mhz` | -3 dB cut-off against the gain at the lowest frequency |
| | `dc_gain_db` | gain at the lowest frequency, one line for each code in code order |
| | `coverage_error_pct` | error of the nearest code's cut-off, worst target in 1 MHz steps from 100 to 200 MHz |
| | `gd_code` | code whose cut-off is nearest 150 MHz |
| | `gd_flat_ns` | group delay at 10 MHz at `gd_code` |
| | `gd_variation_ns` | group delay maximum minus minimum from 10 MHz to the cut-off at `gd_code` |
| `tempco_post.py` | `fc_drift_cNN_pct` | cut-off spread over the three temperatures over the cut-off at 27 C |
| | `fc_drift_pct`, `drift_code` | the worst code and its drift |
| `thd_post.py` | `thd_db` | harmonics 2 to 9 against the 20 MHz fundamental, one line for each code |
| | `thd_cNN_db`, `hd2_cNN_db`, `hd3_cNN_db` | the same for each code, and its second and third harmonics |
| | `vout_pp_cNN_mv` | peak-to-peak of the record |
| `step_post.py` | `overshoot_pct` | peak beyond the final level over the step height. The final level is the mean of the last 10% of the record |
| | `settling_ns` | time after the step until the output stays within 1% of the step height about the final level, from `step.txt` |
| | `settling_centered_ns` | the same from `step_centered.txt` |
| | `recovery_ns` | time after the code change until `vocm` is back within 10 mV of its value before it and stays there |
| `eye_post.py` | `opening_pct` | vertical eye opening at the best of 128 sampling phases, one line for each rate |
| | `opening_155_pct`, `opening_270_pct` | the same, named by rate |

The step from 0 to 300 mV holds the input at twice the peak of a 300 mVpp signal, where the transconductors compress at the cold corners, so `settling_ns` shows their large-signal settling. The step from -150 to +150 mV is the full swing of the nominal input, and `settling_centered_ns` gives the settling that the data sees.

The eye is folded on the bit period from the eye start. At each phase the samples are split at their mean into ones and zeros. The opening is the gap between the lowest one and the highest zero, divided by the difference between the mean one and the mean zero. Note that a split at the mean never reads negative, so a closed eye reads as a small positive opening.

## Failures

A post script prints its figures only once every one of them has been computed. Any of these makes it print one error line on stderr and exit with status 1:

- a missing, empty or garbled file, a NaN or too few points
- a response that never falls 3 dB
- a THD record that is not uniformly sampled, spans no whole number of periods or has no dominant 20 MHz tone
- a common mode that never settles within its band
- a step output that is still outside its 1% band in the last 10% of the record

## PRBS7 sources

`prbs_pwl.py` writes the differential PWL sources `vsigp` (node `sigp`) and `vsign` (node `sign`) for the `eye` bench. The levels are `{vincm+vamp/2}` and `{vincm-vamp/2}`, so the deck must define both parameters. The pattern is PRBS7 (x^7 + x^6 + 1, seed 0x7f) with 50 ps edges that start at each bit boundary. The default length is 270 bits, which is 16 bits of lead-in and two full periods. The first line of each file gives the command that wrote it, for example:

```
python3 measure/prbs_pwl.py --rate 270e6 --output benches/prbs7_270.inc
```

## Tests

You can run the tests from the project root with `python3 -m pytest tests`. They need numpy, scipy and pytest.
