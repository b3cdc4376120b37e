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
     - ``ac`` at every corner on the schematic with wire loads (``bw_high``), and ``flatness_high_db`` (``|Z_T(100 MHz)| − |Z_T(1 GHz)|``). The extracted run waits for the core layout.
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
     - ``make report`` prints ``m5_zero_ua`` in each of 30 samples at every corner, from the schematic. On the extracted core, ``dc`` prints ``ctrl_zero_v`` and the ctrl window margins in each sample of the ``offset`` row.
   * - R6
     - ss_cold and ss_hot. The buffer pair and tail had 70 mV or less between them.
     - serious
     - fcg_out and the post-amplifier outputs at 0.9 V or more at ss_cold, split tails, longer channels.
     - ``make report`` at every corner and in 30 mismatch samples, from the schematic (``headroom_pa_pair_mv``, ``headroom_pa_tail_mv``, ``headroom_buf_pair_mv``, ``headroom_buf_tail_mv``, ``headroom_ota_fold_mv``), and ``dc`` on the extracted core with ``fcg_out_v`` and ``pa_common_v``. No row holds these figures, so they are printed and read, not gated.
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

Review of the first channel
---------------------------

The first channel was reviewed after it ran at every corner, by reading its netlists, its sign-off run and its waveforms, with single-change runs of the ``ac`` bench on scratch copies of the netlists. The revised plan for the drawn core was then reviewed once more by a reviewer who saw only the specification and the plan (R18 to R23).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Every corner, high range. The post-amplifier and buffer gave 0.94 to 1.12 and 1.16 to 1.43 against 2.2 and 1.4, so R1 was raised to 421 Ω and fcg_out became the dominant pole. zt_high missed at ss_cold and ff_cold, bw_high at ss_hot and ss_cold.
     - blocker
     - Input stage re-proportioned for its transimpedance-bandwidth product, a smaller post-amplifier pair with more tail current, the buffer on a current that holds its load drop over corners. Schematic targets of 54.5 dBΩ and 5.5 GHz at every corner.
     - ``ac`` at every corner on the extracted core. Both rows are met (54.33 dBΩ at ff_cold, 5.007 GHz at ss_hot) with almost no margin, and the schematic targets were not reached.
   * - R11
     - ss_hot. The off range switch (16 µm PMOS behind R1B) loaded fcg_out.
     - serious
     - R1B removed and the switch cut to 12 µm with its drain on fcg_out. A switch behind a larger series resistor was tried and was worse, because 150 Ω does not isolate the off drain at 5 GHz.
     - ``ac`` (``bw_high``) and ``compression`` (``p1db_low``) at every corner.
   * - R12
     - ss_cold. The post-amplifier and buffer together gave 1.09 against 1.40 at tt.
     - serious
     - Buffer tail from an open-loop Vgs-over-rsil current, post-amplifier pair smaller with more tail current. The gain after the input stage is then flat within −7.5 % and +1 % of tt on the schematic. It does not rise as 1/R, for the reasons in the failures notes.
     - ``ac`` prints ``gain_postamp`` and ``gain_buffer`` at every corner.
   * - R13
     - ff_cold. The output common mode sat 0.271 V below vdd against 0.3 V.
     - serious
     - The buffer's load drop is held flat over corners by its tail current, and its value at ff_cold is kept.
     - ``dc`` at every corner (``vcm_out``).
   * - R14
     - ss_hot with mismatch. Buffer tail at 48 mV and the OTA folding sources 12 to 14 mV above saturation.
     - serious
     - OTA folding sources given their margin. The post-amplifier and buffer tails sit at the edge of saturation at the slow corners, where every row still holds.
     - ``make report`` (schematic, 30 samples a corner, ``headroom_ota_fold_mv`` and the tail margins), with the ``offset``, ``compression`` and ``prbs`` rows at every corner.
   * - R15
     - tt and ss_hot. M1 took 0.83 to 0.88 of the input current and the 147 Ω sink was the largest noise source.
     - minor
     - M1's share raised to 0.86 to 0.89. Moving the sink into M5 raised the share only to 0.89 while peaking rose to 1.9 dB, so R4 stays.
     - ``make report`` (``m1_share``), ``noise`` at every corner.
   * - R16
     - Extraction. Wiring on in and fcg_out lowers the bandwidth that the schematic showed.
     - serious
     - The first extraction cost a third of ``core_ac``'s bandwidth. Resistors drawn in fewer pieces and carried in the schematics as drawn, fcg_out on its own spine, the booster rows beside M1, narrower matched rows. ``core_ac`` at ss_hot now gives 5.85 GHz on the schematic and 5.30 GHz extracted.
     - ``core_ac`` in ``signoff/core.toml`` and ``ac`` in ``signoff/arcrx.toml``, both on the extracted core.
   * - R17
     - The layout fault was an asymmetric wire, which LVS cannot see.
     - serious
     - One M1 unit wired to the other path.
     - ``core_m1_finger_swapped`` in ``signoff/core.toml``, which must fail ``lvs``.
   * - R18
     - With the core extracted flat, the device probes of ``ac`` and ``dc`` name devices that no longer exist, which voids every run.
     - blocker
     - Gating benches read net voltages only. Device currents and margins run from the schematic in ``benches/report.sp`` (``make report``).
     - ``ac`` and ``dc`` at every corner on the extracted core.
   * - R19
     - A model fault planted in fcg.sch no longer reaches the drawn core.
     - serious
     - The slip goes into a block that stays schematic and that the model characterises.
     - Not built: the model and its fault stand in ``signoff/pending``.
   * - R20
     - The plan's product of transimpedance and bandwidth needed at tt was understated.
     - serious
     - The plan states 5.3 THz·Ω at tt.
     - ``ac`` at every corner.
   * - R21
     - The core's limits joined the lock before the project had a copy, so every lock check failed.
     - serious
     - The lock was copied first, with a ``signoff/core.toml`` that had no layout yet.
     - The lock check of both configurations.
   * - R22
     - A split degeneration capacitor in the layout against one in the schematic fails LVS.
     - serious
     - postamp.sch carries the two halves, C1A from sp to sn and C1B from sn to sp.
     - The core's ``lvs``.
   * - R23
     - Removing every wire-load estimate of core.sch also removed those that stand for wires outside the core.
     - minor
     - Only the estimate on fcg_out was removed. Those on in and on the core's outputs moved up to arcrx.sch.
     - ``ac`` at every corner.

