Design review
=============

The plan was reviewed against the specification before any circuit work, and
reviewed again later by reading. Each fault below was shown with a failing
case, fixed in the plan, and is covered by a row, bench or test that runs in
CI (``signoff run signoff/ambgmc.toml``). Stretch rows are printed at every
corner and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold or ff_cold, code 15, 20 MHz, 300 mVpp out. A plain lvt pair at
       about 0.175 V effective overdrive gives about -30 dB HD3 per cell, and
       the residues of three biquads add in phase.
     - serious
     - Linearised unit cell (cross-coupled quad of unequal pairs), budgeted
       at -42 dB HD3 at 150 mV peak and -40 C.
     - rows ``thd`` and ``thd_mismatch`` (code 15) at every corner, stretch
       row ``cell_hd3``
   * - 2
     - ss_hot, 1.62 V, 125 C. Currents 1.5 times tt push the cascoded PMOS
       load out of saturation and the integrator gain towards 30.
     - serious
     - pfet_01v8_lvt loads at Vdsat <= 0.22 V and tail Vdsat <= 0.12 V at
       ss_hot.
     - rows ``dc_gain`` and ``group_delay`` at ss_hot, ``temperature_drift``,
       stretch rows ``cell_a0`` and ``cell_saturation``
   * - 3
     - ss_cold, 1.62 V, -40 C. pfet_01v8 thresholds near 1.13 V leave the
       PMOS gates no room, and the CMFB pairs leave saturation.
     - serious
     - pfet_01v8_lvt for loads, cascodes, the CMFB diode and the pcas
       replica.
     - row ``dc_gain`` at ss_cold, stretch rows ``cell_pcas`` and
       ``cell_cmfb_line``
   * - 4
     - One CMFB drives 3.96 units of load on node A of biquad 1. The cmfb
       line pole sits near the loop crossover, about 20 degrees of margin.
     - serious
     - PMOS load split into a fixed 3/4 and a controlled 1/4, CMFB sized by
       the unit count it serves.
     - row ``cmfb_phase_margin`` at every corner, codes 0 and 15, every node
       including the I2V node
   * - 5
     - K = 4 core with 2 pF on rext. The positive loop gain rises above one
       near 100 MHz and the core rings, while a ratio-only start-up figure
       reads 0 dB.
     - serious
     - Compensation capacitor on the core's PMOS mirror gate. The start-up
       figure is the reference current's deviation over the last 200 ns, and
       no figure is printed when the core is off.
     - row ``startup`` at every corner
   * - 6
     - Every Q 5% high moves code 15 up by 12.9%, and with Gm 3% high no code
       is within 6% of 100 MHz.
     - serious
     - Budget written in cut-off (+15% and -14% of tt), excess phase at most
       3 degrees at 420 MHz.
     - rows ``coverage`` and ``coverage_mismatch`` at every corner, stretch
       row ``cell_phase``
   * - 7
     - A phase-free model misses the transistor cut-off by 12% at code 0.
     - serious
     - Model transconductor with a second pole on an internal node, fitted
       at each corner from the cell's phase, with a fit for each cell size
       and a series branch on each output for the output stack's inner node.
     - row ``model_cutoff`` at every corner (``model`` bench)
   * - 8
     - The first bench budget needs about 75 minutes on 2 cores.
     - minor
     - THD mismatch at code 15 only.
     - wall time of each ``signoff run``, printed by ``.ci/run``
   * - 9
     - Off-chip rext with 2 pF of pad, plus package, trace and probe. With a
       core time constant of 5.3 ns the core oscillates above about 6 pF at
       2.65 kohm.
     - serious
     - Maximum external capacitance on rext stated as 15 pF. The core now
       runs on an on-chip resistor, and rext is fed by the Gm loop's
       regulator, whose dominant pole (15 pF on its amplifier output) lies
       below the pole of rext with 17 pF.
     - rows ``startup``, ``startup_max_pad`` and ``startup_max_pad_slow``,
       whose bench runs with 2 pF and 15 pF on rext
   * - 10
     - Input common mode at vcm - 0.1 V at ss_hot. The first V2I's tail
       loses headroom and its Gm falls against the feedback cell, which
       moves the DC gain by about 1.8 dB.
     - serious
     - The first V2I's tail is budgeted at vcm - 0.1 V, and the unit cell
       holds Gm across vcm +/- 0.1 V.
     - rows ``coverage_input_cm``, ``dc_gain_input_cm``,
       ``group_delay_input_cm`` and ``thd_input_cm``, stretch rows
       ``cell_gm_input_cm`` and ``cell_gm_input_cm_high``

Second round: the Gm reference loop
-----------------------------------

