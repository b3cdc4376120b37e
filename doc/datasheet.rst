=====
arcrx
=====

arcrx is one lane of a 10 Gb/s optical receiver front end for chip-to-chip optical I/O in IHP SG13G2. It converts the current of a 150 fF photodiode into a differential CML signal, with a transimpedance of at least 54 dBΩ over at least 5 GHz and no inductor. It is built from sg13_lv MOS devices, rsil resistors and cap_cmim capacitors only.

The input stage is a feed-forward common-gate (FCG) stage. A two-device booster (M2, M3) drives the gate of the common-gate device M1, which lowers the input impedance to about 9 Ω at 100 MHz (tt, block data of the bench model) at little headroom cost. A replica of the input stage on a dummy photodiode gives the reference, so the channel is pseudo-differential from its first node. The replica is four copies of the input stage on four copies of the dummy photodiode, loaded like the signal stage and not filtered, so its output follows vdd as the signal stage's does at every frequency and adds a quarter of the signal stage's noise power. A resistively loaded post-amplifier with an RC-degenerated equalizing zero and a CML buffer follow. A gm-C integrator senses the outputs and sinks the average photocurrent at the input through M5, which holds the operating point and the output offset from 0 to 500 µA of DC photocurrent. The pin low_range lowers the input stage's load for strong lanes. The pins trim1 and trim0 set the length of the load R1 in both input stages, and the host chooses the code from rmon, a copy of iref through an rsil resistor drawn beside R1, so the transimpedance and the bandwidth stay centred over process and temperature.

