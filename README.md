# ambgmc

ambgmc is a sixth-order linear-phase (Bessel) gm-C low-pass filter in SKY130
for the front end of a 155 to 270 Mb/s optical receiver. It sits between the
variable-gain amplifier and the analog equalizer, runs from one 1.8 V supply
(1.62 to 1.98 V, -40 to 125 C) and tunes its cut-off from 100 to 200 MHz with
a 4-bit capacitance code. Every capacitor node carries a binary bank of
nfet_01v8 inversion-mode varactors whose shared source and drain sit on the
differential virtual ground and are switched between the rails, so no switch
is in series with a signal node. Gm is set by a constant-gm bias from an
off-chip resistor. The IP is transistor level, kit devices only, and has no
logic.

```
             vcm, nbias, pbias, ncas, pcas (ambgmc_bias, referred to rext)
                  |               |                |               |
 inp ──► [V2I ─► biquad 1] ─► [V2I ─► biquad 2] ─► [V2I ─► biquad 3] ─► [I2V] ──► outp
 inn ──►  Q 0.51, 1.60 fc      Q 0.61, 1.69 fc      Q 1.02, 1.91 fc      gm load ──► outn
               ▲ banks A, B         ▲ banks A, B         ▲ banks A, B
 code[3:0] ────┴────────────────────┴────────────────────┘
```

## Results

Worst figure of each row at each corner, from the schematic netlists, as
printed by `python3 doc/results_table.py` after
`signoff run signoff/ambgmc.toml` on this revision (2026-12-20). Rows with samples hold the
20 (or 10) fixed-seed mismatch samples at tt. The `_input_cm` rows run with
the source 0.1 V below and above vcm. Stretch rows gate nothing.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coverage | <= 6 % | 3.9 | 3.87 | 30.3 | 3.7 | 21.3 |
| coverage_mismatch | <= 6 % | 4.38 |  |  |  |  |
| temperature_drift | <= 8 % | 38.2 |  | 34.7 |  | 44.8 |
| group_delay | <= 0.5 ns | 0.129 | 0.129 | 0.0416 | 0.152 | 0.0217 |
| group_delay_mismatch | <= 0.5 ns | 0.143 |  |  |  |  |
| dc_gain | >= -1.5 and <= 1.5 dB | -0.65 | -0.456 | -3.24 | -0.504 | -2.86 |
| dc_gain_mismatch | >= -1.5 and <= 1.5 dB | -0.859 |  |  |  |  |
| thd | <= -32 dB | -49.6 | -30.2 | -43.6 | -31.7 | -40.3 |
| thd_mismatch | <= -32 dB | -36.4 |  |  |  |  |
| thd_stretch | <= -38 dB (stretch) | -49.6 | -30.2 | -43.6 | -31.7 | -40.3 |
| noise | <= 1.0 mV | 0.732 | 0.625 | 0.735 | 0.606 | 0.728 |
| supply_current | <= 14 mA | 10.1 |  |  |  |  |
| eye | >= 90 % | 99.1 |  |  |  |  |
| step | <= 5 % | 0.0723 | 0.111 | 1.9 | 0.0232 | 1.88 |
| cmfb_phase_margin | >= 45 deg | 72.7 | 87.4 | 101 | 70 | 83 |
| startup | <= 5 % | 0.000775 | 0.00684 | 0.00476 | 9.66e-05 | 0.000637 |
| model_cutoff | <= 5 % | not run |  |  |  |  |
| model_delay_all_codes | <= 0.5 ns (stretch) | not run |  |  |  |  |
| coverage_input_cm | <= 6 % | 3.92 | 3.96 | 30.9 | 3.7 | 21.4 |
| dc_gain_input_cm | >= -1.5 and <= 1.5 dB | -0.761 | -0.64 | -3.64 | -0.539 | -3.06 |
| group_delay_input_cm | <= 0.5 ns | 0.129 | 0.13 | 0.0893 | 0.152 | 0.024 |
| thd_input_cm | <= -32 dB | -48.3 | -30 | -43.9 | -31.6 | -40.3 |
| cell_gm | >= 1.164 and <= 1.236 mS (stretch) | 1.2 | 1.23 | 0.992 | 1.37 | 1.12 |
| cell_gm_input_cm | >= 1.164 and <= 1.236 mS (stretch) | 1.2 | 1.2 | 0.954 | 1.36 | 1.13 |
| cell_gm_input_cm_high | >= 1.164 and <= 1.236 mS (stretch) | 1.18 | 1.22 | 0.95 | 1.37 | 1.09 |
| cell_a0 | >= 100 (stretch) | 121 | 152 | 18.7 | 154 | 23.9 |
| cell_hd3 | <= -42 dB (stretch) | -63.6 | -35.6 | -49.6 | -36.5 | -47.3 |
| cell_phase | <= 3 deg (stretch) | 3.5 | 3.8 | 4.11 | 3.13 | 3.33 |
| cell_saturation | >= 50 mV (stretch) | 94.5 | 72.8 | -30 | 77.1 | 37.3 |
| cell_pcas | >= 0.25 V (stretch) | 0.822 | 0.584 | 0.553 | 1.08 | 1.03 |
| cell_cmfb_line | >= 0 mV (stretch) | 674 | 511 | 551 | 806 | 816 |
| cell_gm_drift | <= 6 % (stretch) | 19.8 | 20.6 | 20.6 | 19 | 19 |
| startup_max_pad | <= 5 % | 8.61e-05 | 0.0014 | 0.000926 | 2.15e-05 | 0.000127 |
| startup_max_pad_slow | <= 5 % | 0 | 6.74e-05 | 1.79e-14 | 2.15e-05 | 0 |

Rows not yet met, and parts not yet built, are listed with their reasons in
`signoff/pending`. The Verilog-A model, the drawn biquad, the planted faults
and the datasheet are not built yet.

## Commands

Run every bench at the typical corner and print its results:

```
make
```

Run the tests of the measurement code:

```
make test
```

`make signoff` runs the whole sign-off (five corners and the mismatch
samples, about 8 minutes on 8 cores). `.ci/run` installs the Python packages,
runs the tests and the whole sign-off.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the
machine (`signoff help`). It runs every bench at each corner and sample and
holds each figure to the locked limits in `signoff/ambgmc.limits.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Other tools: ngspice 45, the SKY130A PDK under `$PDK_ROOT`, GNU make and
Python 3 with numpy, scipy and pytest.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode vcm +/- 0.1 V, 300 mVpp differential nominal |
| outp, outn | output | differential output into 150 fF per side |
| code0 to code3 | input | capacitance code, CMOS levels, static; code 0 is the highest cut-off |
| rext | analog | 2.0 kohm off-chip resistor to vss; at most 15 pF in total on the pin |
| vcm | output | common-mode reference (0.61 vdd) for the driving stage |
| vdd, vss | supply | 1.62 to 1.98 V |

A code change while the filter runs moves the output common mode by up to
0.45 V, which the common-mode loops remove within about 30 ns (`step` bench).

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `ambgmc.spice` is the top |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | measurement code run after the benches |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review and design failures |