Review of the reworked gain stages
----------------------------------

The changes to the plan that the corner work brought (the buffer tail on an open-loop Vgs-over-rsil current, the re-proportioned post-amplifier, the range switch straight on fcg_out) were given to a reviewer who saw only the specification and a description of the changes, and who worked by reading and arithmetic. The reviewer showed three faults and found none in the generator's start-up (it follows iref and has no loop), its supply sensitivity, the off switch on fcg_out, the on switch's linearity or the offset.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - ss process, 0 C, 1.32 V, a case inside the operating range that no locked corner runs. The buffer's load drop follows Vgs/R and was held at the limit only by a starved tail, so it rises with the supply. The ``dc`` bench there gave 0.312 V nominal and 0.331 V in the worst of 30 samples against 0.3 V.
     - blocker
     - Generator resistor lengthened from 1100 µm to 1280 µm, buffer tail reference in four fingers (29 units, half the mismatch). The same run then gave 0.293 V in the worst sample, at a cost of 0.4 to 0.6 dB of zt_high.
     - ``signoff sim signoff/arcrx.toml dc --corner ss_cold --at vdd=1.32`` with 30 samples, run while designing. No locked row runs this case.
   * - R25
     - ss_cold and ss_hot. The next-stage pair's common source sat at −30 mV and −6 mV, held there by the bench's ideal 2 mA tail, so the slow-corner benches drove a load that cannot be built.
     - serious
     - The load's tail is a kit NMOS mirror in every bench. Its common source then sits at 95 mV at ss_cold, with the tail in triode and the load's current below 2 mA.
     - ``make report`` prints ``load_source_v``.
   * - R26
     - The bias cell's generator resistor and the post-amplifier's degeneration resistor are both named R3.
     - minor
     - None. Instance names are local to their cells (``xbias.R3`` and ``xcore.xpa.R3``), and the documents name the cell with the device.
     - None needed.
   * - R27
     - Every corner, both ranges. Ripple on vdd reaches the differential output at −3.4 dB at 100 MHz and −1.7 dB at 1 GHz (tt), and at up to +8.4 dB near 6 GHz, that is about 1.1 µA of input-referred photocurrent per mV of ripple at 100 MHz and tt. The replica's low-pass capacitor returns to vdd, so above about 10 MHz fcg_ref follows the supply once, while fcg_out follows it about 1.35 times through the booster's resistors R2 and R3, and the post-amplifier and buffer amplify the difference.
     - serious
     - None in this design. A replica without its low-pass would track the signal path's ripple, but its noise would add to the input noise, which at ss_hot already takes 26.7 of the 35 pA/√Hz that noise_high allows. The specification has no supply rejection row, and the datasheet states the figure and asks for a filtered or regulated supply.
     - ``benches/psrr.sp`` in ``make datasheet`` (figure ``out_per_ripple_high_db``), and the datasheet's supply rejection curve.

