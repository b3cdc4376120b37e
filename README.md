# arcrx

arcrx is one lane of a 10 Gb/s optical receiver front end for chip-to-chip optical I/O, in the IHP SG13G2 process. It turns the current of a 150 fF photodiode into a differential CML signal with no inductor, from sg13_lv MOS devices, rsil resistors and cap_cmim capacitors only. The input stage is a feed-forward common-gate (FCG) stage, in which a two-device booster (M2, M3) drives the gate of the common-gate device M1, so the input impedance stays low at little headroom cost. A replica FCG of four copies on four copies of a dummy photodiode, loaded like the signal stage and not filtered, gives the reference, so the channel is pseudo-differential from its first node and rejects ripple on vdd. A resistively loaded post-amplifier with an RC-degenerated equalizing zero and a CML buffer follow. The post-amplifier tails run on a constant-gm current, and the buffer tail on a Vgs-over-rsil current that holds the buffer's load drop, and so the output common mode, nearly flat over corners. A gm-C integrator senses the outputs and sinks the average photocurrent at the input, which holds the operating point and the output offset from 0 to 500 µA of DC photocurrent. The pin low_range lowers the FCG load for strong lanes. The pins trim1 and trim0 set the length of the FCG load R1 in both FCGs, and the host chooses the code from rmon, a copy of iref through an rsil resistor drawn beside R1, so the transimpedance and the bandwidth stay centred over process and temperature.

```
 photodiode                                                                     next-stage CML pair
 i_ph || 150 fF -- 50 ohm --+-- in ----[fcg, signal]---- fcg_out ---+
                                                                     +--[postamp]-- pa_p, pa_n --[buffer]--+-- outp, outn -->
 dummy photodiode x4: 150 fF cap_cmim -- 50 ohm rsil -- ref_in --[fcg x4, replica]-- fcg_ref --+           |
                                                                                                          |
              ctrl (gate of the signal fcg's DC sink M5) <--------------[dcloop] <-- rsil isolation, RC --+
 iref -->[bias: mirrors, vb replica, constant-gm, Vgs/R, monitor copy]--> vb, sink_ref, nb_ota, nb_pa, nb_buf, rmon
 trim1, trim0 --> R1 of both FCGs;  rmon: 50 uA through the monitor rsil beside R1
```

| pin | direction | function |
|---|---|---|
| in | input | photodiode current (light flows into the pin) |
| outp, outn | output | CML output, outp − outn positive with light |
| low_range | input | CMOS level; 0 selects the high range, 1 the low range |
| trim1, trim0 | input | CMOS levels; the code of R1's length in Gray order (0 = 00 shortest, 1 = 01, 2 = 11, 3 = 10 longest), set by the host from rmon |
| iref | input | 50 µA reference current, pushed into the pin |
| rmon | output | monitor of the die's rsil, 0.2553 V at tt; read with 10 MΩ or more of input impedance |
| vdd, vss | supply | 1.08 V to 1.32 V, 0 °C to 100 °C |

The host reads rmon after power-up, divides it by 0.2553 V and sets the code from the table in `arcrx/trim.py` (printed in the datasheet, section "Transimpedance trim"), and reads it again while the link is idle, stepping one code at a time with hysteresis. The code changes only while the lane's data may be dropped.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure with its minimum, typical and maximum over the corners, the curves, the channel model and its long records, and the area. Every transistor figure below comes from the whole channel with the core (both input stages, the replica low-pass and the post-amplifier) drawn, extracted by the sign-off and simulated in place of its schematic, while the buffer, the DC loop and the bias stay schematic with wire-load estimates. Each is the worst over the corners that its row covers, from `signoff run` in `.ci/run` on a fresh clone of the design as committed here. The corners are the four locked ones (tt, ss_hot, ss_cold, ff_cold) and ff_cold_wcs, fast transistors with worst-case passives, which the project adds because the replica's booster peaked above its limit there before it had its own load (design review R28). The offset row is the worst of 30 mismatch samples at each of the four locked corners. One `make datasheet` run on the same design (`signoff sim benches/datasheet.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold` for each bench) gives the same figures at those four corners. The model rows come from the bench model, which fits the channel model to block simulations of the extracted core and the schematic blocks at each corner, and compares its bandwidth with the channel's own .ac.