::

   photodiode                                                                     next-stage CML pair
   i_ph || 150 fF -- 50 ohm --+-- in ----[fcg, signal]---- fcg_out ---+
                                                                       +--[postamp]-- pa_p, pa_n --[buffer]--+-- outp, outn -->
   dummy photodiode x4 -- ref_in --[fcg x4, replica]------- fcg_ref --+                                   |
                                                                                                          |
                ctrl (gate of the signal fcg's DC sink M5) <--------------[dcloop] <-- rsil isolation, RC ----+
   iref -->[bias: mirrors, vb replica, constant-gm, Vgs/R, monitor copy]--> vb, sink_ref, nb_ota, nb_pa, nb_buf, rmon
   trim1, trim0 --> R1 of both input stages

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - in
     - input
     - Photodiode current. Light drives current into the pin.
   * - outp, outn
     - output
     - CML output, outp − outn positive with light. The common mode sits 0.22 to 0.24 V below vdd.
   * - low_range
     - input
     - CMOS level. Low selects the high range, high selects the low range.
   * - trim1, trim0
     - input
     - CMOS levels. The code of R1's length in both input stages, in Gray order (below).
   * - iref
     - input
     - 50 µA reference current, pushed into the pin.
   * - rmon
     - output
     - Monitor of the die's rsil: a 50 µA copy of iref through about 5.1 kΩ of rsil to vss, 0.2553 V at tt. Read it with a high input impedance (10 MΩ or more), because every 1 MΩ of load moves the reading by 0.5 %.
   * - vdd, vss
     - supply
     - Supply and ground.

The rsil bodies in the schematic netlists are on the kit's substrate net sub!, which a netlist that instantiates arcrx must declare global and tie to vss.

Operating conditions
====================

Every figure of this datasheet holds under these conditions, which are those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 100
     - °C
   * - Reference current iref
     -
     - 50
     -
     - µA
   * - Average photocurrent, high range
     - 0
     -
     - 500
     - µA
   * - Photodiode capacitance (with 50 Ω in series and a 20 fF bump)
     -
     - 150
     -
     - fF
   * - Load: next-stage CML pair, 10 µm / 0.13 µm NMOS, 2 mA mirrored tail, 200 Ω rsil loads, 20 fF of wire each side
     -
     -
     -
     -

The corners are tt (1.2 V, 27 °C), ss_hot (1.08 V, 100 °C), ss_cold (1.08 V, 0 °C) and ff_cold (1.32 V, 0 °C), with the kit's worst-case resistor and capacitor models at the slow corners and best-case ones at ff_cold. The sign-off also runs four corners that the table below leaves out: ff_cold_wcs (1.32 V, 0 °C, fast transistors with worst-case passives), ss_cold_bcs (1.08 V, 0 °C, slow transistors with best-case passives), and the two switch points of the trim table, ss_switch_bcs (1.08 V, 39 °C, best-case passives) and ss_switch_wcs (1.08 V, 69 °C, worst-case passives). Every figure is taken at the code that the host sets at that corner.

.. include:: characteristics.rst

The characteristics come from one ``make datasheet`` run on the design as committed. The same rows, judged by ``signoff run signoff/arcrx.toml`` in CI, give the same worst figures at these four corners. The noise rows are estimated from ngspice's .noise analysis. ngspice transients carry no device noise, so the eye and swing rows are noise-free. The capacitance-only extraction is optimistic for the core's bandwidth. With via, contact and wire resistance extracted as well (``make rc``, on the redrawn core before its post-amplifier pair went from 20 µm to 24 µm), the core alone reaches 4.52 GHz at ss_hot instead of 5.69 GHz and the channel's bw_high 3.98 GHz instead of 5.39 GHz (``doc/failures.rst``, "Resistance of the redrawn core").

.. include:: crossed.rst

The table above is from the design before the trim and the four-copy replica. The trimmed design was run at these corners with every bench, and every row held (README, section Results), but the trim bench gave no figure at ss_cold_hv, so the table was not regenerated and the case stands in ``signoff/pending``.

The crossing of fast transistors with worst-case passives (ff_cold_wcs) was first run the same way. It is now a corner of the sign-off, after the replica's booster peaked 3.27 dB there without Crep (``doc/design_review.rst``, R28).

Transimpedance trim
===================

The transimpedance rests on R1, and every pole of the channel is an rsil pole, so rsil's spread over process and temperature (+3100 ppm/K, and a monitor reading of 0.77 to 1.35 of its tt value over the sign-off's corners) would pull the transimpedance and the bandwidth apart. R1 in each input stage is therefore four series rsil pieces of 0.5 µm width, and PMOS switches from vdd to the taps short the pieces nearest vdd, so that no switch loads fcg_out. The code on trim1 and trim0 sets R1's length, and the replica's four copies always carry the same code.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 24 40

   * - Code
     - trim1
     - trim0
     - R1 (rsil, 0.5 µm wide)
     - Used for
   * - 0
     - 0
     - 0
     - 14.7 µm
     - high-resistance rsil (slow and hot)
   * - 1
     - 0
     - 1
     - 18.3 µm
     -
   * - 2
     - 1
     - 1
     - 22.7 µm
     - typical rsil
   * - 3
     - 1
     - 0
     - 33.7 µm
     - low-resistance rsil (best-case passives, cold)

The host reads rmon, divides it by its tt value V_TT = 0.2553 V, and sets the code from the table below (``arcrx/trim.py``). Its thresholds come from ac runs of every code from 0 °C to 100 °C at ss and 1.08 V with best-case and with worst-case passives, placed so that at every monitor reading every code that the host may hold meets zt_high and bw_high. The monitor's error is 0.30 to 0.36 % (one sigma over 30 mismatch samples of the dc bench at tt, ss_hot, ss_cold_bcs and ff_cold, schematic), and the table is judged with three sigma of it and with its hysteresis of 0.01.

.. include:: trim_table.rst

The host procedure is:

#. After power-up, wait for the channel to settle (the startup row, 100 µs), read rmon, and set the code from the column for power-up.
#. Read rmon again as the die's temperature moves, and step to the neighbouring code, one step at a time, before the reading leaves the held code's window (last column). zt_high and bw_high are met only for a code inside that window. A code kept while the die moves from one end of the temperature range to the other fails bw_high (code 2 set at 0 °C, at ss_hot) and zt_high (code 0 set at 100 °C, at ss_cold).
#. Change the code only while the lane's data may be dropped. A step of R1 moves fcg_out and fcg_ref by about 0.1 V while the half-eye is a few millivolts, and the DC loop settles afterwards. A lane that cannot pause its data while the die's temperature moves does not hold these rows.

