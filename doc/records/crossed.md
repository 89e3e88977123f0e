# Crossed corners

These corners lie inside the specification's ranges of supply, temperature and
process, but the locked corner set does not cross them. `make crossed` runs the
shortest bench of each block once at every corner of `records/crossed.toml`, from the
schematic netlists, and this page keeps what signoff printed, missed and failed rows
included. CI does not run it.

| Run | |
|---|---|
| Command | `signoff sim records/crossed.toml cell cmfb startup ac --corner ss_cold_hivdd,ff_hot_lovdd,tt_rc_high,tt_rc_low,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high --samples 0 -j 2` |
| Date | 2026-12-20 20:47 UTC |
| Revision | 4e4bc50 |
| signoff exit status | 1 |

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cut-off error of the nearest code, worst target from 100 to 200 MHz | at most 6 | 39.411 | % | ff_hot_lovdd | 3.6905 | 39.411 | missed on the schematic |
| group delay variation from 10 MHz to cut-off, code nearest 150 MHz | at most 0.5 | 0.15185 | ns | ff_cold_rc_high | 0.021596 | 0.15185 | met on the schematic |
| DC gain at every code, untrimmed | at least -1.5, at most 1.5 | -5.6805 | dB | ff_hot_lovdd | -5.6805 | -0.44737 | missed on the schematic |
| phase margin of every common-mode feedback loop, codes 0 and 15 | at least 45 | 70.041 | deg | ff_cold_rc_high | 70.041 | 142.69 | met on the schematic |
| peak deviation of the reference current from its operating point over the last 200 ns after supply ramps of 1 ms and 1 us from 0 V | at most 5 | 0.0069532 | % | ss_cold_rc_low | 0 | 0.0069532 | met on the schematic |
| cut-off error of the nearest code with the source 0.1 V below and above vcm | at most 6 | 39.537 | % | ff_hot_lovdd cmoff=0.1 | 3.6896 | 39.537 | missed on the schematic |
| DC gain at every code with the source 0.1 V below and above vcm | at least -1.5, at most 1.5 | -6.0194 | dB | ff_hot_lovdd cmoff=0.1 | -6.0194 | -0.47488 | missed on the schematic |
| group delay variation, code nearest 150 MHz, source 0.1 V below and above vcm | at most 0.5 | 0.15193 | ns | ff_cold_rc_high cmoff=0.1 | 0.019546 | 0.15193 | met on the schematic |
| unit transconductance on its node load, 1.2 mS +/- 3% | at least 1.164, at most 1.236 | 0.99154 | mS | ss_hot_rc_low | 0.99154 | 1.3694 | missed on the schematic (stretch) |
| unit transconductance with its input 0.1 V below vcm | at least 1.164, at most 1.236 | 0.95366 | mS | ss_hot_rc_low | 0.95366 | 1.3639 | missed on the schematic (stretch) |
| unit transconductance with its input 0.1 V above vcm | at least 1.164, at most 1.236 | 0.94974 | mS | ss_hot_rc_low | 0.94974 | 1.3675 | missed on the schematic (stretch) |
| integrator DC gain on the busiest node | at least 100 | 11.852 |  | ff_hot_lovdd | 11.852 | 166.85 | missed on the schematic (stretch) |
| unit cell HD3 at 150 mV peak differential input, 20 MHz | at most -42 | -35.641 | dB | ss_cold_rc_low | -63.678 | -35.641 | missed on the schematic (stretch) |
| phase lag of the unit transconductance at 420 MHz | at most 3 | 4.1156 | deg | ss_hot_rc_low | 3.1279 | 4.1156 | missed on the schematic (stretch) |
| smallest drain-source voltage above saturation in the unit cell | at least 50 | -66.229 | mV | ff_hot_lovdd | -66.229 | 94.53 | missed on the schematic (stretch) |
| PMOS cascode gate above vss | at least 0.25 | 0.5534 | V | ss_hot_rc_low | 0.5534 | 1.08 | met on the schematic (stretch) |
| cmfb line against its headroom budget | at least 0 | 511.16 | mV | ss_cold_rc_low | 511.16 | 815.61 | met on the schematic (stretch) |
| spread of the unit transconductance from -40 to 125 C at 1.8 V, against 1/rext | at most 6 | 20.581 | % | ss_cold_hivdd | 18.999 | 20.581 | missed on the schematic (stretch) |
| reference current deviation after a 1 us supply ramp with 15 pF on rext | at most 5 | 0.0013929 | % | ss_cold_rc_low | 2.1467e-05 | 0.0013929 | met on the schematic |
| reference current deviation after a 1 ms supply ramp with 15 pF on rext | at most 5 | 6.864e-05 | % | ff_hot_lovdd | 0 | 6.864e-05 | met on the schematic |

## Output

