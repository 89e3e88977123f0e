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
Every MOSFET is simulated as the finger that is drawn, with its copy count,
from one finger table. Biquad 3 with its two banks is drawn
(`layout/ambgmc_biquad3.py`) from the same table, and the chain is simulated
with its extracted netlist. A Verilog-A model, fitted to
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

The table comes from `signoff run signoff/ambgmc.toml` on revision ae1981f
(2026-12-21, 8 cores), printed by `python3 doc/results_table.py` from that
run's `values.csv`, and the biquad3_q rows from `signoff run
signoff/ambgmc_biquad3.toml` on the same revision. Each
figure is the worst at its corner, over every code, input common mode and
mismatch sample that the row covers. Every bench that runs the whole filter
(`ac`, `tempco`, `thd`, `noise`, `supply`, `step`, `eye`, `startup`,
`gmloop`, `cmfb`, `model`) used the extracted biquad 3, with its fingers
merged as drawn, and the other blocks as schematics with estimated wire
loads. signoff labels these figures "schematic" because not every block is
drawn. The `cell` bench uses schematics only. The model rows compare the
Verilog-A model, fitted in the same run, with the transistor chain. Stretch
rows gate nothing. The four common-mode rows were not judged, because the
`cmfb` post stops at ss_hot (below); the table gives the figures that the
deck printed at the other corners, and node_common_mode and
cmfb_line_margin also at ss_hot. `doc/datasheet.md` gives the figures of the
earlier circuit with the records that CI does not make.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coverage | <= 6 % | 4.61 | 4.59 | 4.16 | 4.43 | 4.27 |
| coverage_mismatch | <= 6 % | 4.67 |  |  |  |  |
| temperature_drift | <= 8 % | 2.27 |  | 2.78 |  | 2.47 |
| group_delay | <= 0.5 ns | 0.03 | 0.0209 | 0.0259 | 0.0486 | 0.0416 |
| group_delay_mismatch | <= 0.5 ns | 0.0829 |  |  |  |  |
| dc_gain | >= -1.5 and <= 1.5 dB | -0.533 | -0.66 | -0.713 | -0.531 | -0.519 |
| dc_gain_mismatch | >= -1.5 and <= 1.5 dB | -1.22 |  |  |  |  |
| thd | <= -32 dB | -44.1 | -38.6 | -49.3 | -35.9 | -49.7 |
| thd_mismatch | <= -32 dB | -41.4 |  |  |  |  |
| thd_stretch | <= -38 dB (stretch) | -44.1 | -38.6 | -49.3 | -35.9 | -49.7 |
| noise | <= 1.0 mV | 0.753 | 0.635 | 0.905 | 0.63 | 0.907 |
| supply_current | <= 14 mA | 11.4 |  |  |  |  |
| eye | >= 90 % | 99.9 |  |  |  |  |
| step | <= 5 % | 0.00224 | 0.00309 | 0.000341 | 0.00195 | 0.000288 |
| cmfb_phase_margin | >= 45 deg | 57.7 | 63.8 |  | 55.3 | 47.7 |
| gm_loop_phase_margin | >= 45 deg | 79.2 | 80.8 | 82.6 | 76.5 | 78.5 |
| rext_regulator_phase_margin | >= 45 deg | 53.8 | 57.9 | 61.4 | 46.8 | 51.3 |
| startup | <= 5 % | 0.0265 | 0.0516 | 0.824 | 0.0288 | 0.00196 |
| model_cutoff | <= 5 % | 1.97 | 2.53 | 1.42 | 1.27 | 1.07 |
| model_delay_all_codes | <= 0.5 ns (stretch) | 0.104 | 0.104 | 0.102 | 0.096 | 0.0947 |
| coverage_input_cm | <= 6 % | 4.61 | 4.59 | 4.17 | 4.43 | 4.27 |
| dc_gain_input_cm | >= -1.5 and <= 1.5 dB | -0.696 | -0.887 | -0.759 | -0.763 | -0.577 |
| group_delay_input_cm | <= 0.5 ns | 0.03 | 0.0211 | 0.0268 | 0.0487 | 0.0418 |
| thd_input_cm | <= -32 dB | -43.9 | -38.5 | -47.5 | -35.8 | -48 |
| cell_gm | >= 1.164 and <= 1.236 mS (stretch) | 1.19 | 1.18 | 1.19 | 1.19 | 1.19 |
| cell_gm_input_cm | >= 1.164 and <= 1.236 mS (stretch) | 1.16 | 1.15 | 1.19 | 1.16 | 1.18 |
| cell_gm_input_cm_high | >= 1.164 and <= 1.236 mS (stretch) | 1.2 | 1.21 | 1.18 | 1.22 | 1.19 |
| cell_a0 | >= 100 (stretch) | 149 | 119 | 113 | 158 | 169 |
| cell_gain_budget | <= 0.1 | 0.0638 | 0.0799 | 0.084 | 0.0601 | 0.0561 |
| cell_hd3 | <= -42 dB (stretch) | -56.1 | -47.7 | -68 | -46.1 | -64.3 |
| cell_phase | <= 3 deg (stretch) | 2.01 | 1.85 | 1.83 | 2.13 | 2.22 |
| cell_saturation | >= 50 mV (stretch) | 29.4 | 14.4 | 36.1 | 21.8 | 31.1 |
| cell_pcas | >= 0.25 V (stretch) | 1.01 | 0.709 | 0.786 | 1.24 | 1.32 |
| cell_cmfb_line | >= 0 mV (stretch) | 653 | 380 | 531 | 788 | 922 |
| cell_gm_drift | <= 6 % (stretch) | 0.647 | 0.665 | 0.665 | 0.611 | 0.611 |
| cell_cascode_margin_swing | <= 50 mV | 1.15 | 10 | 10 | 6.42 | 6.42 |
| cell_pair_margin_hot | >= 50 mV | 230 | 253 | 253 | 206 | 206 |
| cell_cout_drift | <= 5 fF | 6.35 | 6.7 | 6.7 | 6.27 | 6.27 |
| cell_cin_drift | <= 5 fF | 0.0532 | 0.0761 | 0.0761 | 0.0909 | 0.0909 |
| node_common_mode | <= 30 mV | 11.8 | 30.5 | 31.0 | 16.2 | 38.6 |
| cmfb_line_margin | >= 50 mV | 113 | 78.5 | 173 | 72.1 | 162 |
| cmfb_loop_gain | >= 20 dB | 16.5 | 15.0 |  | 18.4 | 17.1 |
| gm_loop_error | >= -2 and <= 2 % | -1.19 | -1.58 | -0.988 | -1.08 | -0.6 |
| gm_loop_error_mismatch | <= 2 % | 3.6 |  |  |  |  |
| gm_loop_amplifier_low | >= 50 mV | 325 | 476 | 245 | 386 | 90.2 |
| gm_loop_amplifier_high | >= 50 mV | 440 | 445 | 188 | 666 | 321 |
| gm_loop_amplifier_low_mismatch | >= 50 mV | 312 |  |  |  |  |
| gm_loop_amplifier_high_mismatch | >= 50 mV | 411 |  |  |  |  |
| vcm_range | >= 1.0 and <= 1.2 V | 1.1 | 1.06 | 1.02 | 1.17 | 1.14 |
| eye_cold | >= 90 % |  | 99.3 |  |  |  |
| step_settling | <= 8.5 ns | 5.01 | 5.24 | 5.07 | 5.08 | 4.88 |
| step_settling_overdrive | <= 8.5 ns (stretch) | 30.4 | 30.3 | 7.36 | 31.3 | 8.33 |
| startup_max_pad | <= 5 % | 0.0265 | 0.0516 | 0.479 | 0.0126 | 0.00196 |
| startup_max_pad_slow | <= 5 % | 0.000275 | 6.6e-05 | 0.000237 | 0.000567 | 0.000122 |
| biquad3_q (drawn block, extracted) | >= 0.98 and <= 1.06 | 1.02 | 1.01 | 1.01 | 1.02 | 1.02 |
| biquad3_q_code0 (extracted) | >= 0.98 and <= 1.06 | 1.04 | 1.04 | 1.02 | 1.04 | 1.04 |
| biquad3_q_code15 (extracted) | >= 0.98 and <= 1.06 | 1.01 | 1.00 | 0.998 | 1.01 | 1.01 |

The run ended SIGNOFF FAIL before `signoff/pending` was brought up to date,
and every row that failed is now listed there (printed by CI), with its best
figure and its attempts in `doc/failures.md`: cmfb_phase_margin,
node_common_mode, cmfb_line_margin and cmfb_loop_gain (below),
cell_cout_drift (6.7 fF against 5 fF per unit) and gm_loop_error_mismatch
(3.60%). Both planted circuit faults were caught, and every operating point
converged without ngspice's transient fallback.
`signoff/ambgmc_biquad3.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the
three Q rows and its planted layout fault).

