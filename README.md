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

The table comes from the CI run of revision 1a11a02 (2026-12-22, 8 cores):
`.ci/run` on a fresh clone in a sibling folder with an empty HOME, which runs
`signoff run` on both configurations. `python3 doc/results_table.py` printed
it from that run's `values.csv`, and the biquad3_q rows come from the run of
`signoff/ambgmc_biquad3.toml`. Each figure is the worst at its corner, over
every code, input common mode and mismatch sample that the row covers. Every
bench that runs the whole filter (`ac`, `tempco`, `thd`, `noise`, `supply`,
`step`, `eye`, `startup`, `startup_mismatch`, `gmloop`, `cmfb`, `model`,
`shipped_model`) used the extracted biquad 3, with its fingers merged as
drawn, and the other blocks as schematics with estimated wire loads.
signoff labels these figures "schematic" because not every block is drawn.
The `cell` bench uses schematics only. The model rows compare the Verilog-A
model with the transistor chain, fitted in the same run (model_cutoff) or
loaded from `model/params` (shipped_model_cutoff). Stretch rows gate
nothing. The four common-mode rows were not judged, because the `cmfb` post
stops at ss_hot (below). The table gives the figures that the deck printed
at the other corners, and node_common_mode and cmfb_line_margin also at
ss_hot. `doc/datasheet.md` is built from the records of this run and from
the tuning, distortion and eye records of f733fc4.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| coverage | <= 6 % | 4.61 | 4.59 | 4.16 | 4.43 | 4.27 |
| coverage_mismatch | <= 6 % | 4.65 |  |  |  |  |
| temperature_drift | <= 8 % | 2.27 |  | 2.78 |  | 2.47 |
| group_delay | <= 0.5 ns | 0.03 | 0.0209 | 0.0259 | 0.0486 | 0.0416 |
| group_delay_mismatch | <= 0.5 ns | 0.152 |  |  |  |  |
| dc_gain | >= -1.5 and <= 1.5 dB | -0.533 | -0.66 | -0.713 | -0.531 | -0.519 |
| dc_gain_mismatch | >= -1.5 and <= 1.5 dB | -1.49 |  |  |  |  |
| thd | <= -32 dB | -44.1 | -38.6 | -49.3 | -35.9 | -49.7 |
| thd_mismatch | <= -32 dB | -33.8 |  |  |  |  |
| thd_stretch | <= -38 dB (stretch) | -44.1 | -38.6 | -49.3 | -35.9 | -49.7 |
| noise | <= 1.0 mV | 0.753 | 0.635 | 0.905 | 0.63 | 0.907 |
| supply_current | <= 14 mA | 11.4 |  |  |  |  |
| eye | >= 90 % | 99.9 |  |  |  |  |
| step (0 to +300 mV input) | <= 5 % | 0.00224 | 0.00309 | 0.000341 | 0.00195 | 0.000288 |
| cmfb_phase_margin | >= 45 deg | 57.7 | 63.8 |  | 55.3 | 47.7 |
| gm_loop_phase_margin | >= 45 deg | 79.2 | 80.8 | 82.6 | 76.5 | 78.5 |
| rext_regulator_phase_margin | >= 45 deg | 53.8 | 58 | 61.4 | 46.8 | 51.3 |
| startup | <= 5 % | 0.00654 | 0.0554 | 0.148 | 0.00205 | 0.00102 |
| model_cutoff | <= 5 % | 0.472 | 1.06 | 0.254 | 0.527 | 0.617 |
| model_delay_all_codes | <= 0.5 ns (stretch) | 0.0891 | 0.0892 | 0.0895 | 0.0956 | 0.0812 |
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
| cell_cascode_margin_swing | <= 50 mV | 1.14 | 10 | 10 | 6.43 | 6.43 |
| cell_pair_margin_hot | >= 50 mV | 230 | 253 | 253 | 206 | 206 |
| cell_cout_drift | <= 5 fF | 6.35 | 6.7 | 6.7 | 6.27 | 6.27 |
| cell_cin_drift | <= 5 fF | 0.0531 | 0.0761 | 0.0761 | 0.091 | 0.091 |
| node_common_mode | <= 30 mV | 11.8 | 30.5 | 31.0 | 16.2 | 38.6 |
| cmfb_line_margin | >= 50 mV | 113 | 78.5 | 173 | 72.1 | 162 |
| cmfb_loop_gain | >= 20 dB | 16.5 | 15.0 |  | 18.4 | 17.1 |
| gm_loop_error | >= -2 and <= 2 % | -1.19 | -1.58 | -0.988 | -1.08 | -0.6 |
| gm_loop_error_mismatch | <= 2 % | 4.47 |  |  |  |  |
| gm_loop_amplifier_low | >= 50 mV | 325 | 476 | 245 | 386 | 90.2 |
| gm_loop_amplifier_high | >= 50 mV | 440 | 445 | 188 | 666 | 321 |
| gm_loop_amplifier_low_mismatch | >= 50 mV | 312 |  |  |  |  |
| gm_loop_amplifier_high_mismatch | >= 50 mV | 411 |  |  |  |  |
| vcm_range | >= 1.0 and <= 1.2 V | 1.1 | 1.06 | 1.02 | 1.17 | 1.14 |
| eye_cold | >= 90 % |  | 99.3 |  |  |  |
| step_settling | <= 8.5 ns | 5.01 | 5.24 | 5.07 | 5.08 | 4.88 |
| step_settling_overdrive | <= 8.5 ns (stretch) | 30.4 | 30.3 | 7.36 | 31.3 | 8.33 |
| startup_max_pad | <= 5 % | 0.00654 | 0.0554 | 0.105 | 0.00205 | 0.00102 |
| startup_max_pad_slow | <= 5 % | 0.000275 | 6.6e-05 | 0.000237 | 0.000567 | 0.000122 |
| shipped_model_cutoff | <= 5 % | 0.472 | 1.06 | 0.254 | 0.527 | 0.617 |
| startup_mismatch | <= 200 mV | 45.6 | 50.4 |  | 35.6 |  |
| release_mismatch | <= 200 mV | 45.6 | 50.3 |  | 35.6 |  |
| biquad3_q (drawn block, extracted) | >= 0.98 and <= 1.06 | 1.02 | 1.01 | 1.01 | 1.02 | 1.02 |
| biquad3_q_code0 (extracted) | >= 0.98 and <= 1.06 | 1.04 | 1.04 | 1.02 | 1.04 | 1.04 |
| biquad3_q_code15 (extracted) | >= 0.98 and <= 1.06 | 1.01 | 1.00 | 0.998 | 1.01 | 1.01 |