At ss_switch_wcs each of the three steps, made in the middle of a 10 Gb/s PRBS7 record at 50 µA pp in the high range with 50 ps edges on the pin, lost no bit and moved fcg_out − fcg_ref by at most 1.75 mV beyond its signal (``make codestep``, extracted core), because both input stages switch together. That run has no mismatch between the two stages, so the rule above stands.

The table is in Gray order, so each step changes one pin and one switch, and each input stage decodes the pins with its own identical gates from the same pin nets, so both stages switch together. Every bench of the sign-off plays the host (``benches/host.inc``, generated from ``arcrx/trim.py``): it finds the operating point, reads rmon, sets the code with alterparam and reset, and prints the code read back from its own circuit. The bench ``trim`` runs the channel's ac at every code that the host may hold at its corner and holds the worst to the zt_high and bw_high limits (rows trim_zt_high and trim_bw_high of ``signoff/arcrx.toml``).

Channel model
=============

``arcrx/model.py`` writes the channel as

.. math::

   Z_T(s) = H_{pd}(s)\,\frac{g_{m1}(1 + A(s))}{Y_{in}(s)}\,\frac{R_1}{1 + s/\omega_f}\;H_{pa}(s)\,H_{buf}(s)\,\frac{s}{s + \omega_{hp}}

with the booster's loop gain :math:`A(s) = A_0/((1 + s/\omega_x)(1 + s/\omega_g))`, whose two poles give the complex pair and its peaking, the input admittance :math:`Y_{in}(s) = g_{m1}(1 + A(s)) + G_o + sC_p`, the photodiode's share of current :math:`H_{pd}`, the post-amplifier :math:`A_{pa}(1 + s/\omega_z)/((1 + s/\omega_{p1})(1 + s/\omega_{p2}))` and the buffer :math:`A_{buf}/((1 + s/\omega_{b1})(1 + s/\omega_{b2}))`. Compression is the input stage's one-sided current limit with a fitted knee, followed by a tanh of each pair's linear range. The input-referred noise is each block's own .noise density referred through the stages ahead of it.

The bench ``model`` of ``signoff/arcrx.toml`` (``arcrx/model_bench.py``, decks in ``benches/model``) fits every parameter at the corner being modelled, from block simulations of the extracted core, the buffer, the DC loop and the bias, each loaded by its next stage as in the channel. It reads the core at its inner nets fcg_out and fcg_ref, runs the channel's own high-range .ac, and prints the model's bandwidth error (row model_bw) and the dynamic range (row dr, a stretch row).

.. list-table:: Model against the transistors, high range (``make datasheet``, bench model, extracted core)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Model Z_T (dBΩ)
     - Channel Z_T (dBΩ)
     - Model bandwidth (GHz)
     - Channel bandwidth (GHz)
     - Error (%)
     - Peaking, model (dB)
   * - tt
     - 57.85
     - 57.85
     - 6.62
     - 6.69
     - 1.03
     - 1.89
   * - ss_hot
     - 55.72
     - 55.74
     - 5.32
     - 5.38
     - 1.12
     - 2.54
   * - ss_cold
     - 57.64
     - 57.66
     - 5.75
     - 5.79
     - 0.69
     - 1.52
   * - ff_cold
     - 57.92
     - 57.91
     - 7.25
     - 7.22
     - 0.45
     - 1.68

The model's compression point in the low range is 2.03 mA at tt, 1.86 mA at ss_hot, 1.55 mA at ss_cold and 2.67 mA at ff_cold, against 2.16, 1.53, 1.41 and 3.19 mA from the compression bench, so the model's dynamic range lies between 1.6 dB below (ff_cold) and 1.7 dB above (ss_hot) what the compression bench would give. Taken with the bench's 1.53 mA at ss_hot, the dynamic range there is 31.0 dB.

