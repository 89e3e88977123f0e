# Crossed corners

These corners lie inside the specification's ranges of supply, temperature and
process, but the locked corner set does not cross them. `make crossed` runs the
shortest bench of each block once at every corner of `records/crossed.toml`, with
biquad 3 extracted from its layout, and this page keeps what signoff printed, missed and failed rows
included. CI does not run it.

| Run | |
|---|---|
| Command | `signoff sim records/crossed.toml cell cmfb startup gmloop ac --corner ss_cold_hivdd,ff_hot_lovdd,tt_rc_high,tt_rc_low,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high --samples 0 -j 3` |
| Date | 2026-12-21 04:24 UTC |
| Revision | c0c74f4, with local changes |
| signoff exit status | 1 |

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cut-off error of the nearest code, worst target from 100 to 200 MHz | at most 6 | 4.6051 | % | tt_rc_low | 3.7659 | 4.6051 | met on the schematic |
| group delay variation from 10 MHz to cut-off, code nearest 150 MHz | at most 0.5 | 0.36344 | ns | ss_hot_rc_low | 0.075327 | 0.36344 | met on the schematic |
| DC gain at every code, untrimmed | at least -1.5, at most 1.5 | -1.4496 | dB | ff_hot_lovdd | -1.4496 | -0.42463 | met on the schematic |
| phase margin of every common-mode feedback loop, codes 0 and 15 | at least 45 | 54.779 | deg | ff_hot_rc_high | 54.779 | 147.77 | met on the schematic |
| phase margin of the Gm reference loop, broken on nbias with every tail on the line | at least 45 | 89.885 | deg | ff_hot_lovdd | 89.885 | 98.927 | met on the schematic |
| peak deviation of the reference current from its operating point over the last 200 ns after supply ramps of 1 ms and 1 us from 0 V | at most 5 | 0.83129 | % | ss_hot_rc_low | 5.5505e-05 | 0.83129 | met on the schematic |
| cut-off error of the nearest code with the source 0.1 V below and above vcm | at most 6 | 4.6091 | % | tt_rc_low cmoff=0.1 | 3.7143 | 4.6091 | met on the schematic |
| DC gain at every code with the source 0.1 V below and above vcm | at least -1.5, at most 1.5 | -1.7882 | dB | ss_hot_rc_low cmoff=0.1 | -1.7882 | -0.27021 | missed on the schematic |
| group delay variation, code nearest 150 MHz, source 0.1 V below and above vcm | at most 0.5 | 0.42828 | ns | ss_hot_rc_low cmoff=-0.1 | 0.075269 | 0.42828 | met on the schematic |
| unit transconductance on its node load, 1.2 mS +/- 3% | at least 1.164, at most 1.236 | 1.2134 | mS | ss_cold_hivdd | 1.1944 | 1.2134 | met on the schematic (stretch) |
| unit transconductance with its input 0.1 V below vcm | at least 1.164, at most 1.236 | 1.2431 | mS | ss_hot_rc_low | 1.1795 | 1.2431 | missed on the schematic (stretch) |
| unit transconductance with its input 0.1 V above vcm | at least 1.164, at most 1.236 | 1.1463 | mS | ss_hot_rc_low | 1.1463 | 1.2305 | missed on the schematic (stretch) |
| integrator DC gain on the busiest node | at least 100 | 56.903 |  | ff_hot_lovdd | 56.903 | 186.62 | missed on the schematic (stretch) |
| sum of k/A0 over the three biquads and the I2V, the DC gain lost on the node B integrators | at most 0.1 | 0.16482 |  | ff_hot_lovdd | 0.050257 | 0.16482 | missed on the schematic |
| unit cell HD3 at 150 mV peak differential input, 20 MHz | at most -42 | -42.138 | dB | ss_cold_rc_low | -66.396 | -42.138 | met on the schematic (stretch) |
| phase lag of the unit transconductance at 420 MHz | at most 3 | 3.0133 | deg | ss_cold_rc_low | 2.5946 | 3.0133 | missed on the schematic (stretch) |
| smallest drain-source voltage above saturation in the unit cell | at least 50 | -4.79 | mV | ff_hot_rc_high | -4.79 | 46.445 | missed on the schematic (stretch) |
| PMOS cascode gate above vss | at least 0.25 | 0.69205 | V | ss_cold_rc_low | 0.69205 | 1.2495 | met on the schematic (stretch) |
| cmfb line against its headroom budget | at least 0 | 388.2 | mV | ss_cold_rc_low | 388.2 | 920.91 | met on the schematic (stretch) |
| spread of the unit transconductance from -40 to 125 C at 1.8 V, against 1/rext | at most 6 | 0.39567 | % | ff_cold_rc_high | 0.25607 | 0.39567 | met on the schematic (stretch) |
| unit transconductance on the loop's nbias against 2.4/(2 rext), 1.2 mS with 2 kohm | at least -2, at most 2 | 1.0975 | % | ss_cold_hivdd | -0.465 | 1.0975 | met on the schematic |
| error amplifier output above the saturation voltage of its NMOS output device | at least 50 | 204.17 | mV | ff_hot_lovdd | 204.17 | 491.8 | met on the schematic |
| error amplifier output below vdd less the saturation voltage of its PMOS output device | at least 50 | 13.112 | mV | ff_hot_lovdd | 13.112 | 753.48 | missed on the schematic |
| common-mode reference within the varactor gates' 1.0 to 1.2 V | at least 1, at most 1.2 | 0.9999 | V | ff_hot_lovdd | 0.9999 | 1.1954 | missed on the schematic |
| reference current deviation after a 1 us supply ramp with 15 pF on rext | at most 5 | 0.78992 | % | ss_hot_rc_low | 0.00056681 | 0.78992 | met on the schematic |
| reference current deviation after a 1 ms supply ramp with 15 pF on rext | at most 5 | 0.0019883 | % | ff_hot_rc_high | 5.5505e-05 | 0.0019883 | met on the schematic |

## Output

