Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures are from schematic simulations of the named cell in a scratch testbench unless a bench of ``benches/`` is named.

Post-amplifier and buffer gain below the plan
---------------------------------------------

The plan gave the post-amplifier a gain of 2.2 and the buffer 1.4. The first cut reached 1.31 and 1.25 at tt (schematic, both cells biased from the bias cell, buffer into the next-stage load), with 5.9 GHz for the two together at tt and 4.4 GHz at ss_hot. The gain of a resistively loaded pair is (gm/Id) times the load drop, and the drop is held to about 0.17 V because the post-amplifier outputs must stay at 0.9 V or more at ss_cold. A gain of 2.2 then needs gm/Id of 13 or more, which in turn needs a pair of about 60 µm at L = 0.13 µm and 40 to 60 fF at the input, more than the whole 35 fF budget of fcg_out. Over the widths and currents tried, the product of both gains and their bandwidth stayed near 15 GHz against the 36 GHz that the plan assumed. The loads were kept at 250 Ω and 120 Ω and the gain was taken lower, which leaves the transimpedance short at tt with R1 = 250 Ω. The fix is carried by the input stage, whose load is raised (see below), and by the rework of both cells.

Constant-gm current was PTAT-like
---------------------------------

With L = 0.5 µm unit devices in weak inversion, the generator's gm did not track 1/R and the total gain fell 25 % at ss_cold. The core devices were made fingers of the post-amplifier pair (1 µm / 0.15 µm), so that they share its current density. Tracking is still imperfect, because of body effect on the wide device and short-channel effects: gm·Rb is 0.86 at tt, 0.76 at ss_cold, 0.80 at ss_hot and 0.91 at ff_cold, and the total gain spreads from −27 % (ss_cold) to +18 % (ff_cold) around tt.

Tail headroom at the slow corners
---------------------------------

With 24 µm pairs the post-amplifier tail had 45 mV of Vds − Vdsat at ss_cold and 36 mV at ss_hot, and the buffer tail −2 mV at ss_hot. The model's Vdsat stays at 0.14 to 0.19 V even in weak inversion. Wider pairs (28 µm and 32 µm) lower Vgs and give 62 mV or more at both slow corners. Tails at L = 1 µm were tried and made it worse (31 mV at ss_cold), because Vdsat rose, so the tails stayed at 0.5 µm.

Buffer tail mirror ratio
------------------------

The buffer tail first used 8 µm fingers against 4 µm fingers in the reference, and carried 11 % more than its ratio. Every tail and reference now uses 4 µm fingers. The ratio still drifts over corners (20.3 to 24.7 units for a nominal 24 in the post-amplifier tail), because the reference diode sits at Vgs while the tail sees 0.2 to 0.47 V.

Isolation capacitance on the buffer outputs
-------------------------------------------

A single rsil of tens of kΩ put 35 to 140 fF on outp and outn, because the kit's model places the body capacitance at the two ends of the resistor. The isolation is now a tapered chain of five segments (12 µm first), which leaves under 1 fF on each output.

Isolation loading not flat
--------------------------

Even segmented, a 20 to 40 kΩ line tilted the load on the buffer output by 0.10 to 0.11 dB between 100 MHz and 1 GHz, because a long rsil line looks like about 5 kΩ at 1 GHz whatever its length. The total was lowered to 9.8 kΩ, so that most of the loading is already present at 100 MHz, and the tilt fell to 0.04 dB (OTA testbench with ideal drive, tt). The loading that is left (0.11 dB at 100 MHz, 0.5 dB at 10 GHz) is part of the bandwidth budget.

Plain long NMOS mirror in the OTA
---------------------------------

With a plain L = 20 µm NMOS mirror the OTA gain was only 216 and its systematic offset 1.4 mV, because at 0.1 µA such a device has only about 78 MΩ of output resistance. A low-voltage cascode mirror raised the gain to about 2000 and cut the offset to 0.17 mV.

Mirror pole in the DC loop
--------------------------

With 1 µm / 16 µm mirror devices the OTA's mirror pole sat near 1.3 MHz and the phase margin was 76° with a loop gain of 3.65 in the stand-in channel. Smaller mirror devices (0.7 µm / 12 µm) and a larger input pair (64 µm²) kept the offset sigma at about 1.3 mV and raised the margin to 79° or more.

Inductor loop break
-------------------

Breaking the DC loop with a 1e12 H inductor and a 1 F capacitor gave numerically broken results at ss_cold (0 dB at −180° over several decades). The loop bench injects a series voltage at the loop's sense inputs instead, where the isolation's 9.8 kΩ faces the buffer's 120 Ω.

Input stage pole and input impedance
------------------------------------

The plan put the FCG output pole at 18 GHz or more and Zin at 5 Ω or less. The first cut reached about 12 GHz and 10.8 Ω at tt, so M1 takes 0.88 of the input current rather than 0.93 (fcg testbench with an ideal photodiode source). An L = 0.13 µm NMOS drain loads about 0.85 fF per µm of width, and the off PMOS range switch about 0.6 fF/µm, while its on-resistance times width is about 2.1 kΩ·µm, so the 85 Ω low-range load alone costs 10 fF or more. gm1 is held near 5.3 mS by the output headroom at ss_cold and by M1's width, and the booster loop gain is held near 15 by its peaking. Neither was fixed in the first cut.

First booster too slow
----------------------

With R3 = 1.5 kΩ, R2 = 1.2 kΩ and a 10 µm M3, the pole at M1's gate sat near 1.5 GHz, Zin rose to 90 Ω at 9 GHz and the transimpedance peaked by 2.4 dB near 6 GHz, because 40 to 50 fF of device capacitance sits at x and g1. R3 was lowered to about 600 Ω, R2 to 1.1 kΩ, and M3 widened to 14 µm. That costs about 0.3 mA more than planned, and M3's current spreads from 0.38 to 1.30 mA over the corners.

DC sink too weak
----------------

The first M5 (20 µm / 1 µm) works in deep triode at Vds = 0.13 V and reached only 0.56 to 0.86 mA at full gate drive. It is now 60 µm / 0.7 µm, which covers 0.1 to 1.1 mA with its gate between 0.29 V and 0.73 V at every corner.

Low-range current at ss_hot
---------------------------

The first low-range sink step left M1 with only 1.06 mA at ss_hot, because the sink current falls with rsil's +40 % there. A wider step (rsil 2 µm / 20 µm with a 20 µm switch) gives 1.35 mA at ss_hot and 2.03 mA at ff_cold.

Booster noise above budget
--------------------------

R2 contributes 8 pA/√Hz at 100 MHz against the 3 budgeted, because gm2 is 5.5 mS rather than 8 mS. A larger gm2 needs M2 at 80 to 100 µm, whose capacitance at in and x the booster cannot take. The channel still meets the noise row with margin (``noise`` bench), so this was left.