The step row is the overshoot of the step from 0 to +300 mV differential
input, twice the nominal peak, where the cells compress and the response
does not ring. A step within the nominal swing overshoots as a Bessel
response does.

The run ended SIGNOFF OPEN, and every row that failed is listed in
`signoff/pending` (printed by CI), with its best figure and its attempts in
`doc/failures.md`: cmfb_phase_margin, node_common_mode, cmfb_line_margin and
cmfb_loop_gain (below), cell_cout_drift (6.7 fF against 5 fF per unit) and
gm_loop_error_mismatch (4.47%). Both planted circuit faults were caught, and
every operating point converged without ngspice's transient fallback.
`signoff/ambgmc_biquad3.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the
three Q rows and its planted layout fault).

At ss_hot, node B of biquad 3 and node A form a positive common-mode loop
through the forward and feedback cells, so Tian's loop gain of node B's line,
opened on its own, reads -6600 at 1 Hz. The closed loops hold its nodes 31 mV
from vcm, but the margin code refuses a negative loop gain at DC, as it
must for a latch, and the `cmfb` bench gives no figure there. Every node
sits within 12 mV of vcm at tt and within 38.6 mV at every corner, and every
cmfb line at least 72 mV inside its range.

The filter took 905 s of wall time and 111.7 CPU minutes, and the drawn block
92 s and 4.9 CPU minutes, 116.6 CPU minutes in all against the budget of 200
that lets a 2-core machine finish inside CI's 120 minutes. `python3
doc/bench_times.py` gives the minutes of each bench from its run folders.
Each run is one ngspice process on one thread, and the folders' file times
give its length. The fault rows rerun their bench at every corner.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| ac | 35 | 24.6 | 0.9 min (tt_sample_9) |
| cell | 5 | 2.0 | 0.5 min (ss_hot) |
| cmfb | 5 | 1.6 | 0.3 min (ff_cold) |
| eye | 2 | 3.8 | 2.0 min (ss_cold) |
| gmloop | 25 | 7.4 | 0.7 min (ss_hot) |
| model | 5 | 1.1 | 0.3 min (ss_cold) |
| noise | 5 | 0.7 | 0.2 min (ff_cold) |
| shipped_model | 5 | 0.6 | 0.1 min (ff_cold) |
| startup | 5 | 4.6 | 1.0 min (tt) |
| startup_mismatch | 48 | 40.5 | 1.1 min (ss_cold_sample_10) |
| step | 5 | 5.5 | 1.1 min (ss_cold) |
| supply | 1 | 0.2 | 0.2 min (tt) |
| tempco | 3 | 5.2 | 1.8 min (ss_hot_vdd_1.8) |
| thd | 25 | 10.2 | 1.0 min (ss_hot) |
| gmloop (fault gmloop_sink_width) | 5 | 2.5 | 0.5 min (tt) |
| model (fault ota_cascode_wire) | 5 | 1.1 | 0.3 min (ff_cold) |
| all | 184 | 111.6 | |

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