```
ac ss_cold_hivdd: fc_c00_mhz=266.88, dc_gain_db=-0.44381..-0.42463, fc_c01_mhz=237.18, fc_c02_mhz=213.22, fc_c03_mhz=193.41, fc_c04_mhz=176.96, fc_c05_mhz=162.9, fc_c06_mhz=151.04, fc_c07_mhz=140.53, fc_c08_mhz=131.62, fc_c09_mhz=123.5, fc_c10_mhz=116.46, fc_c11_mhz=110.17, fc_c12_mhz=104.48, fc_c13_mhz=99.3, fc_c14_mhz=94.659, fc_c15_mhz=90.401, coverage_error_pct=4.3465, gd_code=6, gd_flat_ns=3.179, gd_variation_ns=0.10159
ac ff_hot_lovdd: fc_c00_mhz=205.76, dc_gain_db=-1.4496, fc_c01_mhz=190.01, fc_c02_mhz=176.14, fc_c03_mhz=163.88, fc_c04_mhz=153.15, fc_c05_mhz=143.5, fc_c06_mhz=134.9, fc_c07_mhz=127.19, fc_c08_mhz=120.35, fc_c09_mhz=113.99, fc_c10_mhz=108.28, fc_c11_mhz=103.06, fc_c12_mhz=98.329, fc_c13_mhz=93.956, fc_c14_mhz=89.974, fc_c15_mhz=86.274, coverage_error_pct=3.9217, gd_code=4, gd_flat_ns=3.1716, gd_variation_ns=0.34796
ac tt_rc_high: fc_c00_mhz=256.17, dc_gain_db=-0.48147..-0.48147, fc_c01_mhz=229.05, fc_c02_mhz=206.84, fc_c03_mhz=188.28, fc_c04_mhz=172.86, fc_c05_mhz=159.55, fc_c06_mhz=148.12, fc_c07_mhz=138.23, fc_c08_mhz=129.52, fc_c09_mhz=121.79, fc_c10_mhz=115.03, fc_c11_mhz=108.82, fc_c12_mhz=103.31, fc_c13_mhz=98.29, fc_c14_mhz=93.774, fc_c15_mhz=89.613, coverage_error_pct=4.4636, gd_code=6, gd_flat_ns=3.2042, gd_variation_ns=0.075327
ac tt_rc_low: fc_c00_mhz=257.19, dc_gain_db=-0.49595..-0.49594, fc_c01_mhz=229.9, fc_c02_mhz=207.56, fc_c03_mhz=188.88, fc_c04_mhz=173.37, fc_c05_mhz=159.94, fc_c06_mhz=148.47, fc_c07_mhz=138.52, fc_c08_mhz=129.78, fc_c09_mhz=122.01, fc_c10_mhz=115.21, fc_c11_mhz=108.99, fc_c12_mhz=103.46, fc_c13_mhz=98.417, fc_c14_mhz=93.884, fc_c15_mhz=89.709, coverage_error_pct=4.6051, gd_code=6, gd_flat_ns=3.1996, gd_variation_ns=0.078433
ac ss_cold_rc_low: fc_c00_mhz=257.3, dc_gain_db=-0.5344..-0.5344, fc_c01_mhz=230.09, fc_c02_mhz=207.82, fc_c03_mhz=189.18, fc_c04_mhz=173.69, fc_c05_mhz=160.25, fc_c06_mhz=148.79, fc_c07_mhz=138.83, fc_c08_mhz=130.1, fc_c09_mhz=122.32, fc_c10_mhz=115.52, fc_c11_mhz=109.32, fc_c12_mhz=103.78, fc_c13_mhz=98.73, fc_c14_mhz=94.193, fc_c15_mhz=90.013, coverage_error_pct=4.457, gd_code=6, gd_flat_ns=3.2474, gd_variation_ns=0.12468
ac ss_hot_rc_low: fc_c00_mhz=211.85, dc_gain_db=-1.3411..-1.341, fc_c01_mhz=195.08, fc_c02_mhz=180.63, fc_c03_mhz=167.78, fc_c04_mhz=156.49, fc_c05_mhz=146.44, fc_c06_mhz=137.57, fc_c07_mhz=129.47, fc_c08_mhz=122.34, fc_c09_mhz=115.84, fc_c10_mhz=110.01, fc_c11_mhz=104.62, fc_c12_mhz=99.741, fc_c13_mhz=95.244, fc_c14_mhz=91.161, fc_c15_mhz=87.359, coverage_error_pct=3.7659, gd_code=5, gd_flat_ns=3.3409, gd_variation_ns=0.36344
ac ff_cold_rc_high: fc_c00_mhz=265.07, dc_gain_db=-0.43271..-0.43271, fc_c01_mhz=235.97, fc_c02_mhz=212.61, fc_c03_mhz=193.15, fc_c04_mhz=176.95, fc_c05_mhz=163.06, fc_c06_mhz=151.34, fc_c07_mhz=140.91, fc_c08_mhz=132.07, fc_c09_mhz=124, fc_c10_mhz=116.97, fc_c11_mhz=110.66, fc_c12_mhz=105.05, fc_c13_mhz=99.889, fc_c14_mhz=95.249, fc_c15_mhz=90.986, coverage_error_pct=4.3522, gd_code=6, gd_flat_ns=3.191, gd_variation_ns=0.13878
ac ff_hot_rc_high: fc_c00_mhz=254.45, dc_gain_db=-0.64487..-0.64138, fc_c01_mhz=228.4, fc_c02_mhz=206.95, fc_c03_mhz=188.86, fc_c04_mhz=173.75, fc_c05_mhz=160.53, fc_c06_mhz=149.23, fc_c07_mhz=139.35, fc_c08_mhz=130.74, fc_c09_mhz=122.96, fc_c10_mhz=116.18, fc_c11_mhz=110.01, fc_c12_mhz=104.46, fc_c13_mhz=99.411, fc_c14_mhz=94.847, fc_c15_mhz=90.666, coverage_error_pct=4.5204, gd_code=6, gd_flat_ns=3.2001, gd_variation_ns=0.10854
cmfb ss_cold_hivdd: crossover_hz=2.1742e+07..1.3403e+08, crossover_phase_deg=-103.67..-78.477, phase_margin_deg=76.819..102.49, pm_bq1a_c0_deg=87.755, ugf_bq1a_c0_mhz=99.905, dc_gain_bq1a_c0_db=12.664, pm_bq1a_c15_deg=102.49, ugf_bq1a_c15_mhz=42.268, dc_gain_bq1a_c15_db=12.663, pm_bq1b_c0_deg=80.018, ugf_bq1b_c0_mhz=74.084, dc_gain_bq1b_c0_db=25.593, pm_bq1b_c15_deg=94.365, ugf_bq1b_c15_mhz=24.989, dc_gain_bq1b_c15_db=25.54, pm_bq2a_c0_deg=85.757, ugf_bq2a_c0_mhz=100.29, dc_gain_bq2a_c0_db=13.347, pm_bq2a_c15_deg=100.71, ugf_bq2a_c15_mhz=41.15, dc_gain_bq2a_c15_db=13.345, pm_bq2b_c0_deg=80.55, ugf_bq2b_c0_mhz=71.835, dc_gain_bq2b_c0_db=25.592, pm_bq2b_c15_deg=94.812, ugf_bq2b_c15_mhz=23.934, dc_gain_bq2b_c15_db=25.534, pm_bq3a_c0_deg=79.249, ugf_bq3a_c0_mhz=109.61, dc_gain_bq3a_c0_db=15.753 and 15 more
cmfb ff_hot_lovdd: crossover_hz=2.8709e+07..1.1754e+08, crossover_phase_deg=-110.2..-71.252, phase_margin_deg=70.962..109.7, pm_bq1a_c0_deg=92.082, ugf_bq1a_c0_mhz=91.997, dc_gain_bq1a_c0_db=7.5446, pm_bq1a_c15_deg=109.7, ugf_bq1a_c15_mhz=45.425, dc_gain_bq1a_c15_db=7.5441, pm_bq1b_c0_deg=70.962, ugf_bq1b_c0_mhz=79.984, dc_gain_bq1b_c0_db=17.926, pm_bq1b_c15_deg=89.403, ugf_bq1b_c15_mhz=32.728, dc_gain_bq1b_c15_db=17.919, pm_bq2a_c0_deg=88.173, ugf_bq2a_c0_mhz=93.981, dc_gain_bq2a_c0_db=8.2192, pm_bq2a_c15_deg=106.36, ugf_bq2a_c15_mhz=45.401, dc_gain_bq2a_c15_db=8.2186, pm_bq2b_c0_deg=71.543, ugf_bq2b_c0_mhz=78.234, dc_gain_bq2b_c0_db=17.926, pm_bq2b_c15_deg=89.967, ugf_bq2b_c15_mhz=31.404, dc_gain_bq2b_c15_db=17.919, pm_bq3a_c0_deg=77.433, ugf_bq3a_c0_mhz=103.18, dc_gain_bq3a_c0_db=10.504 and 15 more
cmfb tt_rc_high: crossover_hz=2.6592e+07..1.4626e+08, crossover_phase_deg=-112.24..-79.883, phase_margin_deg=68.316..101.11, pm_bq1a_c0_deg=81.57, ugf_bq1a_c0_mhz=110.63, dc_gain_bq1a_c0_db=11.58, pm_bq1a_c15_deg=101.11, ugf_bq1a_c15_mhz=48.829, dc_gain_bq1a_c15_db=11.579, pm_bq1b_c0_deg=72.007, ugf_bq1b_c0_mhz=86.108, dc_gain_bq1b_c0_db=27.559, pm_bq1b_c15_deg=91.417, ugf_bq1b_c15_mhz=30.544, dc_gain_bq1b_c15_db=27.496, pm_bq2a_c0_deg=79.112, ugf_bq2a_c0_mhz=111.32, dc_gain_bq2a_c0_db=12.327, pm_bq2a_c15_deg=98.99, ugf_bq2a_c15_mhz=47.803, dc_gain_bq2a_c15_db=12.326, pm_bq2b_c0_deg=72.705, ugf_bq2b_c0_mhz=83.716, dc_gain_bq2b_c0_db=27.558, pm_bq2b_c15_deg=92.006, ugf_bq2b_c15_mhz=29.236, dc_gain_bq2b_c15_db=27.49, pm_bq3a_c0_deg=70.96, ugf_bq3a_c0_mhz=121.74, dc_gain_bq3a_c0_db=15.02 and 15 more
cmfb tt_rc_low: crossover_hz=2.6559e+07..1.4668e+08, crossover_phase_deg=-112.77..-80.511, phase_margin_deg=67.752..100.46, pm_bq1a_c0_deg=80.752, ugf_bq1a_c0_mhz=111.29, dc_gain_bq1a_c0_db=11.942, pm_bq1a_c15_deg=100.46, ugf_bq1a_c15_mhz=48.982, dc_gain_bq1a_c15_db=11.941, pm_bq1b_c0_deg=71.967, ugf_bq1b_c0_mhz=86.297, dc_gain_bq1b_c0_db=27.25, pm_bq1b_c15_deg=91.286, ugf_bq1b_c15_mhz=30.502, dc_gain_bq1b_c15_db=27.192, pm_bq2a_c0_deg=78.414, ugf_bq2a_c0_mhz=111.88, dc_gain_bq2a_c0_db=12.677, pm_bq2a_c15_deg=98.435, ugf_bq2a_c15_mhz=47.902, dc_gain_bq2a_c15_db=12.676, pm_bq2b_c0_deg=72.66, ugf_bq2b_c0_mhz=83.909, dc_gain_bq2b_c0_db=27.249, pm_bq2b_c15_deg=91.866, ugf_bq2b_c15_mhz=29.194, dc_gain_bq2b_c15_db=27.187, pm_bq3a_c0_deg=70.561, ugf_bq3a_c0_mhz=122.13, dc_gain_bq3a_c0_db=15.319 and 15 more
cmfb ss_cold_rc_low: crossover_hz=1.9971e+07..1.1721e+08, crossover_phase_deg=-98.781..-69.695, phase_margin_deg=83.108..111.15, pm_bq1a_c0_deg=98.555, ugf_bq1a_c0_mhz=84.92, dc_gain_bq1a_c0_db=9.2111, pm_bq1a_c15_deg=111.15, ugf_bq1a_c15_mhz=36.651, dc_gain_bq1a_c15_db=9.2104, pm_bq1b_c0_deg=83.108, ugf_bq1b_c0_mhz=65.924, dc_gain_bq1b_c0_db=22.723, pm_bq1b_c15_deg=95.382, ugf_bq1b_c15_mhz=23.009, dc_gain_bq1b_c15_db=22.689, pm_bq2a_c0_deg=95.656, ugf_bq2a_c0_mhz=86.173, dc_gain_bq2a_c0_db=9.8965, pm_bq2a_c15_deg=108.55, ugf_bq2a_c15_mhz=36.129, dc_gain_bq2a_c15_db=9.8957, pm_bq2b_c0_deg=83.572, ugf_bq2b_c0_mhz=63.921, dc_gain_bq2b_c0_db=22.723, pm_bq2b_c15_deg=95.763, ugf_bq2b_c15_mhz=22.009, dc_gain_bq2b_c15_db=22.686, pm_bq3a_c0_deg=87.098, ugf_bq3a_c0_mhz=96.279, dc_gain_bq3a_c0_db=12.331 and 15 more
cmfb ss_hot_rc_low: crossover_hz=2.2623e+07..8.7306e+07, crossover_phase_deg=-104.19..-32.98, phase_margin_deg=77.148..147.77, pm_bq1a_c0_deg=139.62, ugf_bq1a_c0_mhz=47.621, dc_gain_bq1a_c0_db=2.1368, pm_bq1a_c15_deg=147.77, ugf_bq1a_c15_mhz=22.623, dc_gain_bq1a_c15_db=2.1366, pm_bq1b_c0_deg=77.148, ugf_bq1b_c0_mhz=76.21, dc_gain_bq1b_c0_db=17.863, pm_bq1b_c15_deg=92.936, ugf_bq1b_c15_mhz=30.395, dc_gain_bq1b_c15_db=17.855, pm_bq2a_c0_deg=127.13, ugf_bq2a_c0_mhz=60.712, dc_gain_bq2a_c0_db=2.9524, pm_bq2a_c15_deg=137.79, ugf_bq2a_c15_mhz=28.297, dc_gain_bq2a_c15_db=2.9522, pm_bq2b_c0_deg=77.657, ugf_bq2b_c0_mhz=74.445, dc_gain_bq2b_c0_db=17.863, pm_bq2b_c15_deg=93.399, ugf_bq2b_c15_mhz=29.177, dc_gain_bq2b_c15_db=17.854, pm_bq3a_c0_deg=101.9, ugf_bq3a_c0_mhz=86.422, dc_gain_bq3a_c0_db=5.7972 and 15 more
cmfb ff_cold_rc_high: crossover_hz=2.4218e+07..1.4953e+08, crossover_phase_deg=-113.27..-83.642, phase_margin_deg=67.26..97.42, pm_bq1a_c0_deg=79.493, ugf_bq1a_c0_mhz=111.55, dc_gain_bq1a_c0_db=14.113, pm_bq1a_c15_deg=97.42, ugf_bq1a_c15_mhz=46.819, dc_gain_bq1a_c15_db=14.112, pm_bq1b_c0_deg=75.27, ugf_bq1b_c0_mhz=81.521, dc_gain_bq1b_c0_db=27.28, pm_bq1b_c15_deg=92.548, ugf_bq1b_c15_mhz=27.845, dc_gain_bq1b_c15_db=27.217, pm_bq2a_c0_deg=77.773, ugf_bq2a_c0_mhz=111.38, dc_gain_bq2a_c0_db=14.807, pm_bq2a_c15_deg=95.923, ugf_bq2a_c15_mhz=45.413, dc_gain_bq2a_c15_db=14.805, pm_bq2b_c0_deg=75.923, ugf_bq2b_c0_mhz=79.066, dc_gain_bq2b_c0_db=27.28, pm_bq2b_c15_deg=93.08, ugf_bq2b_c15_mhz=26.662, dc_gain_bq2b_c15_db=27.21, pm_bq3a_c0_deg=71.493, ugf_bq3a_c0_mhz=120.72, dc_gain_bq3a_c0_db=17.267 and 15 more
cmfb ff_hot_rc_high: crossover_hz=3.1695e+07..1.543e+08, crossover_phase_deg=-125.87..-87.985, phase_margin_deg=54.779..93.134, pm_bq1a_c0_deg=68.167, ugf_bq1a_c0_mhz=122.38, dc_gain_bq1a_c0_db=12.946, pm_bq1a_c15_deg=93.134, ugf_bq1a_c15_mhz=56.775, dc_gain_bq1a_c15_db=12.945, pm_bq1b_c0_deg=60.023, ugf_bq1b_c0_mhz=97.749, dc_gain_bq1b_c0_db=30.159, pm_bq1b_c15_deg=86.592, ugf_bq1b_c15_mhz=36.313, dc_gain_bq1b_c15_db=30.077, pm_bq2a_c0_deg=65.782, ugf_bq2a_c0_mhz=122.71, dc_gain_bq2a_c0_db=13.73, pm_bq2a_c15_deg=91.178, ugf_bq2a_c15_mhz=55.434, dc_gain_bq2a_c15_db=13.729, pm_bq2b_c0_deg=60.871, ugf_bq2b_c0_mhz=95.373, dc_gain_bq2b_c0_db=30.158, pm_bq2b_c15_deg=87.415, ugf_bq2b_c15_mhz=34.792, dc_gain_bq2b_c15_db=30.069, pm_bq3a_c0_deg=57.531, ugf_bq3a_c0_mhz=131.85, dc_gain_bq3a_c0_db=16.594 and 15 more
gmloop ss_cold_hivdd: crossover_hz=1.3868e+06, crossover_phase_deg=-96.709, phase_margin_deg=95.418, crossover_khz=1386.8, loop_gain_db=88.219, gm_ms=1.2132, gm_error_pct=1.0975, ea_low_margin_mv=491.8, ea_high_margin_mv=753.48, vcm_v=1.1954
gmloop ff_hot_lovdd: crossover_hz=4.3596e+05, crossover_phase_deg=-92.255, phase_margin_deg=89.885, crossover_khz=435.96, loop_gain_db=64.066, gm_ms=1.1944, gm_error_pct=-0.465, ea_low_margin_mv=204.17, ea_high_margin_mv=13.112, vcm_v=0.9999
gmloop tt_rc_high: crossover_hz=8.8975e+05, crossover_phase_deg=-93.991, phase_margin_deg=98.927, crossover_khz=889.75, loop_gain_db=85.153, gm_ms=1.1997, gm_error_pct=-0.025, ea_low_margin_mv=397.3, ea_high_margin_mv=457.27, vcm_v=1.0912
gmloop tt_rc_low: crossover_hz=8.9917e+05, crossover_phase_deg=-93.05, phase_margin_deg=98.005, crossover_khz=899.17, loop_gain_db=84.256, gm_ms=1.2032, gm_error_pct=0.26667, ea_low_margin_mv=324.66, ea_high_margin_mv=334.97, vcm_v=1.1132
gmloop ss_cold_rc_low: crossover_hz=8.8019e+05, crossover_phase_deg=-93.355, phase_margin_deg=96.585, crossover_khz=880.19, loop_gain_db=83.211, gm_ms=1.2032, gm_error_pct=0.26417, ea_low_margin_mv=454.96, ea_high_margin_mv=329.63, vcm_v=1.0788
gmloop ss_hot_rc_low: crossover_hz=4.0426e+05, crossover_phase_deg=-91.404, phase_margin_deg=91.71, crossover_khz=404.25, loop_gain_db=66.666, gm_ms=1.2028, gm_error_pct=0.23667, ea_low_margin_mv=236.48, ea_high_margin_mv=61.936, vcm_v=1.041
gmloop ff_cold_rc_high: crossover_hz=1.5202e+06, crossover_phase_deg=-99.454, phase_margin_deg=92.855, crossover_khz=1520.2, loop_gain_db=88.822, gm_ms=1.2049, gm_error_pct=0.40667, ea_low_margin_mv=465.29, ea_high_margin_mv=737.89, vcm_v=1.1518
gmloop ff_hot_rc_high: crossover_hz=7.6434e+05, crossover_phase_deg=-93.362, phase_margin_deg=98.842, crossover_khz=764.34, loop_gain_db=83.359, gm_ms=1.1976, gm_error_pct=-0.20333, ea_low_margin_mv=264.98, ea_high_margin_mv=429.15, vcm_v=1.1115
startup ss_cold_hivdd: vmax=0.23854..0.23854, vmin=0.23854..0.23854, tmax=0.00017048..0.00017049, tmin=0.00017048..0.00017048, bias_error_pct=0.0010558..0.0043406, bias_error_1u_2p_pct=0.0043406, bias_error_1u_15p_pct=0.0011145, bias_error_1m_2p_pct=0.0010558, bias_error_1m_15p_pct=0.0010558
startup ff_hot_lovdd: vmax=0.18014..0.18016, vmin=0.18012..0.18016, tmax=0.00029045..0.00029134, tmin=0.00028978..0.00029134, bias_error_pct=5.5505e-05..0.53492, bias_error_1u_2p_pct=0.53492, bias_error_1u_15p_pct=0.43311, bias_error_1m_2p_pct=5.5505e-05, bias_error_1m_15p_pct=5.5505e-05
startup tt_rc_high: vmax=0.21034..0.21034, vmin=0.21033..0.21034, tmax=0.00021638..0.0002164, tmin=0.00021637..0.0002164, bias_error_pct=0.00019017..0.01451, bias_error_1u_2p_pct=0.01451, bias_error_1u_15p_pct=0.012154, bias_error_1m_2p_pct=0.00019017, bias_error_1m_15p_pct=0.00019017
startup tt_rc_low: vmax=0.20432..0.20432, vmin=0.20432..0.20432, tmax=0.00021776..0.00021777, tmin=0.00021775..0.00021776, bias_error_pct=0.00024471..0.0036738, bias_error_1u_2p_pct=0.0015614, bias_error_1u_15p_pct=0.0036738, bias_error_1m_2p_pct=0.00024471, bias_error_1m_15p_pct=0.00024471
startup ss_cold_rc_low: vmax=0.16454..0.16455, vmin=0.1645..0.16454, tmax=0.00016773..0.00016774, tmin=0.0001677..0.00016774, bias_error_pct=6.0777e-05..0.026112, bias_error_1u_2p_pct=0.025456, bias_error_1u_15p_pct=0.026112, bias_error_1m_2p_pct=6.0777e-05, bias_error_1m_15p_pct=6.0777e-05
startup ss_hot_rc_low: vmax=0.17732..0.17736, vmin=0.17729..0.17736, tmax=0.00032059..0.0003222, tmin=0.00031952..0.0003222, bias_error_pct=0.00012415..0.83129, bias_error_1u_2p_pct=0.83129, bias_error_1u_15p_pct=0.78992, bias_error_1m_2p_pct=0.00012415, bias_error_1m_15p_pct=0.00012415
startup ff_cold_rc_high: vmax=0.23885..0.23885, vmin=0.23885, tmax=0.00015878..0.00015878, tmin=0.00015878..0.00015878, bias_error_pct=0.00031489..0.00069277, bias_error_1u_2p_pct=0.00069277, bias_error_1u_15p_pct=0.00056681, bias_error_1m_2p_pct=0.00031489, bias_error_1m_15p_pct=0.00031489
startup ff_hot_rc_high: vmax=0.25168..0.25168, vmin=0.25168..0.25168, tmax=0.00029169..0.00029171, tmin=0.00029166..0.00029171, bias_error_pct=0.0019883..0.016421, bias_error_1u_2p_pct=0.014981, bias_error_1u_15p_pct=0.016421, bias_error_1m_2p_pct=0.0019883, bias_error_1m_15p_pct=0.0019883
ac ss_cold_hivdd cmoff=-0.1: fc_c00_mhz=266.93, dc_gain_db=-0.60592..-0.56838, fc_c01_mhz=237.17, fc_c02_mhz=213.11, fc_c03_mhz=193.71, fc_c04_mhz=176.97, fc_c05_mhz=162.96, fc_c06_mhz=151.07, fc_c07_mhz=140.47, fc_c08_mhz=131.33, fc_c09_mhz=123.47, fc_c10_mhz=116.48, fc_c11_mhz=110.19, fc_c12_mhz=104.45, fc_c13_mhz=99.274, fc_c14_mhz=94.857, fc_c15_mhz=90.368, coverage_error_pct=4.3387, gd_code=6, gd_flat_ns=3.1779, gd_variation_ns=0.10144
ac ss_cold_hivdd cmoff=0.1: fc_c00_mhz=266.92, dc_gain_db=-0.30754..-0.27741, fc_c01_mhz=237.16, fc_c02_mhz=213.36, fc_c03_mhz=193.45, fc_c04_mhz=177, fc_c05_mhz=163.02, fc_c06_mhz=151.07, fc_c07_mhz=140.41, fc_c08_mhz=131.62, fc_c09_mhz=123.34, fc_c10_mhz=116.48, fc_c11_mhz=110.14, fc_c12_mhz=104.52, fc_c13_mhz=99.302, fc_c14_mhz=94.664, fc_c15_mhz=90.398, coverage_error_pct=4.3255, gd_code=6, gd_flat_ns=3.1792, gd_variation_ns=0.10203
ac ff_hot_lovdd cmoff=-0.1: fc_c00_mhz=207.02, dc_gain_db=-1.3395, fc_c01_mhz=191.13, fc_c02_mhz=177.08, fc_c03_mhz=164.78, fc_c04_mhz=153.91, fc_c05_mhz=144.25, fc_c06_mhz=135.55, fc_c07_mhz=127.77, fc_c08_mhz=120.88, fc_c09_mhz=114.52, fc_c10_mhz=108.77, fc_c11_mhz=103.5, fc_c12_mhz=98.736, fc_c13_mhz=94.335, fc_c14_mhz=90.329, fc_c15_mhz=86.609, coverage_error_pct=3.9542, gd_code=4, gd_flat_ns=3.1665, gd_variation_ns=0.36444
ac ff_hot_lovdd cmoff=0.1: fc_c00_mhz=205.09, dc_gain_db=-1.6364, fc_c01_mhz=189.38, fc_c02_mhz=175.63, fc_c03_mhz=163.38, fc_c04_mhz=152.72, fc_c05_mhz=143.08, fc_c06_mhz=134.53, fc_c07_mhz=126.87, fc_c08_mhz=120.02, fc_c09_mhz=113.69, fc_c10_mhz=108.01, fc_c11_mhz=102.81, fc_c12_mhz=98.094, fc_c13_mhz=93.737, fc_c14_mhz=89.767, fc_c15_mhz=86.079, coverage_error_pct=3.8684, gd_code=4, gd_flat_ns=3.1756, gd_variation_ns=0.33952
ac tt_rc_high cmoff=-0.1: fc_c00_mhz=256.12, dc_gain_db=-0.58343..-0.58342, fc_c01_mhz=229.02, fc_c02_mhz=206.81, fc_c03_mhz=188.27, fc_c04_mhz=172.86, fc_c05_mhz=159.55, fc_c06_mhz=148.13, fc_c07_mhz=138.24, fc_c08_mhz=129.53, fc_c09_mhz=121.81, fc_c10_mhz=115.04, fc_c11_mhz=108.83, fc_c12_mhz=103.33, fc_c13_mhz=98.307, fc_c14_mhz=93.791, fc_c15_mhz=89.63, coverage_error_pct=4.4521, gd_code=6, gd_flat_ns=3.2034, gd_variation_ns=0.075299
ac tt_rc_high cmoff=0.1: fc_c00_mhz=256.2, dc_gain_db=-0.42939..-0.42939, fc_c01_mhz=229.07, fc_c02_mhz=206.84, fc_c03_mhz=188.28, fc_c04_mhz=172.86, fc_c05_mhz=159.54, fc_c06_mhz=148.11, fc_c07_mhz=138.22, fc_c08_mhz=129.5, fc_c09_mhz=121.78, fc_c10_mhz=115.01, fc_c11_mhz=108.8, fc_c12_mhz=103.3, fc_c13_mhz=98.273, fc_c14_mhz=93.757, fc_c15_mhz=89.596, coverage_error_pct=4.4674, gd_code=6, gd_flat_ns=3.2049, gd_variation_ns=0.075269
ac tt_rc_low cmoff=-0.1: fc_c00_mhz=257.16, dc_gain_db=-0.59096..-0.59096, fc_c01_mhz=229.89, fc_c02_mhz=207.56, fc_c03_mhz=188.88, fc_c04_mhz=173.38, fc_c05_mhz=159.95, fc_c06_mhz=148.49, fc_c07_mhz=138.53, fc_c08_mhz=129.79, fc_c09_mhz=122.02, fc_c10_mhz=115.22, fc_c11_mhz=109.01, fc_c12_mhz=103.48, fc_c13_mhz=98.434, fc_c14_mhz=93.902, fc_c15_mhz=89.727, coverage_error_pct=4.6048, gd_code=6, gd_flat_ns=3.1989, gd_variation_ns=0.078503
ac tt_rc_low cmoff=0.1: fc_c00_mhz=257.21, dc_gain_db=-0.45523..-0.45523, fc_c01_mhz=229.91, fc_c02_mhz=207.56, fc_c03_mhz=188.87, fc_c04_mhz=173.36, fc_c05_mhz=159.93, fc_c06_mhz=148.46, fc_c07_mhz=138.5, fc_c08_mhz=129.76, fc_c09_mhz=121.99, fc_c10_mhz=115.19, fc_c11_mhz=108.97, fc_c12_mhz=103.44, fc_c13_mhz=98.398, fc_c14_mhz=93.866, fc_c15_mhz=89.69, coverage_error_pct=4.6091, gd_code=6, gd_flat_ns=3.2003, gd_variation_ns=0.078305
ac ss_cold_rc_low cmoff=-0.1: fc_c00_mhz=257.2, dc_gain_db=-0.68439..-0.68439, fc_c01_mhz=230.02, fc_c02_mhz=207.76, fc_c03_mhz=189.13, fc_c04_mhz=173.66, fc_c05_mhz=160.22, fc_c06_mhz=148.77, fc_c07_mhz=138.81, fc_c08_mhz=130.09, fc_c09_mhz=122.31, fc_c10_mhz=115.51, fc_c11_mhz=109.32, fc_c12_mhz=103.78, fc_c13_mhz=98.73, fc_c14_mhz=94.194, fc_c15_mhz=90.015, coverage_error_pct=4.4811, gd_code=6, gd_flat_ns=3.2468, gd_variation_ns=0.12426
ac ss_cold_rc_low cmoff=0.1: fc_c00_mhz=257.36, dc_gain_db=-0.48035..-0.47466, fc_c01_mhz=230.13, fc_c02_mhz=207.85, fc_c03_mhz=189.2, fc_c04_mhz=173.71, fc_c05_mhz=160.25, fc_c06_mhz=148.8, fc_c07_mhz=138.83, fc_c08_mhz=130.11, fc_c09_mhz=122.32, fc_c10_mhz=115.51, fc_c11_mhz=109.32, fc_c12_mhz=103.78, fc_c13_mhz=98.725, fc_c14_mhz=94.187, fc_c15_mhz=90.007, coverage_error_pct=4.4495, gd_code=6, gd_flat_ns=3.2482, gd_variation_ns=0.12484
ac ss_hot_rc_low cmoff=-0.1: fc_c00_mhz=216.77, dc_gain_db=-1.0086..-1.0086, fc_c01_mhz=199.71, fc_c02_mhz=184.68, fc_c03_mhz=171.5, fc_c04_mhz=160, fc_c05_mhz=149.64, fc_c06_mhz=140.49, fc_c07_mhz=132.33, fc_c08_mhz=124.95, fc_c09_mhz=118.22, fc_c10_mhz=112.2, fc_c11_mhz=106.68, fc_c12_mhz=101.69, fc_c13_mhz=97.083, fc_c14_mhz=92.883, fc_c15_mhz=88.981, coverage_error_pct=3.8106, gd_code=5, gd_flat_ns=3.3175, gd_variation_ns=0.42828
ac ss_hot_rc_low cmoff=0.1: fc_c00_mhz=209.53, dc_gain_db=-1.7882..-1.7866, fc_c01_mhz=192.91, fc_c02_mhz=178.56, fc_c03_mhz=166.01, fc_c04_mhz=154.79, fc_c05_mhz=144.96, fc_c06_mhz=136.08, fc_c07_mhz=128.15, fc_c08_mhz=121.15, fc_c09_mhz=114.73, fc_c10_mhz=108.91, fc_c11_mhz=103.58, fc_c12_mhz=98.763, fc_c13_mhz=94.326, fc_c14_mhz=90.292, fc_c15_mhz=86.548, coverage_error_pct=3.7143, gd_code=4, gd_flat_ns=3.163, gd_variation_ns=0.34773
ac ff_cold_rc_high cmoff=-0.1: fc_c00_mhz=265, dc_gain_db=-0.6179..-0.6179, fc_c01_mhz=235.91, fc_c02_mhz=212.56, fc_c03_mhz=193.1, fc_c04_mhz=176.91, fc_c05_mhz=163.03, fc_c06_mhz=151.31, fc_c07_mhz=140.88, fc_c08_mhz=132.05, fc_c09_mhz=123.98, fc_c10_mhz=116.96, fc_c11_mhz=110.65, fc_c12_mhz=105.04, fc_c13_mhz=99.879, fc_c14_mhz=95.24, fc_c15_mhz=90.978, coverage_error_pct=4.372, gd_code=6, gd_flat_ns=3.1909, gd_variation_ns=0.1382
ac ff_cold_rc_high cmoff=0.1: fc_c00_mhz=265.15, dc_gain_db=-0.27021..-0.27021, fc_c01_mhz=236.03, fc_c02_mhz=212.66, fc_c03_mhz=193.18, fc_c04_mhz=176.98, fc_c05_mhz=163.09, fc_c06_mhz=151.36, fc_c07_mhz=140.93, fc_c08_mhz=132.09, fc_c09_mhz=124.02, fc_c10_mhz=116.98, fc_c11_mhz=110.67, fc_c12_mhz=105.05, fc_c13_mhz=99.895, fc_c14_mhz=95.255, fc_c15_mhz=90.991, coverage_error_pct=4.3357, gd_code=6, gd_flat_ns=3.1913, gd_variation_ns=0.13919
ac ff_hot_rc_high cmoff=-0.1: fc_c00_mhz=254.42, dc_gain_db=-0.69219..-0.69218, fc_c01_mhz=228.39, fc_c02_mhz=206.95, fc_c03_mhz=188.88, fc_c04_mhz=173.77, fc_c05_mhz=160.56, fc_c06_mhz=149.28, fc_c07_mhz=139.39, fc_c08_mhz=130.78, fc_c09_mhz=123.01, fc_c10_mhz=116.2, fc_c11_mhz=110.05, fc_c12_mhz=104.53, fc_c13_mhz=99.461, fc_c14_mhz=94.908, fc_c15_mhz=90.715, coverage_error_pct=4.5193, gd_code=6, gd_flat_ns=3.199, gd_variation_ns=0.10918
ac ff_hot_rc_high cmoff=0.1: fc_c00_mhz=254.45, dc_gain_db=-0.63024..-0.63024, fc_c01_mhz=228.39, fc_c02_mhz=206.91, fc_c03_mhz=188.82, fc_c04_mhz=173.7, fc_c05_mhz=160.48, fc_c06_mhz=149.2, fc_c07_mhz=139.3, fc_c08_mhz=130.68, fc_c09_mhz=122.92, fc_c10_mhz=116.11, fc_c11_mhz=109.96, fc_c12_mhz=104.43, fc_c13_mhz=99.363, fc_c14_mhz=94.812, fc_c15_mhz=90.62, coverage_error_pct=4.5018, gd_code=6, gd_flat_ns=3.2011, gd_variation_ns=0.10836
cell ss_cold_hivdd: gm_ms=1.2134, a0=186.62, gain_budget=0.050257, hd3_db=-43.032, phase_deg=2.8576, sat_margin_mv=35.126, pcas_v=1.0479, cmfb_margin_mv=646.17, gm_lowcm_ms=1.1928, gm_highcm_ms=1.2305, cout_ff=47.224, gm_drift_pct=0.32577, gm_large_err_pct=-0.47967, itail_ua=340.97
cell ff_hot_lovdd: gm_ms=1.1944, a0=56.903, gain_budget=0.16482, hd3_db=-57.167, phase_deg=2.8436, sat_margin_mv=46.311, pcas_v=0.88843, cmfb_margin_mv=655.54, gm_lowcm_ms=1.209, gm_highcm_ms=1.1686, cout_ff=65.657, gm_drift_pct=0.3236, gm_large_err_pct=0.47296, itail_ua=582.64
cell tt_rc_high: gm_ms=1.1997, a0=178.18, gain_budget=0.052639, hd3_db=-50.437, phase_deg=2.7891, sat_margin_mv=46.445, pcas_v=0.97667, cmfb_margin_mv=659.33, gm_lowcm_ms=1.1859, gm_highcm_ms=1.2068, cout_ff=49.987, gm_drift_pct=0.36843, gm_large_err_pct=0.30413, itail_ua=432.79
cell tt_rc_low: gm_ms=1.2032, a0=173.79, gain_budget=0.053967, hd3_db=-50.41, phase_deg=2.8018, sat_margin_mv=45.281, pcas_v=0.97627, cmfb_margin_mv=639.71, gm_lowcm_ms=1.1902, gm_highcm_ms=1.2088, cout_ff=50.278, gm_drift_pct=0.29255, gm_large_err_pct=0.28938, itail_ua=435.52
cell ss_cold_rc_low: gm_ms=1.2032, a0=150.4, gain_budget=0.062362, hd3_db=-42.138, phase_deg=3.0133, sat_margin_mv=26.868, pcas_v=0.69205, cmfb_margin_mv=388.2, gm_lowcm_ms=1.1827, gm_highcm_ms=1.2115, cout_ff=50.904, gm_drift_pct=0.25607, gm_large_err_pct=-0.69631, itail_ua=335.48
cell ss_hot_rc_low: gm_ms=1.2028, a0=61.863, gain_budget=0.15161, hd3_db=-52.286, phase_deg=2.7662, sat_margin_mv=40.491, pcas_v=0.70613, cmfb_margin_mv=486.08, gm_lowcm_ms=1.2431, gm_highcm_ms=1.1463, cout_ff=76.413, gm_drift_pct=0.25607, gm_large_err_pct=-0.048939, itail_ua=644.38
cell ff_cold_rc_high: gm_ms=1.2049, a0=185.92, gain_budget=0.050447, hd3_db=-43.414, phase_deg=2.8447, sat_margin_mv=35.101, pcas_v=1.2183, cmfb_margin_mv=816.92, gm_lowcm_ms=1.1795, gm_highcm_ms=1.2276, cout_ff=43.859, gm_drift_pct=0.39567, gm_large_err_pct=0.13431, itail_ua=317.57
cell ff_hot_rc_high: gm_ms=1.1976, a0=160.81, gain_budget=0.058324, hd3_db=-66.396, phase_deg=2.5946, sat_margin_mv=-4.79, pcas_v=1.2495, cmfb_margin_mv=920.91, gm_lowcm_ms=1.1917, gm_highcm_ms=1.1985, cout_ff=60.531, gm_drift_pct=0.39567, gm_large_err_pct=0.77161, itail_ua=583.39
row coverage, met on the schematic: 4.60505 % (at most 6) at tt_rc_low; 8 values from 3.7659 to 4.6051
row group_delay, met on the schematic: 0.36344 ns (at most 0.5) at ss_hot_rc_low; 8 values from 0.075327 to 0.36344
row dc_gain, met on the schematic: -1.44961 dB (at least -1.5, at most 1.5) at ff_hot_lovdd; 51 values from -1.4496 to -0.42463
row cmfb_phase_margin, met on the schematic: 54.7789 deg (at least 45) at ff_hot_rc_high; 104 values from 54.779 to 147.77
row gm_loop_phase_margin, met on the schematic: 89.8853 deg (at least 45) at ff_hot_lovdd; 8 values from 89.885 to 98.927
row startup, met on the schematic: 0.831287 % (at most 5) at ss_hot_rc_low; 24 values from 5.5505e-05 to 0.83129
row coverage_input_cm, met on the schematic: 4.60907 % (at most 6) at tt_rc_low cmoff=0.1; 16 values from 3.7143 to 4.6091
row dc_gain_input_cm, missed on the schematic: -1.78824 dB (at least -1.5, at most 1.5) at ss_hot_rc_low cmoff=0.1; 87 values from -1.7882 to -0.27021, 4 outside
row group_delay_input_cm, met on the schematic: 0.428281 ns (at most 0.5) at ss_hot_rc_low cmoff=-0.1; 16 values from 0.075269 to 0.42828
row cell_gm, met on the schematic: 1.21342 mS (at least 1.164, at most 1.236) at ss_cold_hivdd; 8 values from 1.1944 to 1.2134
row cell_gm_input_cm, missed on the schematic: 1.24311 mS (at least 1.164, at most 1.236) at ss_hot_rc_low; 8 values from 1.1795 to 1.2431, 1 outside
row cell_gm_input_cm_high, missed on the schematic: 1.14628 mS (at least 1.164, at most 1.236) at ss_hot_rc_low; 8 values from 1.1463 to 1.2305, 1 outside
row cell_a0, missed on the schematic: 56.9029 (at least 100) at ff_hot_lovdd; 8 values from 56.903 to 186.62, 2 outside
row cell_gain_budget, missed on the schematic: 0.164825 (at most 0.1) at ff_hot_lovdd; 8 values from 0.050257 to 0.16482, 2 outside
row cell_hd3, met on the schematic: -42.1381 dB (at most -42) at ss_cold_rc_low; 8 values from -66.396 to -42.138
row cell_phase, missed on the schematic: 3.01331 deg (at most 3) at ss_cold_rc_low; 8 values from 2.5946 to 3.0133, 1 outside
row cell_saturation, missed on the schematic: -4.79001 mV (at least 50) at ff_hot_rc_high; 8 values from -4.79 to 46.445, 8 outside
row cell_pcas, met on the schematic: 0.692046 V (at least 0.25) at ss_cold_rc_low; 8 values from 0.69205 to 1.2495
row cell_cmfb_line, met on the schematic: 388.202 mV (at least 0) at ss_cold_rc_low; 8 values from 388.2 to 920.91
row cell_gm_drift, met on the schematic: 0.39567 % (at most 6) at ff_cold_rc_high; 8 values from 0.25607 to 0.39567
row gm_loop_error, met on the schematic: 1.0975 % (at least -2, at most 2) at ss_cold_hivdd; 8 values from -0.465 to 1.0975
row gm_loop_amplifier_low, met on the schematic: 204.168 mV (at least 50) at ff_hot_lovdd; 8 values from 204.17 to 491.8
row gm_loop_amplifier_high, missed on the schematic: 13.1118 mV (at least 50) at ff_hot_lovdd; 8 values from 13.112 to 753.48, 1 outside
row vcm_range, missed on the schematic: 0.999898 V (at least 1, at most 1.2) at ff_hot_lovdd; 8 values from 0.9999 to 1.1954, 1 outside
row startup_max_pad, met on the schematic: 0.789916 % (at most 5) at ss_hot_rc_low; 8 values from 0.00056681 to 0.78992
row startup_max_pad_slow, met on the schematic: 0.00198828 % (at most 5) at ff_hot_rc_high; 8 values from 5.5505e-05 to 0.0019883
Not a sign-off. Schematic of ambgmc_bias, ambgmc_gmloop, ambgmc_ota, ambgmc_cmfb, ambgmc_bank; runs in build/signoff/crossed/spec
```