Dynamic range
-------------

The sensitivity is the peak-to-peak photocurrent in the high range that gives a bit error ratio of 1e-12 with Gaussian noise, :math:`i_{s} = 2 Q \sigma_n` with Q = 7.03, where :math:`\sigma_n^2 = \int S_{in}(f)\,|Z_T(f)|^2\,df \,/\, |Z_T(100\ \mathrm{MHz})|^2` is the model's input-referred noise over its own noise bandwidth. The dynamic range runs from that sensitivity to the 1 dB compression point of the low range, both peak-to-peak, as :math:`20 \log_{10}(i_{1dB} / i_s)`, at the same corner.

.. list-table:: Dynamic range (``make datasheet``, bench model)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Sensitivity (µA pp)
     - Compression (mA pp)
     - Dynamic range (dB)
     - Optical range (dB)
   * - tt
     - 37.8
     - 2.03
     - 34.6
     - 17.3
   * - ss_hot
     - 43.1
     - 1.86
     - 32.7
     - 16.3
   * - ss_cold
     - 34.2
     - 1.55
     - 33.1
     - 16.6
   * - ff_cold
     - 37.0
     - 2.67
     - 37.1
     - 18.6

The stretch goal of 28 dB is met with 4.7 dB to spare at the worst of these corners (ss_hot). In optical power the range is half as many decibels, because the photocurrent is proportional to the optical power. With a responsivity of ℛ A/W, the optical modulation amplitude at the sensitivity is :math:`i_s/ℛ`, so at 1 A/W the worst sensitivity (43.1 µA at ss_hot) is −13.7 dBm and the lowest compression point (1.55 mA at ss_cold) is +1.9 dBm.

Long records
------------

``make records`` runs the model of each corner (from the same ``make datasheet`` run) through a whole PRBS15 period and a 131072-bit PRBS31 segment at 10 Gb/s with 25 ps edges, 50 µA pp in the high range and 1 mA pp in the low range, with its compression and with a seeded Gaussian input noise of the model's own density (``arcrx/records.py``, seed 1). The bathtub is computed from the noise-free record and the output noise, so its tail below 1e-12 comes from analysis and not from counted errors. Every record was received without a bit error, with and without noise. The PRBS31 figures follow. The PRBS15 eyes lie within 1.2 points of them without noise. With noise they lie up to 10.2 points above them (high range at ss_hot), because the shorter record reaches less deep into the noise's tails. At ss_hot in the high range the model's bit error ratio at the eye centre is about 2e-12 and the bathtub has no opening at 1e-12, so 50 µA pp is close to the sensitivity there. The sensitivity of the dynamic range above (43.1 µA pp) leaves out the record's inter-symbol interference, which takes the noise-free eye to 71.6 %.

.. list-table:: Long records, PRBS31 (``make records``, model)
   :header-rows: 1
   :widths: 14 10 14 14 16 16 16

   * - Corner
     - Range
     - Eye, noise-free (%)
     - Eye with noise (%)
     - BER at the eye centre
     - Bathtub width at 1e-12 (UI)
     - Output noise (mV rms)
   * - tt
     - high
     - 90.5
     - 54.2
     - 9e-21
     - 0.40
     - 2.09
   * - ss_hot
     - high
     - 71.6
     - 28.7
     - 2e-12
     - 0.00
     - 1.87
   * - ss_cold
     - high
     - 83.5
     - 55.1
     - 2e-21
     - 0.36
     - 1.85
   * - ff_cold
     - high
     - 92.8
     - 55.9
     - 1e-21
     - 0.48
     - 2.07
   * - tt
     - low
     - 93.0
     - 90.0
     - below 1e-100
     - 0.88
     - 1.71
   * - ss_hot
     - low
     - 78.1
     - 75.9
     - below 1e-100
     - 0.74
     - 1.61
   * - ss_cold
     - low
     - 88.0
     - 86.5
     - below 1e-100
     - 0.82
     - 1.65
   * - ff_cold
     - low
     - 85.4
     - 82.1
     - below 1e-100
     - 0.93
     - 1.57