Noise on vb
-----------

The first channel run of the ``noise`` bench gave 46.7 pA/√Hz averaged and 108 pA/√Hz at 100 MHz at tt. The per-device contributions showed the iref mirror devices and the vb replica branch on top: M2's gate noise appears across the input sink conductance like M2's own input noise, and the replica path does not cancel it, because its output is low-passed. A long PMOS (0.5 µm / 10 µm, gate at vss, about 0.7 MΩ at tt) and a 2 pF cap_cmim now filter vb below 1 MHz. The same bench then gave 27.2 pA/√Hz. With vb held at AC ground, the ``ac`` bench at tt also showed the input stage's droop from 100 MHz to 1 GHz fall from 0.51 dB to 0.04 dB, and bw_high rise from 4.2 GHz to 5.8 GHz.

Start-up run stopped at ss_cold
-------------------------------

The ``startup`` bench stopped with "timestep too small" at the photodiode node at the end of the supply ramp at ss_cold. A 5 ns ceiling on the time step carries the run through.

Post-amplifier and buffer rework
--------------------------------

The first post-amplifier broke the headroom rule once its input common mode was taken at 0.78 V, the low end at the slow corners (30 mV of Vds − Vdsat in the tail at ss_cold, 42 mV at ss_hot), because its pair ran at too high a current density. Four versions were compared in a testbench of both cells with the bias cell, the next-stage load and the loop's isolation ladder, driven through 300 Ω with 20 fF at inp.

.. list-table::
   :header-rows: 1

   * - Version
     - Gain product, tt / ss_cold
     - Bandwidth through 300 Ω, tt / ss_hot (GHz)
     - Outcome
   * - First cut
     - 1.63 / 1.18
     - 4.86 / 4.19
     - breaks the headroom rule
   * - Post-amplifier input at 20 fF, both poles at 12 GHz or more
     - 0.53 / 0.38
     - 6.70 / 5.75
     - gain far too low
   * - Single tail, 28 µm / 0.18 µm pair, 250 Ω, buffer 20 µm / 150 Ω
     - 1.52 / 1.10
     - 5.27 / 4.63
     - buffer headroom 49 mV at ss_hot
   * - Split tails with 150 Ω rsil and 300 fF cap_cmim between the sources, 300 Ω loads, buffer 24 µm / 150 Ω
     - 1.40 / 1.07
     - 6.28 / 5.41
     - kept

The kept version trades about 7 % of gain for 17 % of bandwidth at ss_hot against the third, and keeps 51 to 54 mV of headroom at both slow corners. Its degeneration zero sits near 3.5 GHz at tt and moves with the poles, because rsil and cap_cmim spread together. Split tails with no resistor between the sources gave a gain of 0.08, because each side was a source follower. Strong RC degeneration (200 Ω with 400 fF) raised the peaking to 1 dB and was dropped. The gain still falls to about 0.76 of its tt value at ss_cold, because the pairs sit in moderate inversion, well below the current density of the constant-gm core device, so they do not follow its 1/R law.

Input stage load against bandwidth
----------------------------------

With the reworked post-amplifier, R1 = 250 Ω left the channel at 49.7 dBΩ and 7.1 GHz at tt (``ac`` bench, schematic). R1 was raised in steps, with these results at tt: 297 Ω gave 51.2 dBΩ and 6.5 GHz, 338 Ω 52.3 dBΩ and 6.0 GHz, 400 Ω 53.7 dBΩ and 5.2 GHz, 448 Ω 54.6 dBΩ and 4.7 GHz. The low-range PMOS switch hangs its drain capacitance on fcg_out through R1b. At 10 µm instead of 20 µm it gave 5.5 GHz with R1 = 400 Ω, but with R1 = 416 Ω it left the low range only 7 dB below the high range, and p1db_low fell to 1.01 mA at ss_hot (``compression`` bench). At 16 µm the low range sits 10.3 dB below the high range, p1db_low is 1.55 mA at ss_hot, and R1 = 416 Ω gives 54.0 dBΩ and 5.17 GHz at tt. After the vb change below, R1 was set to 421 Ω, which gives 54.1 dBΩ and 5.12 GHz at tt. The rows still miss at the other corners (see ``signoff/pending``).

Input stage output level at ss_hot
----------------------------------

With R1 = 416 Ω, the ``dc`` bench put fcg_out at 0.68 V at ss_hot, and the post-amplifier tails had −11 mV of Vds − Vdsat. The vb replica ran on a mirror of iref, a fixed current, over an rsil, so V(in) rose with rsil and the input sink current stayed fixed, while R2's current fell. M1 then carried about 0.76 mA through an R1 that is 1.4 times its tt value. The vb replica now runs on 2.2 units of the constant-gm generator, whose current falls as rsil rises, so V(in) and the sink current fall at ss_hot. The same bench then gave fcg_out of 0.85 V at ss_hot, 0.89 V at ss_cold and 1.08 V at ff_cold, and the least headroom of a pair or tail is 48 mV (buffer tail, ss_hot).

Kit generators draw at the origin
---------------------------------

The fet, rsil and cap_cmim generators reset the box to the origin and draw there, so every device of the first ``layout/core.tcl`` landed on the others. Each device is now drawn into a cell of its own and placed as an instance. A ``load`` of a cell name also read a ``.mag`` left by an earlier run and drew the new device over the old one, with ThickGateOx and poly errors, so the script writes GDS only and saves no ``.mag``. Procedures named ``snap``, ``drop`` and ``grid`` replaced Magic commands of the same names and were renamed.

DRC of the first core layout
----------------------------

The first drawn core broke the kit's KLayout rules in several places, each mended in the script:

.. list-table::
   :header-rows: 1

   * - Rules
     - Cause
     - Fix
   * - M1.b, M1.d
     - the bounding box of a guarded device reaches 0.31 µm past its ring, so the ring's vias landed outside the ring
     - ring centre taken 0.46 µm inside the box
   * - M2.b, M3, M4 notches
     - 0.21 µm via pads on 0.2 µm wires left 5 nm steps (198 errors)
     - pads as wide as their wires, one Metal2 piece over both gate contacts
   * - M2.b at l ≥ 0.42 µm
     - the generator's source and drain Metal2 came within 0.15 µm of the gate Metal2
     - via coverage capped and cut back to the straps
   * - EXTB.c
     - the rsil generator's own guard ring sits too close to EXTBlock
     - resistors drawn without it, one ring a row at 0.5 µm clearance
   * - Act.b, NW.f
     - guarded rows 0.13 µm apart
     - rows spaced by half their heights plus 0.5 µm
   * - TV1.d, TM1.a
     - the top-plate tab of Cf stopped short of TopVia1's enclosure
     - tab taken 0.42 µm past the via
   * - M3.d
     - strap ends and bare via pads under 0.144 µm²
     - straps at least 0.6 µm long

