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
chain is simulated with its extracted netlist. A Verilog-A model, fitted to
the transistors at each corner, runs the long records. The datasheet is
`doc/datasheet.md`.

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

The table comes from one run of `.ci/run` on a fresh clone of revision
0864e03 (2026-12-21), printed by `python3 doc/results_table.py` from that
run's `values.csv`. Each figure is the worst at its corner, over every code,
input common mode and mismatch sample that the row covers. Every bench that
runs the whole filter (`ac`, `tempco`, `thd`, `noise`, `supply`, `step`,
`eye`, `startup`, `gmloop`, `model`) used the extracted biquad 3, with its
fingers merged as drawn, and the other blocks as schematics with estimated
wire loads. signoff labels these figures "schematic" because not every block
is drawn. The `cell` and `cmfb` benches use schematics only. The model rows
compare the Verilog-A model, fitted in the same run, with the transistor
chain. biquad3_q is the extracted block alone, from `signoff run
signoff/ambgmc_biquad3.toml` in the same run. Stretch rows gate nothing.
`doc/datasheet.md` gives the figures of the earlier circuit with the records
that CI does not make.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coverage | <= 6 % | 4.71 | 4.68 | 4.05 | 4.41 | 4.57 |
| coverage_mismatch | <= 6 % | 4.78 |  |  |  |  |
| temperature_drift | <= 8 % | 6.97 |  | 6.53 |  | 8.92 |
| group_delay | <= 0.5 ns | 0.0766 | 0.133 | 0.341 | 0.129 | 0.117 |
| group_delay_mismatch | <= 0.5 ns | 0.147 |  |  |  |  |
| dc_gain | >= -1.5 and <= 1.5 dB | -0.487 | -0.516 | -1.03 | -0.435 | -0.646 |
| dc_gain_mismatch | >= -1.5 and <= 1.5 dB | -0.88 |  |  |  |  |
| thd | <= -32 dB | -43.5 | -35.9 | -41.6 | -36.5 | -48 |
| thd_mismatch | <= -32 dB | -36.5 |  |  |  |  |
| thd_stretch | <= -38 dB (stretch) | -43.5 | -35.9 | -41.6 | -36.5 | -48 |
| noise | <= 1.0 mV | 0.775 | 0.647 | 0.855 | 0.655 | 0.924 |
| supply_current | <= 14 mA | 13.1 |  |  |  |  |
| eye | >= 90 % | 99.9 |  |  |  |  |
| step | <= 5 % | 0.0341 | 0.109 | 1.24 | 0.011 | 0.00126 |
| cmfb_phase_margin | >= 45 deg | 67.5 | 81 | 73.5 | 66.6 | 53.8 |
| gm_loop_phase_margin | >= 45 deg | 86.2 | 85.5 | 88.5 | 83.4 | 87.1 |
| rext_regulator_phase_margin | >= 45 deg | 54.3 | 58.5 | 59.2 | 48.9 | 51.9 |
| startup | <= 5 % | 0.00977 | 0.241 | 3.39 | 0.00126 | 0.00189 |
| model_cutoff | <= 5 % | 2.11 | 0.998 | 1.01 | 0.754 | 3.17 |
| model_delay_all_codes | <= 0.5 ns (stretch) | 0.196 | 0.216 | 0.208 | 0.215 | 0.219 |
| coverage_input_cm | <= 6 % | 4.71 | 4.68 | 4.07 | 4.41 | 4.58 |
| dc_gain_input_cm | >= -1.5 and <= 1.5 dB | -0.58 | -0.674 | -1.42 | -0.616 | -0.689 |
| group_delay_input_cm | <= 0.5 ns | 0.0766 | 0.133 | 0.428 | 0.13 | 0.117 |
| thd_input_cm | <= -32 dB | -43.3 | -35.6 | -40.2 | -36.4 | -47.7 |
| cell_gm | >= 1.164 and <= 1.236 mS (stretch) | 1.2 | 1.2 | 1.2 | 1.21 | 1.21 |
| cell_gm_input_cm | >= 1.164 and <= 1.236 mS (stretch) | 1.19 | 1.18 | 1.24 | 1.18 | 1.2 |
| cell_gm_input_cm_high | >= 1.164 and <= 1.236 mS (stretch) | 1.21 | 1.21 | 1.15 | 1.23 | 1.2 |
| cell_a0 | >= 100 (stretch) | 176 | 154 | 76 | 185 | 156 |
| cell_gain_budget | <= 0.1 | 0.0532 | 0.0607 | 0.123 | 0.0507 | 0.0599 |
| cell_hd3 | <= -42 dB (stretch) | -50.4 | -42.1 | -52.1 | -43.3 | -65.9 |
| cell_phase | <= 3 deg (stretch) | 2.79 | 3 | 2.72 | 2.86 | 2.66 |
| cell_saturation | >= 50 mV (stretch) | 45.9 | 27.8 | 25.6 | 34.2 | 14.3 |
| cell_pcas | >= 0.25 V (stretch) | 0.976 | 0.692 | 0.71 | 1.22 | 1.25 |
| cell_cmfb_line | >= 0 mV (stretch) | 651 | 404 | 510 | 799 | 895 |
| cell_gm_drift | <= 6 % (stretch) | 0.311 | 0.302 | 0.302 | 0.299 | 0.299 |
| gm_loop_error | >= -2 and <= 2 % | 0.115 | 0.0442 | 0.045 | 0.63 | 0.421 |
| gm_loop_error_mismatch | <= 2 % | 3.44 |  |  |  |  |
| gm_loop_amplifier_low | >= 50 mV | 368 | 502 | 316 | 417 | 155 |
| gm_loop_amplifier_high | >= 50 mV | 406 | 418 | 125 | 643 | 269 |
| gm_loop_amplifier_low_mismatch | >= 50 mV | 352 |  |  |  |  |
| gm_loop_amplifier_high_mismatch | >= 50 mV | 382 |  |  |  |  |
| vcm_range | >= 1.0 and <= 1.2 V | 1.1 | 1.06 | 1.02 | 1.17 | 1.14 |
| eye_cold | >= 90 % |  | 99.5 |  |  |  |
| step_settling | <= 8.5 ns | 5.18 | 5.37 | 7.32 | 5.2 | 6.42 |
| step_settling_overdrive | <= 8.5 ns (stretch) | 22.5 | 52.4 | 7.49 | 23.8 | 5.81 |
| startup_max_pad | <= 5 % | 0.00935 | 0.241 | 3.17 | 0.00126 | 0.00155 |
| startup_max_pad_slow | <= 5 % | 0.000184 | 0 | 0.000192 | 0.00044 | 0.000367 |
| biquad3_q (drawn block, extracted) | >= 0.98 and <= 1.06 | 1.04 | 1.03 | 0.994 | 1.02 | 1.03 |

