# Design failures

Each entry gives what failed, its cause and the fix. Figures name the bench
and corner that showed them. Entries under "Open" are limits still missed,
with each recorded attempt.

## Bias

**Core oscillated with 15 pF on rext.** The compensation device had its
drain on the mirror gate and its gate on vdd, so it added no capacitance. The
`startup` bench (1 us ramp, 15 pF) showed the reference current swinging
between 19 and 97 uA, and the 1 ms run did not finish. The gate now sits on
the mirror gate, which gives about 18 pF and a 79 ns core time constant
against 34 ns for rext with 17 pF.

**Core mirror too narrow at ss_hot.** With the PMOS mirror at W 3, L 2 its
gate fell to 0.155 V at ss_hot and the K device entered triode, which cut the
core gm by 33%. The mirror is now W 12.

**No model for a narrow pfet_01v8 at ss.** pfet_01v8 at W 0.42, L 20 has no
valid model at the ss corners and ngspice stopped. The start-up pull-up is a
pfet_01v8_lvt.

**Controlled load starved.** Short-L bias mirrors mismatched by channel-length
modulation, so the fixed loads took nearly all of the load current and the
CMFB-controlled part carried 3 uA. The mirrors are now L 0.5 and cascoded,
and the fixed part is 0.7 of the load.

## Transconductor and CMFB

**Integrator gain of 3.** With L 0.15 cascodes the output resistance gave an
A0 of 3. Longer cascodes and loads raised it to 121 at tt (`cell`, node B).

**CMFB phase margin 26 to 53 degrees.** The cmfb line carried too much gate
capacitance and the CMFB had too much gm. Shorter controlled loads (L 0.35)
and longer, narrower CMFB inputs (W 1, L 0.5) give at least 70 degrees at
every corner (`cmfb`).

**Output capacitance too large.** The wide single-finger cascodes put 67 fF
on each output at tt. Folding them (10 fingers for the PMOS cascode, 4 for the
NMOS cascode, shared drains) brought it to 49 fF (`cell`, `cout_ff`).

The notes below were taken with nbias forced from the bench until Gm was
1.2 mS, as the Gm loop will hold it.

**Quad re-centred for -40 C.** Raising the cross pair's tail from 1/8 to
1/3.5 of the main tail moved the third-order null to -40 C (-42.3 dB HD3 at
tt, 1.8 V), but the tail current at 27 C rose from 429 to 893 uA and at
125 C no nbias reached 1.2 mS, because the cross pair subtracts its gm. The
quad was replaced.

**Resistor degeneration too costly.** A res_high_po between split tails
reached -45 dB HD3 at ff_cold with 383 uA of tail current but needed 768 uA
at tt. The resistor is lowest at ff_cold, where the overdrive is also
lowest, so the degeneration is weakest where it is needed. The cell now uses
cross-gated triode MOS degeneration, whose ratio to the pair holds over
corners. With L 0.5 triode devices it had no null; at L 0.25 the null holds
from -40 to 125 C (`cell`, `hd3_db`).

**Bleed starved the cascode.** A bleed of 0.4 of the pair current starved
the NMOS cascode at the 90 uA signal peak at -40 C, and HD3 at ss_cold fell
from -42.1 to -40.7 dB. The bleed is 0.3.

**Node B common mode 160 mV high at ss_hot.** The load replica's tail copy
xn4 sat at 0.9 V of drain voltage against 0.2 V on the cell's tails, so the
fixed loads and the bleed carried more than the pair. The replica cascode
xn6 now takes its gate from vcm at the input pair's density, which holds xn4
at the tails' drain voltage (`cell` with node B's own CMFB, ss_hot).

**Controlled loads starved at ss_cold.** At L 0.35 the controlled loads
ran in weak inversion at 0.15 V of drain voltage against 0.62 V on the CMFB
diode, and drain-induced barrier lowering halved their current. Node B's
common mode sat 210 mV low (ss_cold). Both are now L 0.5, which leaves
-41 mV at ss_cold and +80 mV at ff_hot.

**CMFB phase margin 44 degrees.** Wider CMFB inputs (W 3 and 6) for a
smaller common-mode error and L 0.7 controlled loads pushed the crossover
past the cmfb line pole (`cmfb`, tt). The inputs are W 1.5 and the loads
L 0.5.

## Filter

**Cut-off 318 MHz at code 0 and Q 40% high.** Node A carries three
transconductor outputs and two inputs against one output and two inputs on
node B, so the fixed capacitance of node A was about twice that of node B
(412 and 199 fF at tt). CA/CB then moved from 1.49 at code 0 to 1.18 at
code 15, and the excess phase of the cells raised Q by a further 12% at
code 0. The Bessel response flattened and widened (`ac` at tt: 318 to
109 MHz, group delay variation 0.65 ns). The bank of node B is now scaled by
the ratio of the fixed parts, so CA/CB holds at every code, and the damping
was trimmed for Q at code 7 (kq 3.37, 2.58, 1.09). The `ac` bench at tt then
gives 212 to 88 MHz, coverage error 3.9% and 0.13 ns of group delay
variation.

