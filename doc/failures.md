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

## Gm loop

**Reference current 36% low at ss_hot.** The first rext regulator was an
NMOS source follower driven by a PMOS-input amplifier whose inputs sat at
vref (0.18 V). The follower's gate needed vref plus one Vgs, which is above
the highest output of a PMOS pair whose sources sit at vref plus one Vsg, so
the amplifier ran out of range and rext settled at 0.134 V against 0.207 V
at tt and 0.036 V at ss_hot (`gmloop`). The amplifier now drives an NMOS
common-source device into the PMOS mirror's diode, xmr feeds rext from the
mirror gate, and the input pair is a pfet_01v8 with its body on its sources.
rext now sits within 0.4% of vref at every corner.

**Gm 6.5% low at tt.** The reference mirror's master fed rext at 0.2 V while
its outputs sat at vcm, so channel-length modulation at L = 1 left the
injected current 6.4% short (`gmloop` operating point: 229.6 and 235.1 uA
against 248.3 uA). The mirrors are now L = 4, and the widths of xm1, xm2 and
xm4 are trimmed by 1.5%, 1.2% and -0.6% for their drain voltages, which
holds the ratios within 0.1% at every corner but ss_hot.

**Start-up took 8 us after a 1 us ramp.** With 28 pF on nbias the error
amplifier's few microamperes slewed nbias at 0.16 V/us, and on the way up
the replica outputs sat below the amplifier's input range (`startup`, tt,
tail current still 2 uA at 4 us). A tail-density detector now drives a
start-up device onto nctl until the tails carry about a quarter of their
current, and the loop settles within 3 us at tt.

**Loop gain 46 dB.** The symmetric error amplifier had about 2.5 Mohm at its
output, so the loop gain was 46 dB at tt and 33 dB at ff_hot against the
60 dB budget, and a longer output device only traded gain for crossover. Its
output devices are now cascoded from local bias diodes, and a 10 kohm load
between the replica outputs keeps the replica's output pole far above the
crossover: 75 to 83 dB at tt and the cold corners, 60 dB at ff_hot
(`gmloop`).

**Second operating point with nbias at 1.4 V.** In one mismatch sample at
tt the operating point settled with nbias at 1.405 V and both replica outputs
at 1.58 V. The derived loads then outrun the tails, the error amplifier sees
no difference and nothing pulls nbias back (`gmloop`, 20 samples, Gm
+28.6%). A transient from that point stayed there for 20 us. A latch release
now pulls nctl down when rp carries less than a quarter of the current of a
matched device at vcm. A first version compared rn with vdd and ran in
normal operation at ss_cold (Gm -16%), and a second compared rn, which rises
when Gm is low, so it pushed the loop the wrong way. rp rises only when Gm
is too high, so the release now acts with the loop's own sign.

**Start-up aid and latch release pulled against each other.** With the
aid also pulling the pbias line down, the operating point at ss_cold settled
with the aid half on, both replica outputs at vdd and the release pulling
nctl down (`startup`, ss_cold, tail 21.7 uA against 164 uA). The release is
now disabled while the aid runs.

**Slow start at the slow corners.** After a 1 us ramp the tail current was
still 68% off at ss_cold and 11% at ss_hot 2.8 us later (`startup`). The
rext regulator slewed its 15 pF compensation with 9 uA, and the pbias line,
which carries the gates of every load, slewed at 0.3 V/us. The regulator's
pair is now two 18 uA halves degenerated by 16 kohm with 30 pF, the load
bias replicas run at three times their former current, the core's
compensation is 3 pF now that its resistor is on chip, and the error
amplifier's degeneration is 35 kohm. The worst start-up figure is 2.9% at
ss_hot. The crossover is then 0.37 MHz at ss_hot and 1.42 MHz at ff_cold,
which is 20 times below the slowest CMFB crossover there (28.7 MHz, node B
of biquad 2 at code 15) against the 30 times of the plan.

**Regulator rang with 15 pF at ff_cold.** A start-up kick on the
regulator's compensated node, and later the undegenerated 36 uA pair, left
rext ringing between 0.12 and 0.24 V at 4 us with 15 pF on the pin
(`startup`, ff_cold). The kick was removed and the pair degenerated.