`signoff run signoff/ambgmc.toml` ended SIGNOFF OPEN: every row met except
temperature_drift (8.92% at ff_hot), cell_gain_budget (0.123 at ss_hot) and
gm_loop_error_mismatch (3.44%), which are listed with their reasons, best
figures and recorded attempts in `signoff/pending` (printed by CI) and
`doc/failures.md`, and both planted circuit faults were caught. Every
operating point of the run converged without ngspice's transient fallback.
`signoff/ambgmc_biquad3.toml` ended SIGNOFF PASS (DRC, LVS, extraction,
biquad3_q and its planted layout fault).

The whole `.ci/run` took 17 minutes on 8 cores. The filter's sign-off took
921 s of wall time and 98.0 CPU minutes, and the drawn block's 58 s and 3.3
CPU minutes, 101.3 CPU minutes in all, within the budget of 200 CPU minutes
that lets a 2-core machine finish inside CI's 120 minutes. `python3 doc/bench_times.py` gives the minutes of
each bench from its run folders. Each run is one ngspice process on one
thread, and the folders' file times give its length. The fault rows rerun
their bench at every corner.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| ac | 35 | 35.0 | 2.1 min (ff_cold) |
| cell | 5 | 1.5 | 0.5 min (ff_hot) |
| cmfb | 5 | 6.5 | 1.5 min (ff_cold) |
| eye | 2 | 5.1 | 2.7 min (tt) |
| gmloop | 25 | 3.7 | 0.6 min (ff_cold) |
| model | 5 | 1.5 | 0.4 min (ff_cold) |
| noise | 5 | 1.1 | 0.3 min (ff_cold) |
| startup | 5 | 7.6 | 2.6 min (ff_hot) |
| step | 5 | 8.8 | 2.7 min (ff_cold) |
| supply | 1 | 0.3 | 0.3 min (tt) |
| tempco | 3 | 7.9 | 3.3 min (ff_hot_vdd_1.8) |
| thd | 25 | 14.2 | 1.3 min (ff_cold) |
| gmloop (fault gmloop_sink_width) | 5 | 3.3 | 1.4 min (ff_cold) |
| model (fault ota_cascode_wire) | 5 | 1.5 | 0.4 min (ff_cold) |
| all | 131 | 97.9 | |

The drawn biquad 3 holds its nodes 82 to 182 mV above vcm at every corner,
because its fingers fall in narrower bins of the kit's models than the
schematic's whole widths. No row measures node common modes, so this stands
in `signoff/pending` (biquad3_common_mode) and in `doc/failures.md` until
the layout or the schematic is mended.

`make crossed` runs the shortest bench of each block at the crossings of
process, supply, temperature and passives that the locked corners leave out.
Its record is `doc/records/crossed.md`, and the rows that miss only there are
listed in `doc/failures.md` and `signoff/pending`.

## Model