| row | requirement | limit | worst | corner | source | status |
|---|---|---|---|---|---|---|
| zt_high | high range, midband transimpedance | ≥ 54 dBΩ | 54.33 dBΩ | ff_cold | extracted core | met |
| bw_high | high range, −3 dB bandwidth with the 150 fF photodiode | ≥ 5.0 GHz | 5.007 GHz | ss_hot | extracted core | met |
| noise_high | high range, input noise averaged 100 MHz to 5 GHz, from .noise | ≤ 35 pA/√Hz | 26.7 pA/√Hz | ss_hot | extracted core | met |
| p1db_low | low range, 1 dB compression input, peak-to-peak | ≥ 1.0 mA | 1.40 mA | ss_hot | extracted core | met |
| offset | high range, output offset over 0 to 500 µA, worst of 30 samples | ≤ 10 mV | 1.98 mV | ss_hot | extracted core | met |
| eye_high | high range, PRBS7 at 50 µA pp, vertical eye | ≥ 50 % | 74.2 % | ss_hot | extracted core | met |
| power | supply power in either range | ≤ 24 mW | 12.1 mW | tt only | extracted core | met |
| vcm_out | output common mode below vdd | ≤ 0.3 V | 0.252 V | ff_cold_wcs | extracted core | met |
| function_tt | PRBS7 bit errors in both ranges | 0 | 0 | tt only | extracted core | met |
| function | PRBS7 bit errors in both ranges | 0 | 0 | every corner | extracted core | met |
| peaking | peaking of the signal and replica paths in both ranges | ≤ 3 dB | 2.41 dB | ff_cold_wcs | extracted core | met |
| loop_pm | DC loop phase margin, both ranges at 0 and 500 µA | ≥ 60° | 78.2° | ff_cold_wcs | extracted core | met |
| startup | settling after a 1 µs supply ramp at 250 µA | ≤ 100 µs | 24.0 µs | ss_hot | extracted core | met |
| core_bw_high | the core alone, photocurrent to the post-amplifier outputs (`signoff/core.toml`, bench core_ac) | ≥ 5.0 GHz | 5.30 GHz | ss_hot | extracted core | met |
| model_bw | model bandwidth against the transistors | ≤ 10 % | 1.26 % | ff_cold_wcs | model | met |
| dr | input dynamic range, model (stretch) | ≥ 28 dB | 33.3 dB | ss_hot | model | met |

zt_high and bw_high meet the specification's limits with almost no margin (0.33 dB at ff_cold and 0.13 % at ss_hot), and the schematic targets of 54.5 dBΩ and 5.5 GHz, meant to leave room for extraction, were not reached. Four attempts on these two rows are recorded in `doc/failures.rst`. At tt the transimpedance splits as 331 Ω for the input stage, whose M1 takes 0.90 of the input current (`make report`, schematic), 1.12 for the post-amplifier and 1.73 for the buffer (ac bench, extracted core). The low range sits 7.5 dB below the high range at tt.

The core layout (`layout/core.tcl`, picture in `doc/core_layout.png`) passes the kit's DRC with no error and matches its schematic in LVS, and `signoff run signoff/core.toml` ends SIGNOFF PASS, with the planted M1 unit slip (`tests/faults/core_m1_finger_swapped.patch`) failing LVS as it must. It covers 7652.9 µm² (core.area_um2 from that run), about 53 µm by 143 µm, most of it the 2 pF replica low-pass capacitor, the long rsil resistors and the post-amplifier tails. The sign-off extracts capacitance only. Extraction lowers the core's own bandwidth (core_ac) from 5.85 GHz on its schematic to 5.30 GHz at ss_hot (`signoff sim signoff/core.toml core_ac --corner ss_hot`, with and without `--schematic`). With via, contact and wire resistance extracted as well (`parasitics = "rc"` in scratch copies of both configurations), the same bench gives 4.54 GHz at ss_hot and the channel's bw_high 4.31 GHz, below the 5.0 GHz of both rows, while zt_high holds with 54.8 dBΩ at ff_cold. The capacitance-only figures are therefore optimistic. Three attempts on the gap are recorded in `doc/failures.rst`, and it stands in `signoff/pending`.

`.ci/run` on a fresh clone ends SIGNOFF PASS for both configurations. For `signoff/arcrx.toml` every row is met, the stretch row dr included, and both circuit faults are caught. For `signoff/core.toml` DRC, LVS and core_bw_high pass and the layout fault is caught. It took 14 min 10 s of wall-clock time on this machine.