The first circuit's cut-off drifted 38 to 45% over temperature, so the plan
replaced the constant-gm tracking with a replica loop, and that revision was
reviewed again in the same way. Its faults are numbered on from the first
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - One unit quad as the replica at dV = 100 mV. Its offset of 4 to 7 mV
       becomes a Gm error of 5 to 7% shared by every cell, and two small
       res_high_po segments add about 5%.
     - serious
     - Replica of four unit cells, dV units of 130 um2, and a reference
       mirror at L = 4. The replica keeps the unit cell's own loads, so its
       spread is measured rather than budgeted.
     - rows ``coverage_mismatch`` and ``gm_loop_error_mismatch`` (1 sigma
       of 20 samples)
   * - 12
     - At ss_hot the loop asks 1.2 to 1.5 times the first circuit's current
       and the PMOS cascode leaves saturation, so A0 and the DC gain fall.
     - serious
     - Headroom budgeted at the current that the loop sets; the cell bench
       is biased from the loop.
     - rows ``dc_gain``, ``coverage`` and ``temperature_drift`` at ss_hot,
       stretch rows ``cell_saturation`` and ``cell_a0``
   * - 13
     - A negative conductance sized for ss_hot leaves node B negative at
       ss_cold and the chain reads +1.8 dB.
     - serious
     - Not used. A0 comes from the stack.
     - row ``dc_gain`` at every corner
   * - 14
     - The DC gain budget left out the I2V and the input common mode, so
       ``dc_gain_input_cm`` reads -1.51 dB at A0 = 70.
     - moderate
     - Sum of k/A0 over the three biquads and the I2V at most 0.1.
     - rows ``cell_gain_budget``, ``dc_gain`` and ``dc_gain_input_cm``
   * - 15
     - A Q window of 0.92 to 1.12 on the drawn biquad spends the whole
       residual-Q allowance on one biquad.
     - moderate
     - Window of 0.98 to 1.06 at code 7.
     - row ``biquad3_q`` of ``signoff run signoff/ambgmc_biquad3.toml``
   * - 16
     - vcm = 0.61 vdd leaves the varactors' 1.0 to 1.2 V common mode at both
       supply ends.
     - minor
     - Divider with an offset diode near its zero temperature-coefficient
       current.
     - row ``vcm_range`` at every corner
   * - 17
     - One replica output sinking the whole reference current leaves its
       controlled load 48 uA short at -40 C.
     - minor
     - The reference current is split: xm1 sources it into one output and
       xm4 sinks as much from the other.
     - rows ``gm_loop_error`` and the error amplifier margins at ss_cold

Third round: drawn fingers, tracking cascode bias and sign-off time
--------------------------------------------------------------------

The third review read the drawn biquad 3, the cells and the benches against
the kit's model files. Its faults keep the review's own numbers, 16 to 21.
Fault 18 (the model's current limit) comes with the model's delay and is not
built yet (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Damping k rounded to finger counts breaks Q at code 0: with four pair
       fingers a side k moves in steps of 0.5, biquad 3's k of 1.24 becomes
       1.0, and a CA/CB trim through the bank alone leaves Q 7 to 10% high
       at code 0.
     - serious
     - Every role's count per unit cell is a multiple of four and the pair
       has eight fingers a side, so k is 3.5, 2.75 and 1.25 in whole
       fingers. The banks are counted in varactor fingers of bit 0, and
       biquad 3's pair of counts (11 and 7) sets Q at code 7. The finger
       table is ``cells/ambgmc_sizes.spice``, which the layout script reads.
     - rows ``biquad3_q``, ``biquad3_q_code0`` and ``biquad3_q_code15`` of
       ``signoff/ambgmc_biquad3.toml`` on the extracted block
   * - 17
     - A margin floor on the NMOS cascode leaves its capacitance drift in
       place: with ncas a ratio of the supply the cascode's margin is
       vcm - ncas + Vt and falls about 140 mV from -40 to 125 C, and the
       cell's output capacitance rose 12.4 fF at ff and 1.8 V.
     - serious
     - ncas comes from a replica cascode finger far below the cells' density
       whose source an amplifier holds at vcm. Its source sits near the
       pinch-off voltage of its gate, which is where the cells' cascodes
       leave saturation, so their Vds - Vdsat holds near 0.14 V. The PMOS
       side of the cell still moves the output capacitance by about 9 fF
       (``signoff/pending``).
     - rows ``cell_cascode_margin_swing``, ``cell_pair_margin_hot``,
       ``cell_cout_drift``, ``cell_cin_drift`` and ``temperature_drift``
   * - 19
     - At 20 minutes a corner the model bench costs 100 CPU minutes, and its
       planted fault reruns it at every corner, the whole 200-minute budget
       before any other bench.
     - serious
     - The model bench fits from one characterisation deck with a
       transient ramp in place of a DC sweep, and its decks start from the
       operating point hints. It takes 18 to 27 CPU seconds a corner and
       still runs its own transistor chain at codes 0, 7 and 15.
     - the CPU minutes of each configuration, printed by ``.ci/run``; the
       planted fault ``ota_cascode_wire`` on row ``model_cutoff``
   * - 20
     - A phase reference taken from the first sweep point passes a latch,
       and reads high when the dominant pole lies below the sweep's start
       (the Gm loop at ff_cold read 95.4 degrees against 84.3).
     - minor
     - Loop gain T = -x/y by Tian's method, required real and above 1 at
       DC, phase referred to 0 degrees there. The ``cmfb`` and ``gmloop``
       decks write Tv and Ti and ``measure/loop_post.py`` computes the
       margins, or fails.
     - rows ``cmfb_phase_margin``, ``gm_loop_phase_margin`` and
       ``rext_regulator_phase_margin``; ``tests/test_loops.py`` runs the
       margin code on a known two-pole loop whose dominant pole lies below
       the sweep's start and on a latch, which must fail
   * - 21
     - The rext regulator (amplifier, follower and mirror forcing vref
       across rext with up to 15 pF on the pin) is a feedback amplifier
       whose stability no bench showed.
     - moderate
     - Its loop gain by Tian's method, through a zero-volt and a zero-ampere
       probe at the follower's gate, with 2 pF and 15 pF on the pin.
     - row ``rext_regulator_phase_margin`` (``gmloop`` bench) at every
       corner
   * - 22
     - -40 C with mismatch: the start-up aid held pbias low, both replica
       outputs railed, and the bias stayed dead.
     - serious
     - The aid acts on nctl alone.
     - rows ``startup_mismatch`` and ``release_mismatch``, 16 samples at
       tt, ss_cold and ff_cold
   * - 23
     - The committed model parameter sets, loaded as the README wires
       them, failed to load after the model netlist changed.
     - serious
     - Sets re-made from the circuit as it stands.
     - row ``shipped_model_cutoff`` at every corner
