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
     - Model transconductor with a second pole on an internal node.
     - row ``model_cutoff`` (the model is not built yet and the row is
       pending)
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
     - Maximum external capacitance on rext stated as 15 pF. The core's
       dominant time constant exceeds rext times 17 pF.
     - row ``startup``, whose bench runs with 2 pF and 15 pF on rext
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
