# Crossed corners

These corners lie inside the specification's ranges of supply, temperature and
process, but the locked corner set does not cross them. `make crossed` runs the
shortest bench of each block once at every corner of `records/crossed.toml`, with
biquad 3 extracted from its layout, and this page keeps what signoff printed, missed and failed rows
included. CI does not run it.

| Run | |
|---|---|
| Command | `signoff sim records/crossed.toml cell cmfb startup gmloop ac --corner ss_cold_hivdd,ff_hot_lovdd,tt_rc_high,tt_rc_low,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high --samples 0 -j 8` |
| Date | 2026-12-21 20:58 UTC |
| Revision | 6e18f4b |
| signoff exit status | 1 |

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cut-off error of the nearest code, worst target from 100 to 200 MHz | at most 6 | 4.6081 | % | ss_cold_rc_low | 4.1543 | 4.6081 | met on the schematic |
| group delay variation from 10 MHz to cut-off, code nearest 150 MHz | at most 0.5 | 0.047982 | ns | ff_hot_lovdd | 0.020562 | 0.047982 | met on the schematic |
| DC gain at every code, untrimmed | at least -1.5, at most 1.5 | -0.82796 | dB | ff_hot_lovdd | -0.82796 | -0.50642 | met on the schematic |
| phase margin of every common-mode feedback loop, codes 0 and 15 | at least 45 | 47.577 | deg | ff_hot_rc_high | 47.577 | 64.175 | met on the schematic |
| phase margin of the Gm reference loop, broken on nbias with every tail on the line | at least 45 | 73.173 | deg | ff_cold_rc_high | 73.173 | 83.343 | met on the schematic |
| phase margin of the loop that forces vref across rext, worse of 2 pF and 15 pF on the pin | at least 45 | 49.088 | deg | tt_rc_low | 49.088 | 59.997 | met on the schematic |
| peak deviation of the reference current from its operating point over the last 200 ns after supply ramps of 1 ms and 1 us from 0 V | at most 5 | 0.11841 | % | tt_rc_low | 4.2754e-05 | 0.11841 | met on the schematic |
| cut-off error of the nearest code with the source 0.1 V below and above vcm | at most 6 | 4.6094 | % | ss_cold_rc_low cmoff=-0.1 | 4.1498 | 4.6094 | met on the schematic |
| DC gain at every code with the source 0.1 V below and above vcm | at least -1.5, at most 1.5 | -0.90274 | dB | ff_hot_lovdd cmoff=0.1 | -0.90274 | -0.30651 | met on the schematic |
| group delay variation, code nearest 150 MHz, source 0.1 V below and above vcm | at most 0.5 | 0.049254 | ns | ff_hot_lovdd cmoff=-0.1 | 0.020473 | 0.049254 | met on the schematic |
| unit transconductance on its node load, 1.2 mS +/- 3% | at least 1.164, at most 1.236 | 1.184 | mS | tt_rc_high | 1.184 | 1.192 | met on the schematic (stretch) |
| unit transconductance with its input 0.1 V below vcm | at least 1.164, at most 1.236 | 1.1529 | mS | ff_cold_rc_high | 1.1529 | 1.1873 | missed on the schematic (stretch) |
| unit transconductance with its input 0.1 V above vcm | at least 1.164, at most 1.236 | 1.1761 | mS | ff_hot_lovdd | 1.1761 | 1.2146 | met on the schematic (stretch) |
| integrator DC gain on the busiest node | at least 100 | 101.3 |  | ff_hot_lovdd | 101.3 | 174.28 | met on the schematic (stretch) |
| sum of k/A0 over the three biquads and the I2V, the DC gain lost on the node B integrators | at most 0.1 | 0.093777 |  | ff_hot_lovdd | 0.054509 | 0.093777 | met on the schematic |
| unit cell HD3 at 150 mV peak differential input, 20 MHz | at most -42 | -45.998 | dB | ff_cold_rc_high | -69.754 | -45.998 | met on the schematic (stretch) |
| phase lag of the unit transconductance at 420 MHz | at most 3 | 2.2528 | deg | ff_hot_lovdd | 1.7573 | 2.2528 | met on the schematic (stretch) |
| smallest drain-source voltage above saturation in the unit cell | at least 50 | 13.491 | mV | ss_cold_rc_low | 13.491 | 34.238 | missed on the schematic (stretch) |
| PMOS cascode gate above vss | at least 0.25 | 0.70955 | V | ss_cold_rc_low | 0.70955 | 1.3182 | met on the schematic (stretch) |
| cmfb line against its headroom budget | at least 0 | 365.05 | mV | ss_cold_rc_low | 365.05 | 947.17 | met on the schematic (stretch) |
| spread of the unit transconductance from -40 to 125 C at 1.8 V, against 1/rext | at most 6 | 0.82672 | % | ss_cold_rc_low | 0.38839 | 0.82672 | met on the schematic (stretch) |
| movement of the NMOS cascode's Vds - Vdsat (smaller of xc1 and xc2) between -40 and 125 C at 1.8 V | at most 50 | 15.68 | mV | ss_cold_rc_low | 0.525 | 15.68 | met on the schematic |
| input pair's Vds - Vdsat (smaller of xm1 and xm2) at 125 C and 1.8 V | at least 50 | 204 | mV | ff_cold_rc_high | 204 | 252.6 | met on the schematic |
| movement of the unit cell's output capacitance at 300 MHz between -40 and 125 C at 1.8 V | at most 5 | 7.5201 | fF | ss_cold_rc_low | 5.665 | 7.5201 | missed on the schematic |
| movement of the unit cell's input capacitance at 300 MHz between -40 and 125 C at 1.8 V | at most 5 | 0.1098 | fF | ff_cold_rc_high | 0.043 | 0.1098 | met on the schematic |
| largest offset of any node pair's common mode from vcm, nodes A and B of every biquad and the output | at most 30 | 39.343 | mV | ff_hot_rc_high | 11.381 | 39.343 | missed on the schematic |
| smallest distance of any cmfb line from the ends of its range, vdd - \|Vth,p\| of its CMFB diode and vcm - Vth,n of its CMFB pair | at least 50 | 71.411 | mV | ff_cold_rc_high | 71.411 | 174.37 | met on the schematic |
| smallest DC loop gain of the common-mode loops, each opened in place by its probe | at least 20 | 11.174 | dB | ss_hot_rc_low | 11.174 | 18.354 | missed on the schematic |
| unit transconductance on the loop's nbias against 2.4/(2 rext), 1.2 mS with 2 kohm | at least -2, at most 2 | -1.3333 | % | tt_rc_high | -1.3333 | -0.66833 | met on the schematic |
| error amplifier output above the saturation voltage of its NMOS output device | at least 50 | 129.49 | mV | ff_hot_lovdd | 129.49 | 465.91 | met on the schematic |
| error amplifier output below vdd less the saturation voltage of its PMOS output device | at least 50 | 70.822 | mV | ff_hot_lovdd | 70.822 | 778.27 | met on the schematic |
| common-mode reference within the varactor gates' 1.0 to 1.2 V | at least 1, at most 1.2 | 0.9999 | V | ff_hot_lovdd | 0.9999 | 1.1954 | missed on the schematic |
| reference current deviation after a 1 us supply ramp with 15 pF on rext | at most 5 | 0.11841 | % | tt_rc_low | 0.0018844 | 0.11841 | met on the schematic |
| reference current deviation after a 1 ms supply ramp with 15 pF on rext | at most 5 | 0.00065867 | % | ss_cold_rc_low | 4.2754e-05 | 0.00065867 | met on the schematic |