**Output common mode held high after a code change at ss_cold.** A code
change from 0 to 15 lifted the output common mode by 0.45 V, and before the
banks were rescaled it was still 0.5 V high 50 ns later (`step`, ss_cold).
With the rescaled banks it returns within 10 mV in 27 ns. The record of the
code change now runs for 140 ns after the change.

## Benches

**THD codes lost.** The `thd` deck built its code list in a control
variable, which dropped the leading zero, so the files were named
`thd_c0.txt` and `thd_c7.txt` and the post script read only code 15. The deck
now pads the code, and the post script fails on a file whose code is not two
digits.

**Temperature loop did not run.** A control loop variable named `temp`
collides with the simulator's own option of that name. The loop variable was
renamed.

**Common-mode source loaded vcm.** In the cell bench a source referenced to
vcm pushed current into the vcm divider and raised vcm from 1.10 to 1.25 V.
The bench sources are now referenced to ground.

## Open

**Cut-off drift over temperature (temperature_drift).** At 1.8 V the unit
Gm falls from 1.305 mS at -40 C to 1.067 mS at 125 C at tt (`cell`,
`gm_drift_pct` 19.8%), and the filter's cut-off moves 38% (tt) to 45%
(ff_hot) against 8% (`tempco`). Three causes add up: the K = 4 core runs in
strong inversion with mobility degradation, so its gm times rext falls from
0.976 to 0.886; the main pair runs at 0.93 of the core's current density
with 0.3 V of source-to-body voltage; and the quad's second pair, near weak
inversion, keeps its gm while the main pair's falls, and it is subtracted.
Attempts:

1. Core in moderate inversion (W 16, L 0.5, and W 4, L 0.25). The core's own
   gm times rext became flat (1.138 to 1.125), but the cell still drifted
   because of the pair and the quad.
2. Main pair at exactly the core's density (L 0.25). The cell tracked
   within 4%, but the pair's overdrive at -40 C fell to 0.06 V and the cell's
   HD3 became -23 dB. Restoring the overdrive brought the drift back to 20%.
3. Degeneration of the core's unit device at the pair's resistance per
   width. With a triode MOS the core's degeneration exceeded rext and the
   core did not start; with res_high_po the drift was still 25%, because the
   core equation then rests on a difference of about 70 mV.

A degenerated pair whose replica sits inside the core, sized so that the
resistance in the core's equation stays well below rext, is the next
candidate. It changes the architecture and needs its own review.

**DC gain at the hot corners (dc_gain).** The node B integrator gain is 19
at ss_hot and 24 at ff_hot against 100 (`cell`, `a0`), so each biquad loses
about kq/A0 and the chain reads -3.2 dB at ss_hot (`ac`). The PMOS cascode
was in triode at ss_hot (Vds 0.25 V against Vdsat 0.28 V). Attempt 1: a
wider pcas diode raised pcas by 90 mV, which put every device in saturation
at ss_hot (margin 23 mV) but only raised a0 from 19 to 24 there and lowered
it from 121 to 96 at tt, so it was reverted. The cascodes' intrinsic gain at
125 C, not headroom alone, limits a0.
Attempt 2: the cell was rebuilt for the current the Gm loop sets, with
nbias forced for 1.2 mS and vcm at 1.0 V at ss_hot. A cascoded bleed now
carries 0.3 of the pair current into the cascode sources, so the output
stack runs at 0.7 of it. The loads are L 1.0 at 0.19 V of Vdsat, and the
PMOS cascode is L 0.6. Node B's a0 is 106 at ss_hot and 134 at ff_hot, and
`gain_budget` (the sum of k/A0 over the biquads and the I2V) is 0.089 at
ss_hot against 0.1. With the present bias core `ac` gives -0.61 dB at
ss_hot and -0.64 dB at ff_hot. The tails still have only 15 mV above Vdsat
at ss_hot (0.18 V against the 0.12 V budget), because their density must
match the core's diode xn3 while that diode sets nbias. Once the Gm loop
drives nbias, the tails can be widened about 2.2 times.

**THD at the cold corners (thd).** The chain gave -30.2 dB at ss_cold and
-31.7 dB at ff_cold at code 15 (`thd`), because the quad's third-order null
was set at 27 C (-63.6 dB HD3 in `cell` at tt) and moved to -36 dB at
-40 C. Every attempt below was run with nbias forced for 1.2 mS.
Attempt 1: the quad re-centred for -40 C reached -42.3 dB there, but at
twice the tail current at 27 C, and it could not reach 1.2 mS at 125 C.
Attempt 2: res_high_po degeneration reached -45 dB at ff_cold with 768 uA
of tail current at tt, against 429 uA for the quad.
Attempt 3: cross-gated triode degeneration (pair W 14, triode W 5.08, both
L 0.25) gives -42.1 dB HD3 at ss_cold, -43.0 dB at ff_cold, -42.6 dB at
-40 C and -58.1 dB at 125 C (tt, 1.8 V), with 433 uA per cell at tt. Its
large-signal Gm at 100 mV stays within 0.8% of the small-signal Gm. With
the present bias core the chain gives -36.1 dB at ss_cold and -38.5 dB at
ff_cold at code 15 (`thd`), which meets the specification's -32 dB. The
stretch -38 dB is missed at ss_cold by 1.9 dB.
