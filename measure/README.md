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
| `tempco` | `tc_m40_cNN.txt`, `tc_27_cNN.txt`, `tc_125_cNN.txt` | vout | the same sweep at -40, 27 and 125 C, all 16 codes at every temperature |
| `thd` | `thd_cNN.txt` | vout | transient of the differential output after `linearize`, spanning a whole number of 20 MHz periods |
| | `thd_declared_code.txt` | | the deck's `code` parameter, one number: -1 for codes 0, 7 and 15, or the one code it runs |
| `step` | `step.txt` | vout | transient of the differential output around the input step from 0 to 300 mV |
| | `step_centered.txt` | vout | the same for the step from -150 to +150 mV, at the same step time |
| | `step_time.txt` | | the step time in seconds, one number |
| `eye` | `eye_155.txt`, `eye_270.txt` | vout | transient of the differential output for the PRBS7 input at 155.52 and 270 Mb/s |
| | `eye_start.txt` | | the start of the measured part of each record in seconds, two numbers (155.52 Mb/s first) |
| `gmloop` | `tian_gm_tv.txt`, `tian_gm_ti.txt` | tv, ti | Tian's Tv and Ti of the Gm loop, opened on nbias |
| | `tian_regulator_2p_tv.txt` to `tian_regulator_15p_ti.txt` | tv, ti | the same for the rext regulator with 2 pF and 15 pF on the pin |
| | `mismatch_switch.txt` | | the deck's `MC_MM_SWITCH`, one number: 1 in a mismatch sample, which writes no loop file |
| `cmfb` | `tian_LOOP_tv.txt`, `tian_LOOP_ti.txt` | tv, ti | the same for each common-mode loop, LOOP from `bq1a_c0` to `i2v_c15` |

Use at least 50 points per decade in AC sweeps. The cut-off is interpolated linearly in dB over log frequency and the group delay is a finite difference of the unwrapped phase, so a sparse sweep reads low by a few tenths of a percent and misses the top of a sharp delay peak. An `NN` in a file name is the code in two digits.

Every record must hold at least 20 points. At least 127 bits (one PRBS7 period) must follow the eye start, and the last 10% of each step record must come after the step and after the output has settled.

The loop sweeps are the exception to the 50 points a decade. In a run of the cmfb deck at ff_hot on 2026-12-21, every margin from 20 points a decade was within 0.02 degrees of the margin from 40, and from 10 points within 0.1 degrees. Each loop is opened by a voltage source `vt` in series, with its positive node on the load side (y), and a current source into the driver side (x). Write Tv = -v(x)/v(y) from the voltage injection and Ti = (1 - f)/f, with f = -i(vt), from the current injection. Start each sweep far enough below the dominant pole that T is real within 1 degree at its first point. A deck that cannot do so writes at least two points below its sweep in `tian_LOOP_dc_tv.txt` and `tian_LOOP_dc_ti.txt`, and the phase is then unwrapped from there.

## Figures