At ss_hot, node B of biquad 3 and node A form a positive common-mode loop
through the forward and feedback cells, so Tian's loop gain of node B's line,
opened on its own, reads -6600 at 1 Hz. The closed loops hold its nodes 31 mV
from vcm, but the margin code refuses a negative loop gain at DC, as it
must for a latch, and the `cmfb` bench gives no figure there. Every node
sits within 12 mV of vcm at tt and within 38.6 mV at every corner, and every
cmfb line at least 72 mV inside its range.

`.ci/run` on a fresh clone of 65c80a0 in a sibling folder, with an empty
HOME, ended SIGNOFF OPEN for the filter (584 s of wall time, 62.3 CPU
minutes) and SIGNOFF PASS for the drawn block (59 s, 3.4 CPU minutes), 65.6
CPU minutes in all against the budget of 200 that lets a 2-core machine
finish inside CI's 120 minutes, and no operating point needed ngspice's
transient fallback. The sign-off of ae1981f behind the table took 769 s of wall
time on 8 cores. `python3
doc/bench_times.py` gives the minutes of each bench from its run folders.
Each run is one ngspice process on one thread, and the folders' file times
give its length. The fault rows rerun their bench at every corner.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| ac | 35 | 33.2 | 1.1 min (ff_cold) |
| cell | 5 | 3.5 | 0.9 min (ff_hot) |
| cmfb | 5 | 1.9 | 0.4 min (ss_cold) |
| eye | 2 | 4.3 | 2.2 min (tt) |
| gmloop | 25 | 9.5 | 1.7 min (ss_cold) |
| model | 5 | 1.4 | 0.3 min (ss_cold) |
| noise | 5 | 0.9 | 0.2 min (ff_hot) |
| startup | 5 | 5.3 | 1.2 min (ff_cold) |
| step | 5 | 6.9 | 1.5 min (ff_cold) |
| supply | 1 | 0.2 | 0.2 min (tt) |
| tempco | 3 | 6.4 | 2.2 min (ff_hot_vdd_1.8) |
| thd | 25 | 14.4 | 1.2 min (ff_cold) |
| gmloop (fault gmloop_sink_width) | 5 | 3.6 | 1.2 min (tt) |
| model (fault ota_cascode_wire) | 5 | 1.2 | 0.3 min (ss_cold) |
| all | 131 | 92.7 | |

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

The `shipped_model` bench loads the committed set of each corner in exactly
this way and holds its cut-off within 5% of the transistor chain at codes 0,
7 and 15 (row shipped_model_cutoff), so a set left behind by a change to the
circuit fails the sign-off. Run `make record-tuning` after such a change.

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
| `cells/` | one SPICE subcircuit per block; `ambgmc.spice` is the top, and `ambgmc_sizes.spice` holds the finger table (finger width and count of every device role), which the layout script reads too |
| `layout/` | the klayout.db script of biquad 3 and its picture script |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | measurement code run after the benches |
| `tests/` | tests of the measurement, fitting and datasheet code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `model/` | Verilog-A model, its characterisation and model bench, the record commands, and parameter sets by corner |
| `records/` | configurations and scripts of the crossed corners, the model records, the code change record and the operating point fit |
| `doc/` | datasheet, design review, design failures, records, plots and their scripts |