## Output

```
ac ss_cold_hivdd: fc_c00_mhz=233.42, dc_gain_db=-0.56266..-0.56266, fc_c01_mhz=210.24, fc_c02_mhz=191.1, fc_c03_mhz=175.01, fc_c04_mhz=161.34, fc_c05_mhz=149.66, fc_c06_mhz=139.54, fc_c07_mhz=130.66, fc_c08_mhz=122.81, fc_c09_mhz=115.89, fc_c10_mhz=109.7, fc_c11_mhz=104.08, fc_c12_mhz=99.018, fc_c13_mhz=94.426, fc_c14_mhz=90.242, fc_c15_mhz=86.415, coverage_error_pct=4.4517, gd_code=5, gd_flat_ns=3.0542, gd_variation_ns=0.02175
ac ff_hot_lovdd: fc_c00_mhz=217.64, dc_gain_db=-0.82796..-0.82796, fc_c01_mhz=198.92, fc_c02_mhz=182.98, fc_c03_mhz=169.21, fc_c04_mhz=157.37, fc_c05_mhz=146.95, fc_c06_mhz=137.86, fc_c07_mhz=129.69, fc_c08_mhz=122.45, fc_c09_mhz=115.97, fc_c10_mhz=110.14, fc_c11_mhz=104.84, fc_c12_mhz=99.998, fc_c13_mhz=95.585, fc_c14_mhz=91.528, fc_c15_mhz=87.785, coverage_error_pct=4.1733, gd_code=5, gd_flat_ns=3.1521, gd_variation_ns=0.047982
ac tt_rc_high: fc_c00_mhz=230.74, dc_gain_db=-0.52867..-0.52867, fc_c01_mhz=208.71, fc_c02_mhz=190.36, fc_c03_mhz=174.87, fc_c04_mhz=161.6, fc_c05_mhz=150.23, fc_c06_mhz=140.28, fc_c07_mhz=131.6, fc_c08_mhz=123.83, fc_c09_mhz=116.95, fc_c10_mhz=110.81, fc_c11_mhz=105.27, fc_c12_mhz=100.25, fc_c13_mhz=95.675, fc_c14_mhz=91.485, fc_c15_mhz=87.637, coverage_error_pct=4.5974, gd_code=5, gd_flat_ns=3.0781, gd_variation_ns=0.029824
ac tt_rc_low: fc_c00_mhz=231.77, dc_gain_db=-0.53889..-0.53888, fc_c01_mhz=209.6, fc_c02_mhz=191.1, fc_c03_mhz=175.45, fc_c04_mhz=162.11, fc_c05_mhz=150.69, fc_c06_mhz=140.65, fc_c07_mhz=131.95, fc_c08_mhz=124.12, fc_c09_mhz=117.2, fc_c10_mhz=111.02, fc_c11_mhz=105.46, fc_c12_mhz=100.42, fc_c13_mhz=95.823, fc_c14_mhz=91.618, fc_c15_mhz=87.757, coverage_error_pct=4.4497, gd_code=5, gd_flat_ns=3.0708, gd_variation_ns=0.030286
ac ss_cold_rc_low: fc_c00_mhz=227.58, dc_gain_db=-0.67489..-0.67488, fc_c01_mhz=205.7, fc_c02_mhz=187.58, fc_c03_mhz=172.34, fc_c04_mhz=159.35, fc_c05_mhz=148.05, fc_c06_mhz=138.35, fc_c07_mhz=129.69, fc_c08_mhz=122.1, fc_c09_mhz=115.37, fc_c10_mhz=109.3, fc_c11_mhz=103.81, fc_c12_mhz=98.849, fc_c13_mhz=94.344, fc_c14_mhz=90.231, fc_c15_mhz=86.465, coverage_error_pct=4.6081, gd_code=5, gd_flat_ns=3.0923, gd_variation_ns=0.020562
ac ss_hot_rc_low: fc_c00_mhz=217.53, dc_gain_db=-0.77757..-0.77757, fc_c01_mhz=198.88, fc_c02_mhz=183.01, fc_c03_mhz=169.31, fc_c04_mhz=157.54, fc_c05_mhz=147.18, fc_c06_mhz=138.15, fc_c07_mhz=130.01, fc_c08_mhz=122.79, fc_c09_mhz=116.34, fc_c10_mhz=110.52, fc_c11_mhz=105.25, fc_c12_mhz=100.43, fc_c13_mhz=96.022, fc_c14_mhz=91.972, fc_c15_mhz=88.242, coverage_error_pct=4.1543, gd_code=5, gd_flat_ns=3.1187, gd_variation_ns=0.02697
ac ff_cold_rc_high: fc_c00_mhz=238.21, dc_gain_db=-0.52512..-0.52512, fc_c01_mhz=214.23, fc_c02_mhz=194.57, fc_c03_mhz=178.11, fc_c04_mhz=164.18, fc_c05_mhz=152.26, fc_c06_mhz=141.83, fc_c07_mhz=132.8, fc_c08_mhz=124.79, fc_c09_mhz=117.67, fc_c10_mhz=111.33, fc_c11_mhz=105.65, fc_c12_mhz=100.51, fc_c13_mhz=95.839, fc_c14_mhz=91.57, fc_c15_mhz=87.655, coverage_error_pct=4.4165, gd_code=5, gd_flat_ns=3.0628, gd_variation_ns=0.047845
ac ff_hot_rc_high: fc_c00_mhz=234.09, dc_gain_db=-0.50642..-0.50642, fc_c01_mhz=211.72, fc_c02_mhz=193.06, fc_c03_mhz=177.29, fc_c04_mhz=163.86, fc_c05_mhz=152.3, fc_c06_mhz=142.13, fc_c07_mhz=133.27, fc_c08_mhz=125.43, fc_c09_mhz=118.39, fc_c10_mhz=112.12, fc_c11_mhz=106.47, fc_c12_mhz=101.36, fc_c13_mhz=96.707, fc_c14_mhz=92.454, fc_c15_mhz=88.552, coverage_error_pct=4.2579, gd_code=5, gd_flat_ns=3.0551, gd_variation_ns=0.040825
cmfb ss_cold_hivdd: cm_bq1a_c0=-8.2709, cm_bq1b_c0=-8.0464, cm_bq2a_c0=-8.0758, cm_bq2b_c0=-8.0748, cm_bq3a_c0=-22.208, cm_bq3b_c0=-21.571, cm_i2v_c0=-7.1481, line_bq1a_c0=1.2374, line_margin_bq1a_c0=75.457, line_bq1b_c0=1.2375, line_margin_bq1b_c0=75.34, line_bq2a_c0=1.2375, line_margin_bq2a_c0=75.356, line_bq2b_c0=1.2375, line_margin_bq2b_c0=75.355, line_bq3a_c0=1.2291, line_margin_bq3a_c0=83.681, line_bq3b_c0=1.2295, line_margin_bq3b_c0=83.356, line_i2v_c0=1.238, line_margin_i2v_c0=74.872, cm_bq1a_c15=-8.2709, cm_bq1b_c15=-8.0464, cm_bq2a_c15=-8.0758, cm_bq2b_c15=-8.0748, cm_bq3a_c15=-22.208, cm_bq3b_c15=-21.571, cm_i2v_c15=-7.1481, line_bq1a_c15=1.2374, line_margin_bq1a_c15=75.457 and 58 more
cmfb ff_hot_lovdd: cm_bq1a_c0=24.254, cm_bq1b_c0=23.127, cm_bq2a_c0=23.352, cm_bq2b_c0=23.34, cm_bq3a_c0=30.419, cm_bq3b_c0=29.852, cm_i2v_c0=22.659, line_bq1a_c0=1.3264, line_margin_bq1a_c0=171.03, line_bq1b_c0=1.3258, line_margin_bq1b_c0=171.66, line_bq2a_c0=1.3259, line_margin_bq2a_c0=171.54, line_bq2b_c0=1.3259, line_margin_bq2b_c0=171.54, line_bq3a_c0=1.3311, line_margin_bq3a_c0=166.37, line_bq3b_c0=1.3308, line_margin_bq3b_c0=166.69, line_i2v_c0=1.3255, line_margin_i2v_c0=171.93, cm_bq1a_c15=24.254, cm_bq1b_c15=23.127, cm_bq2a_c15=23.352, cm_bq2b_c15=23.34, cm_bq3a_c15=30.419, cm_bq3b_c15=29.852, cm_i2v_c15=22.659, line_bq1a_c15=1.3264, line_margin_bq1a_c15=171.03 and 58 more
cmfb tt_rc_high: cm_bq1a_c0=-11.381, cm_bq1b_c0=-10.99, cm_bq2a_c0=-11.053, cm_bq2b_c0=-11.051, cm_bq3a_c0=-11.051, cm_bq3b_c0=-11.051, cm_i2v_c0=-11.051, line_bq1a_c0=1.2597, line_margin_bq1a_c0=113.17, line_bq1b_c0=1.2599, line_margin_bq1b_c0=112.96, line_bq2a_c0=1.2598, line_margin_bq2a_c0=113, line_bq2b_c0=1.2598, line_margin_bq2b_c0=113, line_bq3a_c0=1.2598, line_margin_bq3a_c0=113, line_bq3b_c0=1.2598, line_margin_bq3b_c0=113, line_i2v_c0=1.2598, line_margin_i2v_c0=113, cm_bq1a_c15=-11.381, cm_bq1b_c15=-10.99, cm_bq2a_c15=-11.053, cm_bq2b_c15=-11.051, cm_bq3a_c15=-11.051, cm_bq3b_c15=-11.051, cm_i2v_c15=-11.051, line_bq1a_c15=1.2597, line_margin_bq1a_c15=113.17 and 58 more
cmfb tt_rc_low: cm_bq1a_c0=-12.34, cm_bq1b_c0=-11.933, cm_bq2a_c0=-11.996, cm_bq2b_c0=-11.994, cm_bq3a_c0=-11.994, cm_bq3b_c0=-11.994, cm_i2v_c0=-11.994, line_bq1a_c0=1.2588, line_margin_bq1a_c0=114.1, line_bq1b_c0=1.259, line_margin_bq1b_c0=113.88, line_bq2a_c0=1.2589, line_margin_bq2a_c0=113.91, line_bq2b_c0=1.2589, line_margin_bq2b_c0=113.91, line_bq3a_c0=1.2589, line_margin_bq3a_c0=113.91, line_bq3b_c0=1.2589, line_margin_bq3b_c0=113.91, line_i2v_c0=1.2589, line_margin_i2v_c0=113.91, cm_bq1a_c15=-12.34, cm_bq1b_c15=-11.933, cm_bq2a_c15=-11.996, cm_bq2b_c15=-11.994, cm_bq3a_c15=-11.994, cm_bq3b_c15=-11.994, cm_i2v_c15=-11.994, line_bq1a_c15=1.2588, line_margin_bq1a_c15=114.1 and 58 more
cmfb ss_cold_rc_low: cm_bq1a_c0=-17.59, cm_bq1b_c0=-16.978, cm_bq2a_c0=-17.078, cm_bq2b_c0=-17.074, cm_bq3a_c0=-31.351, cm_bq3b_c0=-30.491, cm_i2v_c0=-15.899, line_bq1a_c0=0.87279, line_margin_bq1a_c0=80.024, line_bq1b_c0=0.87311, line_margin_bq1b_c0=79.712, line_bq2a_c0=0.87306, line_margin_bq2a_c0=79.763, line_bq2b_c0=0.87306, line_margin_bq2b_c0=79.761, line_bq3a_c0=0.8647, line_margin_bq3a_c0=88.123, line_bq3b_c0=0.86513, line_margin_bq3b_c0=87.692, line_i2v_c0=0.87366, line_margin_i2v_c0=79.161, cm_bq1a_c15=-17.59, cm_bq1b_c15=-16.978, cm_bq2a_c15=-17.078, cm_bq2b_c15=-17.074, cm_bq3a_c15=-31.351, cm_bq3b_c15=-30.491, cm_i2v_c15=-15.899, line_bq1a_c15=0.87279, line_margin_bq1a_c15=80.024 and 58 more
cmfb ss_hot_rc_low: cm_bq1a_c0=-27.068, cm_bq1b_c0=-25.25, cm_bq2a_c0=-25.769, cm_bq2b_c0=-25.726, cm_bq3a_c0=-33.045, cm_bq3b_c0=-32.112, cm_i2v_c0=-24.736, line_bq1a_c0=1.1216, line_margin_bq1a_c0=175.43, line_bq1b_c0=1.1224, line_margin_bq1b_c0=174.6, line_bq2a_c0=1.1222, line_margin_bq2a_c0=174.84, line_bq2b_c0=1.1222, line_margin_bq2b_c0=174.82, line_bq3a_c0=1.1176, line_margin_bq3a_c0=179.39, line_bq3b_c0=1.118, line_margin_bq3b_c0=178.97, line_i2v_c0=1.1227, line_margin_i2v_c0=174.37, cm_bq1a_c15=-27.068, cm_bq1b_c15=-25.25, cm_bq2a_c15=-25.769, cm_bq2b_c15=-25.726, cm_bq3a_c15=-33.045, cm_bq3b_c15=-32.112, cm_i2v_c15=-24.736, line_bq1a_c15=1.1216, line_margin_bq1a_c15=175.43 and 58 more
cmfb ff_cold_rc_high: cm_bq1a_c0=3.7288, cm_bq1b_c0=3.6333, cm_bq2a_c0=3.6451, cm_bq2b_c0=3.6448, cm_bq3a_c0=17.051, cm_bq3b_c0=16.414, cm_i2v_c0=2.8314, line_bq1a_c0=1.4334, line_margin_bq1a_c0=80.413, line_bq1b_c0=1.4333, line_margin_bq1b_c0=80.471, line_bq2a_c0=1.4333, line_margin_bq2a_c0=80.464, line_bq2b_c0=1.4333, line_margin_bq2b_c0=80.464, line_bq3a_c0=1.4424, line_margin_bq3a_c0=71.411, line_bq3b_c0=1.442, line_margin_bq3b_c0=71.813, line_i2v_c0=1.4328, line_margin_i2v_c0=80.964, cm_bq1a_c15=3.7288, cm_bq1b_c15=3.6333, cm_bq2a_c15=3.6451, cm_bq2b_c15=3.6448, cm_bq3a_c15=17.051, cm_bq3b_c15=16.414, cm_i2v_c15=2.8314, line_bq1a_c15=1.4334, line_margin_bq1a_c15=80.413 and 58 more
cmfb ff_hot_rc_high: cm_bq1a_c0=33.707, cm_bq1b_c0=32.508, cm_bq2a_c0=32.701, cm_bq2b_c0=32.693, cm_bq3a_c0=39.343, cm_bq3b_c0=38.93, cm_i2v_c0=32.171, line_bq1a_c0=1.6922, line_margin_bq1a_c0=165.26, line_bq1b_c0=1.6915, line_margin_bq1b_c0=165.95, line_bq2a_c0=1.6916, line_margin_bq2a_c0=165.84, line_bq2b_c0=1.6916, line_margin_bq2b_c0=165.85, line_bq3a_c0=1.6966, line_margin_bq3a_c0=160.87, line_bq3b_c0=1.6963, line_margin_bq3b_c0=161.11, line_i2v_c0=1.6913, line_margin_i2v_c0=166.15, cm_bq1a_c15=33.707, cm_bq1b_c15=32.508, cm_bq2a_c15=32.701, cm_bq2b_c15=32.693, cm_bq3a_c15=39.343, cm_bq3b_c15=38.93, cm_i2v_c15=32.171, line_bq1a_c15=1.6922, line_margin_bq1a_c15=165.26 and 58 more
gmloop ss_cold_hivdd: gm_ms=1.1852, gm_error_pct=-1.2342, ea_low_margin_mv=465.91, ea_high_margin_mv=778.27, vcm_v=1.1954, phase_margin_deg=76.147, crossover_khz=1580.9, loop_gain_db=93.107, regulator_pm_2p_deg=65.194, regulator_crossover_2p_khz=1332, regulator_gain_2p_db=51.111, regulator_pm_15p_deg=54.863, regulator_crossover_15p_khz=1285.7, regulator_gain_15p_db=51.111, regulator_phase_margin_deg=54.863
gmloop ff_hot_lovdd: gm_ms=1.1868, gm_error_pct=-1.1033, ea_low_margin_mv=129.49, ea_high_margin_mv=70.822, vcm_v=0.9999, phase_margin_deg=81.668, crossover_khz=804.03, loop_gain_db=76.692, regulator_pm_2p_deg=62.145, regulator_crossover_2p_khz=933.83, regulator_gain_2p_db=45.604, regulator_pm_15p_deg=54.604, regulator_crossover_15p_khz=916.84, regulator_gain_15p_db=45.604, regulator_phase_margin_deg=54.604
gmloop tt_rc_high: gm_ms=1.184, gm_error_pct=-1.3333, ea_low_margin_mv=352.37, ea_high_margin_mv=492.97, vcm_v=1.0912, phase_margin_deg=78.08, crossover_khz=1158.5, loop_gain_db=90.586, regulator_pm_2p_deg=65.855, regulator_crossover_2p_khz=1044.5, regulator_gain_2p_db=49.484, regulator_pm_15p_deg=57.536, regulator_crossover_15p_khz=1019.5, regulator_gain_15p_db=49.484, regulator_phase_margin_deg=57.536
gmloop tt_rc_low: gm_ms=1.188, gm_error_pct=-1.0042, ea_low_margin_mv=284.1, ea_high_margin_mv=366.42, vcm_v=1.1132, phase_margin_deg=80.333, crossover_khz=1188.8, loop_gain_db=89.605, regulator_pm_2p_deg=59.247, regulator_crossover_2p_khz=1315.9, regulator_gain_2p_db=49.578, regulator_pm_15p_deg=49.088, regulator_crossover_15p_khz=1275.5, regulator_gain_15p_db=49.578, regulator_phase_margin_deg=49.088
gmloop ss_cold_rc_low: gm_ms=1.1844, gm_error_pct=-1.2992, ea_low_margin_mv=432.01, ea_high_margin_mv=354.33, vcm_v=1.0788, phase_margin_deg=82.41, crossover_khz=1080.6, loop_gain_db=88.419, regulator_pm_2p_deg=61.463, regulator_crossover_2p_khz=1279.1, regulator_gain_2p_db=51.377, regulator_pm_15p_deg=51.403, regulator_crossover_15p_khz=1242.9, regulator_gain_15p_db=51.377, regulator_phase_margin_deg=51.403
gmloop ss_hot_rc_low: gm_ms=1.192, gm_error_pct=-0.66833, ea_low_margin_mv=160.22, ea_high_margin_mv=123.53, vcm_v=1.041, phase_margin_deg=83.343, crossover_khz=786.88, loop_gain_db=80.426, regulator_pm_2p_deg=62.352, regulator_crossover_2p_khz=968.77, regulator_gain_2p_db=46.08, regulator_pm_15p_deg=54.628, regulator_crossover_15p_khz=950.33, regulator_gain_15p_db=46.08, regulator_phase_margin_deg=54.628
gmloop ff_cold_rc_high: gm_ms=1.1844, gm_error_pct=-1.2967, ea_low_margin_mv=430.92, ea_high_margin_mv=762.1, vcm_v=1.1518, phase_margin_deg=73.173, crossover_khz=1655.6, loop_gain_db=93.18, regulator_pm_2p_deg=65.247, regulator_crossover_2p_khz=1267, regulator_gain_2p_db=50.82, regulator_pm_15p_deg=55.238, regulator_crossover_15p_khz=1225.2, regulator_gain_15p_db=50.82, regulator_phase_margin_deg=55.238
gmloop ff_hot_rc_high: gm_ms=1.186, gm_error_pct=-1.165, ea_low_margin_mv=195.48, ea_high_margin_mv=488.35, vcm_v=1.1115, phase_margin_deg=76.322, crossover_khz=1088.7, loop_gain_db=87.691, regulator_pm_2p_deg=67.44, regulator_crossover_2p_khz=924.62, regulator_gain_2p_db=46.63, regulator_pm_15p_deg=59.997, regulator_crossover_15p_khz=904.83, regulator_gain_15p_db=46.63, regulator_phase_margin_deg=59.997
startup ss_cold_hivdd: vmax=0.23835..0.23835, vmin=0.23835..0.23835, tmax=0.00015389..0.00015389, tmin=0.00015389..0.00015389, bias_error_pct=0.00038988..0.0018844, bias_error_1u_2p_pct=0.00038988, bias_error_1u_15p_pct=0.0018844, bias_error_1m_2p_pct=0.00038988, bias_error_1m_15p_pct=0.00038988
startup ff_hot_lovdd: vmax=0.18011..0.18016, vmin=0.18011..0.18014, tmax=0.00023389..0.00023392, tmin=0.00023379..0.0002339, bias_error_pct=4.2754e-05..0.043652, bias_error_1u_2p_pct=0.015092, bias_error_1u_15p_pct=0.043652, bias_error_1m_2p_pct=4.2754e-05, bias_error_1m_15p_pct=4.2754e-05
startup tt_rc_high: vmax=0.21021..0.21024, vmin=0.21021..0.21022, tmax=0.00018153..0.00018156, tmin=0.00018148..0.00018153, bias_error_pct=0.00038057..0.031454, bias_error_1u_2p_pct=0.0043518, bias_error_1u_15p_pct=0.031454, bias_error_1m_2p_pct=0.00038057, bias_error_1m_15p_pct=0.00038057
startup tt_rc_low: vmax=0.20424..0.20435, vmin=0.20412..0.20424, tmax=0.00018242..0.00018254, tmin=0.0001822..0.00018242, bias_error_pct=0.00024482..0.11841, bias_error_1u_2p_pct=0.069072, bias_error_1u_15p_pct=0.11841, bias_error_1m_2p_pct=0.00024482, bias_error_1m_15p_pct=0.00024482
startup ss_cold_rc_low: vmax=0.16446..0.16448, vmin=0.16444..0.16446, tmax=0.00015182..0.00015187, tmin=0.00015182..0.00015182, bias_error_pct=0.00065867..0.033724, bias_error_1u_2p_pct=0.00085627, bias_error_1u_15p_pct=0.033724, bias_error_1m_2p_pct=0.00065867, bias_error_1m_15p_pct=0.00065867
startup ss_hot_rc_low: vmax=0.17728..0.17733, vmin=0.17728..0.17731, tmax=0.00025543..0.00025548, tmin=0.00025529..0.00025546, bias_error_pct=0.00011743..0.066194, bias_error_1u_2p_pct=0.046386, bias_error_1u_15p_pct=0.066194, bias_error_1m_2p_pct=0.00011743, bias_error_1m_15p_pct=0.00011743
startup ff_cold_rc_high: vmax=0.23869..0.23869, vmin=0.23869..0.23869, tmax=0.00014076..0.00014076, tmin=0.00014075..0.00014076, bias_error_pct=0.00035522..0.0035522, bias_error_1u_2p_pct=0.00078149, bias_error_1u_15p_pct=0.0035522, bias_error_1m_2p_pct=0.00035522, bias_error_1m_15p_pct=0.00035522
startup ff_hot_rc_high: vmax=0.25153..0.25153, vmin=0.25153..0.25153, tmax=0.00023316..0.00023317, tmin=0.00023316..0.00023316, bias_error_pct=0.00021444..0.0022731, bias_error_1u_2p_pct=0.00042889, bias_error_1u_15p_pct=0.0022731, bias_error_1m_2p_pct=0.00021444, bias_error_1m_15p_pct=0.00021444
ac ss_cold_hivdd cmoff=-0.1: fc_c00_mhz=233.44, dc_gain_db=-0.73567..-0.73567, fc_c01_mhz=210.25, fc_c02_mhz=191.1, fc_c03_mhz=175.01, fc_c04_mhz=161.34, fc_c05_mhz=149.66, fc_c06_mhz=139.54, fc_c07_mhz=130.66, fc_c08_mhz=122.82, fc_c09_mhz=115.89, fc_c10_mhz=109.7, fc_c11_mhz=104.08, fc_c12_mhz=99.021, fc_c13_mhz=94.429, fc_c14_mhz=90.244, fc_c15_mhz=86.417, coverage_error_pct=4.4481, gd_code=5, gd_flat_ns=3.0529, gd_variation_ns=0.021944
ac ss_cold_hivdd cmoff=0.1: fc_c00_mhz=233.41, dc_gain_db=-0.3713..-0.3713, fc_c01_mhz=210.23, fc_c02_mhz=191.09, fc_c03_mhz=175, fc_c04_mhz=161.33, fc_c05_mhz=149.66, fc_c06_mhz=139.53, fc_c07_mhz=130.66, fc_c08_mhz=122.81, fc_c09_mhz=115.89, fc_c10_mhz=109.7, fc_c11_mhz=104.08, fc_c12_mhz=99.015, fc_c13_mhz=94.423, fc_c14_mhz=90.239, fc_c15_mhz=86.412, coverage_error_pct=4.4547, gd_code=5, gd_flat_ns=3.0553, gd_variation_ns=0.021592
ac ff_hot_lovdd cmoff=-0.1: fc_c00_mhz=217.87, dc_gain_db=-0.90162..-0.90161, fc_c01_mhz=199.11, fc_c02_mhz=183.13, fc_c03_mhz=169.35, fc_c04_mhz=157.5, fc_c05_mhz=147.07, fc_c06_mhz=137.97, fc_c07_mhz=129.78, fc_c08_mhz=122.53, fc_c09_mhz=116.05, fc_c10_mhz=110.21, fc_c11_mhz=104.91, fc_c12_mhz=100.07, fc_c13_mhz=95.651, fc_c14_mhz=91.585, fc_c15_mhz=87.84, coverage_error_pct=4.1797, gd_code=5, gd_flat_ns=3.1488, gd_variation_ns=0.049254
ac ff_hot_lovdd cmoff=0.1: fc_c00_mhz=217.44, dc_gain_db=-0.90274..-0.90274, fc_c01_mhz=198.74, fc_c02_mhz=182.84, fc_c03_mhz=169.08, fc_c04_mhz=157.24, fc_c05_mhz=146.84, fc_c06_mhz=137.75, fc_c07_mhz=129.59, fc_c08_mhz=122.36, fc_c09_mhz=115.89, fc_c10_mhz=110.06, fc_c11_mhz=104.76, fc_c12_mhz=99.927, fc_c13_mhz=95.518, fc_c14_mhz=91.471, fc_c15_mhz=87.73, coverage_error_pct=4.1681, gd_code=5, gd_flat_ns=3.1554, gd_variation_ns=0.046854
ac tt_rc_high cmoff=-0.1: fc_c00_mhz=230.76, dc_gain_db=-0.69371..-0.69371, fc_c01_mhz=208.72, fc_c02_mhz=190.37, fc_c03_mhz=174.88, fc_c04_mhz=161.61, fc_c05_mhz=150.24, fc_c06_mhz=140.29, fc_c07_mhz=131.61, fc_c08_mhz=123.84, fc_c09_mhz=116.96, fc_c10_mhz=110.82, fc_c11_mhz=105.28, fc_c12_mhz=100.26, fc_c13_mhz=95.684, fc_c14_mhz=91.494, fc_c15_mhz=87.645, coverage_error_pct=4.5973, gd_code=5, gd_flat_ns=3.0765, gd_variation_ns=0.02976
ac tt_rc_high cmoff=0.1: fc_c00_mhz=230.72, dc_gain_db=-0.39263..-0.39263, fc_c01_mhz=208.69, fc_c02_mhz=190.34, fc_c03_mhz=174.85, fc_c04_mhz=161.58, fc_c05_mhz=150.22, fc_c06_mhz=140.26, fc_c07_mhz=131.59, fc_c08_mhz=123.82, fc_c09_mhz=116.94, fc_c10_mhz=110.8, fc_c11_mhz=105.26, fc_c12_mhz=100.24, fc_c13_mhz=95.665, fc_c14_mhz=91.475, fc_c15_mhz=87.626, coverage_error_pct=4.5973, gd_code=5, gd_flat_ns=3.0795, gd_variation_ns=0.029835
ac tt_rc_low cmoff=-0.1: fc_c00_mhz=231.79, dc_gain_db=-0.70039..-0.70038, fc_c01_mhz=209.62, fc_c02_mhz=191.12, fc_c03_mhz=175.47, fc_c04_mhz=162.12, fc_c05_mhz=150.7, fc_c06_mhz=140.66, fc_c07_mhz=131.96, fc_c08_mhz=124.13, fc_c09_mhz=117.21, fc_c10_mhz=111.03, fc_c11_mhz=105.47, fc_c12_mhz=100.43, fc_c13_mhz=95.832, fc_c14_mhz=91.627, fc_c15_mhz=87.766, coverage_error_pct=4.4426, gd_code=5, gd_flat_ns=3.0694, gd_variation_ns=0.030249
ac tt_rc_low cmoff=0.1: fc_c00_mhz=231.76, dc_gain_db=-0.40527..-0.40526, fc_c01_mhz=209.58, fc_c02_mhz=191.09, fc_c03_mhz=175.44, fc_c04_mhz=162.09, fc_c05_mhz=150.67, fc_c06_mhz=140.64, fc_c07_mhz=131.93, fc_c08_mhz=124.11, fc_c09_mhz=117.19, fc_c10_mhz=111.01, fc_c11_mhz=105.45, fc_c12_mhz=100.41, fc_c13_mhz=95.813, fc_c14_mhz=91.608, fc_c15_mhz=87.747, coverage_error_pct=4.4574, gd_code=5, gd_flat_ns=3.0722, gd_variation_ns=0.030289
ac ss_cold_rc_low cmoff=-0.1: fc_c00_mhz=227.63, dc_gain_db=-0.8961..-0.8961, fc_c01_mhz=205.73, fc_c02_mhz=187.6, fc_c03_mhz=172.36, fc_c04_mhz=159.37, fc_c05_mhz=148.07, fc_c06_mhz=138.36, fc_c07_mhz=129.7, fc_c08_mhz=122.11, fc_c09_mhz=115.38, fc_c10_mhz=109.3, fc_c11_mhz=103.82, fc_c12_mhz=98.856, fc_c13_mhz=94.35, fc_c14_mhz=90.238, fc_c15_mhz=86.471, coverage_error_pct=4.6094, gd_code=5, gd_flat_ns=3.0902, gd_variation_ns=0.020724
ac ss_cold_rc_low cmoff=0.1: fc_c00_mhz=227.55, dc_gain_db=-0.48215..-0.48215, fc_c01_mhz=205.67, fc_c02_mhz=187.55, fc_c03_mhz=172.32, fc_c04_mhz=159.33, fc_c05_mhz=148.04, fc_c06_mhz=138.34, fc_c07_mhz=129.68, fc_c08_mhz=122.09, fc_c09_mhz=115.36, fc_c10_mhz=109.28, fc_c11_mhz=103.8, fc_c12_mhz=98.841, fc_c13_mhz=94.336, fc_c14_mhz=90.224, fc_c15_mhz=86.458, coverage_error_pct=4.6071, gd_code=5, gd_flat_ns=3.0938, gd_variation_ns=0.020473
ac ss_hot_rc_low cmoff=-0.1: fc_c00_mhz=217.82, dc_gain_db=-0.80214..-0.80213, fc_c01_mhz=199.13, fc_c02_mhz=183.21, fc_c03_mhz=169.49, fc_c04_mhz=157.71, fc_c05_mhz=147.32, fc_c06_mhz=138.29, fc_c07_mhz=130.13, fc_c08_mhz=122.91, fc_c09_mhz=116.45, fc_c10_mhz=110.62, fc_c11_mhz=105.34, fc_c12_mhz=100.52, fc_c13_mhz=96.104, fc_c14_mhz=92.05, fc_c15_mhz=88.317, coverage_error_pct=4.1628, gd_code=5, gd_flat_ns=3.1137, gd_variation_ns=0.027845
ac ss_hot_rc_low cmoff=0.1: fc_c00_mhz=217.35, dc_gain_db=-0.8341..-0.8341, fc_c01_mhz=198.71, fc_c02_mhz=182.88, fc_c03_mhz=169.19, fc_c04_mhz=157.42, fc_c05_mhz=147.07, fc_c06_mhz=138.04, fc_c07_mhz=129.91, fc_c08_mhz=122.71, fc_c09_mhz=116.26, fc_c10_mhz=110.45, fc_c11_mhz=105.17, fc_c12_mhz=100.36, fc_c13_mhz=95.957, fc_c14_mhz=91.909, fc_c15_mhz=88.181, coverage_error_pct=4.1498, gd_code=5, gd_flat_ns=3.122, gd_variation_ns=0.026302
ac ff_cold_rc_high cmoff=-0.1: fc_c00_mhz=238.21, dc_gain_db=-0.75915..-0.75915, fc_c01_mhz=214.23, fc_c02_mhz=194.57, fc_c03_mhz=178.11, fc_c04_mhz=164.18, fc_c05_mhz=152.26, fc_c06_mhz=141.83, fc_c07_mhz=132.8, fc_c08_mhz=124.79, fc_c09_mhz=117.66, fc_c10_mhz=111.33, fc_c11_mhz=105.65, fc_c12_mhz=100.51, fc_c13_mhz=95.839, fc_c14_mhz=91.57, fc_c15_mhz=87.656, coverage_error_pct=4.4172, gd_code=5, gd_flat_ns=3.0618, gd_variation_ns=0.047718
ac ff_cold_rc_high cmoff=0.1: fc_c00_mhz=238.21, dc_gain_db=-0.30651..-0.30651, fc_c01_mhz=214.24, fc_c02_mhz=194.57, fc_c03_mhz=178.11, fc_c04_mhz=164.19, fc_c05_mhz=152.26, fc_c06_mhz=141.83, fc_c07_mhz=132.81, fc_c08_mhz=124.79, fc_c09_mhz=117.67, fc_c10_mhz=111.33, fc_c11_mhz=105.65, fc_c12_mhz=100.51, fc_c13_mhz=95.838, fc_c14_mhz=91.57, fc_c15_mhz=87.655, coverage_error_pct=4.4149, gd_code=5, gd_flat_ns=3.0638, gd_variation_ns=0.047984
ac ff_hot_rc_high cmoff=-0.1: fc_c00_mhz=234.19, dc_gain_db=-0.5674..-0.56739, fc_c01_mhz=211.79, fc_c02_mhz=193.12, fc_c03_mhz=177.35, fc_c04_mhz=163.91, fc_c05_mhz=152.35, fc_c06_mhz=142.18, fc_c07_mhz=133.32, fc_c08_mhz=125.48, fc_c09_mhz=118.44, fc_c10_mhz=112.16, fc_c11_mhz=106.51, fc_c12_mhz=101.4, fc_c13_mhz=96.742, fc_c14_mhz=92.487, fc_c15_mhz=88.584, coverage_error_pct=4.2576, gd_code=5, gd_flat_ns=3.0532, gd_variation_ns=0.041103
ac ff_hot_rc_high cmoff=0.1: fc_c00_mhz=233.99, dc_gain_db=-0.54458..-0.54457, fc_c01_mhz=211.62, fc_c02_mhz=192.97, fc_c03_mhz=177.21, fc_c04_mhz=163.78, fc_c05_mhz=152.23, fc_c06_mhz=142.06, fc_c07_mhz=133.22, fc_c08_mhz=125.37, fc_c09_mhz=118.34, fc_c10_mhz=112.06, fc_c11_mhz=106.42, fc_c12_mhz=101.31, fc_c13_mhz=96.664, fc_c14_mhz=92.412, fc_c15_mhz=88.511, coverage_error_pct=4.2581, gd_code=5, gd_flat_ns=3.0577, gd_variation_ns=0.040429
cell ss_cold_hivdd: gm_ms=1.1852, a0=143.22, gain_budget=0.066331, hd3_db=-50.701, phase_deg=1.7573, sat_margin_mv=22.066, pcas_v=1.0651, cmfb_margin_mv=623.66, gm_lowcm_ms=1.1577, gm_highcm_ms=1.2112, cout_ff=47.337, gm_drift_pct=0.66509, gm_large_err_pct=1.2201, itail_ua=307.79, cascode_margin_cold_mv=158.68, cascode_margin_hot_mv=148.63, cascode_margin_swing_mv=10.046, pair_margin_cold_mv=450.98, pair_margin_hot_mv=252.6, cin_cold_ff=40.703, cin_hot_ff=40.78, cin_drift_ff=0.0761, cout_cold_ff=48.59, cout_hot_ff=55.287, cout_drift_ff=6.6965
cell ff_hot_lovdd: gm_ms=1.1868, a0=101.3, gain_budget=0.093777, hd3_db=-69.754, phase_deg=2.2528, sat_margin_mv=24.665, pcas_v=0.95654, cmfb_margin_mv=682.02, gm_lowcm_ms=1.177, gm_highcm_ms=1.1761, cout_ff=56.898, gm_drift_pct=0.61062, gm_large_err_pct=1.5842, itail_ua=467.79, cascode_margin_cold_mv=133.37, cascode_margin_hot_mv=139.79, cascode_margin_swing_mv=6.42, pair_margin_cold_mv=417.52, pair_margin_hot_mv=205.73, cin_cold_ff=41.575, cin_hot_ff=41.666, cin_drift_ff=0.0909, cout_cold_ff=44.648, cout_hot_ff=50.915, cout_drift_ff=6.2671
cell tt_rc_high: gm_ms=1.184, a0=150.21, gain_budget=0.063244, hd3_db=-56.098, phase_deg=1.9972, sat_margin_mv=29.697, pcas_v=1.0145, cmfb_margin_mv=661.03, gm_lowcm_ms=1.1617, gm_highcm_ms=1.2026, cout_ff=49.123, gm_drift_pct=0.55659, gm_large_err_pct=1.4596, itail_ua=363.07, cascode_margin_cold_mv=140.98, cascode_margin_hot_mv=143.34, cascode_margin_swing_mv=2.359, pair_margin_cold_mv=438.17, pair_margin_hot_mv=228.97, cin_cold_ff=41.127, cin_hot_ff=41.188, cin_drift_ff=0.061, cout_cold_ff=46.661, cout_hot_ff=52.723, cout_drift_ff=6.0624
cell tt_rc_low: gm_ms=1.188, a0=147.15, gain_budget=0.064562, hd3_db=-56.193, phase_deg=2.0149, sat_margin_mv=28.909, pcas_v=1.014, cmfb_margin_mv=641.53, gm_lowcm_ms=1.166, gm_highcm_ms=1.2062, cout_ff=49.465, gm_drift_pct=0.75087, gm_large_err_pct=1.4596, itail_ua=364.84, cascode_margin_cold_mv=145.22, cascode_margin_hot_mv=144.69, cascode_margin_swing_mv=0.525, pair_margin_cold_mv=436.21, pair_margin_hot_mv=230.09, cin_cold_ff=41.107, cin_hot_ff=41.15, cin_drift_ff=0.043, cout_cold_ff=46.84, cout_hot_ff=53.602, cout_drift_ff=6.7614
cell ss_cold_rc_low: gm_ms=1.1844, a0=116.29, gain_budget=0.081692, hd3_db=-47.504, phase_deg=1.8859, sat_margin_mv=13.491, pcas_v=0.70955, cmfb_margin_mv=365.05, gm_lowcm_ms=1.1547, gm_highcm_ms=1.2106, cout_ff=50.15, gm_drift_pct=0.82672, gm_large_err_pct=-100, itail_ua=303.64, cascode_margin_cold_mv=167.04, cascode_margin_hot_mv=151.36, cascode_margin_swing_mv=15.68, pair_margin_cold_mv=445.07, pair_margin_hot_mv=252.41, cin_cold_ff=40.695, cin_hot_ff=40.751, cin_drift_ff=0.0558, cout_cold_ff=48.742, cout_hot_ff=56.262, cout_drift_ff=7.5201
cell ss_hot_rc_low: gm_ms=1.192, a0=104.43, gain_budget=0.090967, hd3_db=-68.302, phase_deg=1.9126, sat_margin_mv=34.238, pcas_v=0.78499, cmfb_margin_mv=510.47, gm_lowcm_ms=1.1873, gm_highcm_ms=1.1846, cout_ff=63.446, gm_drift_pct=0.82672, gm_large_err_pct=1.062, itail_ua=510.93, cascode_margin_cold_mv=167.04, cascode_margin_hot_mv=151.36, cascode_margin_swing_mv=15.68, pair_margin_cold_mv=445.07, pair_margin_hot_mv=252.41, cin_cold_ff=40.695, cin_hot_ff=40.751, cin_drift_ff=0.0558, cout_cold_ff=48.742, cout_hot_ff=56.262, cout_drift_ff=7.5201
cell ff_cold_rc_high: gm_ms=1.1845, a0=160.6, gain_budget=0.059152, hd3_db=-45.998, phase_deg=2.1225, sat_margin_mv=22.419, pcas_v=1.2387, cmfb_margin_mv=805.82, gm_lowcm_ms=1.1529, gm_highcm_ms=1.2146, cout_ff=43.051, gm_drift_pct=0.38839, gm_large_err_pct=1.6605, itail_ua=281.5, cascode_margin_cold_mv=131.4, cascode_margin_hot_mv=139.12, cascode_margin_swing_mv=7.715, pair_margin_cold_mv=417.36, pair_margin_hot_mv=204, cin_cold_ff=41.602, cin_hot_ff=41.712, cin_drift_ff=0.1098, cout_cold_ff=44.442, cout_hot_ff=50.107, cout_drift_ff=5.665
cell ff_hot_rc_high: gm_ms=1.186, a0=174.28, gain_budget=0.054509, hd3_db=-64.651, phase_deg=2.2082, sat_margin_mv=31.982, pcas_v=1.3182, cmfb_margin_mv=947.17, gm_lowcm_ms=1.1758, gm_highcm_ms=1.1803, cout_ff=47.566, gm_drift_pct=0.38839, gm_large_err_pct=1.6974, itail_ua=466.32, cascode_margin_cold_mv=131.4, cascode_margin_hot_mv=139.12, cascode_margin_swing_mv=7.715, pair_margin_cold_mv=417.36, pair_margin_hot_mv=204, cin_cold_ff=41.602, cin_hot_ff=41.712, cin_drift_ff=0.1098, cout_cold_ff=44.442, cout_hot_ff=50.107, cout_drift_ff=5.665
row coverage, met on the schematic: 4.60805 % (at most 6) at ss_cold_rc_low; 8 values from 4.1543 to 4.6081
row group_delay, met on the schematic: 0.0479825 ns (at most 0.5) at ff_hot_lovdd; 8 values from 0.020562 to 0.047982
row dc_gain, met on the schematic: -0.827961 dB (at least -1.5, at most 1.5) at ff_hot_lovdd; 37 values from -0.82796 to -0.50642
row cmfb_phase_margin, met on the schematic: 47.5771 deg (at least 45) at ff_hot_rc_high; 8 values from 47.577 to 64.175
row gm_loop_phase_margin, met on the schematic: 73.1731 deg (at least 45) at ff_cold_rc_high; 8 values from 73.173 to 83.343
row rext_regulator_phase_margin, met on the schematic: 49.0877 deg (at least 45) at tt_rc_low; 8 values from 49.088 to 59.997
row startup, met on the schematic: 0.118409 % (at most 5) at tt_rc_low; 23 values from 4.2754e-05 to 0.11841
row coverage_input_cm, met on the schematic: 4.60935 % (at most 6) at ss_cold_rc_low cmoff=-0.1; 16 values from 4.1498 to 4.6094
row dc_gain_input_cm, met on the schematic: -0.902741 dB (at least -1.5, at most 1.5) at ff_hot_lovdd cmoff=0.1; 77 values from -0.90274 to -0.30651
row group_delay_input_cm, met on the schematic: 0.0492536 ns (at most 0.5) at ff_hot_lovdd cmoff=-0.1; 16 values from 0.020473 to 0.049254
row cell_gm, met on the schematic: 1.184 mS (at least 1.164, at most 1.236) at tt_rc_high; 8 values from 1.184 to 1.192
row cell_gm_input_cm, missed on the schematic: 1.1529 mS (at least 1.164, at most 1.236) at ff_cold_rc_high; 8 values from 1.1529 to 1.1873, 4 outside
row cell_gm_input_cm_high, met on the schematic: 1.17613 mS (at least 1.164, at most 1.236) at ff_hot_lovdd; 8 values from 1.1761 to 1.2146
row cell_a0, met on the schematic: 101.304 (at least 100) at ff_hot_lovdd; 8 values from 101.3 to 174.28
row cell_gain_budget, met on the schematic: 0.0937771 (at most 0.1) at ff_hot_lovdd; 8 values from 0.054509 to 0.093777
row cell_hd3, met on the schematic: -45.9982 dB (at most -42) at ff_cold_rc_high; 8 values from -69.754 to -45.998
row cell_phase, met on the schematic: 2.25283 deg (at most 3) at ff_hot_lovdd; 8 values from 1.7573 to 2.2528
row cell_saturation, missed on the schematic: 13.4912 mV (at least 50) at ss_cold_rc_low; 8 values from 13.491 to 34.238, 8 outside
row cell_pcas, met on the schematic: 0.709554 V (at least 0.25) at ss_cold_rc_low; 8 values from 0.70955 to 1.3182
row cell_cmfb_line, met on the schematic: 365.05 mV (at least 0) at ss_cold_rc_low; 8 values from 365.05 to 947.17
row cell_gm_drift, met on the schematic: 0.826717 % (at most 6) at ss_cold_rc_low; 8 values from 0.38839 to 0.82672
row cell_cascode_margin_swing, met on the schematic: 15.68 mV (at most 50) at ss_cold_rc_low; 8 values from 0.525 to 15.68
row cell_pair_margin_hot, met on the schematic: 203.996 mV (at least 50) at ff_cold_rc_high; 8 values from 204 to 252.6
row cell_cout_drift, missed on the schematic: 7.5201 fF (at most 5) at ss_cold_rc_low; 8 values from 5.665 to 7.5201, 8 outside
row cell_cin_drift, met on the schematic: 0.1098 fF (at most 5) at ff_cold_rc_high; 8 values from 0.043 to 0.1098
row node_common_mode, missed on the schematic: 39.3428 mV (at most 30) at ff_hot_rc_high; 8 values from 11.381 to 39.343, 4 outside
row cmfb_line_margin, met on the schematic: 71.411 mV (at least 50) at ff_cold_rc_high; 8 values from 71.411 to 174.37
row cmfb_loop_gain, missed on the schematic: 11.1738 dB (at least 20) at ss_hot_rc_low; 8 values from 11.174 to 18.354, 8 outside
row gm_loop_error, met on the schematic: -1.33333 % (at least -2, at most 2) at tt_rc_high; 8 values from -1.3333 to -0.66833
row gm_loop_amplifier_low, met on the schematic: 129.492 mV (at least 50) at ff_hot_lovdd; 8 values from 129.49 to 465.91
row gm_loop_amplifier_high, met on the schematic: 70.8219 mV (at least 50) at ff_hot_lovdd; 8 values from 70.822 to 778.27
row vcm_range, missed on the schematic: 0.999898 V (at least 1, at most 1.2) at ff_hot_lovdd; 8 values from 0.9999 to 1.1954, 1 outside
row startup_max_pad, met on the schematic: 0.118409 % (at most 5) at tt_rc_low; 8 values from 0.0018844 to 0.11841
row startup_max_pad_slow, met on the schematic: 0.00065867 % (at most 5) at ss_cold_rc_low; 8 values from 4.2754e-05 to 0.00065867
Not a sign-off. Schematic of ambgmc_bias, ambgmc_gmloop, ambgmc_ota, ambgmc_cmfb, ambgmc_bank; runs in build/signoff/crossed/spec
```