LVS of the first core layout
----------------------------

Two slips showed only in LVS. Straps of the long sinks and tails ran from the inner column to a trunk inside the device and left the outer fingers open, so M5 and the post-amplifier tails came out in pieces. Straps now span every column of the device. The post-amplifier's R3 and the input stage's R3 shared one key in the script's size table, so the input stage's R3 was drawn at 1 µm by 20.36 µm, and the keys are now qualified by their group.

Extraction cost of the first core layout
----------------------------------------

The first extracted core gave 4.07 GHz at tt and 2.95 GHz at ss_hot on ``core_ac`` against 6.01 and 4.49 GHz for its schematic (``signoff sim signoff/core.toml core_ac``, with and without ``--schematic``). Two causes were found. Every rsil was drawn as series segments of at most 12 µm, and the kit's rsil model adds an end resistance of 4.5 Ω·µm/w at each end of every device, so R1, R2 and R3 simulated 9 to 12 % above their schematic values. Then the signal and replica devices are interdigitated, so every fast net spans its row, and the side trunks put 22 fF of wiring on fcg_out, 23 fF on x and 26 fF on each post-amplifier output. Schematic runs with added capacitance at ss_hot showed the order of harm: 17 fF on fcg_out cut ``core_ac`` from 4.49 GHz to 3.83 GHz, 22 fF on x to 4.23 GHz, and 50 fF on in changed nothing. The layout was reworked with segments of up to 30 µm, fcg_out dropped straight from R1 to M1 and the post-amplifier gates on its own Metal4 spine, drain straps of the two paths kept apart, and the post-amplifier pair and M2 in fewer, wider fingers so that the rows are narrower. The same bench then gave 4.75, 3.40 and 5.74 GHz at tt, ss_hot and ff_cold, with 14.6 fF of wiring on fcg_out and 17.8 fF on x.

Shortened resistor segments refused by LVS
------------------------------------------

To absorb the end resistance of each extra segment, the segments were drawn shorter, so that their series sum would simulate at the schematic's value. LVS refused it (xsig/XR1 drawn as 56.08 µm against 60 µm), because the sign-off adds the lengths of series rsil pieces and compares the sum within 1 %. The kit's serpentine rsil (``snake 1``) stops with an empty-stack error and extracts a negative width, so it cannot replace the segments either. The fix is in the schematics, which carry every segmented resistor as the same series pieces that the layout draws, so that the schematic simulates the drawn resistance.

Input stage transimpedance-bandwidth product
--------------------------------------------

The input stage was reworked for the product of its gain and the bandwidth of fcg_out over the photocurrent, which sets bw_high once the gain after it is flat. Figures are from the ``ac`` bench on the schematic with the first post-amplifier, at tt, ss_hot, ss_cold and ff_cold, as THz·Ω.

.. list-table::
   :header-rows: 1

   * - Change
     - Product
     - Outcome
   * - first input stage (R1 1 µm by 60 µm behind the 16 µm switch and R1B)
     - 2.37, 2.37, 2.18, 2.26
     - reference
   * - R1 as 0.5 µm by 30 µm, same value
     - 2.45, 2.43, 2.23, 2.34
     - kept, 2.8 fF less on fcg_out
   * - M1 at 12 µm or 16 µm
     - 2.28 to 2.35 at tt
     - dropped, Zin rose and the input pole fell
   * - switch at the vdd end behind a 150 Ω rsil, M6 at 40 µm
     - 2.04, 2.07, 1.96, 1.90
     - dropped, the off drain (22 fF, about 1.4 kΩ at 5 GHz) is not isolated by 150 Ω
   * - cascode on M1, gate at vdd, 10 µm, M1 at 28 µm
     - 2.69, 2.58, 2.32, 2.63
     - dropped, 4 % at ss_hot for a large extra device on the matched axis
   * - input sink moved from R4 into more M5 fingers
     - 2.56 to 2.59 at ss_hot
     - dropped, peaking rose to 1.4 to 1.9 dB and the loop's gain through M5 doubled
   * - M1, M2, R2, M3, R3 and R4 by a scripted search, M6 at 12 µm straight on fcg_out, R1B removed
     - 2.69, 2.61, 2.42, 2.67
     - kept

The kept stage gives gain_fcg_ohm of 372, 506, 377 and 299 Ω, M1 takes 0.86 to 0.89 of the input current, and fcg_out over the photocurrent reaches 7.23, 5.15, 6.42 and 8.92 GHz. About 38 fF of the 70 fF on fcg_out is the post-amplifier's input, which the input stage cannot remove. At 14 µm the switch kept the low range 8 to 11 dB below the high range, but the gain at ff_cold then fell only 0.93 dB by the compression bench's largest amplitude, so no 1 dB point was found, and the switch was set at 12 µm (6.8 to 9.7 dB below the high range). Raising vb by 8 mV in the low range moved zt_low by under 0.3 dB, so the low range keeps the common vb.

Gain after the input stage over corners
---------------------------------------

The post-amplifier and buffer were reworked so that their gain holds over corners and their input loads fcg_out less. Figures are worst zt_high and worst bw_high over the four corners from the ``ac`` bench on the schematic with the first input stage.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst zt / bw
     - Outcome
   * - first gain stages
     - 51.95 dBΩ / 4.09 GHz
     - reference
   * - post-amplifier pair at 24 µm by 0.13 µm
     - 51.58 / 4.60
     - kept as the direction, the pair's input was a large part of fcg_out
   * - self-biased Vgs-over-rsil current in both tails
     - gain against tt 0.80 at ss_hot, 1.19 at ss_cold, 0.96 at ff_cold
     - the temperature law is right and the process law goes the wrong way, because Vgs falls at ff while rsil falls with it
   * - the same generator, checked on every bench
     - 55.26 / 4.80
     - dropped, the ``loop`` bench lost its operating point at ss_cold (ctrl latched at 0.08 V) and one compression point landed in the same state
   * - constant-gm current less an iref copy in the post-amplifier tails
     - 0.1 dB better
     - dropped
   * - buffer tail from an open-loop Vgs-over-rsil current fed from iref, post-amplifier pair at 20 µm by 0.13 µm, tails at L = 0.3 µm
     - 55.30 / 4.77
     - kept
   * - more buffer current at the same load drop
     - 53.94 to 54.43 / 5.00 to 5.16
     - dropped, a worse trade than a smaller R1