The eye with noise is the worst opening over the record, so it is a 1e-5 rather than a 1e-12 eye.

Curves
======

Each plot is generated by ``arcrx/datasheet.py`` from the ``make datasheet`` run. The core is extracted in every transistor curve.

.. figure:: datasheet_transimpedance.png

   Differential transimpedance in both ranges at every corner (bench ac). The high range holds 55.7 dBΩ or more to 5.38 GHz or beyond, each corner at the code that the host sets there. The low range sits 5.8 to 10.5 dB lower.

.. figure:: datasheet_noise.png

   Input-referred current noise density of the high range at zero photocurrent (bench noise, .noise analysis), with the 100 MHz to 5 GHz band of noise_high.

.. figure:: datasheet_eye_transistors.png

   Eye of the whole channel on transistors, high range, PRBS7 at 50 µA pp, tt (bench prbs). ngspice transients carry no device noise, so this eye is noise-free.

.. figure:: datasheet_eye_model.png

   Eye of the model with its input-referred noise, high range, PRBS31 at 50 µA pp, tt (``make records``).

.. figure:: datasheet_compression.png

   Output fundamental against the peak-to-peak input of a 1 GHz sine in the low range at every corner (bench compression), with the 1 dB compression points.

.. figure:: datasheet_bathtub.png

   Bit error ratio against the sampling phase, high range, 50 µA pp (model, ``make records``). The sensitivity in its legend scales 50 µA by the record's own swing and noise, so it differs by a few per cent from the model bench's figure above.

.. figure:: datasheet_high_pass.png

   The DC loop's high-pass corner in both ranges at every corner (bench response, .ac from 1 kHz). It lies between 82 and 300 kHz in the high range and between 41 and 100 kHz in the low range.

.. figure:: datasheet_supply_rejection.png

   Differential output per volt of ripple on vdd, with the photocurrent quiet (bench psrr).

Supply
------

The replica cancels the supply. Its four copies are loaded like the signal stage and carry no low-pass, so fcg_ref follows vdd as fcg_out does, and ripple on vdd reaches the differential output at −15.0 dB or less from 1 MHz to 5 GHz in either range at every corner of the sign-off (bench psrr, extracted core, worst at ss_hot on code 0). The reference of the replica's DC sink, sink_ref, is filtered by a long NMOS and 2 pF of cap_cmim, so that its ripple, which reaches the replica's sink alone, stays 46 to 50 dB below the supply's at 1 MHz (schematic). The supply of the next stage is not part of this figure, because the bench gives the load its own quiet supply.

Layout and area
===============

The core (the signal input stage, the four replica copies, the trim switches and decoders, the monitor resistor and the post-amplifier) is drawn by ``layout/core.tcl``, which sources the drawing primitives of ``layout/primitives.tcl``. M1, M2 and M3 of the signal path and of the four replica copies are interdigitated in two-finger units in matched rows between dummies, with the signal's units in the middle. The replica copies are drawn whole, because LVS keeps each copy's internal nets apart. R1 of every path is four series rsil pieces above the post-amplifier pair, the signal's on the axis, and the monitor resistor lies among them in the same width and orientation, so that it tracks R1. The trim switches and their decoders sit in tiers above the loads, away from fcg_out, with one tap line for each path. The input node and the vss return run on wide straps over several metals. The post-amplifier pair sits on the axis in common-centroid order with its tails mirrored about it. ``signoff run signoff/core.toml`` finds no DRC error and an LVS match, and gives core.area_um2 = 19138 µm². The four-copy replica and the trim take most of the growth from 7653 µm². The buffer, the DC loop and the bias are not drawn.

.. figure:: core_layout.png

   The drawn core, 69.1 µm by 277.0 µm (``make plot``).

.. include:: area.rst
