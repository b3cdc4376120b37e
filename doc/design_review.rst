Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported faults that they could show. The table keeps each finding, the fix that the design carries, and the bench or run that covers it. Where the covering run is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_hot, high range. Root-sum-square pole budgeting hid a 3.9 to 4.5 GHz bandwidth once the exact pole product, a 2 kΩ isolation shelf and the range switch were counted.
     - blocker
     - Exact pole-product budget, rsil poles at 18 GHz or more at tt, fcg_out at 35 fF or less, R1 = 250 Ω, isolation shunted by cap_cmim so that its corner is below 30 MHz.
     - ``ac`` at every corner on the schematic with wire loads (``bw_high``), and ``flatness_high_db`` (|Z_T(100 MHz)| − |Z_T(1 GHz)|). The extracted run waits for the core layout.
   * - R2
     - ff_cold, high range. Mirror-fed tails let the post-amplifier and buffer gains follow gm, and the input current split away from M1, so zt_high fell to 52.3 to 53.8 dBΩ.
     - blocker
     - Post-amplifier and buffer tails from an rsil-referenced constant-gm generator, Zin of 5 Ω or less.
     - ``ac`` prints ``gain_fcg_ohm``, ``gain_postamp`` and ``gain_buffer`` at every corner. ``startup`` covers the constant-gm start-up.
   * - R3
     - tt and ss_hot, zero photocurrent. The booster noise across the bias sink and an unfiltered replica pushed noise_high to 33 to 38 pA/√Hz.
     - blocker
     - The replica output is low-passed by rsil and cap_cmim returned to vdd, and M2 runs at a higher gm.
     - ``noise`` at every corner on the schematic (``noise_high``). The extracted run waits for the core layout.
   * - R4
     - ff_cold and ss_cold. A single-stage OTA could not pull ctrl low enough for M5, so the loop railed.
     - blocker
     - NMOS-input folded-cascode OTA with an output window of 0.25 V to vdd − 0.3 V, M5 sized to span 0.1 to 1.1 mA inside it.
     - ``dc`` prints ``ctrl_zero_v``, ``ctrl_full_v`` and the window margins, ``compression`` prints ``ctrl_largest_v``, at every corner.
   * - R5
     - ff_cold mismatch. A small M2 and a 100 µA standing current let one sample in three cut the signal M5 off.
     - serious
     - Standing current of five sigma or more of the pair offset, M2 sized for matching.
     - ``dc`` prints ``m5_zero_ua`` in each of the 30 samples of the ``offset`` row at every corner.
   * - R6
     - ss_cold and ss_hot. The buffer pair and tail had 70 mV or less between them.
     - serious
     - fcg_out and the post-amplifier outputs at 0.9 V or more at ss_cold, split tails, longer channels.
     - Headroom report of ``dc`` at every corner and in every mismatch sample (``headroom_pa_pair_mv``, ``headroom_pa_tail_mv``, ``headroom_buf_pair_mv``, ``headroom_buf_tail_mv`` and their least, ``headroom_min_mv``), with ``fcg_out_v`` and ``pa_common_v``. No row holds these figures, so they are printed and read, not gated.
   * - R7
     - tt, 250 µA, integrator inputs swapped. A settling figure and a phase margin taken loosely would both pass a latched loop.
     - serious
     - Settling counts only near zero output with ctrl in its window and the supply current at its operating value. The phase margin fails unless the loop is negative feedback at its lowest frequency: a positive-feedback loop reads 180° more lag, so its margin is negative, and a latched loop with no gain above unity reads −180°.
     - ``tests/test_measure.py`` (``test_integrator_has_90_degrees``, ``test_positive_feedback_has_a_negative_margin``, ``test_latched_loop_fails``, the settling tests) and the ``loop_inputs_swapped`` fault, which must fail ``loop_pm``.
   * - R8
     - The replica path had its 150 fF directly at ref_in, so its booster loop kept about 15° of margin, and no bench drove it.
     - serious
     - Dummy photodiode of 150 fF cap_cmim and 50 Ω rsil in arcrx, with ref_in a port of core.
     - ``ac`` drives the replica input of a second channel and reports ``peaking_db`` as the worst of both paths in both ranges.
   * - R9
     - CI time was undercounted at 45 CPU-minutes.
     - minor
     - Recounted at 100 to 130 CPU-minutes, and no fault is aimed at the 30-sample offset row.
     - The elapsed time of each CI run.