The kept buffer holds its load drop between 0.25 V and 0.27 V at every corner, against 0.155 V to 0.271 V on the constant-gm current, so its drop can sit at the vcm_out limit everywhere and its gain rose from 1.35 to 1.86 at tt. The gain after the input stage is then flat within −7.5 % and +1 % of tt. It does not rise as 1/R, for three measured reasons: the constant-gm current is 0.74 of tt at ss_cold and 1.48 at ff_cold rather than 1/(βR²), the degeneration cuts the post-amplifier's sensitivity to its current to about 0.6, and vcm_out caps the buffer's drop at both cold corners. Pairs in weak inversion at 0.5 mA would need about 1 mm of width. A mirror output drawn as one 22.5 µm finger gave 3.1 times its reference in weak inversion instead of 4.5, so every mirror output is made of whole unit fingers.

Transimpedance and bandwidth over corners
-----------------------------------------

zt_high and bw_high are judged on the channel with the extracted core. The schematic targets of 54.5 dBΩ and 5.5 GHz at every corner, meant to leave room for extraction, were never reached together. The attempts are listed with the worst zt_high and the worst bw_high over tt, ss_hot, ss_cold and ff_cold from the ``ac`` bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Netlist
     - Worst zt / bw
     - Why it fell short or was kept
   * - first channel
     - schematic
     - 51.9 dBΩ (ss_cold) / 3.90 GHz (ss_hot)
     - gain after the input stage fell at ss_cold, R1·C(fcg_out) limited ss_hot
   * - first channel, core drawn in its second layout
     - extracted
     - 52.4 (ss_cold) / 3.19 (ss_hot)
     - wiring on fcg_out and x, and resistor segments simulated 3 to 6 % high
   * - 1: input stage and gain stages reworked (sections above), R1 at 30 µm
     - schematic
     - 55.5 (ff_cold) / 5.06 (ss_hot)
     - the input stage's own pole (5.4 GHz at ss_hot) holds bw_high, and the gain after it is flat rather than rising as rsil falls
   * - 1 with the buffer tail cut for the common mode at ss, 0 C, 1.32 V (R24 of the design review)
     - schematic
     - 54.9 / 5.08
     - kept, 0.6 dB of zt_high traded for vcm_out across the supply range
   * - 2: core redrawn at the new sizes, resistors in the schematics as drawn pieces
     - extracted
     - 55.5 (ff_cold) / 4.79 (ss_hot)
     - extraction costs about 0.3 GHz at ss_hot, so bw_high misses by 4 %
   * - 3: R1 at 27 µm
     - extracted
     - 54.6 / 4.95
     - bw_high misses
   * - 3: R1 at 27 µm, post-amplifier R3 at 34.36 µm
     - extracted
     - 54.4 / 4.995
     - bw_high misses
   * - 3: R1 at 28 µm, post-amplifier R3 at 36.36 µm
     - extracted
     - 54.5 / 4.98
     - bw_high misses
   * - 3: R1 at 26 µm
     - extracted
     - 54.33 (ff_cold) / 5.007 (ss_hot)
     - kept, both rows met with 0.33 dB and 0.14 % to spare

One decibel of zt_high bought through R1 about 0.4 to 0.6 dB of bw_high, and through the post-amplifier's degeneration about the same, so no split of R1 and degeneration leaves more margin on both rows at once. A capacitance-only extraction does not see via and contact resistance, see below.

Via and contact resistance of the drawn core
--------------------------------------------

The sign-off extracts the core's capacitance only. With resistance extracted too (``parasitics = "rc"`` in a scratch copy of ``signoff/core.toml``), ``core_ac`` at ss_hot fell from 5.30 GHz to 4.09 GHz, and from 7.74 GHz to 5.25 GHz at tt. The resistance is real. Each finger of the fast devices was reached through one contact (17 Ω a cut) and a single-cut via stack (9 Ω a cut), so M1's source saw 67 Ω to the in port and its drain 32 Ω to the fcg_out spine, and the rsil heads carried one contact each, where the rc netlist drops the model's own end resistance. The very large pieces (up to 7.7e14 Ω) on vss in that netlist lie in parallel with paths of a few ohms and do not change the result. M1's sources were taken straight to the in trunk, M1 given stacked via pairs, R1's vdd heads a second contact, every resistor lead two Via2 cuts, and the vdd and vss trunks were widened. The same run then gave 4.57 GHz at ss_hot, 6.15 GHz at tt and 7.38 GHz at ff_cold, while the capacitance-only figure held at 5.30 GHz. Stacked vias on M2, M3 and the post-amplifier pair cost more bandwidth in capacitance than they won in resistance, and with every wiring resistance of the fast nets set near zero the rc figure reached only about 5.3 GHz, so the rest sits in the resistor heads, the one-ended gate contacts and the contacts of each finger. The capacitance-only sign-off is therefore optimistic, and the gap stands in ``signoff/pending``.

A second attempt went after the post-amplifier's source nets. In the rc netlist the degeneration resistor R3 reached the sources of the pair through 110 to 115 Ω of wiring on each side, made of the 0.2 µm Metal3 straps, the single Metal4 trunks that carry sp and sn down to R3 below the input rows, and one via stack at each finger. The degeneration was then close to twice the drawn resistor, and the post-amplifier's gain fell from 1.12 to 0.90 at tt. The source straps were widened to 0.6 and 0.7 µm with pairs of Via3 cuts, the two trunks were widened into their free tracks, and R3's leads were moved onto wide straps. The wiring between R3 and the pair fell to about 64 Ω. With the channel's ``ac`` bench on the rc netlist, zt_high at ff_cold rose from 53.5 dBΩ to 54.8 dBΩ, so that row holds at the four locked corners with resistance extracted too. bw_high at ss_hot went from 4.34 GHz to 4.31 GHz and ``core_ac`` from 4.57 GHz to 4.54 GHz, because the wiring no longer sets part of the degeneration. A wider vss strap under M3's sources was tried as well. It added capacitance to g1 and x and took the capacitance-only bw_high to 4.997 GHz, so it was dropped.

The third attempt asked what the rc netlist leaves to trade. Every extracted resistance of the channel's rc netlist was scaled by 1e-3, one group of nets at a time (``ac`` deck, ss_hot, layout of the first attempt). All of them together gave 5.13 GHz. In and ref_in gave +0.24 GHz, vss +0.18 GHz, vdd and the two input-stage outputs +0.09 GHz each, the outputs +0.05 GHz, and sp and sn −0.09 GHz. The bandwidth of the current into the input pin falls from 6.35 GHz to 5.66 GHz with resistance extracted, and that of the input stage from 5.34 GHz to 4.49 GHz, so the loss sits in the front end, in the source connections of M1, M2 and M3 with their Via1 and Via2 cuts. Shortening R1 buys little back. From 26 µm to 22, 20 and 18 µm the rc figure at ss_hot went from 4.31 GHz to 4.45, 4.52 and 4.60 GHz, while zt_high at ff_cold fell from 54.8 dBΩ to 53.7, 53.0 and 52.3 dBΩ. One decibel of transimpedance then buys about 0.2 dB of bandwidth, against 0.4 to 0.6 dB with capacitance only. Only with every extracted resistance removed does the channel pass 5.0 GHz, so the row needs a faster input stage rather than better wiring, and the gap stays in ``signoff/pending`` with its best figure.