`model/` holds a Verilog-A model of the filter for OpenVAF and ngspice. The
transconductor (`ambgmc_ota.va`) has Gm, a third-order term, a second pole
on an internal node, output conductance, input and output capacitance and a
series branch (cs through rs) on each output for the inner node of its
output stack. The bank (`ambgmc_bank.va`) switches among its 16
capacitances per side by its code pins. `ambgmc_model.spice` wires them as
the chain is wired, into the subcircuit `ambgmc_model`, which has the pins
of `ambgmc`. The `model` bench fits every parameter at each corner from
simulations of the blocks (each transconductor size, the banks, the CMFB
inputs, with the Gm loop setting the bias and the wiring of the extracted
biquad 3), runs the model at all 16 codes and the transistor chain at codes
0, 7 and 15, and prints `fc_error_pct` and `gd_variation_ns`.

To use the model in your own ngspice chain, compile the two sources, load
them with `pre_osdi` at the top of your control section, and include the
netlist with the parameter set of your corner, which `make record-tuning`
writes to `model/params/`:

```
openvaf model/ambgmc_ota.va -o ambgmc_ota.osdi
openvaf model/ambgmc_bank.va -o ambgmc_bank.osdi
```

```
.include model/ambgmc_model.spice
.include model/params/tt.spice
.control
pre_osdi ambgmc_ota.osdi
pre_osdi ambgmc_bank.osdi
.endc
xfilter inp inn outp outn code0 code1 code2 code3 rext vcm vdd vss ambgmc_model
```

The model holds vcm with an ideal source and does not model rext, the
supply current, noise, start-up or the common-mode loops. Its only
nonlinearity is the third-order term, so it gives HD3 and not HD2 or hard
compression.

## Commands

Run every bench at the typical corner and print every figure, met or missed:

```
make
```

Each bench runs as its own `signoff sim` at tt, as many at once as the
machine has cores (`make JOBS=4` to change that), and prints its figures and
rows as it finishes. The whole table follows at the end. The job fails only
when a bench cannot run, never for a missed row.

Run the tests of the measurement, fitting, loop-margin and datasheet code:

```
make test
```

Both commands first install numpy, scipy, matplotlib and pytest for
`python3`, and KLayout's module for `$PYTHON_EXE`, where they are missing
(`make deps`). `make layout` draws biquad 3 into `build/gds/` (the main job
and the sign-off do this first). `make signoff` runs the whole sign-off of
the filter. `.ci/run` runs `make deps`, the tests and the layout, then
`signoff run` on both configurations, and prints the wall time and CPU
minutes of each.

The benches start every operating point from the hints in
`benches/ambgmc_nodeset.spice` and `benches/ambgmc_nodeset_bias.spice`,
because Newton does not find the Gm loop's operating point from a zero start
(`doc/failures.md`, Sign-off time). `make nodeset` refits them after a change
to the circuit. A deck that includes them must set the temperature parameter
`tnode` (`alterparam tnode = $temp`, then `reset`) before it solves, and a
deck built on `benches/ambgmc_fixture.spice` sets the code with
`alterparam ncode = N` and `reset`.

These targets write the records in `doc/records/` that CI does not make,
each with the command, date and revision of its run, failures included:

| Target | Record |
|---|---|
| `make record-tuning` | cut-off and group delay of all 16 codes at the five corners from the model, codes 0, 7 and 15 beside it on transistors, the model's parameter sets in `model/params/` and `doc/plots/response.png` |
| `make record-thd` | THD of the model at tt against output amplitude and tone frequency at codes 0, 7 and 15, one point beside it on transistors |
| `make record-eye` | the eye at both bit rates on transistors at tt, `doc/plots/eye.png` |
| `make record-codechange` | the output common mode after a code change from 0 to 15 while the filter runs, at the five corners |
| `make crossed` | the shortest bench of each block at the crossed corners |
| `make record-signoff` | the tables of the last `signoff run` of both configurations |

`make datasheet` then builds `doc/datasheet.md` from the committed records.

## Sign-off

The project needs the `signoff` command, the sign-off tool installed on the
machine (`signoff help`). `signoff/ambgmc.toml` holds the filter (kind
models, locked limits in `signoff/ambgmc.limits.toml`), and
`signoff/ambgmc_biquad3.toml` holds the drawn biquad 3 (kind analog: DRC,
LVS, extraction and the locked row biquad3_q). The last line of a run is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

Other tools: ngspice 45, OpenVAF (the model), KLayout's Python module, Magic
and netgen (run by signoff), the SKY130A PDK under `$PDK_ROOT`, GNU make and
Python 3 with numpy, scipy, matplotlib and pytest.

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
mode for a while, which the common-mode loops remove (recovery recorded by
`make record-codechange` in `doc/records/codechange.md`).

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `ambgmc.spice` is the top |
| `layout/` | the klayout.db script of biquad 3 and its picture script |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | measurement code run after the benches |
| `tests/` | tests of the measurement, fitting and datasheet code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `model/` | Verilog-A model, its characterisation and model bench, the record commands, and parameter sets by corner |
| `records/` | configurations and scripts of the crossed corners, the model records, the code change record and the operating point fit |
| `doc/` | datasheet, design review, design failures, records, plots and their scripts |