**Regulator margin 44.97 degrees at ff_cold with 15 pF.** The first loop
gain of the rext regulator (its amplifier, follower and mirror, broken at the
follower's gate) read 51.0 degrees at tt and 44.97 degrees at ff_cold with
15 pF on the pin, crossing at 1.73 MHz. A compensation device of W 300 in
place of 200 (about 45 pF) gave 56.3 degrees, but the slower ao node left the
reference current 11.4% off after a 1 us ramp at ss_hot and 6.0% at ss_cold,
so it was reverted. A longer degeneration resistor (21 in place of 16 kohm)
lowers the amplifier's gm without slowing its slew, and gives 48.9 degrees at
ff_cold and 54.3 to 59.2 elsewhere with 15 pF (`gmloop`), with start-up
within 3.39% at ss_hot (2.50% before, `startup`).

**Bias latched dead with mismatch at -40 C.** With the kit's local
mismatch on every device (`startup_mismatch`, 16 samples a corner, code 15,
2 pF on rext), six samples at ff_cold and one at tt stayed with every node
near vdd after a 1 us ramp, one at ff_cold and two at ss_cold after a 1 ms
ramp, and four at ss_cold 20 us after release from the dead state (801 mV
from vcm at worst). The start-up detector trips only 20 to 55 mV below the
live nbias at -40 C. With sg high, xsb pulled pbias 80 to 100 mV low, the
fixed loads outran the tails, both replica outputs railed, and the error
amplifier saw no difference while xsu held nbias just under the trip. xsb
is removed, so the aid acts on nctl alone and a replica short of Gm always
shows it. Every sample is live at tt, ss_cold and ff_cold (at most 50 mV
from vcm, sg at most 65 mV in the live state), and the start-up itself is
faster (`startup` 0.15% at ss_hot against 0.82%, at most 0.04% at the
crossed corners). Removing a device shifts every later device's mismatch
draw. With xsb's drain on vss, which keeps the earlier draws, the mismatch
rows at tt read as before (Gm loop error 3.60% sigma, DC gain -1.22 dB).
With xsb removed they read 4.47% and -1.49 dB on the new draws (`signoff
sim ... ac gmloop thd --corner tt --samples 20`).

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

**Eye codes picked with the input at -150 mV.** The `eye` deck swept the
codes with the first level of the pattern on the input, -150 mV differential.
At ss_cold the compressed cells then read cut-offs of 63 to 144 MHz against 92
to 218 MHz at zero input, so the deck ran 155 Mb/s at code 4 and 270 Mb/s at
code 0, far above 0.7 times each rate, and read openings of 99.1% and 97.7%.
The pattern is now held at zero during the sweeps. The deck picks codes 11
and 2 at ss_cold and reads 96.5% and 96.7%. At tt the codes and openings did
not change.

**Step record too short to settle.** The step record ended 35 ns after the
step, but the step from 0 to 300 mV needs 27 ns to settle within 1% at
ss_cold, so the final level taken from the last 10% of the record read 0.5%
low and the overshoot read 0.11% in place of 0.01%. The record now runs for
95 ns after the step.

**Slow step tail at the cold corners.** The step from 0 to 300 mV reached
only 0.895 of its final value 10 ns after the edge and settled within 1% in
26.6 ns at ss_cold and 19.8 ns at ff_cold, against 10.5 ns at tt and 7.4 ns at
ss_hot (`step`). The bias lines are not the cause. At ss_cold nbias, ncas,
pcas and pbias move by 0.5, 0.6, 1.1 and 0.4 mV and recover within 60 to
100 ns, and with ideal sources on those lines and on vcm the settling time
stays at 29 ns. The tail grows with the step and is absent at 30 mV (5.4 ns).
The step holds every cell near 300 mV differential, twice the nominal input
peak, where the unit cell keeps 13% of its small-signal Gm at ss_cold (48% at
tt, 77% at ss_cold with 150 mV). Biquad 1 then settles at the rate of its
compressed feedback transconductor, with node A at 2 to 5 mV while node B
creeps from 229 to 280 mV between 5 and 35 ns after the edge. The step from
-150 to +150 mV, the full nominal swing, settles in 7.5 ns at ss_cold. The
`step` deck now runs both steps, `step_settling` judges the full-swing step,
and `step_settling_overdrive` prints the other as a stretch row.

**Eye bench past its time limit.** In CI the `eye` runs at tt and ss_cold
stopped at the 15-minute limit and gave no value. With the extracted
biquad 3 each transient ran 270 bits (16 lead-in bits and two periods of
PRBS7) with a 40 ps maximum step, and a run of 143 bits at 40 ps also
passed 15 minutes at tt on this machine under load. The pattern is now 16
lead-in bits and one period of 127, which holds every run of up to 7 equal
bits, and the maximum step is 100 ps, a 37th of the 270 Mb/s bit. The run
at tt took 6 minutes and read 99.8% at 155 Mb/s and 99.9% at 270 Mb/s
(`signoff sim signoff/ambgmc.toml eye --corner tt`).

## Sign-off time

**Operating points through the transient fallback.** In the CI run of
4ce54a6, 8 of 12 benches converged only by ngspice's transient fallback. At
ss_cold every code of the `ac` run failed dynamic gmin stepping, true gmin
stepping and source stepping before a transient op finished, which took 8.2
minutes for one `ac` run, and at tt every operating point needed dynamic
gmin stepping. Three things stood in Newton's way, found with op-only copies
of the `ac` deck under signoff's own start-up file (`ngbehavior=hsa`; a deck
run without it converges differently).
- The Gm loop's error amplifier sets nbias with about 85 dB of DC gain on a
  cascoded output, so the whole filter's current balance hangs on one node.
  Its start-up detector and latch release are comparators of a microampere
  or less, and with gmin stepping stalled near 0.6 uS at ss_cold they sat
  mid-swing (kl at 0.99 V, sh at 1.10 V against 0 and 1.54 V at the
  solution), with the release pulling against the loop.