Crossed corners
---------------

These two cases were found by running every bench of the channel at crossings of the locked corners (``make crossed``), not by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - ff process, 0 C, 1.32 V with worst-case passives, a crossing that no locked corner runs. The replica's fcg_rep drives only the low-pass resistor Rf, lighter than the post-amplifier input on fcg_out, so the replica booster peaked 3.27 dB in the low range against the 3 dB of the peaking row.
     - serious
     - Crep, 30 fF of cap_cmim from fcg_rep to vss in place of the post-amplifier input. The ``ac`` bench then gives 2.41 dB there.
     - ff_cold_wcs is a corner of ``signoff/arcrx.toml``, so every row, peaking among them, is judged there in CI.
   * - R29
     - ss process, 0 C, 1.08 V with best-case passives, a crossing that no locked corner runs. The transimpedance follows R1 while the gain after the input stage is held by the constant-gm bias, so zt_high reads 51.7 dBΩ against 54 dBΩ.
     - serious
     - None in this design. It would need about 2.3 dB more transimpedance at the bandwidth that ss_hot allows, or a trim of R1.
     - ``make crossed`` (``doc/crossed.rst``). The case stands in ``signoff/pending``.

Margin, trim and supply rejection
---------------------------------

The signed-off lane was reviewed from its netlists, its sign-off figures at five corners and its curves, and from scratch runs on copies (R1's length over 22 values at 17 corners, six reference paths with ripple on vdd, the core extracted with resistance). The plan for the trim, the supply-matched replica and the rest of the lane was then reviewed by a reviewer who saw only the specification and that plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - ss_hot with resistance extracted. core_ac falls from 5.30 to 4.54 GHz and the channel's bw_high from 5.007 to 4.31 GHz. At equal transimpedance the loss sits in the input node (M1 and M2 sources to the pad) and in the vss return, about 0.23 GHz each.
     - serious
     - The input node and the vss return are on wide straps over several metals. The rest sits in each source column's own contacts and vias, and waits for the bandwidth that the trim buys.
     - ``make rc`` at tt, ss_hot and ff_cold, compared at equal transimpedance. The row core-resistance in ``signoff/pending`` carries its best figure.
   * - R31
     - ss_hot on the shortest code and ss_cold_bcs on the longest. A PMOS that shorts part of R1 puts its untracked on-resistance in series, and its off capacitance on a node that carries much of fcg_out's swing, so a plain switch width holds neither end above about 5.2 GHz.
     - serious
     - R1 is four series rsil pieces with PMOS shorts from vdd to the taps, so no switch touches fcg_out. Parallel branches were tried first and dropped, because their rsil loaded fcg_out in every code (``doc/failures.rst``).
     - ``ac`` and ``trim`` at ss_hot and ss_cold_bcs, which are corners of ``signoff/arcrx.toml``.
   * - R32
     - An ss die with best-case passives near 40 °C, between two codes. The windows in which both neighbouring codes hold the rows are a few per cent of rsil wide, the monitor's mirror alone had about 1.8 % σ, and no signed-off corner sat near a switch point.
     - serious
     - Thresholds from temperature sweeps of neighbouring codes at ss with either passive corner, a monitor of 0.30 to 0.36 % σ, and every code that the host may hold is judged.
     - The corners ss_switch_bcs and ss_switch_wcs of ``signoff/arcrx.toml``, and the ``trim`` bench, which prints the worst zt_high and bw_high over every code that the host may hold (rows trim_zt_high and trim_bw_high).
   * - R33
     - ss_hot on the shortest code, zero photocurrent, with the replica's low-pass removed. The replica's own noise and a shorter R1 take noise_high to 33.5 to 35.1 pA/√Hz at two copies, while five copies near 24 mW at tt.
     - serious
     - Four copies of the replica, chosen from noise runs at ss_hot on the shortest code and at ss_hot_bcs, for 21.98 mW at tt.
     - ``noise`` at every corner after the host step, held by the goal of 31.5 pA/√Hz, and ``prbs`` (power) at tt.
   * - R34
     - compression at any corner. The deck sets each amplitude with alterparam and reset, which undoes a code set with alter, so every amplitude would run on the default code while the log prints the host's.
     - serious
     - The host step sets the code with alterparam and reset, and every bench prints the code read back from its own circuit.
     - The compression post-processing fails when the trim pins' voltages of any amplitude disagree with the printed code.
   * - R35
     - An ss die with worst-case passives warming through a switch point while receiving PRBS. A code step moves fcg_out and fcg_ref by about 0.1 V against a half-eye of a few millivolts, so unequal switching of the two input stages, or a pass through a third code, flips bits.
     - serious
     - The table is in Gray order, one decoder per input stage from the same pin nets, and the code changes only while the lane's data may be dropped.
     - ``make codestep`` steps each neighbouring code in the middle of a PRBS7 record at ss_switch_wcs and records the bits lost and the excursion of fcg_out − fcg_ref.
   * - R36
     - ss_cold_bcs on the longest code. fcg_out falls to about 0.77 V and the post-amplifier tail sits about 65 mV into triode.
     - serious
     - None beyond the check. Compression and the offset samples still hold there.
     - ``compression`` and ``dc`` at ss_cold_bcs in the sign-off, and ``make report``.

Findings of the margin work
---------------------------

These cases were found while building the trim and the supply-matched replica, by reading the redrawn core's extraction and by the runs named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The replica is four whole copies of the input stage, each with its own trim decoder, so the pins drive five decoders rather than one driver for both stages. In the drawing the tap lines from R1 to the switches of three copies carry 15 to 23 fF of wiring against about 5 fF on the signal's.
     - minor
     - None in this design. The decoders are identical and take the same pin nets, and a shared decoder in core would need the switch gates as fcg pins.
     - ``make codestep`` (bits lost at each step) and ``psrr`` at every corner of the sign-off.
   * - R38
     - ff_cold_wcs, the post-amplifier pair at 28 µm. The wider pair gained 0.6 dB of transimpedance at the switch points, but took the supply rejection to −13.4 dB against the goal of −12 dB and the peaking to 2.62 dB, 0.38 dB below the row before extraction (schematic).
     - serious
     - The pair is 24 µm and the equalizing halves 10.5 µm, which keep −15.0 dB and 2.42 dB on the extracted core.
     - ``psrr`` and ``ac`` at every corner, the goal on psrr, and the peaking row.
   * - R39
     - With resistance extracted, the channel's ``ac`` at ff_cold stalls in gmin stepping, so ``make rc`` does not finish.
     - minor
     - None yet. The capacitance-only sign-off is unaffected.
     - ``signoff/pending`` (make-rc).
   * - R40
     - One code kept across the temperature range fails bw_high at ss_hot (code 2 set at 0 °C) and zt_high at ss_cold (code 0 set at 100 °C).
     - serious
     - The host steps the code within its window.
     - No bench.