```
ac ss_cold_hivdd: fc_c00_mhz=244.68, dc_gain_db=-0.44737..-0.44737, fc_c01_mhz=222.96, fc_c02_mhz=204.96, fc_c03_mhz=189.4, fc_c04_mhz=176.16, fc_c05_mhz=164.45, fc_c06_mhz=154.31, fc_c07_mhz=145.26, fc_c08_mhz=137.3, fc_c09_mhz=130, fc_c10_mhz=123.55, fc_c11_mhz=117.61, fc_c12_mhz=112.3, fc_c13_mhz=107.37, fc_c14_mhz=102.92, fc_c15_mhz=98.764, coverage_error_pct=3.8559, gd_code=6, gd_flat_ns=2.8699, gd_variation_ns=0.1322
ac ff_hot_lovdd: fc_c00_mhz=121.18, dc_gain_db=-5.6805, fc_c01_mhz=114.37, fc_c02_mhz=108.24, fc_c03_mhz=102.63, fc_c04_mhz=97.598, fc_c05_mhz=92.945, fc_c06_mhz=88.731, fc_c07_mhz=84.813, fc_c08_mhz=81.254, fc_c09_mhz=77.922, fc_c10_mhz=74.878, fc_c11_mhz=72.028, fc_c12_mhz=69.409, fc_c13_mhz=66.904, fc_c14_mhz=64.603, fc_c15_mhz=62.441, coverage_error_pct=39.411, gd_code=0, gd_flat_ns=3.6973, gd_variation_ns=0.027878
ac tt_rc_high: fc_c00_mhz=212.23, dc_gain_db=-0.65067..-0.65066, fc_c01_mhz=194.29, fc_c02_mhz=179.27, fc_c03_mhz=166.24, fc_c04_mhz=154.95, fc_c05_mhz=145.05, fc_c06_mhz=136.33, fc_c07_mhz=128.51, fc_c08_mhz=121.67, fc_c09_mhz=115.41, fc_c10_mhz=109.82, fc_c11_mhz=104.65, fc_c12_mhz=100.02, fc_c13_mhz=95.714, fc_c14_mhz=91.798, fc_c15_mhz=88.136, coverage_error_pct=3.8971, gd_code=5, gd_flat_ns=3.0576, gd_variation_ns=0.1294
ac tt_rc_low: fc_c00_mhz=212.23, dc_gain_db=-0.64976..-0.64975, fc_c01_mhz=194.28, fc_c02_mhz=179.27, fc_c03_mhz=166.24, fc_c04_mhz=154.95, fc_c05_mhz=145.05, fc_c06_mhz=136.33, fc_c07_mhz=128.51, fc_c08_mhz=121.67, fc_c09_mhz=115.41, fc_c10_mhz=109.82, fc_c11_mhz=104.65, fc_c12_mhz=100.02, fc_c13_mhz=95.715, fc_c14_mhz=91.799, fc_c15_mhz=88.138, coverage_error_pct=3.8954, gd_code=4, gd_flat_ns=2.8865, gd_variation_ns=0.11465
ac ss_cold_rc_low: fc_c00_mhz=218.15, dc_gain_db=-0.45509..-0.45508, fc_c01_mhz=199.92, fc_c02_mhz=184.55, fc_c03_mhz=171.18, fc_c04_mhz=159.8, fc_c05_mhz=149.61, fc_c06_mhz=140.76, fc_c07_mhz=132.82, fc_c08_mhz=125.83, fc_c09_mhz=119.37, fc_c10_mhz=113.63, fc_c11_mhz=108.34, fc_c12_mhz=103.6, fc_c13_mhz=99.184, fc_c14_mhz=95.198, fc_c15_mhz=91.462, coverage_error_pct=3.8804, gd_code=5, gd_flat_ns=2.9917, gd_variation_ns=0.12941
ac ss_hot_rc_low: fc_c00_mhz=139.56, dc_gain_db=-3.2251..-3.225, fc_c01_mhz=130.46, fc_c02_mhz=122.47, fc_c03_mhz=115.3, fc_c04_mhz=108.88, fc_c05_mhz=103.02, fc_c06_mhz=97.809, fc_c07_mhz=93.015, fc_c08_mhz=88.709, fc_c09_mhz=84.708, fc_c10_mhz=81.082, fc_c11_mhz=77.699, fc_c12_mhz=74.62, fc_c13_mhz=71.738, fc_c14_mhz=69.109, fc_c15_mhz=66.602, coverage_error_pct=30.22, gd_code=0, gd_flat_ns=3.336, gd_variation_ns=0.041616
ac ff_cold_rc_high: fc_c00_mhz=245.81, dc_gain_db=-0.50418..-0.50417, fc_c01_mhz=224.18, fc_c02_mhz=206.21, fc_c03_mhz=190.69, fc_c04_mhz=177.36, fc_c05_mhz=165.69, fc_c06_mhz=155.47, fc_c07_mhz=146.36, fc_c08_mhz=138.43, fc_c09_mhz=131.09, fc_c10_mhz=124.59, fc_c11_mhz=118.62, fc_c12_mhz=113.28, fc_c13_mhz=108.32, fc_c14_mhz=103.85, fc_c15_mhz=99.672, coverage_error_pct=3.6905, gd_code=7, gd_flat_ns=2.9672, gd_variation_ns=0.15185
ac ff_hot_rc_high: fc_c00_mhz=157.32, dc_gain_db=-2.8723..-2.8723, fc_c01_mhz=146.45, fc_c02_mhz=137, fc_c03_mhz=128.47, fc_c04_mhz=121.02, fc_c05_mhz=114.22, fc_c06_mhz=108.15, fc_c07_mhz=102.61, fc_c08_mhz=97.667, fc_c09_mhz=93.091, fc_c10_mhz=88.957, fc_c11_mhz=85.115, fc_c12_mhz=81.626, fc_c13_mhz=78.367, fc_c14_mhz=75.395, fc_c15_mhz=72.608, coverage_error_pct=21.337, gd_code=1, gd_flat_ns=3.0787, gd_variation_ns=0.021596
cmfb ss_cold_hivdd: crossover_hz=2.7798e+07..1.8751e+08, crossover_phase_deg=-97.957..-78.256, phase_margin_deg=82.325..102.33, pm_bq1a_c0_deg=90.042, ugf_bq1a_c0_mhz=149.02, dc_gain_bq1a_c0_db=14.427, pm_bq1a_c15_deg=102.33, ugf_bq1a_c15_mhz=66.093, dc_gain_bq1a_c15_db=14.426, pm_bq1b_c0_deg=84.014, ugf_bq1b_c0_mhz=99.123, dc_gain_bq1b_c0_db=26.739, pm_bq1b_c15_deg=94.744, ugf_bq1b_c15_mhz=35.111, dc_gain_bq1b_c15_db=26.708, pm_bq2a_c0_deg=88.567, ugf_bq2a_c0_mhz=147.67, dc_gain_bq2a_c0_db=14.993, pm_bq2a_c15_deg=100.84, ugf_bq2a_c15_mhz=63.222, dc_gain_bq2a_c15_db=14.992, pm_bq2b_c0_deg=84.493, ugf_bq2b_c0_mhz=95.588, dc_gain_bq2b_c0_db=26.739, pm_bq2b_c15_deg=95.199, ugf_bq2b_c15_mhz=33.209, dc_gain_bq2b_c15_db=26.704, pm_bq3a_c0_deg=82.572, ugf_bq3a_c0_mhz=162.97, dc_gain_bq3a_c0_db=17.485 and 15 more
cmfb ff_hot_lovdd: crossover_hz=2.4771e+07..7.8608e+07, crossover_phase_deg=-71.985..-48.081, phase_margin_deg=108.25..132.22, pm_bq1a_c0_deg=125.64, ugf_bq1a_c0_mhz=64.712, dc_gain_bq1a_c0_db=3.9724, pm_bq1a_c15_deg=132.22, ugf_bq1a_c15_mhz=38.422, dc_gain_bq1a_c15_db=3.9724, pm_bq1b_c0_deg=108.25, ugf_bq1b_c0_mhz=60.649, dc_gain_bq1b_c0_db=6.3986, pm_bq1b_c15_deg=115.26, ugf_bq1b_c15_mhz=30.167, dc_gain_bq1b_c15_db=6.3983, pm_bq2a_c0_deg=122.68, ugf_bq2a_c0_mhz=66.788, dc_gain_bq2a_c0_db=4.1673, pm_bq2a_c15_deg=129.49, ugf_bq2a_c15_mhz=38.948, dc_gain_bq2a_c15_db=4.1672, pm_bq2b_c0_deg=108.48, ugf_bq2b_c0_mhz=59.419, dc_gain_bq2b_c0_db=6.3986, pm_bq2b_c15_deg=115.58, ugf_bq2b_c15_mhz=28.84, dc_gain_bq2b_c15_db=6.3983, pm_bq3a_c0_deg=113.71, ugf_bq3a_c0_mhz=76.905, dc_gain_bq3a_c0_db=5.047 and 15 more
cmfb tt_rc_high: crossover_hz=3.3849e+07..2.0616e+08, crossover_phase_deg=-107.53..-80.479, phase_margin_deg=72.723..100.02, pm_bq1a_c0_deg=82.332, ugf_bq1a_c0_mhz=165.05, dc_gain_bq1a_c0_db=13.662, pm_bq1a_c15_deg=100.02, ugf_bq1a_c15_mhz=76.04, dc_gain_bq1a_c15_db=13.662, pm_bq1b_c0_deg=76.579, ugf_bq1b_c0_mhz=115.72, dc_gain_bq1b_c0_db=26.537, pm_bq1b_c15_deg=91.51, ugf_bq1b_c15_mhz=42.633, dc_gain_bq1b_c15_db=26.517, pm_bq2a_c0_deg=80.607, ugf_bq2a_c0_mhz=164.45, dc_gain_bq2a_c0_db=14.299, pm_bq2a_c15_deg=98.371, ugf_bq2a_c15_mhz=73.349, dc_gain_bq2a_c15_db=14.298, pm_bq2b_c0_deg=77.28, ugf_bq2b_c0_mhz=111.59, dc_gain_bq2b_c0_db=26.537, pm_bq2b_c15_deg=92.084, ugf_bq2b_c15_mhz=40.278, dc_gain_bq2b_c15_db=26.514, pm_bq3a_c0_deg=73.073, ugf_bq3a_c0_mhz=182.88, dc_gain_bq3a_c0_db=17.022 and 15 more
cmfb tt_rc_low: crossover_hz=3.3853e+07..2.0616e+08, crossover_phase_deg=-107.53..-80.451, phase_margin_deg=72.721..100.04, pm_bq1a_c0_deg=82.341, ugf_bq1a_c0_mhz=165.04, dc_gain_bq1a_c0_db=13.655, pm_bq1a_c15_deg=100.04, ugf_bq1a_c15_mhz=76.018, dc_gain_bq1a_c15_db=13.655, pm_bq1b_c0_deg=76.575, ugf_bq1b_c0_mhz=115.72, dc_gain_bq1b_c0_db=26.552, pm_bq1b_c15_deg=91.525, ugf_bq1b_c15_mhz=42.635, dc_gain_bq1b_c15_db=26.531, pm_bq2a_c0_deg=80.612, ugf_bq2a_c0_mhz=164.44, dc_gain_bq2a_c0_db=14.292, pm_bq2a_c15_deg=98.388, ugf_bq2a_c15_mhz=73.33, dc_gain_bq2a_c15_db=14.292, pm_bq2b_c0_deg=77.276, ugf_bq2b_c0_mhz=111.6, dc_gain_bq2b_c0_db=26.551, pm_bq2b_c15_deg=92.101, ugf_bq2b_c15_mhz=40.28, dc_gain_bq2b_c15_db=26.528, pm_bq3a_c0_deg=73.069, ugf_bq3a_c0_mhz=182.88, dc_gain_bq3a_c0_db=17.018 and 15 more
cmfb ss_cold_rc_low: crossover_hz=2.2854e+07..1.4285e+08, crossover_phase_deg=-94.153..-63.092, phase_margin_deg=87.385..117.27, pm_bq1a_c0_deg=108.12, ugf_bq1a_c0_mhz=107.36, dc_gain_bq1a_c0_db=7.8749, pm_bq1a_c15_deg=117.27, ugf_bq1a_c15_mhz=49.657, dc_gain_bq1a_c15_db=7.8747, pm_bq1b_c0_deg=87.385, ugf_bq1b_c0_mhz=76.772, dc_gain_bq1b_c0_db=24.518, pm_bq1b_c15_deg=96.393, ugf_bq1b_c15_mhz=28.94, dc_gain_bq1b_c15_db=24.49, pm_bq2a_c0_deg=105.27, ugf_bq2a_c0_mhz=108.46, dc_gain_bq2a_c0_db=8.4176, pm_bq2a_c15_deg=114.64, ugf_bq2a_c15_mhz=48.61, dc_gain_bq2a_c15_db=8.4174, pm_bq2b_c0_deg=87.797, ugf_bq2b_c0_mhz=73.964, dc_gain_bq2b_c0_db=24.518, pm_bq2b_c15_deg=96.81, ugf_bq2b_c15_mhz=27.366, dc_gain_bq2b_c15_db=24.487, pm_bq3a_c0_deg=95.058, ugf_bq3a_c0_mhz=125.58, dc_gain_bq3a_c0_db=11.003 and 15 more
cmfb ss_hot_rc_low: crossover_hz=2.2935e+07..8.0654e+07, crossover_phase_deg=-79.399..-37.57, phase_margin_deg=100.9..142.69, pm_bq1a_c0_deg=136.58, ugf_bq1a_c0_mhz=54.439, dc_gain_bq1a_c0_db=2.8788, pm_bq1a_c15_deg=142.69, ugf_bq1a_c15_mhz=29.738, dc_gain_bq1a_c15_db=2.8788, pm_bq1b_c0_deg=100.9, ugf_bq1b_c0_mhz=61.214, dc_gain_bq1b_c0_db=9.0053, pm_bq1b_c15_deg=108.54, ugf_bq1b_c15_mhz=28.192, dc_gain_bq1b_c15_db=9.0046, pm_bq2a_c0_deg=130.14, ugf_bq2a_c0_mhz=60.826, dc_gain_bq2a_c0_db=3.357, pm_bq2a_c15_deg=137, ugf_bq2a_c15_mhz=32.643, dc_gain_bq2a_c15_db=3.357, pm_bq2b_c0_deg=101.18, ugf_bq2b_c0_mhz=59.768, dc_gain_bq2b_c0_db=9.0052, pm_bq2b_c15_deg=108.9, ugf_bq2b_c15_mhz=26.904, dc_gain_bq2b_c15_db=9.0045, pm_bq3a_c0_deg=112.75, ugf_bq3a_c0_mhz=80.654, dc_gain_bq3a_c0_db=5.3705 and 15 more
cmfb ff_cold_rc_high: crossover_hz=3.5115e+07..2.341e+08, crossover_phase_deg=-110.26..-84.669, phase_margin_deg=70.041..95.974, pm_bq1a_c0_deg=78.894, ugf_bq1a_c0_mhz=187.51, dc_gain_bq1a_c0_db=16.725, pm_bq1a_c15_deg=95.974, ugf_bq1a_c15_mhz=81.752, dc_gain_bq1a_c15_db=16.724, pm_bq1b_c0_deg=77.649, ugf_bq1b_c0_mhz=125.38, dc_gain_bq1b_c0_db=27.846, pm_bq1b_c15_deg=91.847, ugf_bq1b_c15_mhz=44.313, dc_gain_bq1b_c15_db=27.821, pm_bq2a_c0_deg=77.744, ugf_bq2a_c0_mhz=185.31, dc_gain_bq2a_c0_db=17.302, pm_bq2a_c15_deg=94.828, ugf_bq2a_c15_mhz=78.186, dc_gain_bq2a_c15_db=17.301, pm_bq2b_c0_deg=78.309, ugf_bq2b_c0_mhz=120.99, dc_gain_bq2b_c0_db=27.846, pm_bq2b_c15_deg=92.394, ugf_bq2b_c15_mhz=41.917, dc_gain_bq2b_c15_db=27.817, pm_bq3a_c0_deg=71.968, ugf_bq3a_c0_mhz=202.5, dc_gain_bq3a_c0_db=19.709 and 15 more
cmfb ff_hot_rc_high: crossover_hz=3.52e+07..1.511e+08, crossover_phase_deg=-97.153..-75.467, phase_margin_deg=83.098..104.94, pm_bq1a_c0_deg=90.639, ugf_bq1a_c0_mhz=130.59, dc_gain_bq1a_c0_db=9.953, pm_bq1a_c15_deg=104.94, ugf_bq1a_c15_mhz=69.746, dc_gain_bq1a_c15_db=9.9529, pm_bq1b_c0_deg=84.252, ugf_bq1b_c0_mhz=101.41, dc_gain_bq1b_c0_db=13.286, pm_bq1b_c15_deg=96.968, ugf_bq1b_c15_mhz=43.451, dc_gain_bq1b_c15_db=13.285, pm_bq2a_c0_deg=89.088, ugf_bq2a_c0_mhz=130.41, dc_gain_bq2a_c0_db=10.195, pm_bq2a_c15_deg=103.5, ugf_bq2a_c15_mhz=67.944, dc_gain_bq2a_c15_db=10.195, pm_bq2b_c0_deg=84.719, ugf_bq2b_c0_mhz=98.873, dc_gain_bq2b_c0_db=13.286, pm_bq2b_c15_deg=97.472, ugf_bq2b_c15_mhz=41.343, dc_gain_bq2b_c15_db=13.285, pm_bq3a_c0_deg=83.098, ugf_bq3a_c0_mhz=141.17, dc_gain_bq3a_c0_db=11.269 and 15 more
startup ss_cold_hivdd: vmax=0.096961..0.096961, vmin=0.096961..0.096961, bias_error_pct=6.188e-05..0.00017533, bias_error_1u_2p_pct=0.00017533, bias_error_1u_15p_pct=7.2194e-05, bias_error_1m_2p_pct=6.188e-05, bias_error_1m_15p_pct=6.188e-05
startup ff_hot_lovdd: vmax=0.14569..0.14569, vmin=0.14569..0.14569, bias_error_pct=6.864e-05..0.0018533, bias_error_1u_2p_pct=0.0018533, bias_error_1u_15p_pct=0.0003432, bias_error_1m_2p_pct=6.864e-05, bias_error_1m_15p_pct=6.864e-05
startup tt_rc_high: vmax=0.11616..0.11616, vmin=0.11615..0.11616, bias_error_pct=0..0.00077482, bias_error_1u_2p_pct=0.00077482, bias_error_1u_15p_pct=8.6091e-05, bias_error_1m_2p_pct=0, bias_error_1m_15p_pct=0
startup tt_rc_low: vmax=0.11616..0.11616, vmin=0.11615..0.11616, bias_error_pct=0..0.00077482, bias_error_1u_2p_pct=0.00077482, bias_error_1u_15p_pct=8.6091e-05, bias_error_1m_2p_pct=0, bias_error_1m_15p_pct=0
startup ss_cold_rc_low: vmax=0.089022..0.089024, vmin=0.089018..0.089024, bias_error_pct=6.7397e-05..0.0069532, bias_error_1u_2p_pct=0.0069532, bias_error_1u_15p_pct=0.0013929, bias_error_1m_2p_pct=6.7397e-05, bias_error_1m_15p_pct=6.7397e-05
startup ss_hot_rc_low: vmax=0.15116..0.15116, vmin=0.15116..0.15116, bias_error_pct=1.7931e-14..0.0047631, bias_error_1u_2p_pct=0.0047631, bias_error_1u_15p_pct=0.00092615, bias_error_1m_2p_pct=1.7931e-14, bias_error_1m_15p_pct=1.7931e-14
startup ff_cold_rc_high: vmax=0.093167..0.093167, vmin=0.093167..0.093167, bias_error_pct=2.1467e-05..8.5867e-05, bias_error_1u_2p_pct=8.5867e-05, bias_error_1u_15p_pct=2.1467e-05, bias_error_1m_2p_pct=2.1467e-05, bias_error_1m_15p_pct=2.1467e-05
startup ff_hot_rc_high: vmax=0.15705..0.15705, vmin=0.15705..0.15705, bias_error_pct=0..0.00063676, bias_error_1u_2p_pct=0.00063676, bias_error_1u_15p_pct=0.00012735, bias_error_1m_2p_pct=0, bias_error_1m_15p_pct=0
ac ss_cold_hivdd cmoff=-0.1: fc_c00_mhz=244.65, dc_gain_db=-0.47647..-0.47647, fc_c01_mhz=222.94, fc_c02_mhz=204.95, fc_c03_mhz=189.4, fc_c04_mhz=176.16, fc_c05_mhz=164.45, fc_c06_mhz=154.31, fc_c07_mhz=145.26, fc_c08_mhz=137.3, fc_c09_mhz=130.01, fc_c10_mhz=123.55, fc_c11_mhz=117.62, fc_c12_mhz=112.31, fc_c13_mhz=107.38, fc_c14_mhz=102.93, fc_c15_mhz=98.774, coverage_error_pct=3.8598, gd_code=6, gd_flat_ns=2.87, gd_variation_ns=0.13221
ac ss_cold_hivdd cmoff=0.1: fc_c00_mhz=244.69, dc_gain_db=-0.47488..-0.47488, fc_c01_mhz=222.97, fc_c02_mhz=204.97, fc_c03_mhz=189.4, fc_c04_mhz=176.16, fc_c05_mhz=164.44, fc_c06_mhz=154.3, fc_c07_mhz=145.25, fc_c08_mhz=137.29, fc_c09_mhz=129.99, fc_c10_mhz=123.53, fc_c11_mhz=117.6, fc_c12_mhz=112.29, fc_c13_mhz=107.36, fc_c14_mhz=102.91, fc_c15_mhz=98.751, coverage_error_pct=3.8563, gd_code=6, gd_flat_ns=2.87, gd_variation_ns=0.13223
ac ff_hot_lovdd cmoff=-0.1: fc_c00_mhz=121.63, dc_gain_db=-5.7488..-5.7487, fc_c01_mhz=114.78, fc_c02_mhz=108.59, fc_c03_mhz=102.93, fc_c04_mhz=97.85, fc_c05_mhz=93.16, fc_c06_mhz=88.914, fc_c07_mhz=84.969, fc_c08_mhz=81.388, fc_c09_mhz=78.036, fc_c10_mhz=74.974, fc_c11_mhz=72.109, fc_c12_mhz=69.471, fc_c13_mhz=66.954, fc_c14_mhz=64.643, fc_c15_mhz=62.472, coverage_error_pct=39.184, gd_code=0, gd_flat_ns=3.7026, gd_variation_ns=0.042423
ac ff_hot_lovdd cmoff=0.1: fc_c00_mhz=120.93, dc_gain_db=-6.0194..-6.0194, fc_c01_mhz=114.13, fc_c02_mhz=108.04, fc_c03_mhz=102.46, fc_c04_mhz=97.447, fc_c05_mhz=92.813, fc_c06_mhz=88.615, fc_c07_mhz=84.711, fc_c08_mhz=81.164, fc_c09_mhz=77.842, fc_c10_mhz=74.807, fc_c11_mhz=71.964, fc_c12_mhz=69.358, fc_c13_mhz=66.859, fc_c14_mhz=64.562, fc_c15_mhz=62.405, coverage_error_pct=39.537, gd_code=0, gd_flat_ns=3.6963, gd_variation_ns=0.021207
ac tt_rc_high cmoff=-0.1: fc_c00_mhz=212.28, dc_gain_db=-0.65279..-0.65278, fc_c01_mhz=194.34, fc_c02_mhz=179.32, fc_c03_mhz=166.29, fc_c04_mhz=155, fc_c05_mhz=145.1, fc_c06_mhz=136.38, fc_c07_mhz=128.55, fc_c08_mhz=121.71, fc_c09_mhz=115.45, fc_c10_mhz=109.86, fc_c11_mhz=104.69, fc_c12_mhz=100.06, fc_c13_mhz=95.75, fc_c14_mhz=91.834, fc_c15_mhz=88.171, coverage_error_pct=3.9249, gd_code=5, gd_flat_ns=3.0575, gd_variation_ns=0.1288
ac tt_rc_high cmoff=0.1: fc_c00_mhz=212.17, dc_gain_db=-0.76151..-0.7615, fc_c01_mhz=194.23, fc_c02_mhz=179.21, fc_c03_mhz=166.18, fc_c04_mhz=154.9, fc_c05_mhz=145, fc_c06_mhz=136.28, fc_c07_mhz=128.46, fc_c08_mhz=121.62, fc_c09_mhz=115.36, fc_c10_mhz=109.78, fc_c11_mhz=104.61, fc_c12_mhz=99.978, fc_c13_mhz=95.677, fc_c14_mhz=91.762, fc_c15_mhz=88.101, coverage_error_pct=3.8656, gd_code=4, gd_flat_ns=2.8869, gd_variation_ns=0.11515
ac tt_rc_low cmoff=-0.1: fc_c00_mhz=212.28, dc_gain_db=-0.65231..-0.6523, fc_c01_mhz=194.34, fc_c02_mhz=179.32, fc_c03_mhz=166.29, fc_c04_mhz=155, fc_c05_mhz=145.09, fc_c06_mhz=136.38, fc_c07_mhz=128.55, fc_c08_mhz=121.71, fc_c09_mhz=115.45, fc_c10_mhz=109.86, fc_c11_mhz=104.69, fc_c12_mhz=100.06, fc_c13_mhz=95.752, fc_c14_mhz=91.835, fc_c15_mhz=88.173, coverage_error_pct=3.9232, gd_code=5, gd_flat_ns=3.0575, gd_variation_ns=0.12883
ac tt_rc_low cmoff=0.1: fc_c00_mhz=212.17, dc_gain_db=-0.7603..-0.76029, fc_c01_mhz=194.23, fc_c02_mhz=179.21, fc_c03_mhz=166.18, fc_c04_mhz=154.9, fc_c05_mhz=145, fc_c06_mhz=136.28, fc_c07_mhz=128.46, fc_c08_mhz=121.62, fc_c09_mhz=115.36, fc_c10_mhz=109.78, fc_c11_mhz=104.61, fc_c12_mhz=99.979, fc_c13_mhz=95.678, fc_c14_mhz=91.764, fc_c15_mhz=88.102, coverage_error_pct=3.8639, gd_code=4, gd_flat_ns=2.8869, gd_variation_ns=0.11519
ac ss_cold_rc_low cmoff=-0.1: fc_c00_mhz=217.84, dc_gain_db=-0.64086..-0.64086, fc_c01_mhz=199.67, fc_c02_mhz=184.36, fc_c03_mhz=171.03, fc_c04_mhz=159.68, fc_c05_mhz=149.5, fc_c06_mhz=140.68, fc_c07_mhz=132.75, fc_c08_mhz=125.77, fc_c09_mhz=119.32, fc_c10_mhz=113.59, fc_c11_mhz=108.31, fc_c12_mhz=103.57, fc_c13_mhz=99.164, fc_c14_mhz=95.183, fc_c15_mhz=91.452, coverage_error_pct=3.9785, gd_code=5, gd_flat_ns=2.9929, gd_variation_ns=0.13035
ac ss_cold_rc_low cmoff=0.1: fc_c00_mhz=218.31, dc_gain_db=-0.48468..-0.48468, fc_c01_mhz=200.03, fc_c02_mhz=184.64, fc_c03_mhz=171.26, fc_c04_mhz=159.86, fc_c05_mhz=149.66, fc_c06_mhz=140.8, fc_c07_mhz=132.84, fc_c08_mhz=125.85, fc_c09_mhz=119.38, fc_c10_mhz=113.64, fc_c11_mhz=108.35, fc_c12_mhz=103.6, fc_c13_mhz=99.186, fc_c14_mhz=95.198, fc_c15_mhz=91.461, coverage_error_pct=3.8316, gd_code=5, gd_flat_ns=2.9915, gd_variation_ns=0.12895
ac ss_hot_rc_low cmoff=-0.1: fc_c00_mhz=142, dc_gain_db=-3.4913..-3.4913, fc_c01_mhz=132.62, fc_c02_mhz=124.32, fc_c03_mhz=116.86, fc_c04_mhz=110.3, fc_c05_mhz=104.28, fc_c06_mhz=98.904, fc_c07_mhz=93.97, fc_c08_mhz=89.55, fc_c09_mhz=85.451, fc_c10_mhz=81.743, fc_c11_mhz=78.29, fc_c12_mhz=75.151, fc_c13_mhz=72.216, fc_c14_mhz=69.519, fc_c15_mhz=66.958, coverage_error_pct=28.998, gd_code=0, gd_flat_ns=3.3317, gd_variation_ns=0.089717
ac ss_hot_rc_low cmoff=0.1: fc_c00_mhz=138.38, dc_gain_db=-3.6302, fc_c01_mhz=129.37, fc_c02_mhz=121.55, fc_c03_mhz=114.47, fc_c04_mhz=108.14, fc_c05_mhz=102.38, fc_c06_mhz=97.241, fc_c07_mhz=92.513, fc_c08_mhz=88.26, fc_c09_mhz=84.304, fc_c10_mhz=80.716, fc_c11_mhz=77.367, fc_c12_mhz=74.316, fc_c13_mhz=71.458, fc_c14_mhz=68.85, fc_c15_mhz=66.383, coverage_error_pct=30.81, gd_code=0, gd_flat_ns=3.3419, gd_variation_ns=0.022231
ac ff_cold_rc_high cmoff=-0.1: fc_c00_mhz=245.8, dc_gain_db=-0.53914..-0.53914, fc_c01_mhz=224.17, fc_c02_mhz=206.21, fc_c03_mhz=190.69, fc_c04_mhz=177.37, fc_c05_mhz=165.69, fc_c06_mhz=155.48, fc_c07_mhz=146.37, fc_c08_mhz=138.44, fc_c09_mhz=131.1, fc_c10_mhz=124.6, fc_c11_mhz=118.63, fc_c12_mhz=113.29, fc_c13_mhz=108.33, fc_c14_mhz=103.86, fc_c15_mhz=99.683, coverage_error_pct=3.6896, gd_code=7, gd_flat_ns=2.9672, gd_variation_ns=0.15181
ac ff_cold_rc_high cmoff=0.1: fc_c00_mhz=245.82, dc_gain_db=-0.51644..-0.51644, fc_c01_mhz=224.17, fc_c02_mhz=206.2, fc_c03_mhz=190.69, fc_c04_mhz=177.35, fc_c05_mhz=165.68, fc_c06_mhz=155.46, fc_c07_mhz=146.35, fc_c08_mhz=138.41, fc_c09_mhz=131.08, fc_c10_mhz=124.58, fc_c11_mhz=118.61, fc_c12_mhz=113.27, fc_c13_mhz=108.31, fc_c14_mhz=103.83, fc_c15_mhz=99.66, coverage_error_pct=3.6947, gd_code=7, gd_flat_ns=2.9673, gd_variation_ns=0.15193
ac ff_hot_rc_high cmoff=-0.1: fc_c00_mhz=157.52, dc_gain_db=-2.7819..-2.7819, fc_c01_mhz=146.6, fc_c02_mhz=137.13, fc_c03_mhz=128.58, fc_c04_mhz=121.11, fc_c05_mhz=114.3, fc_c06_mhz=108.22, fc_c07_mhz=102.67, fc_c08_mhz=97.721, fc_c09_mhz=93.138, fc_c10_mhz=88.997, fc_c11_mhz=85.15, fc_c12_mhz=81.656, fc_c13_mhz=78.393, fc_c14_mhz=75.418, fc_c15_mhz=72.626, coverage_error_pct=21.242, gd_code=1, gd_flat_ns=3.0794, gd_variation_ns=0.019546
ac ff_hot_rc_high cmoff=0.1: fc_c00_mhz=157.15, dc_gain_db=-3.0709..-3.0709, fc_c01_mhz=146.31, fc_c02_mhz=136.87, fc_c03_mhz=128.36, fc_c04_mhz=120.93, fc_c05_mhz=114.13, fc_c06_mhz=108.08, fc_c07_mhz=102.55, fc_c08_mhz=97.611, fc_c09_mhz=93.041, fc_c10_mhz=88.912, fc_c11_mhz=85.076, fc_c12_mhz=81.59, fc_c13_mhz=78.335, fc_c14_mhz=75.366, fc_c15_mhz=72.584, coverage_error_pct=21.423, gd_code=1, gd_flat_ns=3.0785, gd_variation_ns=0.023859
cell ss_cold_hivdd: gm_ms=1.3419, a0=166.85, hd3_db=-38.48, phase_deg=3.4114, sat_margin_mv=85.019, pcas_v=0.91377, cmfb_margin_mv=666.43, gm_lowcm_ms=1.3374, gm_highcm_ms=1.3378, cout_ff=43.986, gm_drift_pct=20.581
cell ff_hot_lovdd: gm_ms=1.0433, a0=11.852, hd3_db=-50.089, phase_deg=3.6703, sat_margin_mv=-66.229, pcas_v=0.71009, cmfb_margin_mv=667.83, gm_lowcm_ms=1.0353, gm_highcm_ms=1.0019, cout_ff=103.66, gm_drift_pct=18.999
cell tt_rc_high: gm_ms=1.2, a0=120.9, hd3_db=-63.678, phase_deg=3.5038, sat_margin_mv=94.493, pcas_v=0.82243, cmfb_margin_mv=673.57, gm_lowcm_ms=1.1998, gm_highcm_ms=1.1847, cout_ff=48.895, gm_drift_pct=19.806
cell tt_rc_low: gm_ms=1.1999, a0=121.06, hd3_db=-63.595, phase_deg=3.5042, sat_margin_mv=94.53, pcas_v=0.82244, cmfb_margin_mv=674.12, gm_lowcm_ms=1.1997, gm_highcm_ms=1.1847, cout_ff=48.872, gm_drift_pct=19.801
cell ss_cold_rc_low: gm_ms=1.2284, a0=152.09, hd3_db=-35.641, phase_deg=3.8038, sat_margin_mv=72.802, pcas_v=0.58428, cmfb_margin_mv=511.16, gm_lowcm_ms=1.2024, gm_highcm_ms=1.2244, cout_ff=45.663, gm_drift_pct=20.576
cell ss_hot_rc_low: gm_ms=0.99154, a0=18.69, hd3_db=-49.643, phase_deg=4.1156, sat_margin_mv=-29.446, pcas_v=0.5534, cmfb_margin_mv=551.28, gm_lowcm_ms=0.95366, gm_highcm_ms=0.94974, cout_ff=93.351, gm_drift_pct=20.576
cell ff_cold_rc_high: gm_ms=1.3694, a0=154.12, hd3_db=-36.506, phase_deg=3.1279, sat_margin_mv=77.082, pcas_v=1.08, cmfb_margin_mv=805.09, gm_lowcm_ms=1.3639, gm_highcm_ms=1.3675, cout_ff=41.905, gm_drift_pct=19.004
cell ff_hot_rc_high: gm_ms=1.1193, a0=23.787, hd3_db=-47.28, phase_deg=3.3338, sat_margin_mv=36.675, pcas_v=1.0263, cmfb_margin_mv=815.61, gm_lowcm_ms=1.1317, gm_highcm_ms=1.0926, cout_ff=71.362, gm_drift_pct=19.004
row coverage, missed on the schematic: 39.4107 % (at most 6) at ff_hot_lovdd; 8 values from 3.6905 to 39.411, 3 outside
row group_delay, met on the schematic: 0.151855 ns (at most 0.5) at ff_cold_rc_high; 8 values from 0.021596 to 0.15185
row dc_gain, missed on the schematic: -5.6805 dB (at least -1.5, at most 1.5) at ff_hot_lovdd; 26 values from -5.6805 to -0.44737, 5 outside
row cmfb_phase_margin, met on the schematic: 70.0411 deg (at least 45) at ff_cold_rc_high; 104 values from 70.041 to 142.69
row startup, met on the schematic: 0.00695317 % (at most 5) at ss_cold_rc_low; 23 values from 0 to 0.0069532
row coverage_input_cm, missed on the schematic: 39.5371 % (at most 6) at ff_hot_lovdd cmoff=0.1; 16 values from 3.6896 to 39.537, 6 outside
row dc_gain_input_cm, missed on the schematic: -6.01936 dB (at least -1.5, at most 1.5) at ff_hot_lovdd cmoff=0.1; 53 values from -6.0194 to -0.47488, 11 outside
row group_delay_input_cm, met on the schematic: 0.151934 ns (at most 0.5) at ff_cold_rc_high cmoff=0.1; 16 values from 0.019546 to 0.15193
row cell_gm, missed on the schematic: 0.991541 mS (at least 1.164, at most 1.236) at ss_hot_rc_low; 8 values from 0.99154 to 1.3694, 5 outside
row cell_gm_input_cm, missed on the schematic: 0.953664 mS (at least 1.164, at most 1.236) at ss_hot_rc_low; 8 values from 0.95366 to 1.3639, 5 outside
row cell_gm_input_cm_high, missed on the schematic: 0.949742 mS (at least 1.164, at most 1.236) at ss_hot_rc_low; 8 values from 0.94974 to 1.3675, 5 outside
row cell_a0, missed on the schematic: 11.8525 (at least 100) at ff_hot_lovdd; 8 values from 11.852 to 166.85, 3 outside
row cell_hd3, missed on the schematic: -35.6408 dB (at most -42) at ss_cold_rc_low; 8 values from -63.678 to -35.641, 3 outside
row cell_phase, missed on the schematic: 4.11565 deg (at most 3) at ss_hot_rc_low; 8 values from 3.1279 to 4.1156, 8 outside
row cell_saturation, missed on the schematic: -66.2292 mV (at least 50) at ff_hot_lovdd; 8 values from -66.229 to 94.53, 3 outside
row cell_pcas, met on the schematic: 0.5534 V (at least 0.25) at ss_hot_rc_low; 8 values from 0.5534 to 1.08
row cell_cmfb_line, met on the schematic: 511.163 mV (at least 0) at ss_cold_rc_low; 8 values from 511.16 to 815.61
row cell_gm_drift, missed on the schematic: 20.5809 % (at most 6) at ss_cold_hivdd; 8 values from 18.999 to 20.581, 8 outside
row startup_max_pad, met on the schematic: 0.00139288 % (at most 5) at ss_cold_rc_low; 8 values from 2.1467e-05 to 0.0013929
row startup_max_pad_slow, met on the schematic: 6.86396e-05 % (at most 5) at ff_hot_lovdd; 8 values from 0 to 6.864e-05
Not a sign-off. Schematic of ambgmc_bias, ambgmc_ota, ambgmc_cmfb, ambgmc_bank; runs in build/signoff/crossed/spec
```