- The PMOS gate lines (pbias, pcas, cmr, the cmfb lines, the error
  amplifier's mirror) move by 0.2 to 0.36 V between corners. Hints at the
  typical design values, written against the rail that each node follows,
  converged directly at tt, ss_hot, ff_cold and ff_hot but not at ss_cold.
  There Newton converged only from within about a quarter of the distance
  between the tt and ss_cold solutions, for the bias and Gm loop alone as
  well as for the whole filter.
- At tt, 1.8 V and -40 C the `tempco` runs of every code with bit 2 set still
  fell back. One such transient op, rerun by hand, ended with the Gm loop
  off (kl at 1.79 V, every tail off), the wrong state that the fallback can
  leave. Newton converged directly once the banks' sd nodes were hinted at
  the levels that the code drives.

The hints are now `.nodeset` lines in `benches/ambgmc_nodeset.spice` (the
filter as `xdut`) and `benches/ambgmc_nodeset_bias.spice` (the bias and Gm
loop at the top of the cell, biquad and cmfb decks). `make nodeset` writes
both with `records/nodeset_fit.py`, which fits each node as a + b vdd +
c tnode + d sw_vth0_sky130_fd_pr__pfet_01v8_lvt over 11 operating points
(the five corners, the same at 1.8 V, and tt at -40 and 125 C), with a
largest residual of 31 mV. The last term is the kit's PMOS threshold shift of
the process corner. Each deck sets `tnode` to its own temperature, and the
fixture takes the code as the parameter `ncode`, which sets the code pins and
the hints on the sd nodes of biquads 1 and 2, so each code is set by
`alterparam` and `reset`. Biquad 3 has no sd hints, because its inner names
differ between the drawn block and its schematic. A `reset` costs about 2.7 s,
so an `ac` run now takes about 50 s in place of 10 s without the sd hints,
and in place of up to 8.2 minutes with the fallback. The `cell` bench and
the first points of the `startup` ramps still need gmin stepping, which is
not the fallback. A ramp starts at 0 V of supply, where every node of the
only solution is at 0 V whatever the hints say.

**Margins read from the first sweep point.** The `gmloop` and `cmfb` decks
took 180 degrees plus the phase at crossover less the phase at the first
point. The Gm loop's sweep started at 10 Hz, above its dominant pole near
55 Hz, so it read 95.4 degrees at ff_cold where a sweep from 0.01 Hz gives
84.3, and a loop with a negative T(0) would have passed as a margin. Both
decks now write Tian's Tv and Ti, and `measure/loop_post.py` requires T real
within 1 degree and above 1 at the first point, unwraps the phase from there
and fails otherwise. The sweeps start at 0.1 Hz (Gm loop), 1 Hz (regulator)
and 1 kHz (CMFB loops), where T is real within 0.12 degrees. With the new
lines the Gm loop reads 83.4 to 88.5 degrees and the worst CMFB loop 53.8
degrees at ff_hot, against 98.8 and 54.4 before. The old CMFB lines read 0.6
to 7.0 degrees high at ff_hot, loop by loop. Biquad 1's node A at ss_hot has
the smallest DC loop gain, 1.22 dB, close to the line that now fails.

**CMFB bench cost.** The `cmfb` deck swept 14 loops twice each from 100 kHz to
100 GHz at 20 points a decade (38 CPU minutes over the corners, 9.3 minutes
of it at ff_hot), and every AC redid an operating point that needed source
stepping. The sweep now runs from 1 kHz to 1 GHz, within 0.015 degrees of a
sweep at 40 points a decade at ff_hot, saves only the three vectors of each
loop, and starts from hints on the bias lines and on each loop's nodes. One
run takes 56 to 78 CPU seconds at the five corners.

**Gm loop samples.** The 20 mismatch samples of the `gmloop` deck need the Gm
error and the amplifier margins only. The deck reads `MC_MM_SWITCH` and skips
the loop sweeps in a sample, which gives the same sample figures as before.

**THD drive never checked.** The `thd` deck set the tone from the small-signal
gain at 20 MHz, so a compressing chain was driven below 300 mVpp and read
low distortion. The deck now takes a first record at a unity-gain tone with
200 ps steps, scales the tone once from its fundamental, and records again,
and `thd_post.py` fails when the fundamental is outside 300 mVpp +/- 3%. The
fundamental now lands at 299.3 to 299.9 mVpp, where the AC scaling left it
0.2 to 0.8% low.

**THD records longer than needed.** Each code settled three periods and kept
two at 25 ps. At ss_cold the two kept periods read alike (code 15: -36.046
and -36.049 dB, -36.048 from both), so the record now settles one period and
keeps one. The shortened record reads at most 0.07 dB worse, never better
(code 0: -41.970 to -41.907 dB, code 7: -38.489 to -38.449, code 15: -36.048
to -36.016, all at ss_cold with the AC-scaled tone). With the rescaled tone
one `thd` run at ss_cold took 116 CPU seconds, against 301 before.

**Coverage on a 1 MHz grid.** `ac_post.py` read the coverage error on targets
1 MHz apart, which misses the worst target by up to half a step. The error is
taken against the target, so the nearest code changes at the mean of two
adjacent cut-offs, and the worst targets are those means and the band ends.
Only those are evaluated now. At tt the figure moved from 4.698 to 4.710%, at
ss_cold from 4.646 to 4.679%.

**Code change judged by no row.** The `step` deck also changed the code from 0
to 15 while running and printed a recovery time that no row judged, in a
150 ns transient at 10 ps. It now lives in `make record-codechange`
(`doc/records/codechange.md`), and a `step` run at ss_cold takes 65 CPU
seconds, against 277. The step figures did not move (ss_cold: overshoot
0.1098%, settling 5.372 ns centred and 52.53 ns from 0 to 300 mV).

## Drawn fingers and common mode

The figures in this section come from `signoff sim signoff/ambgmc.toml BENCH
--schematic --samples 0` at the five corners, on the finger-true cells, with
biquad 3 as its schematic.

**Controlled loads copied the CMFB diode 23 to 40% short.** With every device
at its drawn finger, the whole filter's nodes sat 9 to 48 mV below vcm at tt
and ss_cold and 65 mV above it at ff_hot (`cmfb`). The controlled loads run
with 0.14 V (ss_cold) to 0.28 V (ff_hot) across them, while the CMFB diode
that they mirror sat at its full Vsg, so per finger they carried 40% less
current than the diode at ss_cold, 23% less at tt and the same at ff_hot. The
CMFB then had to move its line by a different amount at each corner, and
with a diode-loaded CMFB gain near 0.8 the nodes moved with it. Each diode
of the CMFB now has a cascode on pcas, as the loads do, which holds its drain
near the loads' own drain voltage. The nodes then sat within 15 mV at four
corners and 42 mV high at ff_hot.

**Fewer fixed-load replica fingers moved every node down.** Before the
diodes were cascoded, the fixed-load replica went from 40 to 43 fingers to
take current off the fixed loads, and the nodes fell from -17 to -84 mV at
tt and to -110 mV at ss_cold (`cmfb`), because every corner's error moved
the same way. The replica went back to 40 fingers, and the cascoded diodes
above took the spread between corners out instead.

**Output stack too heavy at ff_hot.** The remaining 42 mV at ff_hot came from
the bleed and the fixed loads carrying 3 to 4% of the tail current more than
their replica predicts, because their drains sit lower than the replica's.
The bleed now takes a quarter of the pair current instead of a third, the
fixed-load replica is 38 fingers and the CMFB diode 3 fingers per unit, so
the controlled loads carry about 17% of the stack and the CMFB has more
current to steer. The nodes sit within 11 mV at tt, 15 mV at ss_cold, 24 mV
at ss_hot, 3 mV at ff_cold and 31 mV at ff_hot.

**Tails in triode at ss_hot, and a common-mode loop between nodes A and B.**
With 16 tail fingers of 3.69 um the tails kept -1 mV above Vdsat at ss_hot,
and their output conductance (0.47 mS a side) made each transconductor sink
more current as its input common mode rose. Node A's common mode feeds the
forward cell and node B's the feedback cell, so the two nodes form a
positive common-mode loop: at ss_hot the `cmfb` bench read Tian's loop gain
of node B's line as -2.4 to -5 at DC, and the operating point of biquad 3
alone could settle with node A at 1.34 V and node B at 0.60 V. The tails are
now 40 fingers, and the input pair (8 fingers of 2.6 um) and its
degeneration (4 of 1.78 um) are wider, so the pair's Vgs leaves the tails
120 mV above Vdsat at ss_hot. Node B's loop gain then reads 42 to 990 at
ss_hot, but its dominant pole lies below 1 kHz there, so the `cmfb` deck now
sweeps from 1 Hz.

**THD at ff_cold after the wider pair.** The wider pair runs at a lower
current for the same Gm (347 against 462 uA per cell at tt, `cell`), and the
NMOS cascode, which carries the pair current less the bleed, clipped at the
signal peak at -40 C: THD at code 15 read -32.7 dB at ff_cold (`thd`). With
the bleed at a quarter of the pair current it reads -35.6 dB. The pair to
triode ratio was recentred for -40 C at 2.92 (cell HD3 -44.0 dB at ss_cold
and -43.3 dB at ff_cold, `cell`).

**CMFB phase margin at ff_hot.** The larger controlled share raised the CMFB
loops' crossover, and node A of biquad 3 at code 0 read 41 degrees at ff_hot
(`cmfb`). Every CMFB now has one unit more than the cells it serves (node B
two, the I2V five), which raises the line pole, and the margin reads 45.6
degrees at ff_hot and 55.6 at tt on the schematic.

**Start-up at ss_hot slower with the wider tails.** The 40-finger tails added
about 20 pF to the nbias line beside the loop's 20 pF capacitor, and the
filter tail settled 5.6% off its operating point 3 us after a 1 us ramp at
ss_hot (`startup`). The capacitor on nbias is now about 3 pF, and the figure
reads 1.0%, with the Gm loop's phase margin 76.7 to 81.1 degrees
(`gmloop`, tt, ss_cold, ss_hot).

**Varactor fingers of 0.8 um carried their own wiring.** Drawn from the
finger table, every varactor finger had its own gate head, contact and strap,
about 1 fF against 1.5 fF of its own off capacitance, and the extraction
added about 500 fF to each side of node A. The pole of biquad 3 fell from 466
to 248 MHz at code 0 (`biquad`, tt, extracted against schematic). Each
bit's varactors are now rows of one gate net on a shared poly comb, ordered
ABBA and then BAAB, and the node lines run in met4 between the two halves of
the block with the quiet lines outside it. The extraction gives 148 and 152
fF on ap and an and 82 and 84 fF on outp and outn (pair coupling counted
twice), and the pole reads 374 MHz at code 0 against 472 MHz on the
schematic (`biquad`, tt).

**A Gm loop sample through the transient fallback, and DC gain with
mismatch.** The first sign-off of the finger-true cells with biquad 3 drawn
(before the tracking ncas) solved one `gmloop` mismatch sample (tt, sample
1) only through ngspice's transient fallback, and one `ac` sample read -1.60
dB of DC gain against -1.5 dB. The tracking ncas adds devices, which changes
every sample's mismatch draw, and the hints were refitted with it: the
sign-off of ae1981f solved every operating point without the fallback, and
its worst sample reads -1.22 dB. The gain spread over the 20 samples (-0.06
to -1.60 dB before) comes mostly from the Gm ratio of each biquad's V2I and
feedback cells, which the wider pair's lower overdrive makes more sensitive
to threshold mismatch, so the margin there is smaller than on the first
linearised cells (-0.88 dB).

**Cascode margin over temperature (fault 17).** With ncas a tap of the
supply string, the NMOS cascode's Vds - Vdsat fell from 259 to 122 mV
between -40 and 125 C at tt and 1.8 V (`cell`), and the cell's output
capacitance rose 10.8 fF. ncas now comes from a replica cascode finger at
about 1/300 of the cells' density, fed by one tail finger, whose source an
amplifier holds at vcm. A finger that far below the cells' density sits with
its source near the pinch-off voltage of its gate, which is where the cells'
cascodes leave saturation, so their margin holds near 0.14 V. Attempts on the
way:

1. The replica's source a divider step below vcm (margin 0.24 V). The swing
   was under 3 mV, but the margin grew with the supply, and at ff_hot the
   cell's Gm with its input 0.1 V above vcm fell to 1.08 mS.
2. The amplifier referred to vbot (margin 0.18 V). The cut-off drift at
   ff_hot rose from 6.77 to 7.06% on the cells of that time.
3. Referred to vcm, the margin swing is 1 to 10 mV at every process and the
   output capacitance moves 6.3 to 6.7 fF (`signoff run` of ae1981f). The rest
   of that drift sits on the PMOS cascodes and their source nodes, which the
   ncas bias cannot reach (cell_cout_drift, Open).

## Layout

**Contacts off the manufacturing grid.** The first GDS had 266 licon and 552
mcon spacing errors and contacts 0.175 um long (KLayout licon.2, ct.1_b,
ct.2; Magic mcon.2). Centring a contact column in a finger of odd width put
its centre on half the 5 nm grid, and each edge was then rounded on its own.
Contact centres, row starts and block centres are now snapped before the
edges are drawn.

**Latch-up distance in the banks.** Magic's LU.2 found 94 n-diffusion
points more than 15 um from a p-tap, in the middle of the widest varactor
rows, where the guard ring was the only tap. Every row now has a tap strip
below it, joined to the ring at both ends.

**LVS refused the cells' wire estimates.** With the `cwire*` lines of
biquad 3 removed, the check still found the ideal capacitors inside
`ambgmc_ota` (dp, dn, tm) and `ambgmc_bank` (p, n) and failed. Their values
do not matter, only their presence. `make layout` now writes the LVS
reference of the drawn block in `build/lvs/`, a copy of the three leaf cells
without their `cwire*` lines, and the cells themselves keep the estimates for
biquads 1 and 2 and the I2V.

**Q of the drawn biquad 4% high.** The first extraction gave Q 1.067 at tt
and 1.085 at ss_cold, and the pole moved from 269 to 226 MHz (`biquad`).
Node A carried 177 fF of wiring against 97 fF on node B, so CA/CB rose by
about 9%. Node A has five cell terminals against two on node B, it ran twice
as far along the bus, and its two sides coupled by 32 fF, which counts twice
for the differential signal. The two sides of each pair are now kept apart by
quiet lines on the bus and by the trunk order, the output rows carry metal
over the upper 1.2 um of each finger only, the damping cell reaches node A
through its output trunks alone, and both node pairs run the full length of
the bus. Node A now carries 159 fF and node B 106 fF, and Q reads 1.040 at
tt, 1.057 at ss_cold and 1.047 at ff_cold (`biquad`). The remaining 2% can
be trimmed out through the damping size on the extracted block.

**Q low at the hot corners.** Q reads 0.942 at ss_hot and 0.933 at ff_hot
on the extracted block, against 0.98 (`biquad`). The schematic already gives
0.960 and 0.945, and the drawn wiring takes off about 0.015 more. The node B
integrator gain falls at the hot corners (see "DC gain at the hot corners"
below), and the same loss lowers Q. With the linearised unit cell the
extracted block reads 1.003 at ss_hot and 1.035 at ff_hot.

**Layout script behind the linearised unit cell.** `make layout` stopped
with `KeyError: 'xq.xa1'`, because the script still drew the cross-coupled
quad of the first cell. The pair row now holds xm1 and xm2 in common
centroid on their own sources (tm and tn), with the cross-gated xk1 and xk2
split in two halves either side of it, also in common centroid. The tails
are mirrored, and the bleed cascodes xbq1 and xbq2 share the PMOS cascode
row, outside xq1 and xq2 so that the output tracks stay short. The bleed
sources xb1 and xb2 have a row of their own, and the dn and dp trunks now
cross the bus to reach the bleed cascodes.

**Bus 648 um long after the redraw.** With the fixed and controlled loads
in one row, the load row was 113 um wide, and the
bus, which both node pairs run in full, was 648 um long. Node A carried 210
and 201 fF (ap, an) and node B 143 and 139 fF (outp, outn), and Q read 1.037
at tt and 1.010 at ss_hot (`biquad`). The fixed loads are now folded into
two rows, which narrows each unit cell to 70 um and shortens the bus to
449 um. Node A now carries 187 and 178 fF and node B 122 and 120 fF, and
the total wiring fell from 5472 to 4947 fF. Q rose to 1.043 at tt and fell
to 1.003 at ss_hot, because node B lost a larger share of its wiring than
node A (the ratio of the differential wiring loads, ground plus twice the
coupling, went from 1.41 to 1.45). Both stay inside 0.98 to 1.06 at every
corner, and the schematic reads 1.025 at tt and 1.014 at ss_hot.

**an coupled to outp alone.** On the bus, an and outp were parted by a
single quiet line (ncas), and the extraction gave 5.1 fF from an to outp
against 0.4 fF from ap to outn. That coupling ties one side of node A to
the other side of node B and unbalances the pair. pbias now sits between
ncas and outp as well, and the coupling is 3.4 fF.

**Layout fault refused before LVS.** The planted open in the bank's sd
trunks was built with `make layout`, and `signoff extract`, which that
target runs, already refused the mismatched layout, so signoff read a failed
build as no catch. The fault now builds with `make gds`, which only draws
the block and writes its LVS reference, and the LVS check catches it.

**Merged netlist binned the fingers on their whole width.** The chain's
benches run biquad 3 from Magic's extraction with its 1216 fingers merged
into 128 devices. The merge summed each group's width into one device with
`nf` set, and ngspice then picked the kit's model bin from the whole width,
while each drawn finger (3.5 to 5.7 um) lies in a narrower bin. An input
pair of W 14 read 864 uA as one device with nf 4 and 826 uA as four fingers
of 3.5 um. Biquad 3 alone gave a pole of 215.8 MHz and Q 0.986 at code 7 at
tt from the merged netlist against 229.2 MHz and Q 1.036 from the fingered
one (`biquad` deck with `(b3p - b3n)/(inp - inn)`). Each group is now one
finger with `m` copies and `mult` for the mismatch of the whole width, and
the merged and fingered netlists give the same pole and Q to six digits.

## Crossed corners

`make crossed` runs the shortest bench of each block at the crossings of
process, supply, temperature and passives that the locked corners leave out
(`doc/records/crossed.md`).

**Start-up hunting at ff_cold_rc_high.** At ff, 1.98 V, -40 C with resistors
and capacitors high, the filter tail was 82% short of its current at the end
of the `startup` record after a 1 us ramp with 15 pF on rext. The rext
current had settled, but the replica's outputs sat near vdd while the tails
carried a quarter of their current. The latch release read the high rp as a
Gm too high and pulled nctl down, the start-up aid's detector sat at its
threshold and pulled nctl up, and the two held the tails there for 2.5 us.
The release is now enabled by a detector of its own (xsh1, xsh2), which lets
it act only while the tails carry three to six times their current (a DC
sweep of nbias at the five corners), as in the state that it exists for. The tail now settles within 5% in 2.2 to 3.5 us at
every locked and crossed corner, startup reads at most 0.83% at the crossed
corners and 2.50% at ss_hot (3.00% before), and an operating point started
from nbias at 1.4 V at tt, ss_hot and ff_cold comes out at the normal point.

**Listed, not mended.** These rows miss at crossed corners only, and are
recorded here and in `signoff/pending`. On the first linearised cells (`make
crossed` on 40d9b84) they were:

| Row | Crossed corner | Figure | Limit |
|---|---|---|---|
| dc_gain_input_cm | ss_hot_rc_low, source 0.1 V above vcm | -1.79 dB | -1.5 dB |
| cell_gain_budget | ff_hot_lovdd | 0.165 | 0.1 |
| gm_loop_amplifier_high | ff_hot_lovdd | 13 mV | 50 mV |
| vcm_range | ff_hot_lovdd | 0.9999 V | 1.0 V |

The first two came from node B's gain when hot. On the finger-true cells
(`make crossed` on 6e18f4b) the first three are met (-0.90 dB, 0.094 and 71
mV), and vcm still sits 0.1 mV under the varactor gates' range at
ff_hot_lovdd. The rows that also miss at the locked corners miss there too:
node_common_mode 39.3 mV at ff_hot_rc_high, cmfb_loop_gain 11.2 dB at
ss_hot_rc_low and cell_cout_drift 7.5 fF at ss_cold_rc_low (Open below).
The common-mode loops' phase margin is 47.6 degrees or more at every crossed
corner.

## Model

**Drives loaded the vcm divider.** The first characterisation deck held the
cell's outputs with sources referenced to the vcm net, and their dc current
ran into the resistor divider that sets vcm. vcm read 1.1093 V against
1.1007 V in the chain, and the fitted Gm was 1.6% high (`model`, tt). The
drives now return through an ideal copy of vcm, and the fitted Gm equals
the `cell` bench's 1.2012 mS.

**One fit for every cell size.** The model first scaled the unit cell's
fit by k. Gm per unit k rises with k, by 1.7% at k = 1.24 and 6.3% at
k = 3.46 (held outputs, tt), because the wider devices of the damping
cells fall in other bins of the kit's models. The damping was then too
weak in the model, and its cut-off lay 6.6%, 5.8% and 5.1% above the
transistors at codes 0, 7 and 15 (`model`, tt). Each size of the chain
(1, kq1, kq2, kq3 and the I2V's 2) now has its own fit, and the model then
lay within 1.1% at tt.

**Model cut-off 10% high at ss_hot.** With a fit for each cell size, the
model lay within 2.0% of the transistors at four corners, but at ss_hot its
code 0 lay 10.0% above them (246.7 against 224.3 MHz), code 7 2.8% and
code 15 0.9% (`model`). The difference was in biquad 3, whose pole (the -90
degree point of b3 over b2 in the chain) read 287.8 MHz on transistors and
327.1 MHz in the model at code 0. De-embedded from the chain with the
fitted cells, its node A carried 1073 fF and 41 uS at 100 MHz and 868 fF
and 217 uS at 400 MHz, against a flat 728 fF and 44 uS in the model. The
cells' own output admittance has the same shape: at ss_hot its real part
rises from 12.4 uS at dc to 43.9 uS at 500 MHz, through the inner node of
the output stack. Fitting each cell at the common modes of its own nodes
instead of vcm (115 fF and 26 uS on node A of biquad 3) moved the model
further off, to 10.5% at ss_hot and 2.2% at tt, and was reverted. The
transconductor model now has a series branch on each output (cs through
rs), fitted with the output capacitance to the admittance from 10 MHz to
1 GHz (27.5 fF through 5.0 kohm per unit cell at ss_hot, 10.8 fF through
11.5 kohm at tt). The model now lies within 2.4% at tt, 1.2% at ss_cold,
1.3% at ss_hot, 0.9% at ff_cold and 2.9% at ff_hot.

**Model bench took 12 CPU minutes over the corners.** Almost all of it was the
DC sweep of the characterisation deck for the third-order term. Under
signoff's `ngbehavior=hsa` every point of a `dc` sweep is a full operating
point, and the deck's did not converge directly (dynamic gmin stepping at tt,
source stepping at ff_hot), so 81 points cost 42 s at tt and 277 s at ff_hot.
The sweep is now a slow transient ramp of the input with a point every 5 mV at
a relative tolerance of 1e-6 (c3 within 0.005% of the DC sweep at every
corner, 0.55% off at ff_hot with the default tolerance). The banks have a
deck of their own held at the vcm that the first deck solved, the input
capacitance is the mean of both inputs (one side alone moved by 1% with the
sign of a residue of 1e-14 V on the cross-gated triode devices), and both
decks start from the operating point hints. The bench takes 18 to 27 CPU
seconds a corner against 73 to 352, model_cutoff reads 0.76 to 3.18%, and the
planted fault still reads 10.45% at tt and 12.90% at ss_cold.

**Shipped parameter sets behind the circuit.** The sets in `model/params`
were written by `make record-tuning` on 95d4b1c and never re-made after the
cells were rewritten as drawn fingers and the model netlist took the CMFB
sizes ncm1 to ncm3. Loaded as a user loads them, they stopped ngspice with
"Undefined parameter [ncm1]" at every corner (`shipped_model`, b4ceaa5).
The `model` bench fits its own set in each run, so model_cutoff held while
the shipped model failed. The sets are re-made by `make record-tuning` on
f129d68, and the `shipped_model` bench now loads the committed set of its
corner and reads its cut-off within 1.06% of the transistor chain at codes
0, 7 and 15 at every corner.

**Model THD 9.7 dB below the transistors.** With the parameter sets of the
finger-true cells (`make record-thd` on f733fc4) the model gives -53.8 dB at
code 15, 20 MHz and 300 mVpp where the transistor chain gives -44.1 dB,
against -45.6 and -43.5 dB on 95d4b1c. The fitted c3 of the unit cell fell
from -0.49 to -0.19 /V2 over its +/- 0.15 V span, while the chain's HD3 at
that point moved only from -43.8 to -45.9 dB, so most of the chain's
distortion now lies beyond the cubic term. The current limit of the model
transconductor (`signoff/pending`, model_current_limit) is the planned
change. Until then the datasheet gives the difference beside the model's
sweeps.

## Open

**Cut-off drift over temperature (temperature_drift), now met.** At 1.8 V the unit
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

4. Gm reference loop. A replica of four unit cells is held at 2.4/(2 rext)
   by an error amplifier on nbias, and the unit cell was linearised by
   cross-gated triode degeneration. The unit Gm now moves 1% from -40 to
   125 C (`cell`, `gm_drift_pct`), and the cut-off drift fell to 6.9% at tt,
   6.2% at ss_hot and 8.4% at ff_hot (`tempco`). The worst code is code 0,
   whose node capacitance has the largest fixed share: the cell's output
   capacitance rises from 43.7 fF at -40 C to 58.2 fF at 125 C at ff_hot.
   At 1.98 V the cell keeps only 14 mV above saturation there (ncas is 0.87
   vdd and rises with the supply faster than vcm), which was taken for the
   cause. The probe below shows that it is not the cause at 1.8 V.
5. ncas lowered by 0.1 V at tt. The cascode's margin at ff_hot and 125 C rose
   and the output capacitance fell from 58.2 to 50.6 fF, but the input pair
   then lost its margin at ss_hot and node B's gain there fell from 91 to 75,
   so cell_gain_budget failed. Halfway (0.05 V) gave 52.8 fF and a gain of
   86 at ss_hot, still over the gain budget, and ncas was restored.

The drift is now a capacitance drift at code 0, no longer a Gm drift. With
the banks 1.10 times wider (coverage_mismatch below) it reads 7.01% at tt,
6.73% at ss_hot and 8.72% at ff_hot (`signoff sim signoff/ambgmc.toml
tempco`). The `tempco` bench runs at 1.8 V, and an operating-point probe at
ff, 1.8 V and 125 C shows the NMOS cascode 75 mV above saturation and every
other device of the cell at least 50 mV above it, so the 14 mV seen at
ff_hot is a 1.98 V effect and not the cause of the drift. At 1.8 V the
cell's output capacitance still rises from 44.5 fF at -40 C to 56.9 fF at
125 C (ff) and from 50.1 to 57.8 fF between 27 and 125 C (tt), while node
B's a0 falls from 175 to 116 (`cell`). That points at the large load and
bleed drains (lp, bp) and the pair drains (dn) seen through cascodes whose
intrinsic gain falls when hot, which a lower ncas does not remove. A longer
PMOS cascode or smaller load drains would be the next attempt. A probe of
the cell alone (`cell` deck with a copy of the cell) rules both out: a PMOS
cascode of L 1.0, the loads and bleed at half their W and L, and an NMOS
cascode of L 0.5 changed the rise from -40 to 125 C at ff and 1.8 V from
12.4 fF to 11.6, 12.1 and 26.1 fF. The NMOS cascode's gate capacitance to its
drain rises as its Vds margin shrinks with Vt when hot, and its margin is
vcm - ncas + Vt, so a wider or longer cascode does not help.

6. A positive temperature coefficient of the Gm target, to cancel the
   capacitance drift. Each dV unit of the reference string got a segment of
   res_xhigh_po (W 2.85, L 2.2, about 15% of the unit) in series, whose body
   falls with temperature faster than res_high_po, so vref/dV rose 1.44%
   from -40 to 125 C at ff and the loop's Gm 1.3%. Both resistors move alike
   over the resistor corners (vref/dV 1.988 to 2.023 over all corners). Code
   0's drift at ff_hot fell only from 8.70% to 7.82%, the Gm error at ff_hot
   rose to 1.5% of the 2% budget (`gmloop`), and the operating point of the
   `tempco` runs needed ngspice's transient fallback 15 to 32 times per run
   against once, and came out dead at code 4 and at a wrong point at code 11
   at 27 C (ff). The xhigh_po body's voltage terms make the string hard to
   solve. The change was reverted.

With biquad 3's fingers merged as drawn (Layout above), the CI run of
95d4b1c reads 6.95% at tt, 6.58% at ss_hot and 8.96% at ff_hot (`tempco`).
Node A of biquad 1 sits 90 mV above vcm at ff_hot (1.98 V) with its CMFB
line at 1.69 V, out of range, and the drawn biquad 3 sits 82 to 182 mV high
at every corner (Open below). No attempt has addressed those offsets, whose
share in the drift at 1.8 V is not measured yet.

7. Finger-true cells (Drawn fingers and common mode above). With every
   device simulated at its drawn finger, the CMFB diodes cascoded and the
   tracking ncas, the drift reads 2.27% at tt, 2.78% at ss_hot and 2.47% at
   ff_hot (`signoff run` of ae1981f, biquad 3 extracted), so the PTAT term of the
   Gm target was not needed.

**DC gain at the hot corners (dc_gain), now met.** The node B integrator gain is 19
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

**THD at the cold corners (thd), now met.** The chain gave -30.2 dB at ss_cold and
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

**Gain budget at ss_hot (cell_gain_budget), now met.** The sum of k/A0 over the
biquads and the I2V must stay at or below 0.1. Attempts:

1. The linearised cell with nbias forced for 1.2 mS and vcm at 1.0 V gave
   0.082 to 0.089 at ss_hot (attempt 2 of dc_gain above).
2. With the Gm loop setting nbias and vcm at 1.018 V it reads 0.1015 at
   ss_hot (`cell`).
3. ncas 0.1 V lower, for the temperature drift, gave 0.135, and 0.05 V lower
   gave 0.109 (`cell`, ss_hot), so ncas was restored.
4. The load bias replicas (xn4, xn6, xp4, xp5) at three times their current
   let the pbias line slew at start-up but lowered node B's gain at ss_hot
   from 91 to 76, so the sum is 0.123. With them at their former current
   and a start-up pull on pbias, the start-up aid and the release locked the
   loop at tt (`startup`, tail 82% off), so the tripled replicas stay.
5. The replicas back at their former current, once the release no longer
   fought the start-up aid (crossed corners below). The sum fell to 0.1025
   at ss_hot (node B's gain 91.5, `cell`), still over 0.1, and the filter
   tail then settled within 5% only 3.8 to 4.4 us after a 1 us ramp at
   ss_cold, ss_hot, ss_hot_rc_low and ff_hot_lovdd, against 2.2 to 3.5 us
   with the tripled replicas, which is too late for the `startup` record.
   The tripled replicas stay.
6. Finger-true cells with a quarter of the pair current as bleed. The sum
   reads 0.084 at ss_hot (`signoff run` of ae1981f).

**Coverage with mismatch (coverage_mismatch), now met.** One of 20 samples
read 6.68% (`ac`, sample 6), because code 15 sat at 97.3 MHz at tt and that
sample's Gm, 9% high through the Gm loop's spread below, lifted it to
106.7 MHz. The linearised cell has half the input capacitance of the quad,
and the banks had been scaled to put code 0 back at 254 MHz with the first
bias core. Under the loop, Gm is 1.2 mS at every corner and the band was
269 to 97 MHz. Attempt 1: all six bank widths 1.10 times wider. Code 15 now
sits at 89.7 MHz and code 0 at 256.6 MHz at tt, and the 20 samples read 4.0
to 4.7% (`signoff sim signoff/ambgmc.toml ac --corner tt --samples 20`, with
biquad 3 extracted). The five corners read 4.0 to 4.7%, and biquad3_q stays
0.99 to 1.04 (`biquad`, extracted).

**Gm loop spread with mismatch (gm_loop_error_mismatch).** One sigma of the
loop's Gm error over 20 samples is 3.27% against the 2% budget (`gmloop`).
The replica is four full unit cells, whose loads and bleed devices add to
the pairs' offset. Attempts: four cells at k = 0.5 gave 3.5% and at k = 1
2.5% in a bench of the replica alone; loads of twice the width and length
brought k = 1 to about 2%. In the whole loop the sigma is 3.11% at tt
(`signoff sim signoff/ambgmc.toml gmloop --corner tt --samples 20`), with one
sample 9.3% high, and 3.35% with one sample 9.5% high once the release
detector of the crossed corners below was added (the added devices change
every sample's draw). Attempt 4: the replica's loads and bleed at twice the width
and length (same W/L) in the loop itself. At L 2 and 1 the loads no longer
carried the tails' current at the same gate voltages, the CMFB ran out of
range and the replica's outputs railed: Gm read 52% high at tt, and at
ff_cold the loop had no crossover (`gmloop`, five corners). The change was
reverted. On the finger-true cells the sigma is 3.60% (`signoff run` of
ae1981f). The remaining error is mostly the four replica pairs' offset
against dV = 100 mV. A wider dV costs the cell's linearity at the loop's
operating point, and more replica cells cost supply current (13.1 of
14 mA at tt).

**Drawn biquad 3 off its common mode, now mended.** The drawn fingers fell
in other bins than the schematic's whole widths, and node A of biquad 3 sat
103 mV above vcm at tt. The cells now simulate the fingers that are drawn
(Drawn fingers and common mode above).

**Node common mode (node_common_mode).** Every node sits within 12 mV of vcm
at tt and 16 mV at ff_cold, but 30.5 mV at ss_cold, 31.0 mV at ss_hot and
38.6 mV at ff_hot (`signoff run` of ae1981f, biquad 3 extracted), against 30
mV. The bleed and fixed loads carry 3 to 4% of the tail current more than
their replica predicts, because their drains sit lower than the replica's,
and the diode-loaded CMFB has a gain near 0.8 from the node to its line, so
the node moves about as far as the line must. Attempts: the CMFB tails on
the cells' tail finger (ff_hot 65 mV), cascoded CMFB diodes (42 mV), and the
bleed at a quarter of the pair current with a larger controlled share (31
mV on the schematic, 38.6 mV with biquad 3 drawn). A replica of the bleed's
own drain voltage, or a CMFB with gain, is the next step.

**Common-mode loops at ss_hot (cmfb_phase_margin).** The phase margin reads
47.7 degrees at ff_hot and 55 to 64 degrees at the other corners except
ss_hot (`signoff run` of ae1981f), where Tian's loop gain of node B's line in
biquad 3 reads -6600 at 1 Hz. Node B's common mode feeds the feedback cell,
which sinks more from node A as its inputs rise, and node A's feeds the
forward cell, which then sinks less from node B, so the two nodes form a
positive common-mode loop that outweighs node B's own output conductance
once its line is opened. The closed loop holds (the operating point sits 31
mV from vcm), but `loop_post.py` refuses a negative loop gain at DC as it
must for a latch, so the row is not judged there. Attempts: the tails and
pair widened for 120 mV of tail margin (the schematic's node B loops then
read +42 to +990), a larger controlled share, and one more CMFB unit on
every node. The drawn block's extra capacitance on node A lowers node A's
loop gain further. The fix is a stronger node A loop or tails whose current
does not follow their drain, for example at L 1.0, which the first try
(36 fingers of 8.2 um) did not bias correctly at the ff corners.

**DC gain of the common-mode loops (cmfb_loop_gain).** The node A loops read
15.0 to 18.4 dB against 20 dB (`signoff run` of ae1981f). The damping cell's
inputs sit on its own outputs, so the output conductance of its tails loads
node A's common mode k times. Attempts: the CMFB pairs on node A three times
wider (1.2 dB more, but the phase margin at ff_hot fell to 35.6 degrees,
reverted), the controlled share from 13 to 17% of the stack (1.7 dB more),
and one more CMFB unit on every node (no change in gain).

**Output capacitance over temperature (cell_cout_drift).** The tracking ncas
took the cell's output capacitance drift from 9.5 to 6.7 fF per unit (`cell`,
ae1981f), against 5 fF. The remainder sits on the PMOS cascodes and their
source nodes. No attempt has addressed it yet.