Crossed corners
---------------

``make crossed`` runs every bench of the channel once at corners that cross the locked ones inside the specification's ranges of supply and temperature (``doc/crossed.rst``). Its first run, on the design before the change below, found two rows outside their limits.

The replica booster peaked 3.27 dB in the low range at ff process, 0 °C and 1.32 V with worst-case passives, against the 3 dB of the peaking row, while the signal path peaked 1.69 dB there. The replica's output fcg_rep drives only the low-pass resistor Rf, whereas fcg_out carries the post-amplifier's input, so the replica's booster loop was less damped. With 10, 20 and 30 fF added at fcg_rep in that run's netlist, the peaking fell to 3.05, 2.81 and 2.57 dB. A 30 fF cap_cmim (Crep) was added to the core, drawn over the middle of Rf, and that corner (ff_cold_wcs) was added to ``signoff/arcrx.toml``, so that every row is judged there in CI. The ``ac`` bench then gives 2.41 dB there, and the worst peaking of the locked corners fell from 1.95 dB to 1.56 dB.

At ss process, 0 °C and 1.08 V with best-case passives, zt_high read 51.7 dBΩ against 54 dBΩ. The transimpedance follows R1, while the constant-gm bias holds the gain after the input stage, so most of the rsil spread from worst to best case (−2.4 dB) reaches zt_high. Meeting the row there would need about 2.3 dB more transimpedance at the bandwidth that ss_hot allows, or a trim of R1, for which the design has no logic. The case stands in ``signoff/pending``.

Channel model
-------------

Three parts of the first model did not hold against the block data of ``make model`` (extracted core, four corners).

Each block's own noise was first referred to the photocurrent through the gain ahead of it alone, so the post-amplifier's and the buffer's own noise lacked their own gain and the model's band noise came out 7 % above the noise bench at tt (25.6 against 23.9 pA/√Hz). Each block's own output density is now divided by its own gain first, and then by the gain ahead of it.

The ratio of fcg_out to the input pin has a deep notch between 13 and 21 GHz, for which the model has no term. Fitted evenly up to 20 GHz, the front stage left an rms error of 0.10 to 0.12 at ss_hot and ss_cold. Every ac fit is now weighted by the channel's own output, which is 40 dB down or more at the notch, and the two front ratios are refined together, because fitted in turn they left up to 1 dB of error in the front response near the bandwidth.

A hard current limit on the front stage fitted the low range's static sweep 4 to 6 % worse than a soft one and put the model's p1db_low up to a third above the compression bench. The front limit now has a fitted knee, so in the low range its limit is a shape parameter and not M1's bias current.

Supply-matched replica
----------------------

The replica FCG is now four copies of fcg in parallel (``m=4`` on xrep) with no low-pass, so fcg_ref follows vdd as fcg_out does. The first netlist with the multiplier stopped ngspice at every bench with "Mismatch: 0 formal but 1 actual params" on xsig and xrep. The sign-off already supplies fcg and postamp inside the core's netlist, while ``benches/channel.inc`` included both once more, and with a subcircuit defined twice ngspice refuses the multiplier on its instances (the same deck with one definition of each ran). The two includes were removed from ``channel.inc``.

With three copies, the replica's extra load was first scaled with the old stand-in, 30 fF for each of the two extra copies (60 fF). The psrr bench then gave −11.4 dB at tt near 4.8 GHz in the high range (schematic, before the filter of sink_ref below). With that load at 0, 15, 20, 25, 30, 35, 40, 90 and 120 fF in the same run's netlist, the worst level from 1 MHz to 5 GHz was −11.4, −17.5, −20.8, −25.2, −25.9, −24.1, −20.1, −6.2 and −3.2 dB, and at 30 fF it was set by the 1 MHz plateau rather than by the peak near 5 GHz. Against a ripple on vdd the post-amplifier's input therefore weighs about 15 fF a copy, and Crep is 15 fF for each copy beyond the first, 45 fF with four copies.

The filter for sink_ref was first a long PMOS with its gate on vss, as the filter of vb. sink_ref sits at 0.32 to 0.42 V over the corners, so that device was off. The operating point still settled through leakage, 6 to 22 mV away from the diode, but the startup bench never settled at any corner, because the supply current at the end of the ramp was 4.5 % off the operating point (10.64 against 11.15 mA at tt). The device is now an NMOS, 0.5 µm by 10 µm with its gate on vb, which conducts at every corner and carries no DC current.

Wide straps for the input node and the vss return
-------------------------------------------------

