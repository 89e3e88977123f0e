# ambgmc

ambgmc is a sixth-order linear-phase (Bessel) gm-C low-pass filter in SKY130
for the front end of a 155 to 270 Mb/s optical receiver. It sits between the
variable-gain amplifier and the analog equalizer, runs from one 1.8 V supply
(1.62 to 1.98 V, -40 to 125 C) and tunes its cut-off from 100 to 200 MHz with
a 4-bit capacitance code. Every capacitor node carries a binary bank of
nfet_01v8 inversion-mode varactors whose shared source and drain sit on the
differential virtual ground and are switched between the rails, so no switch
is in series with a signal node. The unit transconductor is a differential
pair linearised by cross-gated triode degeneration. A Gm reference loop holds
a replica of four unit cells at 2.4/(2 rext), 1.2 mS with the 2.0 kohm
off-chip resistor, so the cut-off does not move with process or temperature
through Gm. The IP is transistor level, kit devices only, and has no logic.
Biquad 3 with its two banks is drawn (`layout/ambgmc_biquad3.py`), and the
chain is simulated with its extracted netlist.

```
      ambgmc_bias: start-up core, vcm string with dV taps, load and cascode bias
      ambgmc_gmloop: replica of 4 unit cells, rext regulator, error amplifier -> nbias
                  |               |                |               |
 inp ──► [V2I ─► biquad 1] ─► [V2I ─► biquad 2] ─► [V2I ─► biquad 3] ─► [I2V] ──► outp
 inn ──►  Q 0.51, 1.60 fc      Q 0.61, 1.69 fc      Q 1.02, 1.91 fc      gm load ──► outn
               ▲ banks A, B         ▲ banks A, B         ▲ banks A, B (drawn)
 code[3:0] ────┴────────────────────┴────────────────────┘
```

![Layout of biquad 3](doc/ambgmc_biquad3_layout.png)

## Results

The figures below were read from the bench logs of one run of `.ci/run` on a
fresh clone of this revision (2026-12-20), with biquad 3 as its extracted
layout in every chain bench and the other blocks as schematics with
estimated wire loads. That run had not finished its last benches (`cell`,
the Gm loop's mismatch samples and the planted faults) when this page was
written, so those rows are not in the table; `python3 doc/results_table.py`
prints every row after a whole `signoff run signoff/ambgmc.toml`. The model
rows are not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coverage | <= 6 % | 4.02 | 4.08 | 3.41 | 4.08 | 3.79 |
| coverage_mismatch (20 samples) | <= 6 % | 6.68 | | | | |
| temperature_drift | <= 8 % | 7.65 | | 7.37 | | 9.49 |
| group_delay | <= 0.5 ns | 0.076 | 0.120 | 0.339 | 0.139 | 0.124 |
| dc_gain | -1.5 to 1.5 dB | -0.49 | -0.51 | -1.04 | -0.44 | -0.66 |
| thd (codes 0, 7, 15) | <= -32 dB | -44.0 | -36.6 | -42.2 | -37.0 | -48.3 |
| thd_mismatch (10 samples, code 15) | <= -32 dB | -36.1 | | | | |
| noise | <= 1.0 mV | 0.800 | 0.669 | 0.880 | 0.675 | 0.953 |
| supply_current | <= 14 mA | 13.09 | | | | |
| step | <= 5 % | 0.031 | 0.111 | 1.28 | 0.012 | 0.001 |
| step_settling | <= 8.5 ns | 5.17 | 5.36 | 7.34 | 5.19 | 6.44 |
| cmfb_phase_margin | >= 45 deg | 68.0 | 82.1 | 74.1 | 74.1 | 66.5 |
| gm_loop_phase_margin | >= 45 deg | 98.8 | 96.8 | 96.1 | 95.4 | 95.4 |
| gm_loop_error | -2 to 2 % | 0.10 | 0.06 | 0.02 | 0.63 | 0.33 |
| vcm_range | 1.0 to 1.2 V | 1.101 | 1.061 | 1.018 | 1.172 | 1.139 |
| startup | <= 5 % | 0.011 | 0.097 | 3.00 | 0.060 | 0.001 |
| biquad3_q (drawn block) | 0.98 to 1.06 | 1.043 | 1.039 | 1.003 | 1.030 | 1.035 |

The biquad3_q figures come from `signoff run signoff/ambgmc_biquad3.toml` on
the same layout. The Gm loop's spread over 20 mismatch samples was 3.27%
(1 sigma) in a separate `signoff sim ... gmloop --samples 20` run of the
loop, against the 2% budget.

Rows not met, and parts not yet built (the Verilog-A model, its planted
fault and the datasheet), are listed with their reasons and best figures in
`signoff/pending`, which CI prints. The drawn biquad 3 passes its own
sign-off (`signoff/ambgmc_biquad3.toml`: DRC, LVS, extraction and biquad3_q
from 1.00 to 1.04 at the five corners).

## Commands

Run every bench at the typical corner and print every figure, met or missed
(it fails only when a bench cannot run):

```
make
```

Run the tests of the measurement code:

```
make test
```

`make layout` draws biquad 3 into `build/gds/` (the main job and the sign-off
do this first). `make signoff` runs the whole sign-off of the filter.
`make crossed` runs the shortest bench of each block at the crossed corners
and records the output in `doc/records/crossed.md`; CI does not run it.
`.ci/run` installs the Python packages, runs the tests, draws the layout and
runs `signoff run` on both configurations.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the
machine (`signoff help`). `signoff/ambgmc.toml` holds the filter (kind
models, locked limits in `signoff/ambgmc.limits.toml`), and
`signoff/ambgmc_biquad3.toml` holds the drawn biquad 3 (kind analog: DRC,
LVS, extraction and the locked row biquad3_q). The last line of a run is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Other tools: ngspice 45, KLayout's Python module, Magic and netgen (run by
signoff), the SKY130A PDK under `$PDK_ROOT`, GNU make and Python 3 with
numpy, scipy and pytest.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode vcm +/- 0.1 V, 300 mVpp differential nominal |
| outp, outn | output | differential output into 150 fF per side |
| code0 to code3 | input | capacitance code, CMOS levels, static; code 0 is the highest cut-off |
| rext | analog | 2.0 kohm off-chip resistor to vss, held at about 0.2 V; at most 15 pF in total on the pin |
| vcm | output | common-mode reference for the driving stage, 1.0 to 1.2 V over the supply range |
| vdd, vss | supply | 1.62 to 1.98 V |

Gm follows 2.4/(2 rext), so a different rext scales every cut-off by the
inverse ratio. A code change while the filter runs moves the output common
mode for a while, which the common-mode loops remove (recovery printed by the
`step` bench).

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `ambgmc.spice` is the top |
| `layout/` | the klayout.db script of biquad 3 and its picture script |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | measurement code run after the benches |
| `tests/` | tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `records/` | configuration of the crossed corners |
| `doc/` | design review, design failures, records and the results table script |