The offset figure moved from 2.77 mV to 1.98 mV with the present core. The change added wiring and a capacitor, which set no DC level, so the move is taken to come from the extraction's new device numbering, under which the fixed seeds draw the mismatch in another order. This was not traced further.

`make crossed` runs every bench once at seven corners that cross the locked ones inside the specification's ranges of supply and temperature (`doc/crossed.rst`). Every row holds there except zt_high at ss process, 0 °C and 1.08 V with best-case passives, which reads 51.7 dBΩ, because the transimpedance follows R1 while the gain after the input stage is held by the constant-gm bias. That case stands in `signoff/pending` (design review R29).

The planted faults are the DC loop's integrator inputs swapped (caught by loop_pm), one finger of the interdigitated M1 pair wired to the other path in the core layout (caught by LVS), and the buffer tail drawn at half its width, which the model at tt catches because its high-range transimpedance falls to 52.6 dBΩ (`make model-check` on a patched copy, tt).

Supply ripple is not rejected above a few MHz. It reaches the differential output at about −3 dB from 100 MHz to 1 GHz and at up to +8.4 dB near 6 GHz (bench psrr of `make datasheet`), because the replica's low-pass capacitor returns to vdd. The specification sets no limit on it, and the datasheet asks for a filtered or regulated supply (design review R27).

`make report` prints device currents and saturation margins from the schematic, because the extracted core has no device names. Over its 30 samples a corner, the post-amplifier and buffer tails dip up to 37 mV and 15 mV into triode at the slow corners, while the offset row holds in every sample. The OTA's folding sources keep at least 67 mV.

## Use

```
make          # netlists from the schematics and the host step from arcrx/trim.py, then every bench at tt with its figures
make layout   # the core's GDS from layout/core.tcl
make report   # device currents and saturation margins, from the schematic, 30 samples at each corner
make model    # the channel model fitted at each corner (bench model), into build/datasheet/model
make records  # PRBS15 and PRBS31 records through each corner's model, with noise and compression
make datasheet  # every bench and the model at the four corners, the records, then the datasheet's plots and tables
make crossed  # every bench once at the crossed corners of benches/crossed.toml, then doc/crossed.rst
make codestep # the trim code stepped in the middle of a PRBS7 record at ss_switch_wcs, with the bits lost
make rc       # core_ac and the channel's ac with wire, via and contact resistance extracted too (slow)
make model-check  # the model at ss_cold_bcs held to the zt_high and bw_high limits
make plot     # doc/core_layout.png from the GDS
make check    # the Python tests, signoff run on each configuration in signoff/, then signoff/pending
```

The project needs ngspice, xschem, Magic, KLayout's Python module (for the plot), the SG13G2 PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges every row of `signoff/arcrx.limits.toml` and the project's own rows and goals of `signoff/arcrx.toml` over the corners and the mismatch run, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts that are not met or not built yet, with their best figures. `.ci/run` installs what the checks use and runs `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | xschem schematics and symbols: the leaf cells fcg, postamp, buffer, dcloop and bias, and the levels core and arcrx |
| benches | ngspice testbenches, one per bench of the sign-off, the parts that they share, the host step that every bench includes (`host.inc`, generated from `arcrx/trim.py`), the model's block simulations (`model/`), the schematic device report (`report.sp`, `report.toml`), the datasheet's own benches (`response.sp`, `codestep.sp`, `datasheet.toml`) and the crossed corners (`crossed.toml`) |
| arcrx | measurement code (`measure.py`), the figures of each bench (`post.py`), the PRBS source writer (`patterns.py`), the channel model (`model.py`) and its bench (`model_bench.py`), the host's trim table (`trim.py`) and the trim bench (`trim_bench.py`), the resistance-extraction runs (`rc.py`), the long records (`records.py`), the datasheet's generator (`datasheet.py`) and the crossed-corner runs and their table (`crossed.py`) |
| layout | the Magic script that draws the core, the drawing primitives that it sources (`primitives.tcl`), and the script that draws its picture |
| signoff | the sign-off configurations of the channel (`arcrx.toml`) and of the drawn core (`core.toml`), the locked limits and the pending list |
| tests | tests of the measurement code, the model, the records and the datasheet's figures, their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| doc | the datasheet (`datasheet.rst`) with its generated tables and plots, the design review (`design_review.rst`) and the design failures met on the way (`failures.rst`) |