The input node and the vss return were then put on wider paths, judged with ``make rc`` (extracted core with resistance, ``core_ac`` and the channel's ``ac``, the rc bandwidth moved to the capacitance-only transimpedance). The kept changes are the in and ref_in trunks at 1.2 µm from the M2 straps up to the M1 straps and the ports with three columns of Via3 at each strap, wide Metal3 straps for the replica's sources as for the signal's, vss from the M3 row to both trunks on 1.25 µm straps with three Via3 cuts, and a wide strap that joins the two vss trunks below the block. At ss_hot they took the channel's bw_high with resistance from 4.35 GHz to 4.45 GHz and ``core_ac`` from 4.57 GHz to 4.68 GHz, while the capacitance-only bw_high went from 5.007 GHz to 5.005 GHz and ``core_ac`` from 5.300 GHz to 5.297 GHz. Scaling every extracted resistance of in by 1e-3 in the rc netlist of ``core_ac`` (ss_hot) still gives about 0.15 GHz more at equal transimpedance, and of vss about 0.2 GHz more. That rest sits in each source column's own contacts and single Via1 and Via2 (20 to 36 Ω a column on M2 and M3), not in the straps.

Four further steps were dropped, because the capacitance-only bw_high of the channel at ss_hot has only about 5 MHz to spare and each cost more there than it gave with resistance (channel ``ac`` at ss_hot on scratch copies of the layout, capacitance only and with resistance):

* Metal5 over the widened in trunks, with Via4 arrays. It added capacitance on in and gave less than Metal4 alone, 4.675 GHz against 4.683 GHz on ``core_ac`` with resistance.
* Two stacked pairs of cuts on every source column of M2. They gave 0.014 GHz with resistance and cost 1.2 MHz of the capacitance-only bw_high, as the stacked vias of the first attempt above did.
* A 0.3 µm Metal2 strap under M3's sources with three Via1 cuts a column. The capacitance-only bw_high fell to 4.99995 GHz, below the limit, because the strap couples to g1 and x across the row.
* The three Via1 cuts on M3's source columns without that strap. They gave 3 MHz with resistance and cost 2.2 MHz without.

The replica's wide straps at first started over the signal's outer unit of the M1 and M2 rows, which cost 0.2 to 0.6 MHz of the capacitance-only bw_high, so they now start beyond it. Note also that the rc transimpedance reads 0.3 to 0.5 dB above the capacitance-only one at every corner, although the dropped rsil heads alone would lower it. The input stage's gain rises from 450 Ω to 499 Ω at ss_hot with resistance (channel ``ac``), which was not traced further.

Trim of R1 as parallel branches
-------------------------------

The first trim kept R1 at its longest (39.6 µm) and lowered it with three rsil branches in parallel, each of 1.1 to 1.9 kΩ with a PMOS of 12 to 16 µm at its vdd end, so that the switch's resistance was a small share of its branch. At ss, 0 °C, 1.08 V with best-case passives on the longest code, the ac bench gave 3.43 GHz (schematic core, ``build/scratch/trim.toml``, bench ``acx``), against 5.94 GHz with the branches removed from that run's netlist and 4.45 GHz with the switches alone removed. The 293 µm of rsil in the branches hangs its own capacitance on fcg_out in every code, and that cost more than the switches. R1 is now four series pieces with PMOS shorts from vdd to the three taps, so the whole of R1 is 33.7 µm of rsil and each switch's off capacitance sits at a third to a half of fcg_out's swing. The same corner gives 5.78 GHz on the longest code (``build/runs/sweep1``).

Monitor mirror out of saturation
--------------------------------

The monitor's first PMOS mirror (20 µm / 5 µm) needed 0.9 V of Vsg at ss, 0 °C, 1.08 V, which left the NMOS copy of iref below it at 0.18 V of drain voltage and 53 mV into triode. The monitor then read 0.72 of its tt value where rsil was at 0.79. The PMOS pair is now 60 µm / 3 µm, whose lower Vsg keeps the NMOS copy saturated, and the reading spans 0.77 to 1.35 of tt over the sweep corners against 0.79 to 1.40 for rsil itself.

Trim windows short of 55 dBΩ and 5.5 GHz
----------------------------------------

Over the temperature sweeps of every code at ss, 1.08 V with either passive corner (ac bench, schematic core, ``build/runs/sweep1``), every code that a host may hold meets the limits, with at worst 54.65 dBΩ and 5.31 GHz, both next to the switch point between codes 3 and 2. No threshold reaches 55 dBΩ and 5.5 GHz together there, and none at ss, 100 °C with best-case passives, where code 2 gives 55.99 dBΩ at 5.44 GHz and code 1 gives 54.01 dBΩ at 6.12 GHz. Codes 0 to 2 were lengthened by about 0.35 dB with code 3 unchanged (``build/runs/sweepA``), and the best thresholds then gave 54.70 dBΩ and 5.34 GHz, which was not worth the rerun of every bench. Steps of about 1 dB in place of the present 1.3 to 2.2 dB would need a third trim bit.

Margin at the host's code
-------------------------

The goals hold the extracted core at the host's code to 55.0 dBΩ, 5.5 GHz and 31.5 pA/√Hz at every corner of ``signoff/arcrx.toml``. Extraction of the drawn core cost about 9 % of bandwidth and added about 5 % of noise at ss_hot, so the schematic core needs about 6.0 GHz and 30 pA/√Hz. Before the changes below the schematic core gave 54.96 dBΩ at ss_switch_wcs (code 0) and 5.43 GHz at ss_switch_bcs (code 3) as its worst figures at the host's code over ss_hot, ss_switch_wcs, ss_switch_bcs, ss_cold_bcs and tt. Unless another bench is named, every figure of this section is from the ``ac`` bench on the schematic core. Sweeps ran on scratch netlists under ``build/scratch`` with the code forced, and the kept design was measured with ``signoff sim signoff/arcrx.toml BENCH --schematic --out build/runs/margin_BENCH``.

The first attempt moved the post-amplifier's equalizing zero down by enlarging the two cap_cmim halves C1A and C1B. At 9.5 µm by 9.5 µm the zero sat near 2.6 GHz at tt, and with best-case passives the response at ss_switch_bcs on code 3 showed no peaking at all, so the zero did little where the bandwidth was lowest. Squares of 10.5, 11.5, 12.5 and 13.5 µm took the worst bandwidth from 5.43 GHz to 5.56, 5.67, 5.74 and 5.80 GHz with the transimpedance unchanged within 0.03 dB. The peaking row at ff_cold_wcs, 2.12 dB from the replica path before, rose to 2.48 dB at 12.5 µm and to 2.79 dB at 13.5 µm as the signal path took over. The extracted core had peaked 2.41 dB there, so 12.5 µm (470 fF in all, zero near 1.5 GHz at tt) was kept. Note that the response at 100 MHz now lies 1.55 dB below that at 1 GHz at ss_hot (0.59 dB before), and zt_high is read at 100 MHz.

The second attempt spent part of that bandwidth on gain after the input stage, with C1A and C1B at 12.5 µm. Each change is given with the worst transimpedance and bandwidth at the host's code and the largest peaking over the eight corners of the bench.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst zt / bw (dBΩ / GHz)
     - Peaking (dB)
     - Outcome
   * - none (C1 halves at 12.5 µm alone)
     - 54.98 / 5.740
     - 2.48
     - reference
   * - post-amplifier pair at 24 µm
     - 55.31 / 5.688
     - 2.57
     - trade of about 0.25 dB of bandwidth a decibel
   * - post-amplifier pair at 28 µm
     - 55.57 / 5.584
     - 2.62
     - kept at first, then dropped for its supply rejection (below)
   * - post-amplifier pair at 32 µm
     - 55.77 / 5.441
     - 2.63
     - dropped, 2.6 % of bandwidth for 0.2 dB more than 28 µm
   * - post-amplifier pair at 16 µm
     - 54.46 / 5.741
     - 2.34
     - dropped, gain lost for no bandwidth
   * - load pieces at 23 µm and 25 µm
     - 55.56 / 5.558 and 56.07 / 5.375
     - 2.29, 2.11
     - dropped, about 0.5 dB of bandwidth a decibel
   * - R3 at 28 µm
     - 55.36 / 5.559
     - 2.11
     - dropped, as the loads
   * - tails at 48 units, pair at 28 µm
     - 55.81 / 5.490
     - 2.76
     - dropped, more current for a worse trade than the pair
   * - buffer pair at 40 µm and 24 µm
     - 55.66 / 4.969 and 53.90 / 6.115
     - 2.13, 2.93
     - dropped, the buffer's input loads the post-amplifier's output pole
   * - C1 halves at 13.5 µm or 14.5 µm with the pair at 28 µm
     - 55.58 / 5.658 and 55.59 / 5.711
     - 2.96, 3.26
     - dropped, peaking at ff_cold_wcs

The wider pair gains through its own gm at the same current, while longer loads slow the post-amplifier's output and a shorter R3 raises the zero, so the pair buys transimpedance at about half the cost in bandwidth. The pair at 28 µm with C1A and C1B at 12.5 µm was kept at first. It gave the figures below at the host's code (``ac``, ``noise`` and ``trim`` benches, ``build/runs/margin_ac``, ``margin_noise`` and ``margin_trim``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - zt_high (dBΩ)
     - bw_high (GHz)
     - noise_high (pA/√Hz)
     - Before
   * - ss_hot
     - 0
     - 56.00
     - 5.905
     - 28.80
     - 55.42 / 5.92 / 29.58
   * - ss_switch_wcs
     - 0
     - 55.57
     - 6.282
     - 28.05
     - 54.96 / 6.30 / 28.90
   * - ss_switch_bcs
     - 3
     - 56.83
     - 5.584
     - 27.25
     - 56.22 / 5.43 / 27.67
   * - ss_cold_bcs
     - 3
     - 55.73
     - 6.032
     - 26.60
     - 55.09 / 5.82 / 27.07
   * - tt
     - 2
     - 58.11
     - 6.979
     - 24.34
     - 57.52 / 7.13 / 24.76

The codes that the host may also hold give 55.50 dBΩ and 6.295 GHz on code 2 at ss_switch_bcs, and 57.67 dBΩ and 5.871 GHz on code 1 at ss_switch_wcs. The other rows hold on the schematic: peaking 2.62 dB at ff_cold_wcs, p1db_low 1.38 mA at ss_cold (``build/runs/margin_compression``, ss_hot, ss_cold, tt and ff_cold), loop_pm 76.5° at ff_cold_wcs (``margin_loop``), startup 26.0 µs at ss_hot (``margin_startup``), psrr −13.4 dB at ff_cold_wcs (``margin_psrr``, tt, ss_hot and ff_cold_wcs), eye_high 80.1 % at ss_hot with no bit error, and 22.11 mW at tt (``margin_prbs``, 21.98 mW before). The worst bandwidth at the host's code stays 0.4 GHz short of the 6.0 GHz that the extraction needs, at ss_switch_bcs, where code 3 is still held with 1.8 dB of transimpedance to spare.

The third attempt moved R1's pieces and the thresholds of the host's table. Every code was swept over 0 °C to 100 °C at ss and 1.08 V with either passive corner, with the kept post-amplifier (``build/scratch/tsweep``), and a sweep of R1_4 alone from 12 µm to 36 µm on code 0 gave R1's length as a continuous lever at 0, 40 and 100 °C with best-case passives and 0, 60 and 100 °C with worst-case passives (``build/scratch/lsweep``). Over the temperature sweep, the present lengths and thresholds give at worst 55.49 dBΩ and 5.53 GHz at the host's code, and no choice of thresholds raises that bandwidth with 55.0 dBΩ held, because code 2 gives 56.60 dBΩ at 5.53 GHz and code 1 54.66 dBΩ at 6.17 GHz on an ss die at 100 °C with best-case passives. Its monitor reads 1.03, about as an ss die at 0 °C with worst-case passives (1.01), which gives 1.5 dB more on code 1, so one code must serve both dies. Lengths chained from the lever for 55.5 dBΩ (codes of 31.6, 26.7, 24.2 and 15.4 µm, pieces of 4.9, 2.5, 8.8 and 15.4 µm, ``build/scratch/tsweep2``) with the best thresholds (0.790, 0.878, 1.058) gave 55.01 dBΩ and 5.77 GHz, and no threshold held 55.5 dBΩ. A set for 55.0 dBΩ from the lever (5.3, 2.4, 8.0 and 13.9 µm, ``build/scratch/tsweep3``) missed 55.0 dBΩ under every choice of thresholds (54.74 dBΩ and 5.60 GHz with the present ones). The drawn codes did not follow the lever, because a short piece is shorted by a PMOS whose on-resistance is about its own, so code 2 of ``tsweep2`` simulated 0.65 dB above a single piece of its length. The best set trades 0.48 dB of transimpedance for 0.24 GHz, about the rate of the post-amplifier's loads, leaves nothing of the 55.0 dBΩ goal for extraction and moves every switch point off the corners ss_switch_bcs and ss_switch_wcs, so it was dropped. R1 and the host's table are unchanged.

A third trim bit was estimated from the lever alone, with each code a length of its own and the windows chained from the lowest monitor reading (0.770, ss_cold_bcs) to the highest (1.352, ss_hot), the longest code first and each window ended where its bandwidth falls to the floor. The worst transimpedance and bandwidth at the host's code are then reached at the switch points, and the codes that the host may hold across a threshold (hysteresis and three sigma of the monitor) stay well inside 54 dBΩ and 5.0 GHz.

.. list-table::
   :header-rows: 1

   * - Codes
     - zt_high held at every switch point (dBΩ)
     - Worst bw_high at the host's code (GHz)
     - Held neighbours, worst zt / bw
   * - 4, lengths retuned
     - 55.0, 55.5, 56.0
     - 5.95, 5.86, 5.72
     - 54.85 / 5.86, 55.35 / 5.75, 55.80 / 5.62
   * - 8
     - 55.0, 55.5, 56.0
     - 6.05, 5.97, 5.83
     - 54.85 / 5.94, 55.32 / 5.86, 55.81 / 5.72
   * - any number
     - 55.0, 55.5, 56.0
     - 6.05, 5.98, 5.84
     - not computed

With eight codes the worst bandwidth is already the bound that no number of codes can pass. At 55.0 and 55.5 dBΩ that bound is ss_hot on its own, where the shortest code holding the transimpedance gives 6.05 and 5.98 GHz, and at 56.0 dBΩ it is the ss die at 100 °C with best-case passives. A third bit therefore buys about 0.1 GHz over four well-chosen lengths, about as much as the lever overstates a drawn code (0.25 dB and 0.1 GHz on code 3 at 33.7 µm), and was not built. Bandwidth at ss_hot has to come from the gain stages or the input stage.

A fourth, smaller attempt took capacitance off fcg_out and the taps of R1 with the kept post-amplifier. The low-range switch M6 at 10 µm and 8 µm raised the worst bandwidth from 5.584 GHz to 5.628 and 5.673 GHz, but p1db_low at ss_cold fell from 1.38 mA to 1.19 mA and 0.99 mA (``compression`` bench, schematic, ``build/scratch/k_m6_10_comp`` and ``k_m6_8_comp``), so 8 µm breaks the row and 10 µm halves its margin for 0.8 % of bandwidth. MSA at 12 µm and 8 µm, and MSA at 12 µm with MSB at 16 µm, gave 5.592, 5.600 and 5.608 GHz, because their on-resistance lengthens codes 0 to 2 as much as their off capacitance shortens code 3 (code 2 at tt fell from 6.98 GHz to 6.68 GHz with MSA at 8 µm). Both were dropped, and M6, MSA and MSB keep their widths.

The pair at 28 µm with C1A and C1B at 12.5 µm left little room elsewhere. The ``psrr`` bench gave −13.4 dB at ff_cold_wcs against the goal of −12 dB, the flatness of the high range fell to −1.55 dB at ss_hot, and the peaking of 2.62 dB at ff_cold_wcs left 0.38 dB of the peaking row for the extraction, which had added 0.33 dB there before. The ``ac`` and ``psrr`` benches were then run at the eight corners of ``signoff/arcrx.toml`` on three smaller steps (schematic, ``build/runs/x_24_10.5``, ``x_28_10.5`` and ``x_28_9.5``). The pair at 28 µm alone costs the supply rejection, not the capacitor: −13.6 dB and −14.0 dB at ff_cold with C1 at 10.5 µm and 9.5 µm, against −17.0 dB with the pair at 24 µm and C1 at 10.5 µm. The design now carries the pair at 24 µm and C1A and C1B at 10.5 µm. At the host's code it gives a worst zt_high of 55.30 dBΩ (ss_switch_wcs) and a worst bw_high of 5.484 GHz (ss_switch_bcs), peaking of 2.06 dB (ff_cold_wcs), psrr_db of −17.0 dB (ff_cold) and a flatness of −0.88 dB at ss_hot, while noise_high is 29.22 pA/√Hz at ss_hot, p1db_low 1.25 mA at ss_switch_bcs, loop_pm 76.9°, startup 26.3 µs and power 22.08 mW at tt (``noise``, ``compression``, ``loop``, ``startup``, ``prbs`` and ``trim`` at the eight corners, ``build/runs/y_checks``). The bandwidth goal of 5.5 GHz is not reached on the schematic at ss_switch_bcs, and extraction will take more.

Four-copy replica in the layout
-------------------------------

The replica was first to be drawn as one input stage of four times the width. LVS of the flattened schematic keeps g1, x, step and low_range_b of each of the four copies apart (31 NMOS and 10 PMOS in the schematic with parallel devices merged, against 16 and 4 in that drawing), so only the devices whose every terminal is a core net merge (R1, R4 and M5 of the copies). Each copy is therefore drawn whole, with its own M1, M2 and M3 units in the matched rows, its own R3, R2, R5, M7, M6 and range inverter, and the four R4 as one stripe of four times the width.

In the first drawing of the copies, the signal's R3 and R2 shared one stripe array each with those of the copies, and every g1 and x end reached its trunk over Metal5. The signal's g1 then coupled 1.5 fF to the g1 of the copy beside it and its x 1.9 fF to a copy's x, and the copies' four M6 sat between R1 and the post-amplifier loads, which lengthened the outp and outn straps (outp 7.2 fF of wiring against 4.6 fF before). The channel's ``ac`` bench at ss_hot gave bw_high 4.935 GHz on the extracted core, below the 5.0 GHz row, and ``core_ac`` 5.22 GHz (``signoff sim signoff/arcrx.toml ac --corner ss_hot`` and ``signoff run signoff/core.toml``). The signal's R3 and R2 now stand alone in the columns nearest the rows and join their straps on Metal3, as before, the copies' M6 sit beyond the outp load, and the fcg_ref trunk runs two unit pitches from the axis rather than one, beside the outp trunk. The same runs then gave 5.016 GHz and 5.32 GHz.

Trim switches and decoders in the layout
----------------------------------------

The switches and the decoders were first drawn from kit devices with guard rings of their own and gate contacts on one end only, as the matched rows use them. The kit's DRC then found the pSD of each PMOS 0.22 µm beyond the gate at the end without a contact, against the 0.30 µm of rule pSD.i, and the uncontacted gate end of each 0.5 µm NMOS 0.22 µm from the pSD of its own ring (pSD.j). The switches and the decoders' PMOS now have gate contacts at both ends, the unused one under a Metal2 bar. The decoders' NMOS have no rings of their own but share one ring around the row, with the gate contact below the finger. Their drains first took Via1 on the finger itself, 0.14 µm from the gate contact's Metal1, so each drain now rises on a Metal1 strip to a via stack above the finger.

Trim taps over long parallel lines
----------------------------------

Every tap of R1 first reached its switch up one common zone east of the switch tiers, at a pitch of 0.5 µm, and back west in its tier's band. The extraction then put 22 to 29 fF of wiring on each tap of the signal path and up to 48 fF on those of the copies, most of it between neighbouring lines of the zone, and the channel's ``ac`` bench at ss_cold_bcs on the longest code gave bw_high 5.33 GHz on the extracted core against 5.82 GHz on the schematic core (``signoff sim signoff/arcrx.toml ac --corner ss_cold_bcs``, with and without ``--schematic``). The taps of the first tier's two paths, the signal's among them, now go straight to their switches with 4 to 6.5 fF, and the other copies' lines run 1 µm apart with 15 to 23 fF. The same run now gives 5.62 GHz, and ss_hot on the shortest code went from 5.385 GHz to 5.392 GHz.

Resistance of the redrawn core
------------------------------

``make rc`` on the redrawn core (trim and four-copy replica drawn, post-amplifier pair still at 20 µm) gave ``core_ac`` at ss_hot 4.52 GHz as read and 4.59 GHz at equal transimpedance, against 4.68 GHz before the redraw, and the channel's ``ac`` 3.98 GHz at ss_hot as read, against 4.41 GHz, while the capacitance-only figures of the same layout were 5.69 GHz and 5.39 GHz. The channel's ``ac`` at ff_cold with resistance stalled in gmin stepping and was stopped after about 50 minutes, and so was the channel's run with R1_4 shortened, so those rows of the table are missing. The cause of the further loss was not traced. The tap lines from R1 to the switches, which lie in series with R1 on the shorter codes and run up to a few tens of micrometres for the replica copies, are one candidate that was not checked. The gap stays in ``signoff/pending``.