| Script | Figure | Meaning |
|---|---|---|
| `ac_post.py` | `fc_cNN_mhz` | -3 dB cut-off against the gain at the lowest frequency |
| | `dc_gain_db` | gain at the lowest frequency, one line for each code in code order |
| | `coverage_error_pct` | distance from a target to the nearest code's cut-off over the target, worst target from 100 to 200 MHz |
| | `gd_code` | code whose cut-off is nearest 150 MHz |
| | `gd_flat_ns` | group delay at 10 MHz at `gd_code` |
| | `gd_variation_ns` | group delay maximum minus minimum from 10 MHz to the cut-off at `gd_code` |
| `tempco_post.py` | `fc_drift_cNN_pct` | cut-off spread over the three temperatures over the cut-off at 27 C |
| | `fc_drift_pct`, `drift_code` | the worst code and its drift |
| `thd_post.py` | `thd_db` | harmonics 2 to 9 against the 20 MHz fundamental, one line for each code |
| | `thd_cNN_db`, `hd2_cNN_db`, `hd3_cNN_db` | the same for each code, and its second and third harmonics |
| | `fundamental_pp_cNN_mv` | peak-to-peak of the 20 MHz fundamental of the record |
| | `vout_pp_cNN_mv` | peak-to-peak of the record |
| `step_post.py` | `overshoot_pct` | peak beyond the final level over the step height. The final level is the mean of the last 10% of the record |
| | `settling_ns` | time after the step until the output stays within 1% of the step height about the final level, from `step.txt` |
| | `settling_centered_ns` | the same from `step_centered.txt` |
| `eye_post.py` | `opening_pct` | vertical eye opening at the best of 128 sampling phases, one line for each rate |
| | `opening_155_pct`, `opening_270_pct` | the same, named by rate |
| `loop_post.py gmloop` | `phase_margin_deg` | phase margin of the Gm loop at its first 0 dB crossover, phase referred to 0 degrees at DC |
| | `crossover_khz`, `loop_gain_db` | its crossover and DC loop gain |
| | `regulator_pm_2p_deg`, `regulator_pm_15p_deg` | phase margin of the rext regulator with 2 pF and 15 pF on the pin |
| | `regulator_crossover_2p_khz`, `regulator_gain_2p_db` | its crossover and DC loop gain, likewise for 15p |
| | `regulator_phase_margin_deg` | the worse of the two regulator margins |
| `loop_post.py cmfb` | `pm_LOOP_deg`, `ugf_LOOP_mhz`, `dc_gain_LOOP_db` | phase margin, crossover and DC loop gain of each common-mode loop |
| | `phase_margin_deg`, `dc_gain_min_db` | the smallest margin and DC loop gain of the 14 loops |

The step from 0 to 300 mV holds the input at twice the peak of a 300 mVpp signal, where the transconductors compress at the cold corners, so `settling_ns` shows their large-signal settling. The step from -150 to +150 mV is the full swing of the nominal input, and `settling_centered_ns` gives the settling that the data sees.

The code change from 0 to 15 while the filter runs is not part of the step bench, because no row judges it. `make record-codechange` runs `records/codechange.sp` at every corner and writes its recovery times to `doc/records/codechange.md`.

The worst coverage target is found exactly rather than on a grid. The error is measured against the target, so the nearest code changes halfway between two adjacent cut-offs, and the error is largest either there or at 100 or 200 MHz. `coverage_error_pct` evaluates only those targets.

The `thd` deck takes a first record with the tone set for unity gain, scales the tone from that record's fundamental to 300 mVpp differential, and takes the record that it writes. Each record settles for one 20 MHz period and keeps the next one. `thd_post.py` reads the codes that the deck declares in `thd_declared_code.txt` and fails unless exactly those codes were written and each one's fundamental lies within 300 mVpp +/- 3% differential.

The eye is folded on the bit period from the eye start. At each phase the samples are split at their mean into ones and zeros. The opening is the gap between the lowest one and the highest zero, divided by the difference between the mean one and the mean zero. Note that a split at the mean never reads negative, so a closed eye reads as a small positive opening.

## Failures

A post script prints its figures only once every one of them has been computed. Any of these makes it print one error line on stderr and exit with status 1:

- a missing, empty or garbled file, a NaN or too few points
- a response that never falls 3 dB
- a loop gain that is not real and above 1 at its first point (a latch, T(0) below 1, or a sweep that starts above the dominant pole), or that never falls to 0 dB
- a THD record that is not uniformly sampled, spans no whole number of periods or has no dominant 20 MHz tone
- a code that the deck declares (thd) or sweeps (tempco, all 16 at each temperature) with no file, or a thd file for a code that the deck does not declare
- a THD record whose fundamental is outside 300 mVpp +/- 3% differential
- a step output that is still outside its 1% band in the last 10% of the record

## PRBS7 sources

`prbs_pwl.py` writes the differential PWL sources `vsigp` (node `sigp`) and `vsign` (node `sign`) for the `eye` bench. The levels are `{vincm+vamp/2}` and `{vincm-vamp/2}`, so the deck must define both parameters. The pattern is PRBS7 (x^7 + x^6 + 1, seed 0x7f) with 50 ps edges that start at each bit boundary. The default length is 270 bits, which is 16 bits of lead-in and two full periods. The first line of each file gives the command that wrote it, for example:

```
python3 measure/prbs_pwl.py --rate 270e6 --output benches/prbs7_270.inc
```

## Tests

You can run the tests from the project root with `python3 -m pytest tests`. They need numpy, scipy and pytest.
